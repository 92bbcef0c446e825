# Conversion word tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import conversion_words as words  # noqa: E402


def ratio_of(temp):
    return (temp + 273.15) / 400.0


def test_words_of_a_known_line():
    gain, offset = words.two_point_words(0.0, ratio_of(0.0), 70.0, ratio_of(70.0))
    assert gain == pytest.approx(400.0, rel=1e-9)
    assert offset == pytest.approx(-273.15, abs=1e-9)
    assert gain * ratio_of(37.0) + offset == pytest.approx(37.0, abs=1e-9)


def test_falling_ratio_is_refused():
    with pytest.raises(ValueError):
        words.two_point_words(0.0, ratio_of(70.0), 70.0, ratio_of(0.0))


def test_read_ratios_takes_named_lines():
    text = "ratio: analog core at 0 C\nratio_t0 = 6.8e-01\nnoise = 3\nratio_t70 = 0.855\n"
    assert words.read_ratios(text) == {0.0: 0.68, 70.0: 0.855}


def test_read_ratios_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        words.read_ratios("ratio_t0 = 0.68\n")
    with pytest.raises(ValueError):
        words.read_ratios("ratio_t0 = 0.68\nratio_t70 = nan-ish\n")

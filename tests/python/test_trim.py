# Two-point trim tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "trim"))
import trim  # noqa: E402

SCRIPT = ROOT / "trim" / "trim.py"
CASES = ROOT / "tests" / "cases" / "trim_cases.txt"
WORDS = ROOT / "benches" / "conversion_words.inc"
BENCH_OUTPUT = "ratio: analog core at 0 C\nratio_t0 = 6.503670e-01\nratio: analog core at 70 C\nratio_t70 = 0.798863\n"


def run_script(*args, stdin=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], input=stdin, capture_output=True, text=True)


def assert_refused(done):
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("trim: "), done.stderr


# Known answer
def test_words_of_known_codes():
    assert trim.trim_words(2662, 1, 3270, 1) == (15091, -4904)


def test_trimmed_readings_land_on_the_trim_points():
    gain, offset = trim.trim_words(2662, 1, 3270, 1)
    assert abs(trim.temperature_word(2662, 1, gain, offset)) <= 1
    assert abs(trim.temperature_word(3270, 1, gain, offset) - 70 * 16) <= 2


def test_words_of_an_ideal_ptat_ratio():
    codes = [trim.ratio_code((temp + 273.15) / 400.0) for temp in (0, 70)]
    gain, offset = trim.trim_words(codes[0], 1, codes[1], 1)
    assert gain / 32 == pytest.approx(400.0, rel=0.01)
    assert offset / 16 == pytest.approx(-273.15, rel=0.01)


# Order of the trim points
def test_unequal_codes_in_both_orders():
    assert trim.trim_words(2700, 1, 3300, 1)[0] > 0
    with pytest.raises(trim.TrimError):
        trim.trim_words(3300, 1, 2700, 1)


def test_equal_and_zero_codes_are_refused():
    with pytest.raises(trim.TrimError):
        trim.trim_words(3000, 1, 3000, 1)
    with pytest.raises(trim.TrimError):
        trim.trim_words(0, 1, 3000, 1)


def test_gain_out_of_range_is_refused():
    with pytest.raises(trim.TrimError):
        trim.trim_words(3000, 1, 3001, 1)


# Mixed windows
def test_eight_bit_low_point_matches_twelve_bit():
    assert trim.trim_words(166, 0, 3270, 1) == trim.trim_words(166 * 16, 1, 3270, 1)


def test_eight_bit_high_point_matches_twelve_bit():
    assert trim.trim_words(2662, 1, 204, 0) == trim.trim_words(2662, 1, 204 * 16, 1)


def test_window_is_taken_from_code_win():
    with pytest.raises(trim.TrimError):
        trim.trim_words(2662, 0, 3270, 1)


# Temperature word
@pytest.mark.parametrize("code, code_win, gain, offset, temp", [
    (4095, 1, 1, 0, 0),
    (4096, 1, 1, 0, 1),
    (12287 // 3, 1, 3, 0, 1),
    (4096, 1, 3, 0, 2),
    (255, 0, 1, 0, 0),
    (256, 0, 1, 0, 1),
    (2048, 1, 15091, -4904, -1131),
    (8191, 0, 65535, 32767, 32767),
    (8191, 0, 1, 32767, 32767),
    (0, 1, 0, 32767, 32767),
    (0, 1, 65535, -32768, -32768),
    (8191, 1, 65535, -32768, 32759),
])
def test_temperature_word(code, code_win, gain, offset, temp):
    assert trim.temperature_word(code, code_win, gain, offset) == temp


def test_saturate_int16_both_ends():
    assert trim.saturate_int16(40000) == 32767
    assert trim.saturate_int16(-40000) == -32768
    assert trim.saturate_int16(-32768) == -32768


@pytest.mark.parametrize("args", [(8192, 1, 1, 0), (-1, 1, 1, 0), (1, 2, 1, 0), (1, 1, 65536, 0), (1, 1, 1, 32768)])
def test_temperature_word_refuses_bad_inputs(args):
    with pytest.raises(trim.TrimError):
        trim.temperature_word(*args)


# Ratio bench output
def test_ratios_become_twelve_bit_codes():
    ratios = trim.read_ratios(BENCH_OUTPUT)
    assert ratios == {0: 0.650367, 70: 0.798863}
    assert [trim.ratio_code(ratio) for ratio in ratios.values()] == [2664, 3272]
    assert trim.ratio_code(2663.5 / 4096) == 2664


@pytest.mark.parametrize("text", [
    "ratio_t0 = 0.65\n",
    "ratio_t0 = 0.65\nratio_t70 = 0.8x\n",
    "ratio_t0 = 0.65\nratio_t70 = nan\n",
    "ratio_t0 = 0.65\nratio_t70 =\n",
    "ratio_t0 = 0.65\nratio_t70 = 0.80\nratio_t70 = 0.81\n",
    "",
])
def test_missing_or_garbled_ratios_fail(text):
    with pytest.raises(trim.TrimError):
        trim.read_ratios(text)


# Command line
def test_words_command():
    done = run_script("words", "--code0", "2662", "--win0", "1", "--code70", "3270", "--win70", "1")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["gain_word = 15091", "offset_word = -4904"]


@pytest.mark.parametrize("args", [
    ("words", "--code0", "2662", "--win0", "1", "--code70", "3270"),
    ("words", "--code0", "26x2", "--win0", "1", "--code70", "3270", "--win70", "1"),
    ("words", "--code0", "3270", "--win0", "1", "--code70", "2662", "--win70", "1"),
    ("words", "--code0", "2662", "--win0", "1", "--code70", "9000", "--win70", "1"),
    ("words", "--code0", "2662", "--win0", "3", "--code70", "3270", "--win70", "1"),
    ("ratios", "/nonexistent/ratio.log"),
    (),
])
def test_bad_command_lines_fail(args):
    assert_refused(run_script(*args))


@pytest.mark.parametrize("text", ["", "ratio_t0 = 0.65\nratio_t70 = garbage\n", "ratio_t0 = 0.80\nratio_t70 = 0.65\n"])
def test_bad_bench_output_fails(text):
    assert_refused(run_script("ratios", "-", stdin=text))


def test_ratios_command_writes_exact_words(tmp_path):
    include = tmp_path / "words.inc"
    done = run_script("ratios", "-", "--include", str(include), "--run", "a test", stdin=BENCH_OUTPUT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-3:-1] == ["gain_word = 15091", "offset_word = -4908"]
    text = include.read_text()
    assert "* From: a test\n" in text
    gain = float(re.search(r"^\.param word_gain=(\S+)$", text, re.M)[1])
    offset = float(re.search(r"^\.param word_offset=(\S+)$", text, re.M)[1])
    assert (gain * 32, offset * 16) == trim.trim_words(2664, 1, 3272, 1)


# Committed files
def test_committed_words_follow_their_codes():
    text = WORDS.read_text()
    codes = re.search(r"12-bit codes (\d+) and (\d+)", text)
    assert codes, "no codes in the conversion words header"
    gain_word, offset_word = trim.trim_words(int(codes[1]), 1, int(codes[2]), 1)
    assert f".param word_gain={gain_word / 32:.5f}\n" in text
    assert f".param word_offset={offset_word / 16:.4f}\n" in text


def test_committed_cases_are_current(tmp_path):
    fresh = tmp_path / "trim_cases.txt"
    done = run_script("cases", str(fresh))
    assert done.returncode == 0, done.stderr
    committed = CASES.read_text().splitlines()
    assert committed[0].startswith("# Written by: trim/trim.py cases ")
    assert fresh.read_text().splitlines()[1:] == committed[1:]

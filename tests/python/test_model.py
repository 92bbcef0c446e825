"""Model bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "trim"))

import model  # noqa: E402


def square_waves(path, periods, stop=20e-6, step=1e-9):
    """wrdata-style file with one square wave a column pair."""
    time = np.arange(0, stop, step)
    columns = []
    for period in periods:
        columns += [time, np.where((time % period) < period / 2, 1.2, 0.0)]
    np.savetxt(path, np.column_stack(columns))


def test_rise_times_and_period_known_answer(tmp_path):
    print("model: fitting two square waves of known period")
    path = tmp_path / "waves.txt"
    square_waves(path, (100e-9, 137e-9))
    fast = model.rise_times(path, 0, 0.6)
    slow = model.rise_times(path, 1, 0.6)
    assert model.mean_period(fast, 4) == pytest.approx(100e-9, rel=1e-4)
    assert model.mean_period(slow, 4) == pytest.approx(137e-9, rel=1e-4)


def test_period_window_limits(tmp_path):
    path = tmp_path / "waves.txt"
    square_waves(path, (100e-9,))
    rises = model.rise_times(path, 0, 0.6)
    assert model.mean_period(rises, 0, start=5e-6, stop=7e-6) == pytest.approx(100e-9, rel=1e-4)
    with pytest.raises(model.BenchError):
        model.mean_period(rises, 0, start=5e-6, stop=5.5e-6)


def test_fit_averages_a_beat():
    print("model: a period pulled by 1.5% at a beat rate")
    index = np.arange(40)
    rises = index * 100e-9 + 1.5e-9 * np.sin(2 * np.pi * index / 2.45)
    assert model.mean_period(rises, 0) == pytest.approx(100e-9, rel=5e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.rise_times(tmp_path / "absent.txt", 0, 0.6)


def test_quadratic_known_answer():
    temps = np.arange(-20.0, 86.0, 5.0)
    volts = 0.2 + 6e-4 * (temps - 27) - 2e-7 * (temps - 27) ** 2
    (c0, c1, c2), residual = model.quadratic(temps, volts)
    assert (c0, c1, c2) == pytest.approx((0.2, 6e-4, -2e-7), rel=1e-6)
    assert residual < 1e-9


def test_pairings_keep_rings_apart():
    runs = model.pairings(7)
    assert sorted(a for a, _ in runs) == list(range(7))
    assert sorted(b for _, b in runs) == list(range(7))
    assert all(abs(a - b) >= 3 for a, b in runs)


def test_table_inputs_cover_both_ranges():
    inputs = model.table_inputs(np.array([0.17, 0.23]), np.array([0.304, 0.306]))
    assert len(inputs) == model.PTAT_INPUTS + 2
    assert inputs[0] < 0.17 and 0.23 < inputs[model.PTAT_INPUTS - 1] < 0.304 * 0.99 + 1e-6
    assert inputs[-1] > 0.306


def test_written_parameters_reach_the_model(tmp_path):
    print("model: ideal channels through the written include, two 12-bit conversions")
    ptat, ref = (0.20, 6e-4, 2e-7), (0.25, -1e-5, 0.0)
    inputs, table = model.ideal_table()
    model.write_parameters(tmp_path / model.PARAMETERS, model.IDEAL_WAKE_US, ptat, ref, (27.0,), inputs, table)
    binary = model.compile_model(tmp_path)
    for temp in (-20.0, 85.0):
        delta = temp - 27.0
        ratio = np.polyval(ptat[::-1], delta) / np.polyval(ref[::-1], delta)
        code, _ = model.model_code(binary, temp)
        assert abs(code - 4096 * ratio) <= 1


def test_table_file_lists_every_point(tmp_path):
    temps, inputs = (-20.0, 27.0, 85.0), np.array([0.1, 0.2, 0.4])
    table = np.arange(1.0, 19.0).reshape(2, 3, 3)
    model.write_table(tmp_path / "table.csv", temps, inputs, table)
    lines = (tmp_path / "table.csv").read_text().splitlines()
    assert lines[0] == "ring,temp_c,input_v,freq_mhz"
    assert len(lines) == 1 + table.size
    assert lines[1] == "a,-20,0.1,1" and lines[-1] == "b,85,0.4,18"

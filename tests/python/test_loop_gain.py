# Loop gain and phase margin tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop_gain as loops  # noqa: E402

FREQUENCY = np.logspace(0, 10, 1001)

CELL = """** sch_path: cells/demo.sch
.subckt demo VDD VSS IN OUT
XM1 MID IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 OUT MID VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM3 MID MID VDD VDD sg13_lv_pmos w=1u
+ l=1u ng=1 m=1
.ends
"""


def two_stage_probes(frequency):
    """Probe results of a two-stage loop cut at a loaded gate, solved by nodal analysis, with its true loop gain.

    Stage one (1 mS into 100 kOhm || 10 pF) inverts, stage two (0.1 mS into 50 kOhm || 1 pF) does not, so the
    feedback is negative. The input side of the cut carries 2 pF || 1 MOhm and 0.2 pF bridges the cut.
    """
    s = 2j * np.pi * np.asarray(frequency)
    gm1, gm2 = 1e-3, 1e-4
    y1, y2, yx, bridge = 1 / 100e3 + s * 10e-12, 1 / 50e3 + s * 1e-12, 1 / 1e6 + s * 2e-12, s * 0.2e-12
    results = []
    for voltage, current in ((1, 0), (0, 1)):
        vx, vy, iv = [], [], []
        for k in range(len(s)):
            # unknowns v_x, v_1, v_y, i(V) with 'V x y' and 'I 0 y'
            matrix = np.array([
                [yx[k] + bridge[k], 0, -bridge[k], 1],
                [gm1, y1[k], 0, 0],
                [-bridge[k], -gm2, y2[k] + bridge[k], -1],
                [1, 0, -1, 0]], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([0, 0, current, voltage], dtype=complex))
            vx.append(solution[0])
            vy.append(solution[2])
            iv.append(solution[3])
        results.append((np.array(vx), np.array(vy), np.array(iv)))
    (vx, vy, _), (_, _, iv) = results
    return vx, vy, iv, gm1 / y1 * gm2 / (y2 + yx)


def two_pole(frequency, dc_gain, first_pole, second_pole):
    f = np.asarray(frequency)
    return dc_gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole))


def crossings_table(margins):
    """A loop gain that falls through 1 at 1 kHz and again at 1 MHz, with the given phase margins there."""
    frequency = np.logspace(2, 8, 601)
    decades = np.log10(frequency)
    magnitude = np.where(decades < 4.5, 10 ** (3 - decades), 10 ** (2 * (6 - decades) * (decades > 5.2) + 0.5 * (decades <= 5.2)))
    phase = np.select([decades < 2.5, decades < 4.5], [-10.0, margins[0] - 180.0], margins[1] - 180.0)
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_loop_gain_of_a_known_loop():
    vx, vy, iv, exact = two_stage_probes(FREQUENCY)
    gain = loops.loop_gain(vx, vy, iv)
    assert np.allclose(gain, exact, rtol=1e-9, atol=0)
    assert gain[0].real == pytest.approx(100 * 1e-4 / (1 / 50e3 + 1 / 1e6), rel=1e-4)


def test_loop_gain_sign_and_scale():
    vx, vy, iv, exact = two_stage_probes(FREQUENCY)
    assert not np.allclose(loops.loop_gain(vx, -vy, iv), exact, rtol=0.1)
    assert not np.allclose(loops.loop_gain(vx, vy, -iv), exact, rtol=0.1)
    assert not np.allclose(loops.loop_gain(vx, 2 * vy, iv), exact, rtol=0.1)
    voltage_only = -vy / vx
    assert not np.allclose(voltage_only, exact, rtol=0.01)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 10, 2001)
    margin, crossing = loops.phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    exact = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert crossing == pytest.approx(7.86e5, rel=0.01)
    assert margin == pytest.approx(exact, abs=0.05)
    assert margin == pytest.approx(51.8, abs=0.2)


def test_phase_margin_of_the_known_loop():
    vx, vy, iv, exact = two_stage_probes(FREQUENCY)
    measured = loops.phase_margin(FREQUENCY, loops.loop_gain(vx, vy, iv))
    reference = loops.phase_margin(FREQUENCY, exact)
    assert measured[0] == pytest.approx(reference[0], abs=1e-6)
    assert 5 < measured[0] < 12


def test_worst_crossing_in_both_orders():
    for margins in ((80.0, 30.0), (30.0, 80.0)):
        frequency, gain = crossings_table(margins)
        margin, crossing = loops.phase_margin(frequency, gain)
        assert margin == pytest.approx(30.0, abs=1e-6)
        assert crossing == pytest.approx(1e3 if margins[0] == 30.0 else 1e6, rel=0.01)


def test_first_crossing_only():
    frequency, gain = crossings_table((80.0, 30.0))
    assert loops.phase_margin(frequency, gain, first=True)[0] == pytest.approx(80.0, abs=1e-6)


def test_positive_feedback_has_no_margin():
    frequency = np.logspace(0, 10, 1001)
    margin, _ = loops.phase_margin(frequency, -two_pole(frequency, 100, 1e3, 1e9))
    assert margin < 1


def test_gain_below_one_everywhere():
    frequency = np.logspace(0, 10, 1001)
    assert loops.phase_margin(frequency, two_pole(frequency, 0.3, 1e6, 1e8)) == (180.0, None)


def test_follower_round_trip():
    gain = two_pole(FREQUENCY, 1000, 1e3, 1e6)
    assert np.allclose(loops.follower_loop_gain(gain / (1 + gain)), gain, rtol=1e-9)


def test_bad_sweeps_fail():
    frequency = np.logspace(0, 10, 101)
    gain = two_pole(frequency, 1000, 1e3, 1e6)
    with pytest.raises(ValueError):
        loops.phase_margin(frequency[:60], two_pole(frequency[:60], 1e9, 1.0, 1e9))
    with pytest.raises(ValueError):
        loops.phase_margin(frequency[:-1], gain)
    with pytest.raises(ValueError):
        loops.phase_margin(frequency[::-1], gain)
    with pytest.raises(ValueError):
        loops.phase_margin(frequency, np.where(frequency > 1e5, np.nan, gain))
    with pytest.raises(ValueError):
        loops.phase_margin([], [])
    with pytest.raises(ValueError):
        loops.loop_gain([1, 1], [1, 1], [0, 1])
    with pytest.raises(ValueError):
        loops.loop_gain([1, 1, 1], [1, 1], [1, 1])


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0 0.5 -0.25 1.0 2.0 0.0\n 10.0 0.1 -0.5 10.0 1.0 1.0\n")
    frequency, (first, second) = loops.read_wrdata(good, 2)
    assert list(frequency) == [1.0, 10.0]
    assert first[0] == 0.5 - 0.25j and second[1] == 1 + 1j
    with pytest.raises(ValueError):
        loops.read_wrdata(good, 1)
    with pytest.raises(ValueError):
        loops.read_wrdata(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0 0.5 -0.25\n 10.0 oops 1\n")
    with pytest.raises(ValueError):
        loops.read_wrdata(garbled, 1)
    skewed = tmp_path / "skewed.txt"
    skewed.write_text(" 1.0 0.5 -0.25 2.0 2.0 0.0\n 10.0 0.1 -0.5 10.0 1.0 1.0\n")
    with pytest.raises(ValueError):
        loops.read_wrdata(skewed, 2)


def test_open_cell_cuts_one_gate():
    opened = loops.open_cell(CELL, "demo", (loops.Cut("XM2", 1, "MID"),))
    lines = opened.strip().split("\n")
    assert lines[0] == ".subckt demo_open VDD VSS IN OUT loop0_x MID"
    assert "XM2 OUT loop0_x VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines
    assert "XM1 MID IN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines
    assert "XM3 MID MID VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1" in lines
    assert lines[-1] == ".ends demo_open"


def test_open_cell_refuses_what_is_not_there():
    with pytest.raises(ValueError, match="no subcircuit"):
        loops.open_cell(CELL, "other", (loops.Cut("XM2", 1, "MID"),))
    with pytest.raises(ValueError, match="devices named"):
        loops.open_cell(CELL, "demo", (loops.Cut("XM9", 1, "MID"),))
    with pytest.raises(ValueError, match="not MID"):
        loops.open_cell(CELL, "demo", (loops.Cut("XM1", 1, "MID"),))
    with pytest.raises(ValueError, match="no terminal"):
        loops.open_cell(CELL, "demo", (loops.Cut("XM2", 4, "MID"),))
    with pytest.raises(ValueError, match="port already"):
        loops.open_cell(CELL, "demo", (loops.Cut("XM1", 1, "IN"),))


def test_operating_point_check():
    fixture = loops.Fixture("demo", (), "none.inc", (), (("v(out)", 0.1, 0.4),))
    loops.check_alive(fixture, "operating point 0: 2.5e-01\n")
    for text in ("", "operating point 0: 1.0e-03\n", "operating point 0: 0.3volt\n", "operating point 0: nan\n",
                 "operating point 0: 0.2\noperating point 0: 0.2\n"):
        with pytest.raises(ValueError):
            loops.check_alive(fixture, text)

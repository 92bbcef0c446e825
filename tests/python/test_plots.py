# Datasheet plot script tests

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "doc" / "plots.py"
FIGURES = ("code_vs_temperature.png", "trim_error.png", "ring_frequency.png", "wakeup.png")
TABLE = """ring,temp_c,input_v,freq_mhz
a,-30,0.16,6.0
a,-30,0.22,7.8
a,-30,0.31,10.0
a,90,0.16,6.5
a,90,0.22,8.4
a,90,0.31,10.8
b,-30,0.16,6.0
b,-30,0.22,7.8
b,-30,0.31,10.0
b,90,0.16,6.6
b,90,0.22,8.5
b,90,0.31,10.9
"""


def stand_in(folder):
    """A small out folder in the formats that the model and wakeup benches write."""
    for corner in ("tt", "ss_cold", "ff_hot"):
        model = folder / "spec" / "model" / corner
        model.mkdir(parents=True)
        rows = [f"{temp},{2662 + 9 * temp},{temp + 0.1:.2f},0.10" for temp in (-20, 0, 27, 70, 85)]
        (model / "model_sweep.csv").write_text("temp_c,code,reading_c,error_c\n" + "\n".join(rows) + "\n")
        (model / "model_table.csv").write_text(TABLE)
    wakeup = folder / "spec" / "wakeup" / "tt"
    wakeup.mkdir(parents=True)
    lines = []
    for step in range(200):
        time = step * 0.1e-6
        en = 1.2 if time > 2e-6 else 0.0
        clock = 1.2 if time > 3e-6 and step % 2 else 0.0
        busy = 1.2 if time > 11e-6 else 0.0
        lines.append(" ".join(f"{time:.4e} {value}" for value in (en, clock, clock, busy)))
    (wakeup / "wakeup_trace.txt").write_text("\n".join(lines) + "\n")


def run_script(results, figures):
    print(f"test_plots: running {SCRIPT.name} on {results}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), str(results), str(figures)], capture_output=True, text=True)


def assert_refused(done, name):
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("plots: ") and name in lines[0], done.stderr


# Every figure from a complete folder
def test_figures_are_written(tmp_path):
    stand_in(tmp_path / "out")
    done = run_script(tmp_path / "out", tmp_path / "doc")
    assert done.returncode == 0, done.stderr
    for name in FIGURES:
        figure = tmp_path / "doc" / name
        assert figure.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert figure.stat().st_size < 80 * 1024
        assert name in done.stdout


# Missing and garbled inputs
def test_missing_file_fails(tmp_path):
    stand_in(tmp_path / "out")
    (tmp_path / "out" / "spec" / "model" / "ss_cold" / "model_table.csv").unlink()
    done = run_script(tmp_path / "out", tmp_path / "doc")
    assert_refused(done, "model_table.csv")
    assert not (tmp_path / "doc" / "code_vs_temperature.png").exists()


def test_garbled_sweep_fails(tmp_path):
    stand_in(tmp_path / "out")
    sweep = tmp_path / "out" / "spec" / "model" / "ff_hot" / "model_sweep.csv"
    sweep.write_text(sweep.read_text().replace("0.10", "n/a", 1))
    assert_refused(run_script(tmp_path / "out", tmp_path / "doc"), "model_sweep.csv")


def test_table_with_a_hole_fails(tmp_path):
    stand_in(tmp_path / "out")
    table = tmp_path / "out" / "spec" / "model" / "tt" / "model_table.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True) if not line.startswith("b,90,0.22")))
    assert_refused(run_script(tmp_path / "out", tmp_path / "doc"), "model_table.csv")


def test_trace_without_first_count_fails(tmp_path):
    stand_in(tmp_path / "out")
    trace = tmp_path / "out" / "spec" / "wakeup" / "tt" / "wakeup_trace.txt"
    rows = [line.rsplit(" ", 1)[0] + " 0.0" for line in trace.read_text().splitlines()]
    trace.write_text("\n".join(rows) + "\n")
    assert_refused(run_script(tmp_path / "out", tmp_path / "doc"), "wakeup_trace.txt")

#!/usr/bin/env python3
"""ZARIN-RATIO datasheet plots"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SWEEP_HEADER = ["temp_c", "code", "reading_c", "error_c"]
TABLE_HEADER = ["ring", "temp_c", "input_v", "freq_mhz"]
TRIM_LIMIT_C = 2.0
# Same threshold as the wakeup bench, so the marked first count matches its figure
LOGIC_THRESHOLD = 0.5
SIZE = (7.0, 4.5)
DPI = 100


class PlotError(RuntimeError):
    pass


def readable(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path} ({error})") from None


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path} line {line}: '{text}' is not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{path} line {line}: '{text}' is not finite")
    return value


# Inputs

def read_sweep(path):
    """Columns of model_sweep.csv, sorted by temperature."""
    rows = list(csv.reader(readable(path).splitlines()))
    if not rows or [cell.strip() for cell in rows[0]] != SWEEP_HEADER:
        raise PlotError(f"{path}: header is not {','.join(SWEEP_HEADER)}")
    values = []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(SWEEP_HEADER):
            raise PlotError(f"{path} line {line}: {len(row)} fields, not {len(SWEEP_HEADER)}")
        values.append([number(cell, path, line) for cell in row])
    if len(values) < 2:
        raise PlotError(f"{path}: fewer than two temperatures")
    table = np.array(sorted(values))
    return {name: table[:, index] for index, name in enumerate(SWEEP_HEADER)}


def read_table(path):
    """Table temperatures, inputs and ring frequencies (MHz) of model_table.csv."""
    rows = list(csv.reader(readable(path).splitlines()))
    if not rows or [cell.strip() for cell in rows[0]] != TABLE_HEADER:
        raise PlotError(f"{path}: header is not {','.join(TABLE_HEADER)}")
    points = {}
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(TABLE_HEADER) or row[0] not in ("a", "b"):
            raise PlotError(f"{path} line {line}: not a ring a or b and three numbers")
        temp, volts, mhz = (number(cell, path, line) for cell in row[1:])
        points[(row[0], temp, volts)] = mhz

    temps = sorted({temp for _, temp, _ in points})
    inputs = sorted({volts for _, _, volts in points})
    tables = {}
    for ring in ("a", "b"):
        missing = [(temp, volts) for temp in temps for volts in inputs if (ring, temp, volts) not in points]
        if missing:
            raise PlotError(f"{path}: ring {ring} has no frequency at {missing[0][0]:g} C, {missing[0][1]:g} V")
        tables[f"freq_{ring}"] = np.array([[points[(ring, temp, volts)] for volts in inputs] for temp in temps])
    return np.array(temps), np.array(inputs), tables


def read_trace(path):
    """Time, the EN, CLK_A, CLK_B and BUSY columns of the wakeup bench's wrdata file, and its two edges."""
    lines = readable(path).splitlines()
    # skip the vector names that wr_vecnames puts on the first line
    if lines and lines[0].split() and not lines[0].split()[0][-1].isdigit():
        lines[0] = ""
    rows = [[number(word, path, line) for word in text.split()] for line, text in enumerate(lines, start=1) if text.split()]
    if len(rows) < 10 or len({len(row) for row in rows}) != 1:
        raise PlotError(f"{path}: too short or ragged")
    data = np.array(rows)

    # wrdata writes a time column before every vector unless wr_singlescale is set
    if data.shape[1] == 8:
        if not all(np.allclose(data[:, 0], data[:, column]) for column in (2, 4, 6)):
            raise PlotError(f"{path}: the time columns differ")
        data = data[:, [0, 1, 3, 5, 7]]
    elif data.shape[1] != 5:
        raise PlotError(f"{path}: {data.shape[1]} columns, not 4 vectors with their time")
    time, traces = data[:, 0], data[:, 1:]

    enable = first_rise(time, traces[:, 0], LOGIC_THRESHOLD)
    first = first_rise(time, traces[:, 3], LOGIC_THRESHOLD)
    if enable is None or first is None or first <= enable:
        raise PlotError(f"{path}: BUSY does not rise after EN")
    return time, traces, enable, first


def first_rise(time, signal, threshold):
    above = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    if not len(above):
        return None
    index = above[0]
    share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


# Figures

def new_figure(columns=1, rows=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(figure, path):
    figure.tight_layout()
    figure.canvas.draw()
    # store as a 64-colour palette image, which keeps each file well under 80 kB
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=64).save(path, optimize=True)
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size / 1024:.0f} kB)", flush=True)


def code_figure(sweeps, path):
    figure, axes = new_figure()
    for corner, sweep in sweeps.items():
        axes.plot(sweep["temp_c"], sweep["code"], "o-", markersize=3, color=COLORS[corner], label=corner)
    axes.set_title("12-bit code against temperature, model")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("CODE")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, path)


def trim_figure(sweeps, path):
    figure, axes = new_figure()
    for corner, sweep in sweeps.items():
        axes.plot(sweep["temp_c"], sweep["error_c"], "o-", markersize=3, color=COLORS[corner], label=corner)
    for limit in (-TRIM_LIMIT_C, TRIM_LIMIT_C):
        axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.text(0.01, TRIM_LIMIT_C, " limit", transform=axes.get_yaxis_transform(), va="bottom")
    largest = max(np.max(np.abs(sweep["error_c"])) for sweep in sweeps.values())
    bound = max(1.25 * TRIM_LIMIT_C, 1.1 * largest)
    axes.set_ylim(-bound, bound)
    axes.set_title("Error after two-point trim at 0 and 70 C, 12-bit window, model")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Reading minus temperature (C)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, path)


def frequency_figure(tables, path):
    figure, panels = new_figure(columns=len(tables), sharey=True)
    for axes, (corner, (temps, inputs, rings)) in zip(np.atleast_1d(panels), tables.items()):
        colors = plt.cm.coolwarm(np.linspace(0, 1, len(temps)))
        for row, temp in enumerate(temps):
            axes.plot(inputs, rings["freq_a"][row], "o-", markersize=3, color=colors[row], label=f"{temp:g} C")
            # the model may give ring B its own table; draw it only where it differs
            if not np.allclose(rings["freq_a"][row], rings["freq_b"][row]):
                axes.plot(inputs, rings["freq_b"][row], "--", color=colors[row])
        axes.set_title(corner)
        axes.set_xlabel("Transconductor input (V)")
        axes.grid(alpha=0.3)
    first = np.atleast_1d(panels)[0]
    first.set_ylabel("Ring frequency (MHz)")
    first.legend(fontsize=8)
    figure.suptitle("Ring frequency against transconductor input")
    save(figure, path)


def wakeup_figure(wakeup, path):
    time, traces, enable, first = wakeup
    labels = ("EN", "CLK_A", "CLK_B", "BUSY")
    micro = time * 1e6
    figure, panels = new_figure(rows=len(labels), sharex=True)
    for axes, label, trace in zip(panels, labels, traces.T):
        axes.plot(micro, trace, linewidth=0.6, color="tab:blue")
        axes.axvline(first * 1e6, color="tab:red", linewidth=1)
        axes.set_ylabel(f"{label} (V)", fontsize=8)
        axes.tick_params(labelsize=8)
    panels[-1].annotate(f"first count, {(first - enable) * 1e6:.2f} us after EN",
                        xy=(first * 1e6, LOGIC_THRESHOLD), xytext=(-8, 0), textcoords="offset points",
                        ha="right", va="center", fontsize=8, color="tab:red")
    panels[-1].set_xlabel("Time (us)")
    panels[0].set_title("Wake-up at tt: EN, ring clocks and BUSY")
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Datasheet figures from a signoff out folder")
    parser.add_argument("results", nargs="?", default="build/signoff/zarin_ratio", type=Path)
    parser.add_argument("figures", nargs="?", default="doc", type=Path)
    arguments = parser.parse_args()
    spec = arguments.results / "spec"

    # Read everything before drawing anything
    sweeps = {corner: read_sweep(spec / "model" / corner / "model_sweep.csv") for corner in CORNERS}
    tables = {corner: read_table(spec / "model" / corner / "model_table.csv") for corner in CORNERS}
    wakeup = read_trace(spec / "wakeup" / "tt" / "wakeup_trace.txt")
    print(f"plots: read {spec}", flush=True)

    # Draw
    arguments.figures.mkdir(parents=True, exist_ok=True)
    code_figure(sweeps, arguments.figures / "code_vs_temperature.png")
    trim_figure(sweeps, arguments.figures / "trim_error.png")
    frequency_figure(tables, arguments.figures / "ring_frequency.png")
    wakeup_figure(wakeup, arguments.figures / "wakeup.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError) as error:
        sys.exit(f"plots: {error}")

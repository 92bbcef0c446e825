#!/usr/bin/env python3
"""Phase margin of the feedback loops of zr_gm and zr_gen by double injection"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SWEEP = "dec 20 1 10g"
SIMULATOR_TROUBLE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|iteration limit|singular matrix|"
                               r"timestep too small|gmin stepping failed|source stepping failed")


@dataclass(frozen=True)
class Cut:
    """One terminal of one device, taken off the node that drives it."""

    device: str
    terminal: int
    node: str


@dataclass(frozen=True)
class Fixture:
    """A bench circuit holding the opened copy of one cell, and the loops that it breaks."""

    cell: str
    cuts: tuple
    include: str
    loops: tuple
    alive: tuple
    followers: tuple = ()


FIXTURES = (
    Fixture("zr_gm", (Cut("XM6", 1, "FB"),), "benches/loop_channel.inc",
            (("transconductor A, V_IN 0.18 V", "gm_a"), ("transconductor B, V_IN 0.31 V", "gm_b")),
            (("abs(i(vsa))", 0.05e-6, 5e-6), ("abs(i(vsb))", 0.05e-6, 5e-6)),
            (("gm_a", "VINA_SOURCE", "vina"), ("gm_b", "VINB_SOURCE", "vinb"))),
    Fixture("zr_gen", (Cut("XM28", 1, "X"), Cut("XM19", 1, "D1"), Cut("XM24", 1, "D2")), "benches/loop_gen.inc",
            (("reference core, flipped voltage follower", "fvf"), ("first delta-VGS cell", "delta1"),
             ("second delta-VGS cell", "delta2")),
            (("v(vptat)", 0.1, 0.4), ("v(vref)", 0.1, 0.45))),
)


def open_cell(netlist, cell, cuts):
    """A copy of cell named CELL_open in which cut k moves its terminal to a new port loopk_x and brings
    out the node that it left as the next port. With each such pair tied, the copy is the cell itself."""
    text = re.sub(r"[ \t]*\n\+[ \t]*", " ", netlist)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    ports, body = found[1].split(), found[2].split("\n")
    lower_ports = [port.lower() for port in ports]
    extra = []
    for index, cut in enumerate(cuts):
        rows = [row for row, line in enumerate(body) if line.split()[:1] and line.split()[0].lower() == cut.device.lower()]
        if len(rows) != 1:
            raise ValueError(f"{cell} has {len(rows)} devices named {cut.device}, not one")
        words = body[rows[0]].split()
        terminals = max(position for position, word in enumerate(words) if "=" not in word) - 1
        if not 0 <= cut.terminal < terminals:
            raise ValueError(f"{cell}.{cut.device} has no terminal {cut.terminal}: {body[rows[0]]}")
        if words[cut.terminal + 1].lower() != cut.node.lower():
            raise ValueError(f"{cell}.{cut.device} terminal {cut.terminal} is on {words[cut.terminal + 1]}, not {cut.node}")
        if cut.node.lower() in lower_ports + [port.lower() for port in extra]:
            raise ValueError(f"{cell}.{cut.node} is a port already, so it cannot be brought out as a probe port")
        words[cut.terminal + 1] = f"loop{index}_x"
        body[rows[0]] = " ".join(words)
        extra += [f"loop{index}_x", cut.node]
    return "\n".join([f".subckt {cell}_open {' '.join(ports + extra)}", *[line for line in body if line.strip()], f".ends {cell}_open", ""])


def loop_gain(voltage_x, voltage_y, probe_current):
    """Loop gain at one break by Middlebrook's double injection, which keeps the loading of both sides.

    voltage_x and voltage_y are v(x) and v(y) with the probe 'V x y ac 1' driven, and probe_current is i(V)
    with 'I 0 y ac 1' driven instead. Negative feedback gives a positive loop gain at low frequency.
    """
    voltage_x, voltage_y, probe_current = (np.asarray(value, dtype=complex) for value in (voltage_x, voltage_y, probe_current))
    if not voltage_x.shape == voltage_y.shape == probe_current.shape or voltage_x.ndim != 1 or voltage_x.size < 2:
        raise ValueError("the injection results differ in length or are empty")
    if not all(np.all(np.isfinite(value)) for value in (voltage_x, voltage_y, probe_current)):
        raise ValueError("the injection results hold a value that is not finite")
    if np.any(voltage_x == 0) or np.any(probe_current == 0):
        raise ValueError("the injection reached no node on the forward side of the break")
    voltage_ratio = -voltage_y / voltage_x
    current_ratio = -(1 + probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def follower_loop_gain(closed_loop):
    """Loop gain of a unity-gain follower from its closed-loop response H, as T = H / (1 - H)."""
    closed_loop = np.asarray(closed_loop, dtype=complex)
    if closed_loop.ndim != 1 or closed_loop.size < 2 or not np.all(np.isfinite(closed_loop)):
        raise ValueError("the closed-loop response is empty or not finite")
    return closed_loop / (1 - closed_loop)


def phase_margin(frequency, gain, first=False):
    """(phase margin in degrees, frequency in Hz) at the worst unity-gain crossing, or the first one.

    The phase is unwrapped from the lowest frequency, so a phase past -180 degrees gives a negative margin.
    A loop gain below 1 at every frequency cannot reach -1 and gets (180, None).
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain differ in length or are empty")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain)) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise ValueError("the frequency does not rise, or a value is not finite")
    if np.any(gain == 0):
        raise ValueError("the loop gain is exactly zero at some frequency")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[-1] >= 0:
        raise ValueError(f"the loop gain is still {np.exp(magnitude[-1]):.3g} at {frequency[-1]:.3g} Hz, where the sweep ends")

    # A gain above 1 where the sweep starts counts as a crossing there, so positive feedback gets no margin
    worst = (180.0 - abs(phase[0]), float(frequency[0])) if magnitude[0] > 0 else None
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        margin = 180.0 - abs(phase[index] + share * (phase[index + 1] - phase[index]))
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
        if first:
            break
    return worst or (180.0, None)


def read_wrdata(path, vectors):
    """(frequency, [complex vector, ...]) from an ngspice wrdata file of that many complex vectors."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path.name} cannot be read: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 3 * vectors:
        raise ValueError(f"{path.name} has {table.shape[1]} columns in {table.shape[0]} rows, not {3 * vectors} columns")
    frequency = table[:, 0]
    if any(not np.array_equal(frequency, table[:, 3 * column]) for column in range(vectors)):
        raise ValueError(f"{path.name} holds vectors on different frequencies")
    return frequency, [table[:, 3 * column + 1] + 1j * table[:, 3 * column + 2] for column in range(vectors)]


def deck_text(fixture, netlist_text, header, netlist, pdk_root):
    probes, control = [], ["op"]
    for number, (quantity, _, _) in enumerate(fixture.alive):
        control += [f"let alive{number} = {quantity}", f'echo "operating point {number}: $&alive{number}"']
    for _, prefix in fixture.loops:
        probes += [f"vprobe_{prefix} {prefix}_x {prefix}_y dc 0 ac 0", f"iprobe_{prefix} 0 {prefix}_y dc 0 ac 0"]
        control += [f"alter @vprobe_{prefix}[acmag] = 1", f"ac {SWEEP}", f"wrdata {prefix}_voltage.txt v({prefix}_x) v({prefix}_y)",
                    f"alter @vprobe_{prefix}[acmag] = 0", f"alter @iprobe_{prefix}[acmag] = 1", f"ac {SWEEP}",
                    f"wrdata {prefix}_current.txt i(vprobe_{prefix})", f"alter @iprobe_{prefix}[acmag] = 0"]
    for prefix, source, node in fixture.followers:
        control += [f"alter @{source}[acmag] = 1", f"ac {SWEEP}", f"wrdata {prefix}_follower.txt v({prefix}_y) v({node})",
                    f"alter @{source}[acmag] = 0"]
    return "\n".join([
        f"* Loop gain of {fixture.cell}",
        f'.include "{header}"', f'.include "{netlist}"', f'.include "{Path(pdk_root, STDCELL)}"',
        open_cell(netlist_text, fixture.cell, fixture.cuts),
        f'.include "{ROOT / fixture.include}"',
        *probes, ".control", *control, ".endc", ".end", ""])


def simulate(fixture, folder, header, netlist, pdk_root):
    name = f"loop_{fixture.cell}"
    fixture_text = (ROOT / fixture.include).read_text()
    for _, prefix in fixture.loops:
        if not all(re.search(rf"(?im)^x.*\s{prefix}_{side}\s", fixture_text) for side in "xy"):
            raise ValueError(f"{fixture.include} does not bring out the probe nodes {prefix}_x and {prefix}_y")
    deck = Path(folder, f"{name}.sp")
    deck.write_text(deck_text(fixture, Path(netlist).read_text(), header, netlist, pdk_root))
    outputs = [f"{prefix}_{kind}.txt" for _, prefix in fixture.loops for kind in ("voltage", "current")]
    for path in outputs + [f"{prefix}_follower.txt" for prefix, _, _ in fixture.followers]:
        Path(folder, path).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = Path(folder, f"{name}.log")
    log.write_text(done.stdout + done.stderr)
    trouble = SIMULATOR_TROUBLE.search(done.stdout + done.stderr)
    if done.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed on {deck.name} ({trouble[0].strip() if trouble else f'exit code {done.returncode}'}); see {log}")
    check_alive(fixture, done.stdout)


def check_alive(fixture, text):
    """Refuse an operating point where the bias has not started, since its loops would show too little gain."""
    for number, (quantity, low, high) in enumerate(fixture.alive):
        found = re.findall(rf"(?m)^operating point {number}: (\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"the operating point of {fixture.cell} did not print {quantity}")
        value = float(found[0])
        if not low <= value <= high:
            raise ValueError(f"{quantity} is {value:.4g} at the operating point of {fixture.cell}, outside {low:g} to {high:g}")
        print(f"loop: {quantity} is {value:.4g} at the operating point")


def report(fixture, folder):
    for title, prefix in fixture.loops:
        frequency, (voltage_x, voltage_y) = read_wrdata(Path(folder, f"{prefix}_voltage.txt"), 2)
        current_frequency, (probe_current,) = read_wrdata(Path(folder, f"{prefix}_current.txt"), 1)
        if not np.array_equal(frequency, current_frequency):
            raise ValueError(f"the two injections of {prefix} were swept on different frequencies")
        gain = loop_gain(voltage_x, voltage_y, probe_current)
        margin, crossing = phase_margin(frequency, gain)
        if crossing is None:
            print(f"loop: {title}, loop gain {np.max(np.abs(gain)):.3g} at most, so it never reaches 1")
        else:
            print(f"loop: {title}, unity gain at {crossing:.4g} Hz")
        print(f"pm_deg = {margin:.3f}")
    for prefix, _, _ in fixture.followers:
        frequency, (output, source) = read_wrdata(Path(folder, f"{prefix}_follower.txt"), 2)
        margin, _ = phase_margin(frequency, follower_loop_gain(output / source), first=True)
        print(f"loop: {prefix} checked as a closed unity-gain follower")
        print(f"follower_pm_deg = {margin:.3f}")


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"loop: {', '.join(missing)} not set; run this through signoff")
    folder, pdk_root = os.environ["SIGNOFF_DIR"], os.environ.get("PDK_ROOT", "/opt/pdk")
    for fixture in FIXTURES:
        print(f"loop: simulating {fixture.cell} with {len(fixture.loops)} loops broken", flush=True)
        simulate(fixture, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pdk_root)
        report(fixture, folder)


if __name__ == "__main__":
    main()

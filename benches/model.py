#!/usr/bin/env python3
"""ZARIN-RATIO real-number model bench"""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
import trim  # noqa: E402

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RTL = ["rtl/zr_ctrl.sv", "rtl/zr_sync.sv", "rtl/zr_clock_mux.sv", "rtl/zr_clock_gate.sv",
       "rtl/zr_ripple.sv", "rtl/zr_toggle.sv", "rtl/zr_trim.sv", "model/zr_analog_model.sv", "model/zr_model_top.sv"]

# Table temperatures lie off the check points, so that the check sees the interpolation
TABLE_TEMPS = (-30.0, 5.0, 45.0, 90.0)
CHECK_TEMPS = (-20.0, 0.0, 27.0, 70.0, 85.0)
SWEEP_TEMPS = tuple(float(temp) for temp in range(-20, 86, 5))
GEN_TEMPS = (-20, 85, 5)
PTAT_INPUTS = 5
REF_SPREAD = 0.01
CODE_BITS = 12
PARAMETERS = "zr_model_params.svh"

# Ideal channels for the generator alone: f = k V, which the log-log interpolation keeps exactly
IDEAL_MHZ_PER_V = 40.0
IDEAL_INPUTS = (0.1, 0.4)
IDEAL_WAKE_US = 5.0

# The ring period depends on the time step and the tolerances by a few percent, and looser
# settings do not cancel between the table and the check, so both keep these
STEP = "5n"
RELTOL = "1e-4"

# Run the independent decks of a corner at once, each ngspice single-threaded, on the cores
# that other runs leave idle. The table of each temperature is split in two decks, so that no
# deck holds up the rest.
CORES = len(os.sched_getaffinity(0))
TABLE_PARTS = 2

SIMULATOR_TROUBLE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|iteration limit|singular matrix|"
                               r"timestep too small|gmin stepping failed|source stepping failed|no such vector")


class BenchError(RuntimeError):
    pass


def figure_lines(text, name):
    """Values printed as 'name = value' or 'name key=value ...' lines, in order."""
    return re.findall(rf"(?m)^{re.escape(name)}\b(.*)$", text)


def fields(line):
    found = dict(re.findall(r"(\w+)=(\S+)", line))
    return {key: float(value) for key, value in found.items()}


def ngspice(folder, name, text):
    """Run one deck in batch mode, refusing any run that reports trouble."""
    deck = Path(folder, f"{name}.sp")
    deck.write_text(text)
    print(f"model: simulating {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(output)
    trouble = SIMULATOR_TROUBLE.search(output)
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name} ({reason}); see {name}.log")
    return output


class IdleCores:
    """Lets a deck start while fewer tasks than cores are runnable, or when none of ours runs.
    Sign-off already runs a job on every core, and more processes than cores only slow each
    one down. Which deck waits never changes a figure."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = 0

    @staticmethod
    def runnable():
        return int(Path("/proc/loadavg").read_text().split()[3].split("/")[0])

    def __enter__(self):
        while True:
            with self.lock:
                # count this thread out, and give a started deck a moment to show up
                if self.running == 0 or self.runnable() - 1 < CORES:
                    self.running += 1
                    time.sleep(1)
                    return self
            time.sleep(2)

    def __exit__(self, *error):
        with self.lock:
            self.running -= 1


def run_all(function, calls, gate=None):
    """function(*arguments) for each key of calls, on idle cores if a gate is given, and
    otherwise on every core; the first failure ends the rest that have not started, and is raised."""
    def call(arguments):
        if gate is None:
            return function(*arguments)
        with gate:
            return function(*arguments)

    with ThreadPoolExecutor(CORES) as pool:
        futures = {key: pool.submit(call, arguments) for key, arguments in calls.items()}
        try:
            return {key: future.result() for key, future in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def deck_head(title, header, netlist, pdk_root):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{Path(pdk_root, STDCELL)}"']
    return "\n".join(lines) + "\n"


def analog_core():
    """zr_analog from its SPICE file, with its includes dropped, since the cells come from the netlist under test."""
    text = (ROOT / "spice/zr_analog.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


# Generator

def generator(folder, head):
    start, stop, step = GEN_TEMPS
    control = [".control", "save vptat vref", f"dc temp {start} {stop} {step}",
               "let count = length(v(vptat))", "let k = 0", "while k < count",
               f"  let t_now = {start} + {step}*k", "  let p_now = v(vptat)[k]", "  let r_now = v(vref)[k]",
               '  echo "gen temp=$&t_now vptat=$&p_now vref=$&r_now"', "  let k = k + 1", "end", ".endc", ".end"]
    text = head + f'.include "{ROOT / "benches/model_gen.inc"}"\n' + "\n".join(control) + "\n"
    output = ngspice(folder, "model_gen", text)
    rows = [fields(line) for line in figure_lines(output, "gen")]
    expected = len(range(start, stop + 1, step))
    if len(rows) != expected or any(set(row) != {"temp", "vptat", "vref"} for row in rows):
        raise BenchError(f"the generator run printed {len(rows)} complete points, not {expected}")
    temps = np.array([row["temp"] for row in rows])
    return temps, np.array([row["vptat"] for row in rows]), np.array([row["vref"] for row in rows])


def quadratic(temps, volts):
    """c0, c1, c2 of V(T) = c0 + c1 (T - 27) + c2 (T - 27)^2, and the largest residual."""
    c2, c1, c0 = np.polyfit(temps - 27.0, volts, 2)
    residual = np.max(np.abs(np.polyval([c2, c1, c0], temps - 27.0) - volts))
    return (c0, c1, c2), residual


def table_inputs(vptat, vref):
    """Inputs spread over V_PTAT's range, and two close around V_REF's."""
    ptat = np.geomspace(0.97 * vptat.min(), 1.03 * vptat.max(), PTAT_INPUTS)
    ref = np.array([vref.min() * (1 - REF_SPREAD), vref.max() * (1 + REF_SPREAD)])
    inputs = np.unique(np.round(np.concatenate([ptat, ref]), 5))
    if len(inputs) != PTAT_INPUTS + 2:
        raise BenchError(f"table inputs coincide: {inputs}")
    return inputs


# Channel table

def rise_times(path, column, threshold):
    """Interpolated rising crossings of one vector in a wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    time, volts = data[:, 2 * column], data[:, 2 * column + 1]
    index = np.where((volts[:-1] < threshold) & (volts[1:] >= threshold))[0]
    return time[index] + (threshold - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def mean_period(rises, skip, start=0.0, stop=np.inf):
    """Period from a straight-line fit of rise time against rise number, over the rises
    between start and stop less the first few. The rings pull each other's periods at
    their beat rate, which the fit averages far better than the span between two edges."""
    chosen = rises[(rises > start) & (rises < stop)][skip:]
    if len(chosen) < 8:
        raise BenchError(f"only {len(chosen)} ring edges in a measuring window, fewer than 8")
    return np.polyfit(np.arange(len(chosen)), chosen, 1)[0]


def pairings(count):
    """Input pairs for rings A and B, one run each, so that both rings see every input while
    their frequencies stay far apart, where they cannot lock."""
    shift = count // 2
    return [(index, (index + shift) % count) for index in range(count)]


def table_deck(head, inputs, temp_index, part):
    """One deck for one table temperature: a run for each input pairing in its part."""
    temp = TABLE_TEMPS[temp_index]
    control = [".control", "let supply = @VDDA[dc]", "let half = supply/2"]
    for run_index, (input_a, input_b) in list(enumerate(pairings(len(inputs))))[part::TABLE_PARTS]:
        name = f"table_{temp_index}_{run_index}.txt"
        control += ["destroy all", "delete all", "reset", f"option temp={temp}", f"option reltol={RELTOL}",
                    f"alter VINA dc = {inputs[input_a]}", f"alter VINB dc = {inputs[input_b]}", "save clk_a clk_b",
                    # size the run from its first periods, or stop at 40 us, which fails the run
                    "stop when time > 1.5u", f"tran {STEP} 40u",
                    "meas tran third_a when v(clk_a)=$&half rise=3", "meas tran third_b when v(clk_b)=$&half rise=3",
                    "meas tran fifth_a when v(clk_a)=$&half rise=5", "meas tran fifth_b when v(clk_b)=$&half rise=5",
                    "let slowest = (fifth_a - third_a)/2", "if fifth_b - third_b gt fifth_a - third_a",
                    "  let slowest = (fifth_b - third_b)/2", "end", "let t_end = third_a + 10*slowest",
                    "if third_b gt third_a", "  let t_end = third_b + 10*slowest", "end",
                    "delete all", "stop when time > $&t_end", "resume",
                    f"wrdata {name} v(clk_a) v(clk_b)", f'echo "table file={temp_index}.{run_index} half=$&half"']
    control += [".endc", ".end"]
    return head + f'.include "{ROOT / "benches/model_pair.inc"}"\n' + "\n".join(control) + "\n"


def channel_table(folder, inputs, outputs):
    """Ring frequencies in MHz of the drawn pair at each table temperature and input, from the
    outputs of the table decks."""
    runs = pairings(len(inputs))
    halves = [fields(line)["half"] for temp_index in range(len(TABLE_TEMPS)) for part in range(TABLE_PARTS)
              for line in figure_lines(outputs[f"model_pair_{temp_index}_{part}"], "table")]
    if len(halves) != len(TABLE_TEMPS) * len(runs):
        raise BenchError(f"the pair runs wrote {len(halves)} tables, not {len(TABLE_TEMPS) * len(runs)}")

    # Fit each ring's period after its fourth rise
    table = np.zeros((2, len(TABLE_TEMPS), len(inputs)))
    for temp_index in range(len(TABLE_TEMPS)):
        for run_index, (input_a, input_b) in enumerate(runs):
            path = Path(folder, f"table_{temp_index}_{run_index}.txt")
            for ring, column in ((0, input_a), (1, input_b)):
                period = mean_period(rise_times(path, ring, halves[0]), 4)
                table[ring, temp_index, column] = 1e-6 / period
            path.unlink()
    if not np.all(table > 0) or np.any(np.diff(table, axis=2) <= 0):
        raise BenchError("the channel table is incomplete or does not rise with input")
    return table


def write_parameters(path, wake_us, ptat, ref, temps, inputs, table):
    """The model's parameters as statements of an include, which the model compiles in."""
    def statements(name, values, digits):
        return " ".join(f"{name}[{index}] = {value:.{digits}g};" for index, value in enumerate(values))

    lines = ["// Model parameters of one corner, written by benches/model.py", f"wake_us = {wake_us:.6g};",
             statements("vptat_coeff", ptat, 9), statements("vref_coeff", ref, 9), "",
             f"temp_count = {len(temps)};", statements("table_temp", temps, 6),
             f"input_count = {len(inputs)};", statements("table_input", inputs, 6), ""]
    for ring, rows in zip(("freq_a", "freq_b"), table):
        lines += [statements(f"{ring}[{index}]", row, 8) for index, row in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def write_table(path, temps, inputs, table):
    with open(path, "w") as out:
        out.write("ring,temp_c,input_v,freq_mhz\n")
        for ring, rows in zip("ab", table):
            for temp, row in zip(temps, rows):
                out.writelines(f"{ring},{temp:g},{volts:.6g},{mhz:.8g}\n" for volts, mhz in zip(inputs, row))


# Analog core on transistors

def wake_deck(head):
    """PD_N rises at 0.2 us from the power-down state; stop at each ring's first edge."""
    control = [".control", "let supply = @VDDA[dc]", "let half = supply/2",
               "save clk_a clk_b", "option temp=27", f"option reltol={RELTOL}",
               "alter @VEN[pwl] = [ 0 0 0.2u 0 0.201u $&supply ]", "alter @VSW[pwl] = [ 0 0 1 0 ]",
               "stop when time > 0.3u", f"tran {STEP} 30u", "delete all", "stop when v(clk_a) > $&half", "resume",
               "delete all", "stop when v(clk_b) > $&half", "resume",
               "meas tran first_a when v(clk_a)=$&half rise=1", "meas tran first_b when v(clk_b)=$&half rise=1",
               "let wake_us = (first_a - 0.2u)*1e6", "if first_b gt first_a", "  let wake_us = (first_b - 0.2u)*1e6",
               "end", 'echo "wake us=$&wake_us"', ".endc", ".end"]
    return head + analog_core() + "\n" + f'.include "{ROOT / "benches/model_core.inc"}"\n' + "\n".join(control) + "\n"


def core_deck(head, temp_index):
    """Both swap states of zr_analog at one check temperature."""
    temp = CHECK_TEMPS[temp_index]
    control = [".control", "let supply = @VDDA[dc]", "let half = supply/2",
               f"option temp={temp}", f"option reltol={RELTOL}", "save clk_a clk_b swap",
               "alter @VEN[pwl] = [ 0 $&supply 1 $&supply ]", "alter @VSW[pwl] = [ 0 0 1 0 ]",
               "stop when time > 1.2u", f"tran {STEP} 40u",
               "meas tran third_a when v(clk_a)=$&half rise=3", "meas tran third_b when v(clk_b)=$&half rise=3",
               "meas tran fifth_a when v(clk_a)=$&half rise=5", "meas tran fifth_b when v(clk_b)=$&half rise=5",
               "let slowest = (fifth_a - third_a)/2", "if fifth_b - third_b gt fifth_a - third_a",
               "  let slowest = (fifth_b - third_b)/2", "end",
               # swap after 13 cycles of the slower ring, measure 6 of its cycles later, leave room after
               "let t_swap = third_a + 13*slowest", "if third_b gt third_a", "  let t_swap = third_b + 13*slowest",
               "end", "let t_swap_end = t_swap + 1e-9", "let t_second = t_swap + 6*slowest",
               "let t_end = t_second + 13*slowest",
               "alter @VSW[pwl] = [ 0 0 $&t_swap 0 $&t_swap_end $&supply ]", "delete all",
               "stop when time > $&t_end", "resume",
               "meas tran swap_seen when v(swap)=$&half rise=1",
               f"wrdata core_{temp_index}.txt v(clk_a) v(clk_b)",
               f'echo "core temp={temp} swap=$&swap_seen second=$&t_second half=$&half"', ".endc", ".end"]
    return head + analog_core() + "\n" + f'.include "{ROOT / "benches/model_core.inc"}"\n' + "\n".join(control) + "\n"


def core_ratios(folder, outputs):
    """Swap-averaged ring frequency ratio of zr_analog at the check temperatures, and the wake-up
    delay, from the outputs of the core decks."""
    wake = [fields(line) for line in figure_lines(outputs["model_wake"], "wake")]
    rows = [fields(line) for index in range(len(CHECK_TEMPS)) for line in figure_lines(outputs[f"model_core_{index}"], "core")]
    if len(wake) != 1 or "us" not in wake[0]:
        raise BenchError("the wake-up run printed no wake-up delay")
    if len(rows) != len(CHECK_TEMPS) or any(set(row) != {"temp", "swap", "second", "half"} for row in rows):
        raise BenchError(f"the core runs printed {len(rows)} complete temperatures, not {len(CHECK_TEMPS)}")

    # Fit both rings in each swap state: from the fifth rise to the swap, and after the gap
    ratios = {}
    for index, row in enumerate(rows):
        path = Path(folder, f"core_{index}.txt")
        rises = [rise_times(path, ring, row["half"]) for ring in (0, 1)]
        before = [mean_period(edges, 4, stop=row["swap"]) for edges in rises]
        after = [mean_period(edges, 0, start=row["second"]) for edges in rises]
        ratios[row["temp"]] = (before[1] / before[0] + after[0] / after[1]) / 2
        path.unlink()
    return wake[0]["us"], ratios


# Model with the control and the trim unit in Icarus

def compile_model(folder):
    """Model, control and trim unit in one image, with the parameters that folder holds. Icarus
    looks for an include in its working folder before any -I folder, so it runs in folder."""
    folder = Path(folder).resolve()
    binary = folder / "zr_model_top.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-s", "zr_model_top", "-o", str(binary),
               *[str(ROOT / path) for path in RTL]]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the model: {(done.stdout + done.stderr).strip()[:400]}")
    return binary


def model_code(binary, temp, gain_word=0, offset_word=0):
    """Code and temperature word of the first 12-bit conversion at temp."""
    command = ["vvp", "-n", str(binary), f"+temp_c={temp}", "+win=1",
               f"+gain={gain_word}", f"+offset={offset_word}", "+conversions=1"]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    codes = [fields(line.replace(" = ", "=")) for line in re.findall(r"(?m)^code = .*$", output)]
    if done.returncode != 0 or re.search(r"(?i)fatal|error", output) or len(codes) != 1:
        raise BenchError(f"the model run at {temp} C failed: {output.strip()[-400:]}")
    last = codes[-1]
    if last.get("code_win") != 1 or "code" not in last or "temp_word" not in last:
        raise BenchError(f"the model run at {temp} C printed an unreadable code line")
    word = int(last["temp_word"])
    return int(last["code"]), word - 65536 if word >= 32768 else word


def trimmed_sweep(binary, temps):
    """Trim words from the codes at 0 and 70 C, then the code and reading error at each of temps."""
    code_low, _ = model_code(binary, trim.TRIM_LOW_C)
    code_high, _ = model_code(binary, trim.TRIM_HIGH_C)
    gain_word, offset_word = trim.trim_words(code_low, 1, code_high, 1)
    print(f"model: codes {code_low} at 0 C and {code_high} at 70 C give gain_word {gain_word}, offset_word {offset_word}")

    # Sweep with the words applied
    codes, errors = {}, {}
    results = run_all(model_code, {temp: (binary, temp, gain_word, offset_word) for temp in temps})
    for temp in temps:
        code, word = results[temp]
        codes[temp] = code
        errors[temp] = word / trim.OFFSET_STEPS - temp
        print(f"model: {temp:5.1f} C code {code:5d} reads {word / trim.OFFSET_STEPS:8.3f} C, error {errors[temp]:+.3f} C")
    return codes, errors


def generator_curves(folder, head):
    temps, vptat, vref = generator(folder, head)
    ptat, ptat_residual = quadratic(temps, vptat)
    ref, ref_residual = quadratic(temps, vref)
    print(f"model: V_PTAT {vptat.min():.4f} to {vptat.max():.4f} V, quadratic within {ptat_residual * 1e3:.3f} mV")
    print(f"model: V_REF {vref.min():.4f} to {vref.max():.4f} V, quadratic within {ref_residual * 1e3:.3f} mV")
    return vptat, vref, ptat, ref


def ideal_table():
    """Inputs and a one-temperature table of both rings at IDEAL_MHZ_PER_V."""
    inputs = np.array(IDEAL_INPUTS)
    return inputs, np.full((2, 1, len(inputs)), IDEAL_MHZ_PER_V * inputs)


def generator_alone(folder, head):
    """Trim error and ratio at 85 C of the generator's curves through the model, with both channels ideal."""
    _, _, ptat, ref = generator_curves(folder, head)
    inputs, table = ideal_table()
    print(f"model: both channels at {IDEAL_MHZ_PER_V:g} MHz/V")
    write_parameters(folder / PARAMETERS, IDEAL_WAKE_US, ptat, ref, (27.0,), inputs, table)

    codes, errors = trimmed_sweep(compile_model(folder), SWEEP_TEMPS)
    print(f"trim_error_c = {max(abs(error) for error in errors.values()):.4f}")
    print(f"ratio_85 = {codes[85.0] / 2 ** CODE_BITS:.4f}")


def whole_core(folder, head):
    vptat, vref, ptat, ref = generator_curves(folder, head)

    # Channel table and transistor ratios, the longest decks first
    inputs = table_inputs(vptat, vref)
    decks = {f"model_pair_{index}_{part}": table_deck(head, inputs, index, part)
             for index in range(len(TABLE_TEMPS)) for part in range(TABLE_PARTS)}
    decks |= {f"model_core_{index}": core_deck(head, index) for index in range(len(CHECK_TEMPS))}
    decks["model_wake"] = wake_deck(head)
    outputs = run_all(ngspice, {name: (folder, name, text) for name, text in decks.items()}, IdleCores())
    table = channel_table(folder, inputs, outputs)
    for ring, rows in zip("AB", table):
        for temp, row in zip(TABLE_TEMPS, rows):
            print(f"model: ring {ring} at {temp:g} C: " + ", ".join(f"{f:.4f} MHz at {v:.4f} V" for v, f in zip(inputs, row)))
    wake_us, transistor = core_ratios(folder, outputs)
    print(f"model: wake-up to the first ring edges {wake_us:.3f} us")
    write_parameters(folder / PARAMETERS, wake_us, ptat, ref, TABLE_TEMPS, inputs, table)
    write_table(folder / "model_table.csv", TABLE_TEMPS, inputs, table)

    # Trim at 0 and 70 C, and sweep
    codes, errors = trimmed_sweep(compile_model(folder), sorted(set(SWEEP_TEMPS) | set(CHECK_TEMPS)))
    sweep_errors = [errors[temp] for temp in SWEEP_TEMPS]
    steps = [codes[high] - codes[low] for low, high in zip(SWEEP_TEMPS, SWEEP_TEMPS[1:])]
    if min(steps) <= 0:
        raise BenchError("the model's code does not rise with temperature over the sweep")
    step_c = SWEEP_TEMPS[1] - SWEEP_TEMPS[0]

    # Model against transistors
    differences = {}
    for temp in CHECK_TEMPS:
        model_ratio = codes[temp] / 2 ** CODE_BITS
        differences[temp] = 100 * (model_ratio / transistor[temp] - 1)
        print(f"model: {temp:5.1f} C ratio {model_ratio:.5f} model, {transistor[temp]:.5f} transistors, "
              f"{differences[temp]:+.3f}%")

    # Keep the sweep and the check for the datasheet's plots
    with open(folder / "model_sweep.csv", "w") as sweep:
        sweep.write("temp_c,code,reading_c,error_c\n")
        for temp in sorted(codes):
            sweep.write(f"{temp:g},{codes[temp]},{temp + errors[temp]:.4f},{errors[temp]:.4f}\n")
    with open(folder / "model_check.csv", "w") as check:
        check.write("temp_c,model_ratio,transistor_ratio,difference_pct\n")
        for temp in CHECK_TEMPS:
            check.write(f"{temp:g},{codes[temp] / 2 ** CODE_BITS:.6f},{transistor[temp]:.6f},{differences[temp]:.4f}\n")

    print(f"trim_error_c = {max(abs(error) for error in sweep_errors):.4f}")
    print(f"resolution_c = {max(step_c / step for step in steps):.5f}")
    print(f"ratio_error_pct = {max(abs(difference) for difference in differences.values()):.4f}")


def main():
    parser = argparse.ArgumentParser(description="Real-number model bench, run through signoff")
    parser.add_argument("--generator", action="store_true",
                        help="the generator alone, through the model with ideal channels")
    arguments = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"model: {', '.join(missing)} not set; run this through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    head = deck_head("ZARIN-RATIO model bench", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     os.environ.get("PDK_ROOT", "/opt/pdk"))
    if arguments.generator:
        generator_alone(folder, head)
    else:
        whole_core(folder, head)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, OSError) as error:
        sys.exit(f"model: {error}")

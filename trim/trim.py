#!/usr/bin/env python3
"""ZARIN-RATIO two-point trim"""

import argparse
import math
import random
import re
import shlex
import sys
from fractions import Fraction
from pathlib import Path

TRIM_LOW_C = 0
TRIM_HIGH_C = 70
CODE_MAX = 8191
GAIN_STEPS = 32
OFFSET_STEPS = 16
WORD_MIN = -32768
WORD_MAX = 32767
RATIO_VALUE = re.compile(r"(?<![\w.])ratio_t(-?\d+)[ \t]*=[ \t]*([^\s,]*)")


class TrimError(ValueError):
    pass


def window_bits(code_win):
    if code_win not in (0, 1):
        raise TrimError(f"CODE_WIN must be 0 or 1, not {code_win!r}")
    return 12 if code_win else 8


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise TrimError(f"code must be an integer from 0 to {CODE_MAX}, not {code!r}")
    return code


def round_half_up(value):
    return math.floor(Fraction(value) + Fraction(1, 2))


def saturate_int16(value):
    return max(WORD_MIN, min(WORD_MAX, value))


def code_ratio(code, code_win):
    return Fraction(check_code(code), 2 ** window_bits(code_win))


def temperature_word(code, code_win, gain_word, offset_word):
    """Temperature word in 1/16 C, exactly as the trim unit computes it."""
    bits = window_bits(code_win)
    check_code(code)
    if not isinstance(gain_word, int) or not 0 <= gain_word <= 0xFFFF:
        raise TrimError(f"gain word must be an integer in 0..65535, not {gain_word!r}")
    if not isinstance(offset_word, int) or not WORD_MIN <= offset_word <= WORD_MAX:
        raise TrimError(f"offset word must be an integer in {WORD_MIN}..{WORD_MAX}, not {offset_word!r}")
    scaled = (gain_word * code + 2 ** bits) >> (bits + 1)
    return saturate_int16(offset_word + scaled)


def trim_words(code_low, win_low, code_high, win_high, temp_low=TRIM_LOW_C, temp_high=TRIM_HIGH_C):
    """Gain and offset words from the codes at the two trim temperatures."""
    ratio_low = code_ratio(code_low, win_low)
    ratio_high = code_ratio(code_high, win_high)
    if not ratio_high > ratio_low > 0:
        raise TrimError(f"ratios must be positive and rise with temperature: "
                        f"{float(ratio_low):.6f} at {temp_low} C, {float(ratio_high):.6f} at {temp_high} C")

    gain = (Fraction(temp_high) - Fraction(temp_low)) / (ratio_high - ratio_low)
    gain_word = round_half_up(gain * GAIN_STEPS)
    if not 0 <= gain_word <= 0xFFFF:
        raise TrimError(f"gain word {gain_word} is outside 0..65535 ({float(gain):.2f} C per unit ratio)")

    # Take the offset from the rounded gain, so that the low trim point stays exact
    offset = Fraction(temp_low) - Fraction(gain_word, GAIN_STEPS) * ratio_low
    offset_word = round_half_up(offset * OFFSET_STEPS)
    if not WORD_MIN <= offset_word <= WORD_MAX:
        raise TrimError(f"offset word {offset_word} is outside {WORD_MIN}..{WORD_MAX} ({float(offset):.2f} C)")
    return gain_word, offset_word


def read_ratios(text, temps=(TRIM_LOW_C, TRIM_HIGH_C)):
    """Ratios printed by the ratio bench as 'ratio_tT = value', keyed by T."""
    found = {}
    for match in RATIO_VALUE.finditer(text):
        temp = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise TrimError(f"garbled ratio at {temp} C: {match[2]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise TrimError(f"ratio at {temp} C is not a positive number: {match[2]!r}")
        if temp in found and found[temp] != value:
            raise TrimError(f"two different ratios at {temp} C: {found[temp]} and {value}")
        found[temp] = value
    missing = [temp for temp in temps if temp not in found]
    if missing:
        raise TrimError("no ratio printed at " + ", ".join(f"{temp} C" for temp in missing))
    return {temp: found[temp] for temp in temps}


def ratio_code(ratio):
    """12-bit code (CODE_WIN 1) nearest to a frequency ratio."""
    code = round_half_up(Fraction(ratio) * 4096)
    if not 0 < code <= CODE_MAX:
        raise TrimError(f"ratio {ratio} gives code {code}, outside 1..{CODE_MAX} at the 12-bit window")
    return code


def words_include(gain_word, offset_word, ratios, codes, run, command):
    low, high = TRIM_LOW_C, TRIM_HIGH_C
    return "".join([
        "* Conversion words, generated; do not edit\n",
        f"* Written by: {command}\n",
        f"* From: {run}\n",
        f"* Ratio {ratios[low]:.6f} at {low} C and {ratios[high]:.6f} at {high} C, "
        f"12-bit codes {codes[low]} and {codes[high]}\n",
        f"* gain_word = {gain_word}, offset_word = {offset_word}\n",
        f".param word_gain={gain_word / GAIN_STEPS:.5f}\n",
        f".param word_offset={offset_word / OFFSET_STEPS:.4f}\n",
    ])


def trim_cases(seed=1, count=400):
    """Inputs and expected temperature words for the trim unit's testbench."""
    cases = []

    # Typical words at both windows
    gain, offset = trim_words(2662, 1, 3270, 1)
    for code_win, bits in ((1, 12), (0, 8)):
        for code in (0, 1, 2 ** bits // 2, 2 ** bits - 1, 2 ** bits, CODE_MAX):
            cases.append((code, code_win, gain, offset))
    cases.append((166, 0, *trim_words(166, 0, 204, 0)))
    cases.append((3270, 1, *trim_words(2662, 1, 204, 0)))

    # Rounding edges, with the product one below, at and one above half a step
    for code_win, bits in ((1, 12), (0, 8)):
        half = 2 ** bits
        for code in (half - 1, half, half + 1):
            cases.append((code, code_win, 1, 0))
            cases.append((code, code_win, 3, 0))
        for code in (4095, 1337, CODE_MAX):
            for gain_word in range(1, 0x10000):
                if (gain_word * code) % (2 * half) == half:
                    cases.append((code, code_win, gain_word, -7))
                    cases.append((code, code_win, gain_word - 1, -7))
                    break

    # Both ends of the word
    cases.extend([
        (0, 1, 0xFFFF, WORD_MIN),
        (0, 0, 0, WORD_MIN),
        (0, 1, 0, WORD_MAX),
        (1, 1, 0x2000, WORD_MAX - 1),
        (1, 1, 0x2000, WORD_MAX),
        (1, 1, 0x1000, WORD_MAX),
        (CODE_MAX, 0, 0xFFFF, WORD_MAX),
        (CODE_MAX, 1, 0xFFFF, WORD_MIN),
        (CODE_MAX, 0, 0xFFFF, WORD_MIN),
        (CODE_MAX, 1, 0x7FFF, 0),
        (4096, 1, 0x3FFF, 16384),
        (4096, 1, 0x4000, 16384),
    ])

    # Random words over every magnitude, with codes up to twice the window
    draw = random.Random(seed)
    for _ in range(count):
        code_win = draw.randrange(2)
        code = draw.randrange(min(CODE_MAX, 2 ** (window_bits(code_win) + 1)) + 1)
        gain_word = draw.randrange(0x10000) >> draw.randrange(12)
        offset_word = draw.randrange(WORD_MIN, WORD_MAX + 1) >> draw.randrange(12)
        cases.append((code, code_win, gain_word, offset_word))

    return [(*case, temperature_word(*case)) for case in cases]


def cases_text(command, seed=1, count=400):
    lines = [f"# Written by: {command}", "# code code_win gain offset temp"]
    lines += [" ".join(str(value) for value in case) for case in trim_cases(seed, count)]
    return "\n".join(lines) + "\n"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"trim: {message}")


def command_line(argv):
    return shlex.join(["trim/trim.py", *argv])


def run_words(args):
    gain_word, offset_word = trim_words(args.code0, args.win0, args.code70, args.win70)
    print(f"gain_word = {gain_word}")
    print(f"offset_word = {offset_word}")


def run_ratios(args):
    print(f"trim: reading the ratio bench output {args.log}", flush=True)
    try:
        text = sys.stdin.read() if args.log == "-" else Path(args.log).read_text()
    except OSError as error:
        raise TrimError(f"cannot read {args.log}: {error.strerror}") from None
    ratios = read_ratios(text)
    codes = {temp: ratio_code(ratio) for temp, ratio in ratios.items()}
    gain_word, offset_word = trim_words(codes[TRIM_LOW_C], 1, codes[TRIM_HIGH_C], 1)
    for temp in (TRIM_LOW_C, TRIM_HIGH_C):
        print(f"ratio_t{temp} = {ratios[temp]:.6f}")
        print(f"code_t{temp} = {codes[temp]}")
    print(f"gain_word = {gain_word}")
    print(f"offset_word = {offset_word}")
    if args.include:
        command = command_line(args.argv)
        Path(args.include).write_text(words_include(gain_word, offset_word, ratios, codes, args.source, command))
        print(f"trim: wrote {args.include}")


def run_temp(args):
    print(f"temp_word = {temperature_word(args.code, args.win, args.gain, args.offset)}")


def run_cases(args):
    Path(args.out).write_text(cases_text(command_line(args.argv), args.seed, args.count))
    print(f"trim: wrote {args.out}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = Parser(prog="trim.py", description="ZARIN-RATIO two-point trim at 0 and 70 C")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    words = commands.add_parser("words", help="gain and offset words from the codes at 0 and 70 C")
    words.add_argument("--code0", type=int, required=True)
    words.add_argument("--win0", type=int, required=True, help="CODE_WIN of code0")
    words.add_argument("--code70", type=int, required=True)
    words.add_argument("--win70", type=int, required=True, help="CODE_WIN of code70")
    words.set_defaults(action=run_words)

    ratios = commands.add_parser("ratios", help="words from the ratio bench output, as 12-bit codes")
    ratios.add_argument("log", help="output of the ratio bench, or - for standard input")
    ratios.add_argument("--include", help="conversion words file to write")
    ratios.add_argument("--run", default="the ratio bench at tt",
                        dest="source", help="run that printed the ratios, for the file header")
    ratios.set_defaults(action=run_ratios)

    temp = commands.add_parser("temp", help="temperature word of one code")
    temp.add_argument("--code", type=int, required=True)
    temp.add_argument("--win", type=int, required=True)
    temp.add_argument("--gain", type=int, required=True)
    temp.add_argument("--offset", type=int, required=True)
    temp.set_defaults(action=run_temp)

    cases = commands.add_parser("cases", help="cases file for the trim unit's testbench")
    cases.add_argument("out")
    cases.add_argument("--seed", type=int, default=1)
    cases.add_argument("--count", type=int, default=400)
    cases.set_defaults(action=run_cases)

    args = parser.parse_args(argv)
    args.argv = argv
    try:
        args.action(args)
    except TrimError as error:
        sys.exit(f"trim: {error}")


if __name__ == "__main__":
    main()

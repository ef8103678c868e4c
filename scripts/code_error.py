#!/usr/bin/env python3
"""Code error of a whole-circuit run: the codes, pair sums and offset that the logic wrote, against what they should be."""

import argparse
import math
import pathlib
import re
import sys

FULL_SCALE = 2.4  # V differential, from references of 0.3 and 1.5 V
LSB = FULL_SCALE / 1024
RTL = pathlib.Path(__file__).resolve().parents[1] / "rtl/sar_logic.sv"
STIMULUS_BIT = 5

# A plate code bit of 1 puts vrefp on the p-side bottom plate and vrefn on the n side while the
# top plates sample vcm. That is the charge of a positive input on that capacitor, so the
# conversion returns +W_k for it and -W_k for a 0.
ARRAY_SIGN = 1


class BadInput(Exception):
    pass


def expected_code(vin):
    """round(512 + vin / LSB), clamped to the code range. Halves round up."""
    return min(1023, max(0, math.floor(512 + vin / LSB + 0.5)))


def read_weights(text):
    """The ten design weights in LSB from the localparams W0_DESIGN .. W9_DESIGN of the logic."""
    found = dict(re.findall(r"localparam\s+logic\s+\[19:0\]\s+W(\d)_DESIGN\s*=\s*20'd(\d+)\s*;", text))
    if sorted(found) != [str(k) for k in range(10)]:
        raise BadInput("the logic does not define exactly W0_DESIGN to W9_DESIGN as 20'd constants")
    return [int(found[str(k)]) / 1024 for k in range(10)]


def design_sum(plate, weights):
    """Sum of the design weights with the plate code's signs, bit 9 first in the string."""
    if not re.fullmatch(r"[01]{10}", plate):
        raise BadInput(f"plate code {plate!r} is not ten bits")
    signs = [1 if bit == "1" else -1 for bit in reversed(plate)]
    return ARRAY_SIGN * sum(sign * weight for sign, weight in zip(signs, weights))


def read_levels(text):
    """[(start_ns, end_ns, vin)] from lines 'start_ns end_ns vin_volts'; # starts a comment."""
    levels = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            start, end, vin = (float(word) for word in words)
        except ValueError:
            raise BadInput(f"levels line {number} is not 'start_ns end_ns vin': {line!r}") from None
        if not end > start or abs(vin) > FULL_SCALE:
            raise BadInput(f"levels line {number} has an empty window or a level outside full scale: {line!r}")
        if levels and start < levels[-1][1]:
            raise BadInput(f"levels line {number} overlaps the level before it")
        levels.append((start, end, vin))
    if not levels:
        raise BadInput("the levels file holds no level")
    return levels


def finite(word, number, line):
    try:
        value = float(word)
    except ValueError:
        raise BadInput(f"codes line {number} has no number: {line!r}") from None
    if not math.isfinite(value):
        raise BadInput(f"codes line {number} has no finite value: {line!r}")
    return value


def read_codes(text):
    """The lines that the co-simulated logic wrote, as a dict: codes [(code, sample_ns)], pairs
    [(which, plate, sum)], zeros [sum of each offset conversion], stimulus, offset (value, conversions),
    registers and register_file, readback [(address, value)], and from triggered or background runs starts [edge],
    samples [edge], conversions [(decisions, edge)] and background [(which, plate, sum, decisions, edge)]."""
    result = {"codes": [], "pairs": [], "zeros": [], "stimulus": None, "offset": None, "registers": None,
              "register_file": None, "readback": [], "starts": [], "samples": [], "conversions": [], "background": []}
    number_re = r"([-+0-9.eE]+|nan|inf|-inf)"
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if match := re.fullmatch(rf"code (\d+) at {number_re}", line):
            code, at = int(match[1]), finite(match[2], number, line)
            if code > 1023:
                raise BadInput(f"codes line {number} is out of range: {line!r}")
            result["codes"].append((code, at))
        elif match := re.fullmatch(rf"(d1|d2) plate ([01]{{10}}) sum {number_re}", line):
            result["pairs"].append((match[1], match[2], finite(match[3], number, line)))
        elif match := re.fullmatch(rf"zero sum {number_re}", line):
            result["zeros"].append(finite(match[1], number, line))
        elif match := re.fullmatch(rf"stimulus {number_re}", line):
            if result["stimulus"] is not None:
                raise BadInput(f"codes line {number} is a second stimulus")
            result["stimulus"] = finite(match[1], number, line)
        elif match := re.fullmatch(rf"offset {number_re} from (\d+)", line):
            if result["offset"] is not None:
                raise BadInput(f"codes line {number} is a second offset")
            result["offset"] = (finite(match[1], number, line), int(match[2]))
        elif match := re.fullmatch(r"(start|sample) at edge (\d+)", line):
            result[match[1] + "s"].append(int(match[2]))
        elif match := re.fullmatch(r"convert decisions ([01]{11}) at edge (\d+)", line):
            result["conversions"].append((match[1], int(match[2])))
        elif match := re.fullmatch(rf"background (d1|d2) plate ([01]{{10}}) sum {number_re} decisions ([01]{{11}}) at edge (\d+)", line):
            result["background"].append((match[1], match[2], finite(match[3], number, line), match[4], int(match[5])))
        elif match := re.fullmatch(r"registers (\d+) from (\S+)", line):
            if result["registers"] is not None:
                raise BadInput(f"codes line {number} is a second register load")
            result["registers"], result["register_file"] = int(match[1]), match[2]
        elif match := re.fullmatch(r"register (\d+) reads (\d+)", line):
            result["readback"].append((int(match[1]), int(match[2])))
        else:
            raise BadInput(f"codes line {number} is not understood: {line!r}")
    return result


def match_codes(levels, codes):
    """Pair each level with the one code whose sampling instant falls in its window."""
    rows = []
    for start, end, vin in levels:
        inside = [code for code, at in codes if start <= at <= end]
        if len(inside) != 1:
            raise BadInput(f"the level {vin:+.5f} V ({start:g} to {end:g} ns) has {len(inside)} codes sampled in it, not 1")
        rows.append((vin, inside[0], expected_code(vin)))
    stray = [at for code, at in codes if not any(start <= at <= end for start, end, _ in levels)]
    if stray:
        raise BadInput(f"a code was sampled at {stray[0]:g} ns, outside every level's window")
    return rows


def worst_error(rows):
    """(error, row) of the level whose code is furthest from its expected code."""
    row = max(rows, key=lambda row: abs(row[1] - row[2]))
    return abs(row[1] - row[2]), row


def check_pairs(pairs, count):
    """The conversions as count pairs of d1 then d2, whose plate codes differ only in the stimulus
    capacitor, +1 in the first and -1 in the second."""
    if len(pairs) != 2 * count:
        raise BadInput(f"{len(pairs)} pair conversions were written, not {2 * count}")
    for index in range(count):
        first, second = pairs[2 * index], pairs[2 * index + 1]
        if first[0] != "d1" or second[0] != "d2":
            raise BadInput(f"pair {index + 1} is not a d1 line followed by a d2 line")
        bit = 9 - STIMULUS_BIT
        if first[1][bit] != "1" or second[1] != first[1][:bit] + "0" + first[1][bit + 1:]:
            raise BadInput(f"pair {index + 1} has plate codes {first[1]} and {second[1]}, which differ elsewhere than capacitor 5")


def check_offset(offset, zeros, count):
    """The offset against the sums of the offset conversions. The logic's divider floors the
    mean to 1/1024 LSB, and each printed value is rounded to 0.0001 LSB."""
    value, conversions = offset
    if conversions != count or len(zeros) != count:
        raise BadInput(f"the offset was measured over {conversions} conversions with {len(zeros)} sums written, not {count}")
    mean = sum(zeros) / count
    if not mean - 1 / 1024 - 0.0002 <= value <= mean + 0.0002:
        raise BadInput(f"the offset {value:+.4f} LSB is not the mean {mean:+.4f} LSB of its conversions")


def pair_errors(pairs, weights):
    """[(which, plate, sum, design, error)] of every pair conversion."""
    rows = []
    for which, plate, total in pairs:
        design = design_sum(plate, weights)
        rows.append((which, plate, total, design, total - design))
    return rows


def read_model_codes(text):
    """[(vin, code)] from the model's lines 'vin_volts code sum'."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise BadInput(f"model line {number} is not 'vin code sum': {line!r}")
        try:
            vin, code = float(words[0]), int(words[1])
        except ValueError:
            raise BadInput(f"model line {number} is not 'vin code sum': {line!r}") from None
        if not 0 <= code <= 1023:
            raise BadInput(f"model line {number} has a code out of range: {line!r}")
        rows.append((vin, code))
    if not rows:
        raise BadInput("the model wrote no code")
    return rows


def agreement(rows, model):
    """Worst |transistor code - model code| over the levels, matched by level."""
    if len(model) != len(rows):
        raise BadInput(f"the model converted {len(model)} levels, the transistors {len(rows)}")
    worst = 0
    for (vin, code, _), (model_vin, model_code) in zip(rows, model):
        if abs(vin - model_vin) > 1e-6:
            raise BadInput(f"the model's level {model_vin:+.5f} V is not the transistors' {vin:+.5f} V")
        worst = max(worst, abs(code - model_code))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", required=True, help="file of 'start_ns end_ns vin_volts' lines")
    parser.add_argument("--pairs", type=int, required=True, help="calibration pairs that the deck asked for")
    parser.add_argument("--offsets", type=int, required=True, help="offset conversions that the deck asked for")
    parser.add_argument("--rtl", default=str(RTL), help="the logic, for its design weights")
    parser.add_argument("--registers", type=int, default=0, help="saved registers that the deck wrote")
    parser.add_argument("--model", help="the model's codes at the same levels, for agreement_lsb")
    parser.add_argument("codes", help="codes.txt written by the co-simulated logic")
    args = parser.parse_args(argv)
    try:
        if args.pairs < 0 or args.offsets < 0:
            raise BadInput("the counts must not be negative")
        with open(args.levels) as stream:
            levels = read_levels(stream.read())
        with open(args.rtl) as stream:
            weights = read_weights(stream.read())
        with open(args.codes) as stream:
            written = read_codes(stream.read())
        if written["starts"] or written["samples"] or written["conversions"] or written["background"]:
            raise BadInput("the run has starts or background frames, which scripts/triggered_error.py reads")
        if written["readback"]:
            raise BadInput("the run read registers back, which scripts/triggered_error.py checks")
        rows = match_codes(levels, written["codes"])
        check_pairs(written["pairs"], args.pairs)
        if args.pairs and written["stimulus"] is None:
            raise BadInput("the stimulus line is missing")
        if args.offsets:
            if written["offset"] is None:
                raise BadInput("the offset line is missing")
            check_offset(written["offset"], written["zeros"], args.offsets)
        elif written["offset"] is not None or written["zeros"]:
            raise BadInput("an offset was written, but no offset conversion was asked for")
        if (written["registers"] or 0) != args.registers:
            raise BadInput(f"{written['registers'] or 0} saved registers were written, not {args.registers}")
        model = None
        if args.model:
            with open(args.model) as stream:
                model = read_model_codes(stream.read())
            model_error = agreement(rows, model)
    except (OSError, BadInput) as error:
        print(f"code_error: {error}", file=sys.stderr)
        return 1

    for vin, code, expected in rows:
        print(f"level {vin:+.5f} V: code {code}, expected {expected}, error {code - expected:+d}")
    level_error, (vin, _, _) = worst_error(rows)
    print(f"worst level {vin:+.5f} V")
    print(f"level_error_lsb = {level_error}")
    parts = [level_error]

    if args.pairs:
        checked = pair_errors(written["pairs"], weights)
        for which, plate, total, design, error in checked:
            print(f"{which} plate {plate}: sum {total:+.4f}, design {design:+.4f}, error {error:+.4f}")
        pair_error = max(abs(row[4]) for row in checked)
        print(f"pair_error_lsb = {pair_error:.4f}")
        print(f"stimulus_lsb = {written['stimulus']:.4f}")
        parts.append(pair_error)

    if args.offsets:
        for index, total in enumerate(written["zeros"], start=1):
            print(f"offset conversion {index}: sum {total:+.4f}")
        offset = written["offset"][0]
        print(f"offset_lsb = {offset:.4f}")
        parts.append(abs(offset))

    print(f"code_error_lsb = {max(parts):.4f}")
    if model is not None:
        for (vin, code, _), (_, model_code) in zip(rows, model):
            print(f"level {vin:+.5f} V: transistors {code}, model {model_code}")
        print(f"agreement_lsb = {model_error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

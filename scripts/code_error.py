#!/usr/bin/env python3
"""Code error of a whole-circuit run: the codes that the logic wrote against the DC levels of the deck."""

import argparse
import math
import re
import sys

FULL_SCALE = 2.4  # V differential, from references of 0.3 and 1.5 V
LSB = FULL_SCALE / 1024


class BadInput(Exception):
    pass


def expected_code(vin):
    """round(512 + vin / LSB), clamped to the code range. Halves round up."""
    return min(1023, max(0, math.floor(512 + vin / LSB + 0.5)))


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


def read_codes(text):
    """([(code, sample_ns)], stimulus or None) from the lines that the co-simulated logic wrote."""
    codes, stimulus = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if match := re.fullmatch(r"code (\d+) at ([-+0-9.eE]+)", line):
            code, at = int(match[1]), float(match[2])
            if code > 1023 or not math.isfinite(at):
                raise BadInput(f"codes line {number} is out of range: {line!r}")
            codes.append((code, at))
        elif match := re.fullmatch(r"stimulus ([-+0-9.eE]+)", line):
            if stimulus is not None:
                raise BadInput(f"codes line {number} is a second stimulus")
            stimulus = float(match[1])
            if not math.isfinite(stimulus):
                raise BadInput(f"codes line {number} has no finite stimulus")
        else:
            raise BadInput(f"codes line {number} is not understood: {line!r}")
    return codes, stimulus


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", required=True, help="file of 'start_ns end_ns vin_volts' lines")
    parser.add_argument("codes", help="codes.txt written by the co-simulated logic")
    args = parser.parse_args(argv)
    try:
        with open(args.levels) as stream:
            levels = read_levels(stream.read())
        with open(args.codes) as stream:
            codes, stimulus = read_codes(stream.read())
        rows = match_codes(levels, codes)
    except (OSError, BadInput) as error:
        print(f"code_error: {error}", file=sys.stderr)
        return 1

    for vin, code, expected in rows:
        print(f"level {vin:+.5f} V: code {code}, expected {expected}, error {code - expected:+d}")
    error, (vin, _, _) = worst_error(rows)
    print(f"worst level {vin:+.5f} V")
    print(f"code_error_lsb = {error}")
    if stimulus is not None:
        print(f"stimulus_lsb = {stimulus:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

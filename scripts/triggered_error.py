#!/usr/bin/env python3
"""Figures of the triggered run: its codes, its background pair, a background frame run twice, and the latency of each start."""

import argparse
import sys

import code_error
from code_error import BadInput

STIMULUS_BIT = code_error.STIMULUS_BIT
FRAME_EDGES = 16


def completed_pairs(frames):
    """[(first, second)] of the background frames (which, plate, sum, decisions, edge). A second frame
    completes the first frame just before it. A first frame that another first frame follows was
    left by a restart of the schedule or ends the run."""
    pairs = []
    for index, frame in enumerate(frames):
        if frame[0] != "d2":
            continue
        first = frames[index - 1] if index else None
        if first is None or first[0] != "d1":
            raise BadInput(f"the background frame at edge {frame[4]} is a second frame with no first frame before it")
        bit = 9 - STIMULUS_BIT
        if first[1][bit] != "1" or frame[1] != first[1][:bit] + "0" + first[1][bit + 1:]:
            raise BadInput(f"the pair at edges {first[4]} and {frame[4]} has plate codes {first[1]} and {frame[1]}, "
                           "which differ elsewhere than capacitor 5")
        pairs.append((first, frame))
    return pairs


def difference_errors(pairs, weights, samples):
    """[(first, second, conversions between, D1 - D2, design, error)], the design being S1 - S2 of the
    design weights with the plate codes' signs."""
    rows = []
    for first, second in pairs:
        between = sum(first[4] < edge < second[4] for edge in samples)
        difference = first[2] - second[2]
        design = code_error.design_sum(first[1], weights) - code_error.design_sum(second[1], weights)
        rows.append((first, second, between, difference, design, difference - design))
    return rows


def repeats(frames, samples, rows):
    """[(frame, vin of the conversion just before it)] of the first frames with the plate code of the
    first one. Each must follow a conversion directly, and the first two conversions must be of
    opposite signs."""
    firsts = [frame for frame in frames if frame[0] == "d1"]
    if not firsts:
        raise BadInput("no background first frame was written")
    found = []
    for frame in firsts:
        if frame[1] != firsts[0][1]:
            continue
        before = [index for index, edge in enumerate(samples) if edge < frame[4]]
        if not before or frame[4] - samples[before[-1]] != FRAME_EDGES:
            raise BadInput(f"the background frame at edge {frame[4]} does not follow a conversion directly")
        found.append((frame, rows[before[-1]][0]))
    if len(found) < 2:
        raise BadInput(f"the plate code {firsts[0][1]} followed a conversion {len(found)} times, not twice")
    if found[0][1] * found[1][1] >= 0:
        raise BadInput(f"the conversions before the repeats, at {found[0][1]:+.5f} and {found[1][1]:+.5f} V, "
                       "are not of opposite signs")
    return found


def differing(first, second):
    """Decisions that differ between two frames' strings of decisions."""
    if len(first) != len(second):
        raise BadInput("two frames have different numbers of decisions")
    return sum(a != b for a, b in zip(first, second))


def latencies(starts, samples):
    """[(start edge, sample edge)]: each start with the first tsw fall of a conversion after it."""
    found = []
    for index, start in enumerate(starts):
        after = [edge for edge in samples if edge > start]
        if not after:
            raise BadInput(f"no conversion sampled after the start at edge {start}")
        if index + 1 < len(starts) and starts[index + 1] < after[0]:
            raise BadInput(f"the start at edge {start} was followed by another start before any conversion sampled")
        found.append((start, after[0]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", required=True, help="file of 'start_ns end_ns vin_volts' lines, one a conversion")
    parser.add_argument("--starts", type=int, required=True, help="start pulses that the deck makes")
    parser.add_argument("--pairs", type=int, required=True, help="background pairs that the run completes")
    parser.add_argument("--registers", type=int, required=True, help="saved registers that the deck writes")
    parser.add_argument("--rtl", default=str(code_error.RTL), help="the logic, for its design weights")
    parser.add_argument("codes", help="codes.txt written by the co-simulated logic")
    args = parser.parse_args(argv)
    try:
        with open(args.levels) as stream:
            levels = code_error.read_levels(stream.read())
        with open(args.rtl) as stream:
            weights = code_error.read_weights(stream.read())
        with open(args.codes) as stream:
            written = code_error.read_codes(stream.read())
        if written["pairs"] or written["zeros"] or written["stimulus"] is not None or written["offset"] is not None:
            raise BadInput("the run wrote foreground calibration lines, and this run has none")
        if (written["registers"] or 0) != args.registers:
            raise BadInput(f"{written['registers'] or 0} saved registers were written, not {args.registers}")
        rows = code_error.match_codes(levels, written["codes"])
        samples = written["samples"]
        if len(samples) != len(written["codes"]) or samples != sorted(samples):
            raise BadInput(f"{len(samples)} conversions sampled and {len(written['codes'])} codes were written")
        if len(written["starts"]) != args.starts:
            raise BadInput(f"{len(written['starts'])} starts were seen, not {args.starts}")
        frames = written["background"]
        if [frame[4] for frame in frames] != sorted(frame[4] for frame in frames):
            raise BadInput("the background frames are not in the order of their edges")
        pairs = completed_pairs(frames)
        if len(pairs) != args.pairs:
            raise BadInput(f"{len(pairs)} background pairs were completed, not {args.pairs}")
        checked = difference_errors(pairs, weights, samples)
        if args.pairs and not any(row[2] for row in checked):
            raise BadInput("no background pair was completed across a conversion")
        repeated = repeats(frames, samples, rows)
        waits = latencies(written["starts"], samples)
    except (OSError, BadInput) as error:
        print(f"triggered_error: {error}", file=sys.stderr)
        return 1

    for vin, code, expected in rows:
        print(f"level {vin:+.5f} V: code {code}, expected {expected}, error {code - expected:+d}")
    level_error, (vin, _, _) = code_error.worst_error(rows)
    print(f"worst level {vin:+.5f} V")
    print(f"level_error_lsb = {level_error}")
    parts = [level_error]

    for first, second, between, difference, design, error in checked:
        print(f"pair at edges {first[4]} and {second[4]}, {between} conversions between: D1 {first[2]:+.4f}, "
              f"D2 {second[2]:+.4f}, D1 - D2 {difference:+.4f}, design {design:+.4f}, error {error:+.4f}")
    if checked:
        difference_error = max(abs(row[5]) for row in checked)
        print(f"difference_error_lsb = {difference_error:.4f}")
        parts.append(difference_error)
    print(f"code_error_lsb = {max(parts):.4f}")

    for frame, vin in repeated:
        print(f"plate {frame[1]} at edge {frame[4]} after {vin:+.5f} V: decisions {frame[3]}, sum {frame[2]:+.4f}")
    print(f"decisions_differing = {max(differing(repeated[0][0][3], frame[3]) for frame, _ in repeated[1:])}")

    for start, sample in waits:
        print(f"start at edge {start}: tsw fell at edge {sample}")
        print(f"latency_cycles = {sample - start}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Figures of a model bench run, from the files that model/model_bench.sv writes."""

import argparse
import math
import sys

import numpy

WEIGHT_SCALE = 1024.0           # the logic's weights hold 10 fraction bits
LEARNED_WEIGHTS = range(3, 10)  # W_0 .. W_2 keep their design values
LSB_VOLTS = 2.4 / 1024
FINE_STEPS = 4                  # fine codes to an LSB
OFFSET_SCALE = 1024.0           # so does the offset register
OFFSET_UPDATES = 256            # background offset updates recorded after the temperature moves
ZERO_CONVERSIONS = 4096


class FigureError(Exception):
    pass


def read_rows(path, columns, kind=float, empty=False):
    """Whitespace-separated rows of exactly `columns` numbers. An empty file is an error unless empty is set."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != columns:
                    raise FigureError(f"{path}:{number}: {len(fields)} fields, not {columns}")
                try:
                    rows.append([kind(field) for field in fields])
                except ValueError:
                    raise FigureError(f"{path}:{number}: not a number: {line.strip()}")
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}")
    if not rows and not empty:
        raise FigureError(f"{path} is empty")
    return rows


def enob(samples, cycles):
    """ENOB from SINAD of a coherently sampled sine whose tone sits in bin `cycles`."""
    values = numpy.asarray(samples, dtype=float)
    count = len(values)
    if count < 16 or not 0 < cycles < count // 2:
        raise FigureError(f"{count} samples cannot hold a tone in bin {cycles}")
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise FigureError("no signal or no noise in the record")
    sinad = 10 * math.log10(signal / rest)
    return (sinad - 1.76) / 6.02


def converge_pairs(trajectory, window=4096, tolerance=0.25):
    """Pairs after which every weight stays within `tolerance` LSB of its mean over the last `window`.

    trajectory holds one row per pair: the pairs done, then each learned weight in LSB.
    """
    rows = numpy.asarray(trajectory, dtype=float)
    if rows.ndim != 2 or rows.shape[0] <= window or rows.shape[1] < 2:
        raise FigureError(f"a trajectory of {rows.shape[0]} pairs is not longer than {window}")
    pairs = rows[:, 0]
    if numpy.any(numpy.diff(pairs) != 1):
        raise FigureError("the trajectory skips or repeats a pair")
    weights = rows[:, 1:]
    final = weights[-window:].mean(axis=0)
    outside = numpy.any(numpy.abs(weights - final) > tolerance, axis=1)
    if not outside.any():
        return int(pairs[0])
    return int(pairs[numpy.nonzero(outside)[0][-1]] + 1)


def array_targets(array):
    """The array's own weights of capacitors 3 to 9, scaled to a sum of 512 LSB."""
    missing = [k for k in range(10) if k not in array]
    if missing:
        raise FigureError(f"weights missing for capacitors {missing}")
    total = sum(array[k] for k in range(10))
    return numpy.array([512.0 * array[k] / total for k in LEARNED_WEIGHTS])


def background_converge_pairs(trajectory, array, record, tolerance=0.25):
    """Background pairs after which every learned weight stays within `tolerance` LSB of the array's own.

    trajectory holds a row as each pair is counted: the count, then W_3 .. W_9 in LSB. A record
    that ends short of `record` pairs, or with a weight still outside, has not converged, which
    reads as record + 1.
    """
    rows = numpy.asarray(trajectory, dtype=float)
    if rows.size == 0:
        return record + 1
    if rows.ndim != 2 or rows.shape[1] != 1 + len(LEARNED_WEIGHTS):
        raise FigureError(f"a background record of shape {rows.shape} is not a count and seven weights a row")
    pairs = rows[:, 0]
    if pairs[0] < 1 or numpy.any(numpy.diff(pairs) != 1):
        raise FigureError("the background record skips or repeats a pair")
    if pairs[-1] < record:
        return record + 1
    outside = numpy.any(numpy.abs(rows[:, 1:] - array_targets(array)) > tolerance, axis=1)
    if not outside.any():
        return int(pairs[0])
    last = numpy.nonzero(outside)[0][-1]
    return record + 1 if last == len(rows) - 1 else int(pairs[last + 1])


def transfer_errors(volts, codes, steps):
    """Offset and gain error of a result format with `steps` codes to an LSB, in its own codes.

    A straight line is fitted to the codes against steps (input / LSB + 512), the mean code of an
    ideal converter that rounds. The offset error is the line's departure at mid-scale, and the
    gain error its slope's departure times the format's full scale of 1,024 steps codes.
    """
    volts = numpy.asarray(volts, dtype=float)
    codes = numpy.asarray(codes, dtype=float)
    if volts.ndim != 1 or volts.shape != codes.shape or len(volts) < 3 or numpy.ptp(volts) <= 0:
        raise FigureError("a transfer fit needs three or more levels, each with its code")
    ideal = steps * volts / LSB_VOLTS
    slope, intercept = numpy.polyfit(ideal, codes - 512 * steps, 1)
    return intercept, (slope - 1) * 1024 * steps


def read_offset_record(path):
    """{'switch': [...], 'update': [...], 'zero': [...], 'stopped': [...]} of a background offset
    record, whose lines are a label and an integer in the offset register's units. 'stopped' is
    written when a range check had stopped the background by the end of the record."""
    record = {"switch": [], "update": [], "zero": [], "stopped": []}
    for number, (label, value) in enumerate(read_rows(path, 2, str), 1):
        if label not in record:
            raise FigureError(f"{path}:{number}: unknown label {label!r}")
        try:
            record[label].append(int(value))
        except ValueError:
            raise FigureError(f"{path}:{number}: not an integer: {value!r}") from None
    return record


def offset_errors(record, updates=OFFSET_UPDATES, conversions=ZERO_CONVERSIONS):
    """(error, jitter, error with the background off) in LSB at the second temperature.

    record holds the offset register at the switch, after each of the last `updates` background
    offset updates, and the sum of each of `conversions` zero-input conversions. The error is the
    register's mean against the conversions' mean, the jitter the register's rms about its own
    mean, and the error with the background off the register at the switch against the same mean.
    """
    counts = {"switch": 1, "update": updates, "zero": conversions}
    for label, count in counts.items():
        if len(record.get(label, [])) != count:
            raise FigureError(f"the background offset record has {len(record.get(label, []))} {label} values, "
                              f"not {count}")
    register = numpy.asarray(record["update"], dtype=float) / OFFSET_SCALE
    target = numpy.mean(record["zero"]) / OFFSET_SCALE
    switch = record["switch"][0] / OFFSET_SCALE
    return abs(register.mean() - target), float(register.std()), abs(switch - target)


def learn_error(learned, array):
    """Worst learned weight against the array's own, scaled to a sum of 512 LSB.

    learned maps a register address to its value (weights 0 to 9), array a capacitor to its
    weight in LSB.
    """
    missing = [k for k in range(10) if k not in learned or k not in array]
    if missing:
        raise FigureError(f"weights missing for capacitors {missing}")
    total = sum(array[k] for k in range(10))
    errors = [abs(learned[k] / WEIGHT_SCALE - 512.0 * array[k] / total) for k in LEARNED_WEIGHTS]
    return max(errors)


def margins(weights):
    """q_k = w_0 + (w_0 + ... + w_(k-1)) - w_k for k = 1 to 9: how wrong the residue may be when
    capacitor k is decided and still be corrected by the decisions after it, d_h included."""
    if len(weights) != 10:
        raise FigureError(f"{len(weights)} weights, not 10")
    return {k: weights[0] + sum(weights[:k]) - weights[k] for k in range(1, 10)}


def settle_ratio(weights, unsettled):
    """Worst |u_k| / (q_(k-1) / 2) over k = 2 to 9. Capacitor 1 is left out, since the decision
    after it, d_0, has no margin of its own to spend."""
    if len(unsettled) != 10:
        raise FigureError(f"{len(unsettled)} unsettled parts, not 10")
    margin = margins(weights)
    if min(margin[k - 1] for k in range(2, 10)) <= 0:
        raise FigureError("a margin is not positive, so no settling ratio exists")
    return max(abs(unsettled[k]) / (margin[k - 1] / 2) for k in range(2, 10))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, required=True, help="sine cycles in the record")
    parser.add_argument("--background-pairs", type=int, required=True, help="background pairs the record asked for")
    parser.add_argument("--background-offset", action="store_true",
                        help="the run followed the offset to the second temperature, so its figures are due")
    parser.add_argument("folder", help="the run folder")
    arguments = parser.parse_args(argv)
    folder = arguments.folder
    try:
        sine = read_rows(f"{folder}/sine.txt", 2)
        fine = read_rows(f"{folder}/sine_fine.txt", 1)
        levels = numpy.asarray(read_rows(f"{folder}/dc.txt", 3))
        learned = {int(a): b for a, b in read_rows(f"{folder}/learned.txt", 2, int)}
        array = {int(k): w for k, w in read_rows(f"{folder}/array.txt", 2)}
        trajectory = numpy.asarray(read_rows(f"{folder}/trajectory.txt", 8, int), dtype=float)
        trajectory[:, 1:] /= WEIGHT_SCALE
        background = numpy.asarray(read_rows(f"{folder}/background_trajectory.txt", 8, int, empty=True),
                                   dtype=float).reshape(-1, 8)
        background[:, 1:] /= WEIGHT_SCALE
        background_sine = read_rows(f"{folder}/background_sine.txt", 1)
        print(f"enob_bits = {enob([row[0] for row in sine], arguments.cycles):.4f}")
        print(f"enob_sum_bits = {enob([row[1] for row in sine], arguments.cycles):.4f}")
        print(f"enob_fine_bits = {enob([row[0] for row in fine], arguments.cycles):.4f}")
        for name, column, steps in (("", 1, 1), ("_fine", 2, FINE_STEPS)):
            offset, gain = transfer_errors(levels[:, 0], levels[:, column], steps)
            print(f"offset_error{name}_lsb = {offset:.4f}")
            print(f"gain_error{name}_lsb = {gain:.4f}")
        print(f"learn_error_lsb = {learn_error(learned, array):.4f}")
        print(f"converge_pairs = {converge_pairs(trajectory)}")
        print(f"background_converge_pairs = {background_converge_pairs(background, array, arguments.background_pairs)}")
        print(f"background_enob_bits = {enob([row[0] for row in background_sine], arguments.cycles):.4f}")
        if arguments.background_offset:
            record = read_offset_record(f"{folder}/background_offset.txt")
            if record["stopped"]:
                # The rows on it then miss their figure and fail, and the other rows are still judged
                print("background offset: a range check stopped the background (cal_fail) before its updates, "
                      "so no background offset figure is printed")
            else:
                error, jitter, error_off = offset_errors(record)
                print(f"background_offset_error_lsb = {error:.4f}")
                print(f"background_offset_jitter_lsb = {jitter:.4f}")
                print(f"background_offset_off_error_lsb = {error_off:.4f}")
    except FigureError as error:
        print(f"model_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

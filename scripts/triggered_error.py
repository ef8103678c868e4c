#!/usr/bin/env python3
"""Figures of the triggered run: its codes and background pair against the registers written, the top plates
of a background frame run twice, and the delay from each start to tsw in the core."""

import argparse
import math
import pathlib
import re
import sys

import code_error
from code_error import LSB, BadInput
from gen_levels import CLOCK_NS, edge_ns

ROOT = pathlib.Path(__file__).resolve().parents[1]
STIMULUS_BIT = code_error.STIMULUS_BIT
FRAME_EDGES = 16
FULL_SCALE_SHARE = 0.9       # of the 1.2 V peak, for the conversions before the repeats
WORD = 1 << 20               # the register port
OFFSET_BITS = 16
UNITS = 1024                 # register units in one LSB
ATTENUATION_RANGE = (0.5, 1.0)
MEASURE_RE = re.compile(r"\s*((?:tsw_delay|cmp_clk_rise|top_p|top_n)_\d+)\s*=\s*(\S+).*")


def read_registers(text):
    """{address: value} of the lines 'address value' that the shim loads; # starts a comment."""
    registers = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            address, value = (int(word) for word in line.split())
        except ValueError:
            raise BadInput(f"registers line {number} is not 'address value': {line!r}") from None
        if not 0 <= address < 32 or address in registers:
            raise BadInput(f"registers line {number} has an address out of range or given twice: {line!r}")
        registers[address] = value
    if not registers:
        raise BadInput("the registers file holds no register")
    return registers


def check_readback(registers, readback):
    """Each written register read back once, in the port's 20 bits."""
    addresses = [address for address, _ in readback]
    if sorted(addresses) != sorted(registers):
        raise BadInput(f"registers {addresses} were read back, not {sorted(registers)}")
    for address, value in readback:
        if value != registers[address] % WORD:
            raise BadInput(f"register {address} reads {value}, not the {registers[address]} written")


def applied_registers(registers, design):
    """(weights, offset) in LSB that the conversions use: the design weights with W_3 to W_8 as
    written, W_9 as 512 LSB less the others, as the first background frame sets it, and the
    written offset. The one pair's LMS step, 1/64 LSB a weight, is left out."""
    weights = [registers.get(k, round(design[k] * UNITS)) if 3 <= k <= 8 else round(design[k] * UNITS) for k in range(9)]
    weights.append(512 * UNITS - sum(weights))
    offset = registers.get(11, 0) % (1 << OFFSET_BITS)
    if offset >= 1 << (OFFSET_BITS - 1):
        offset -= 1 << OFFSET_BITS
    return [weight / UNITS for weight in weights], offset / UNITS


def weight_shift(decisions, weights, design):
    """What the applied weights add to a sum over the design weights, for decisions d_9 first."""
    if not re.fullmatch(r"[01]{11}", decisions):
        raise BadInput(f"decisions {decisions!r} are not eleven bits")
    return sum((1 if bit == "1" else -1) * (weights[9 - index] - design[9 - index])
               for index, bit in enumerate(decisions[:10]))


def expected_code(vin, shift):
    """round(512 + vin / LSB + shift) in the code range, halves up."""
    return min(1023, max(0, math.floor(512 + vin / LSB + shift + 0.5)))


def conversion_rows(rows, conversions, samples, weights, offset, design):
    """[(vin, code, expected, design code)] with the codes expected from the applied registers and each
    conversion's own decisions."""
    if [edge for _, edge in conversions] != samples:
        raise BadInput(f"decisions were written for the conversions at edges {[edge for _, edge in conversions]}, "
                       f"not {samples}")
    return [(vin, code, expected_code(vin, weight_shift(decisions, weights, design) - offset), design_code)
            for (vin, code, design_code), (decisions, _) in zip(rows, conversions)]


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


def difference_errors(pairs, weights, design, samples):
    """[(first, second, conversions between, D1 - D2, expected, error)]. The expected D1 - D2 is S1 - S2
    of the design weights with the plate codes' signs, and what the applied weights add to each
    frame's decisions."""
    rows = []
    for first, second in pairs:
        between = sum(first[4] < edge < second[4] for edge in samples)
        difference = first[2] - second[2]
        expected = (code_error.design_sum(first[1], design) - code_error.design_sum(second[1], design)
                    + weight_shift(first[3], weights, design) - weight_shift(second[3], weights, design))
        rows.append((first, second, between, difference, expected, difference - expected))
    return rows


def repeats(frames, samples, rows):
    """[(frame, vin of the conversion just before it)] of the first frames with the plate code of the
    first one. Each must follow a conversion of at least 0.9 of full scale directly, and the first
    two of those conversions must be of opposite signs."""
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
        vin = rows[before[-1]][0]
        if abs(vin) < FULL_SCALE_SHARE * code_error.FULL_SCALE / 2:
            raise BadInput(f"the background frame at edge {frame[4]} follows a conversion of {vin:+.5f} V, "
                           f"under {FULL_SCALE_SHARE:g} of full scale")
        found.append((frame, vin))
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


def read_measures(text):
    """{name: value} of the deck's measures (tsw_delay_E, cmp_clk_rise_E, top_p_E, top_n_E) in the lines
    'name = value' of the run's log."""
    found = {}
    for line in text.splitlines():
        if match := MEASURE_RE.fullmatch(line):
            try:
                value = float(match[2])
            except ValueError:
                raise BadInput(f"the measure {match[1]} has no number: {line.strip()!r}") from None
            if not math.isfinite(value) or match[1] in found:
                raise BadInput(f"the measure {match[1]} is not finite or is given twice")
            found[match[1]] = value
    return found


def measure(measures, name):
    if name not in measures:
        raise BadInput(f"the run's log has no measure {name}")
    return measures[name]


def latencies(starts, samples, measures):
    """[(start edge, sample edge of the logic, tsw delay in ns, cycles)] of each start, the cycles the
    delay's nearest whole number of clock periods."""
    extra = {name for name in measures if name.startswith("tsw_delay_")} - {f"tsw_delay_{edge}" for edge in starts}
    if extra:
        raise BadInput(f"the deck measured {sorted(extra)}, at edges where the logic saw no start")
    found = []
    for index, start in enumerate(starts):
        after = [edge for edge in samples if edge > start]
        if not after:
            raise BadInput(f"no conversion sampled after the start at edge {start}")
        if index + 1 < len(starts) and starts[index + 1] < after[0]:
            raise BadInput(f"the start at edge {start} was followed by another start before any conversion sampled")
        delay = measure(measures, f"tsw_delay_{start}") * 1e9
        if delay <= 0:
            raise BadInput(f"tsw fell {delay:g} ns after the start at edge {start}")
        found.append((start, after[0], delay, round(delay / CLOCK_NS)))
    return found


def top_plates(measures, edge):
    """top_p - top_n in volts at the comparator clock's rise read at this edge."""
    rise = measure(measures, f"cmp_clk_rise_{edge}") * 1e9
    if not 0 <= rise - edge_ns(edge) <= CLOCK_NS / 4:
        raise BadInput(f"the comparator clock rise read for edge {edge} is at {rise:.3f} ns, "
                       f"not just after the edge at {edge_ns(edge):g} ns")
    return measure(measures, f"top_p_{edge}") - measure(measures, f"top_n_{edge}")


def frame_residues(repeated, measures, design):
    """([(frame, vin, volts at d_9, volts at d_8, attenuation, residue in LSB)], attenuation). A positive
    residue takes top_p below top_n. Each frame's attenuation is its step at d_9, the
    design W_9 with the sign of that decision, against 2.4 V / 1024, and each residue is taken with
    their mean."""
    read = set()
    rows = []
    for frame, vin in repeated:
        first_edge = frame[4] + 1
        read |= {first_edge, first_edge + 1}
        first, second = top_plates(measures, first_edge), top_plates(measures, first_edge + 1)
        sign = 1 if frame[3][0] == "1" else -1
        attenuation = (second - first) / (sign * design[9] * LSB)
        if not ATTENUATION_RANGE[0] < attenuation <= ATTENUATION_RANGE[1]:
            raise BadInput(f"the top plates of the frame at edge {frame[4]} moved {1e3 * (second - first):+.3f} mV "
                           f"at d_9 = {sign:+d}, an attenuation of {attenuation:.4f}")
        rows.append([frame, vin, first, second, attenuation])
    extra = {int(name.rsplit("_", 1)[1]) for name in measures if not name.startswith("tsw_delay_")} - read
    if extra:
        raise BadInput(f"the deck read the top plates at edges {sorted(extra)}, in no repeated frame")
    attenuation = sum(row[4] for row in rows) / len(rows)
    return [(*row, -row[2] / (attenuation * LSB)) for row in rows], attenuation


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", required=True, help="file of 'start_ns end_ns vin_volts' lines, one a conversion")
    parser.add_argument("--starts", type=int, required=True, help="start pulses that the deck makes")
    parser.add_argument("--pairs", type=int, required=True, help="background pairs that the run completes")
    parser.add_argument("--registers", required=True, help="the saved registers that the deck writes")
    parser.add_argument("--measures", required=True, help="the run's log, with the deck's measures")
    parser.add_argument("--rtl", default=str(code_error.RTL), help="the logic, for its design weights")
    parser.add_argument("codes", help="codes.txt written by the co-simulated logic")
    args = parser.parse_args(argv)
    try:
        with open(args.levels) as stream:
            levels = code_error.read_levels(stream.read())
        with open(args.rtl) as stream:
            design = code_error.read_weights(stream.read())
        with open(args.registers) as stream:
            registers = read_registers(stream.read())
        with open(args.measures, errors="replace") as stream:
            measures = read_measures(stream.read())
        with open(args.codes) as stream:
            written = code_error.read_codes(stream.read())
        if written["pairs"] or written["zeros"] or written["stimulus"] is not None or written["offset"] is not None:
            raise BadInput("the run wrote foreground calibration lines, and this run has none")
        if written["registers"] != len(registers) or \
                (ROOT / written["register_file"]).resolve() != pathlib.Path(args.registers).resolve():
            raise BadInput(f"{written['registers'] or 0} saved registers were written from {written['register_file']}, "
                           f"not {len(registers)} from {args.registers}")
        check_readback(registers, written["readback"])
        weights, offset = applied_registers(registers, design)
        samples = written["samples"]
        if len(samples) != len(written["codes"]) or samples != sorted(samples):
            raise BadInput(f"{len(samples)} conversions sampled and {len(written['codes'])} codes were written")
        rows = conversion_rows(code_error.match_codes(levels, written["codes"]), written["conversions"], samples,
                               weights, offset, design)
        if len(written["starts"]) != args.starts:
            raise BadInput(f"{len(written['starts'])} starts were seen, not {args.starts}")
        frames = written["background"]
        if [frame[4] for frame in frames] != sorted(frame[4] for frame in frames):
            raise BadInput("the background frames are not in the order of their edges")
        pairs = completed_pairs(frames)
        if len(pairs) != args.pairs:
            raise BadInput(f"{len(pairs)} background pairs were completed, not {args.pairs}")
        checked = difference_errors(pairs, weights, design, samples)
        if args.pairs and not any(row[2] for row in checked):
            raise BadInput("no background pair was completed across a conversion")
        repeated = repeats(frames, samples, rows)
        residues, attenuation = frame_residues(repeated, measures, design)
        waits = latencies(written["starts"], samples, measures)
    except (OSError, BadInput) as error:
        print(f"triggered_error: {error}", file=sys.stderr)
        return 1

    for address, value in written["readback"]:
        print(f"register {address} reads {value}, written {registers[address]}")
    if round(weights[9] * UNITS) != registers.get(9):
        print(f"W_9 is taken as {weights[9] * UNITS:.0f}, 512 LSB less the others")
    for vin, code, expected, design_code in rows:
        print(f"level {vin:+.5f} V: code {code}, expected {expected} ({design_code} {expected - design_code:+d} "
              f"from the registers), error {code - expected:+d}")
    level_error, (vin, _, _, _) = max((abs(row[1] - row[2]), row) for row in rows)
    print(f"worst level {vin:+.5f} V")
    print(f"level_error_lsb = {level_error}")
    parts = [level_error]

    for first, second, between, difference, expected, error in checked:
        print(f"pair at edges {first[4]} and {second[4]}, {between} conversions between: D1 {first[2]:+.4f}, "
              f"D2 {second[2]:+.4f}, D1 - D2 {difference:+.4f}, expected {expected:+.4f}, error {error:+.4f}")
    if checked:
        difference_error = max(abs(row[5]) for row in checked)
        print(f"difference_error_lsb = {difference_error:.4f}")
        parts.append(difference_error)
    print(f"code_error_lsb = {max(parts):.4f}")

    for frame, vin, first, second, frame_attenuation, residue in residues:
        print(f"plate {frame[1]} at edge {frame[4]} after {vin:+.5f} V: decisions {frame[3]}, sum {frame[2]:+.4f}, "
              f"top plates {1e3 * first:+.4f} mV at d_9 and {1e3 * second:+.4f} mV at d_8, attenuation "
              f"{frame_attenuation:.5f}, residue {residue:+.4f} LSB")
    print(f"top_attenuation = {attenuation:.5f}")
    print(f"decisions_differing = {max(differing(repeated[0][0][3], frame[3]) for frame, _ in repeated[1:])}")
    memory = max(row[5] for row in residues) - min(row[5] for row in residues)
    print(f"frame_memory_lsb = {memory:.4f}")

    for start, sample, delay, cycles in waits:
        print(f"start at edge {start}: tsw in the core fell {delay:.3f} ns later, and the logic sampled at edge {sample}")
        print(f"latency_ns = {delay:.3f}")
        print(f"latency_cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

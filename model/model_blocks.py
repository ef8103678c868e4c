#!/usr/bin/env python3
"""Block runs behind the real-number model, at the corner and mismatch draw that signoff sets.

blocks.txt holds one 'name value' a line. From the core deck, the analog top at the top level:

    w0 .. w9        differential weight of capacitor k in LSB, 512 (a_pk + a_nk) / sum_j (a_pj + a_nj),
                    the settled charge ratio of both arrays through the real drivers
    wp0 .. wp9      the same for the p side alone, and wn0 .. wn9 for the n side (each side sums to 512)
    u0 .. u9        part of capacitor k's step still unsettled at the next decision in LSB, positive
                    where the top plates lag the step. It is the unsettled fraction of the step times
                    the design weight of capacitor k, not the drawn one.
    tau_0p3, tau_0p9, tau_1p5
                    track time constant in ns of the whole array with both inputs at 0.3, 0.9 and 1.5 V
    csample_ff      sampling capacitance of one side in fF, the array from its top plate

From the noise and offset benches:

    noise_lsb       comparator input-referred noise in LSB rms, a .noise estimate
    offset_lsb      comparator input offset in LSB: the comparator input v(inp) - v(inn) at which its
                    decision flips, deciding high above it. In the core inp is top_n, so a positive
                    offset calls for top_n above top_p.
    atten           the top plate's attenuation from the bottom plates, the offset bench's .ac run
    offset_second_lsb, noise_second_lsb, atten_second
                    offset_lsb, noise_lsb and atten again at the other end of the temperature range,
                    where they are asked for

ngspice draws the mismatch of each device in the order of the netlist. The core deck keeps the
weights bench's order, so its array is the weights bench's array at the same seed. The noise and
offset benches place their instances in another order, so their comparator and bias are other
draws of the same statistics, not the devices of the core deck. Each bench is the same draw at
both of its temperatures.

Every value comes from a simulation of this point. A run that fails, a figure that is missing or
unreadable, or a weight set that does not sum to 512 raises BlockRunError, and the command exits 1.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE = ROOT / "spice/sar_core.spice"
CORE_RUNS = ROOT / "benches/model/core_runs.inc"
NOISE = ROOT / "benches/noise.sp"
OFFSET = ROOT / "benches/offset.sp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CAPACITORS = range(10)
TRACK_LEVELS = ("0p3", "0p9", "1p5")

# The array's instances go first, in the weights bench's order, because ngspice draws the
# mismatch of each device in the order of the netlist. The same seed then gives the same array.
WEIGHTS_ORDER = (["xdac_p"] + [f"xdrv_p{k}" for k in CAPACITORS] + ["xtsw_p", "xdac_n"]
                 + [f"xdrv_n{k}" for k in CAPACITORS] + ["xtsw_n", "xbias", "xcmp"])

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockRunError(Exception):
    pass


def read_figures(text, names):
    """{name: value} of the 'name = value' lines of a log, for exactly these names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BlockRunError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise BlockRunError(f"{name} is {word}")
        if name in found and found[name] != value:
            raise BlockRunError(f"{name} is printed twice, as {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError("missing from the run: " + ", ".join(missing))
    return found


def check_weights(figures, prefix):
    """The ten weights of one set, which must be positive and sum to 512."""
    weights = [figures[f"{prefix}{k}_lsb"] for k in CAPACITORS]
    if min(weights) <= 0 or abs(sum(weights) - 512) > 1e-3:
        raise BlockRunError(f"the {prefix} weights are not positive with a sum of 512: {weights}")
    return weights


def subcircuit(text, name):
    """The lines of subcircuit NAME in a SPICE text, .subckt to .ends, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = number
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:number + 1]
    raise BlockRunError(f"no complete subcircuit {name}")


def kit_cells(body, library):
    """The kit's standard cells that a deck body names, as subcircuit text."""
    names = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", body)))
    text = library.read_text()
    return "".join("\n".join(subcircuit(text, name)) + "\n\n" for name in names)


def flat_core(text):
    """The analog top's instances at the top level of a deck, each driver's vcm through its own
    1 mOhm test resistor rcm_<side><k>, and its control buffer subcircuit ahead of them."""
    header = subcircuit(text, "sar_core")
    body = [line for line in header[1:-1] if line.strip() and not line.lstrip().startswith("*")]
    instances = {}
    order = []
    for line in body:
        words = line.split()
        if words[0].lower().startswith("."):
            raise BlockRunError(f"unexpected control line in sar_core: {line!r}")
        instances[words[0]] = words
        order.append(words[0])

    sources = []
    for name in order:
        words = instances[name]
        if "sar_bpdrv" in words:
            if not name.startswith("xdrv_") or words[4] != "vcm":
                raise BlockRunError(f"driver {name} does not take vcm as its fourth pin")
            test = "cm_" + name[len("xdrv_"):]
            words[4] = test
            sources.append(f"rcm_{name[len('xdrv_'):]} {test} vcm 1m")
    if len(sources) != 20:
        raise BlockRunError(f"sar_core has {len(sources)} drivers, not 20")

    missing = [name for name in WEIGHTS_ORDER if name not in instances]
    if missing:
        raise BlockRunError("sar_core lacks " + ", ".join(missing))
    ordered = WEIGHTS_ORDER + [name for name in order if name not in WEIGHTS_ORDER]

    lines = subcircuit(text, "sar_ctlbuf") + ["", "* analog top at the top level"]
    lines += sources
    lines += [" ".join(instances[name]) for name in ordered]
    return "\n".join(lines) + "\n"


def without_cell_includes(text):
    """A bench's text less its title line and its .include lines of the project's cells."""
    lines = text.splitlines()[1:]
    kept = [line for line in lines
            if not re.match(r"\s*\.include\s+\S*spice/sar_\w+\.spice\s*$", line, re.IGNORECASE)]
    return "\n".join(kept) + "\n"


class Point:
    """One corner and sample of signoff: its folder, header and cell netlist."""

    def __init__(self, environment):
        try:
            self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
            self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
            self.library = pathlib.Path(environment["PDK_ROOT"]) / KIT_CELLS
        except KeyError as missing:
            raise BlockRunError(f"{missing.args[0]} is not set; run this through signoff") from None
        for path in (self.header, self.netlist, self.library):
            if not path.is_file():
                raise BlockRunError(f"{path} is missing")
        self.environment = dict(environment, OMP_NUM_THREADS="1")

    def deck(self, name, title, body, header=None):
        """Writes NAME.sp: title, the corner's header (or another), the cells, the kit cells it uses, the body."""
        text = (f"* {title}\n.include {header or self.header}\n.include {self.netlist}\n\n"
                + kit_cells(body, self.library) + body)
        if not re.search(r"^\.end\s*$", text, re.MULTILINE):
            text += ".end\n"
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, deck):
        """The log of one ngspice run, which must end cleanly."""
        log = deck.with_suffix(".log")
        start = time.monotonic()
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdin=subprocess.DEVNULL,
                                  stdout=output, stderr=subprocess.STDOUT, env=self.environment)
        print(f"{deck.name}: {time.monotonic() - start:.1f} s", file=sys.stderr)
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
        if done.returncode != 0 or errors:
            raise BlockRunError(f"{deck.name} failed (exit {done.returncode}): "
                                + ("; ".join(errors[:3]) or f"see {log}"))
        return text


def core_runs(point):
    text = flat_core(CORE.read_text()) + "\n" + CORE_RUNS.read_text()
    log = point.run(point.deck("core", "model block runs: weights, track and settling", text))
    names = ([f"{set_}{k}_lsb" for set_ in ("w", "wp", "wn", "u") for k in CAPACITORS]
             + [f"tau_{level}" for level in TRACK_LEVELS] + ["csample_ff", "preamp_tail_v", "clock_delay_ns"])
    figures = read_figures(log, names)
    blocks = {}
    for set_ in ("w", "wp", "wn"):
        for k, weight in enumerate(check_weights(figures, set_)):
            blocks[f"{set_}{k}"] = weight
    for k in CAPACITORS:
        blocks[f"u{k}"] = figures[f"u{k}_lsb"]
    for level in TRACK_LEVELS:
        if not 0 < figures[f"tau_{level}"] < 100:
            raise BlockRunError(f"tau_{level} of {figures[f'tau_{level}']} ns is not a time constant")
        blocks[f"tau_{level}"] = figures[f"tau_{level}"]
    blocks["csample_ff"] = figures["csample_ff"]
    extra = {name: figures[name] for name in ("preamp_tail_v", "clock_delay_ns")}
    return blocks, extra


def bench_run(point, name, bench, figures, header=None):
    body = without_cell_includes(bench.read_text())
    title = bench.read_text().splitlines()[0].lstrip("* ")
    return read_figures(point.run(point.deck(name, title, body, header)), figures)


def header_at(text, temperature):
    """A corner's header with its one .temp line set to another temperature."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
    if len(found) != 1:
        raise BlockRunError(f"the header has {len(found)} .temp lines, not 1")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def run_blocks(environment, second_temperature=None):
    """Runs every deck of one point, writes blocks.txt and returns (blocks, other figures). With
    second_temperature the offset and noise benches run again at that temperature, on the same draw."""
    point = Point(environment)
    blocks, extra = core_runs(point)
    blocks["noise_lsb"] = bench_run(point, "noise", NOISE, ["noise_lsb"])["noise_lsb"]
    offset = bench_run(point, "offset", OFFSET, ["offset_lsb", "atten"])
    blocks["offset_lsb"] = offset["offset_lsb"]
    blocks["atten"] = offset["atten"]
    if blocks["noise_lsb"] <= 0:
        raise BlockRunError(f"noise_lsb of {blocks['noise_lsb']} is not a noise")
    if not 0 < blocks["atten"] <= 1:
        raise BlockRunError(f"atten of {blocks['atten']} is not a capacitive divider")
    if second_temperature is not None:
        header = point.folder / "header_second.spice"
        header.write_text(header_at(point.header.read_text(), second_temperature))
        second = bench_run(point, "offset_second", OFFSET, ["offset_lsb", "atten"], header)
        blocks["offset_second_lsb"] = second["offset_lsb"]
        blocks["atten_second"] = second["atten"]
        if not 0 < blocks["atten_second"] <= 1:
            raise BlockRunError(f"atten_second of {blocks['atten_second']} is not a capacitive divider")
        blocks["noise_second_lsb"] = bench_run(point, "noise_second", NOISE, ["noise_lsb"], header)["noise_lsb"]
        if blocks["noise_second_lsb"] <= 0:
            raise BlockRunError(f"noise_second_lsb of {blocks['noise_second_lsb']} is not a noise")
    text = "".join(f"{name} {value:.10g}\n" for name, value in blocks.items())
    (point.folder / "blocks.txt").write_text(text)
    return blocks, extra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        blocks, extra = run_blocks(os.environ)
    except BlockRunError as error:
        print(f"model blocks: {error}", file=sys.stderr)
        return 1
    for name, value in {**blocks, **extra}.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Calibrated transistor run: the model learns at this corner, and the whole circuit converts 16 DC levels with its weights."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_blocks  # noqa: E402
import model_run  # noqa: E402

LEVELS = ROOT / "tests/cases/levels16.txt"
SHIM = ROOT / "build/cosim/sar_shim.vvp"
SAVED_REGISTERS = range(12)   # weights 0 to 9, stimulus step, offset

def without_includes(path):
    """A deck's text with its own .include lines of the cells dropped, since the cells come first."""
    lines = path.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def level_volts():
    volts = []
    for line in LEVELS.read_text().splitlines():
        line = line.split("#", 1)[0].split()
        if line:
            volts.append(float(line[2]))
    return volts


def write_deck(folder):
    """The whole circuit after this run's header and cells. ngspice keeps the first definition of a
    subcircuit, so the cells, with the extracted comparator, must come before sar_core."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = without_includes(ROOT / "benches/convert_body.inc")
    deck = [
        "lestra-sar converting 16 DC levels with the weights that the model learned",
        f".include {header}",
        f".include {netlist}",
        model_blocks.kit_cells(body, pathlib.Path(os.environ["PDK_ROOT"]) / model_blocks.KIT_CELLS),
        without_includes(ROOT / "spice/sar_core.spice"),
        (ROOT / "benches/levels16.inc").read_text(),
        '.model logic_model d_cosim simulation="ivlng"',
        '+ sim_args=["sar_shim.vvp" "+calibration_pairs=0" "+offset_conversions=0" "+saved_registers"]',
        "vstart start 0 0",
        body,
        "* The tail node is named xpreamp_tail only in the extracted comparator, so this measure",
        "* fails on a schematic one.",
        ".meas tran extracted_tail_v avg v(xcore.xcmp.xpreamp_tail) from={t_first} to={t_last}",
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ["SIGNOFF_SEED"] or 0)

    # Model parameters from this corner's block runs, then the model's calibration
    model_blocks.run_blocks(os.environ)
    (folder / "levels.txt").write_text("".join(f"{volts:.7f}\n" for volts in level_volts()))
    model_run.run_model(folder, temperature, seed, levels="levels.txt")
    learned = {}
    for line in (folder / "learned.txt").read_text().splitlines():
        address, value = (int(word) for word in line.split())
        learned[address] = value
    if sorted(learned) != list(SAVED_REGISTERS):
        raise model_run.ModelError("learned.txt does not hold registers 0 to 11")
    (folder / "saved_registers.txt").write_text("".join(f"{address} {learned[address]}\n" for address in SAVED_REGISTERS))

    # The transistors with those registers
    write_deck(folder)
    shim = folder / "sar_shim.vvp"
    if shim.is_symlink() or shim.exists():
        shim.unlink()
    if not SHIM.is_file():
        raise model_run.ModelError(f"{SHIM} is not built (make cosim)")
    shim.symlink_to(SHIM)
    done = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, stdin=subprocess.DEVNULL)
    log = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or "extracted_tail_v" not in log:
        raise model_run.ModelError(f"the transistor run failed (exit {done.returncode}); see {folder / 'run.log'}")
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("extracted_tail_v", "ivdda_ua") and words[1] == "=":
            print(f"{words[0]} = {words[2]}")

    done = subprocess.run([sys.executable, str(ROOT / "scripts/code_error.py"), "--levels", str(LEVELS),
                           "--pairs", "0", "--offsets", "0", "--registers", str(len(SAVED_REGISTERS)),
                           "--model", str(folder / "model_codes.txt"), str(folder / "codes.txt")])
    return done.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_run.ModelError, model_blocks.BlockRunError, OSError, KeyError, ValueError) as error:
        print(f"calibrated: {error}", file=sys.stderr)
        sys.exit(1)

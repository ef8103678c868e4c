"""Runs the compiled model bench in a run folder, after the block runs have written blocks.txt."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
BINARY = ROOT / "build/model/model_bench"
NOISE_TOLERANCE = 0.05

# Background pairs recorded: past the 20,000 that the convergence row allows, so that a run that
# has not converged by then reads above it
BACKGROUND_PAIRS = 20480


class ModelError(Exception):
    pass


def read_blocks(path):
    """{name: value} of blocks.txt."""
    figures = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: not 'name value': {line!r}")
        try:
            figures[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line!r}") from None
    return figures


def applied_noise(log, second=False):
    """The rms of the comparator noise that the model applied, from its log, at the first
    temperature or after the move to the second."""
    where = " at the second temperature" if second else ""
    found = re.findall(rf"model: comparator noise applied{where} ([0-9.eE+-]+) LSB rms over (\d+) decisions", log)
    if len(found) != 1 or int(found[0][1]) == 0:
        raise ModelError(f"the model did not report the noise that it applied{where}")
    return float(found[0][0])


def sampled_noise(log, second=False):
    """The kT/C noise in LSB rms that the model samples with, from its log, at the first
    temperature or after the move to the second."""
    where = r"second temperature \S+ C, " if second else ""
    found = re.findall(rf"model: {where}kT/C ([0-9.eE+-]+) LSB rms", log)
    if len(found) != 1:
        raise ModelError("the model did not report its kT/C noise" + " at the second temperature" * second)
    return float(found[0])


def calibration_failed(log):
    """cal_fail after the power-up calibration, as the model bench reports it."""
    found = re.findall(r"model: cal_fail ([01]) after the power-up calibration", log)
    if len(found) != 1:
        raise ModelError("the model did not report cal_fail")
    return int(found[0])


def run_model(folder, temperature, seed, levels=None, second_temperature=None):
    """Runs the model in folder and returns its log and the noise that it applied, which must be
    the .noise figure within 5 %. With second_temperature, the background's offset is followed
    there, with offset_second_lsb, noise_second_lsb and atten_second of blocks.txt, and the noise after the
    move is held to noise_second_lsb in the same way."""
    folder = pathlib.Path(folder)
    if not BINARY.is_file():
        raise ModelError(f"{BINARY} is not built (make model)")
    blocks = read_blocks(folder / "blocks.txt")
    command = [str(BINARY), "+blocks=blocks.txt", f"+temp={temperature}", f"+seed={seed}",
               f"+background_pairs={BACKGROUND_PAIRS}"]
    if levels is not None:
        command.append(f"+levels={levels}")
    if second_temperature is not None:
        missing = [name for name in ("offset_second_lsb", "noise_second_lsb", "atten_second") if name not in blocks]
        if missing:
            raise ModelError(f"blocks.txt has no {' or '.join(missing)} for the background offset run")
        command.append(f"+temp_second={second_temperature:g}")
    (folder / "model.args").write_text(" ".join(command[1:]) + "\n")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0 or "$finish" not in log and "Verilog $finish" not in log:
        raise ModelError(f"the model stopped with exit code {done.returncode}; see {folder / 'model.log'}")
    noise = applied_noise(log)
    check_noise(noise, blocks["noise_lsb"])
    if second_temperature is not None:
        check_noise(applied_noise(log, second=True), blocks["noise_second_lsb"], " at the second temperature")
    return log, noise


def check_noise(applied, estimate, where=""):
    if abs(applied / estimate - 1) > NOISE_TOLERANCE:
        raise ModelError(f"the model applied {applied:.4f} LSB rms of comparator noise{where}, not {estimate:.4f}")

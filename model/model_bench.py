#!/usr/bin/env python3
"""The model bench at one corner and sample: the block runs, then the real-number model on their figures."""

import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_blocks  # noqa: E402
import model_figures  # noqa: E402
import model_run  # noqa: E402

SINE_CYCLES = 1847
CAPACITORS = range(10)
UNITS = [0.66, 1, 2, 3, 6, 12, 24, 45, 86, 162]
TEMPERATURE_RANGE = (-40, 125)

# The background offset row takes the first three mismatch samples of each corner, which it
# shares with the rows of ten, and a row of its own the nominal point at tt. signoff gives sample n
# (from 1) the seed n plus 10,000 times its --seed, and the nominal point none. The offset and noise
# benches' second runs lengthen a point by about a fifth, so they are made only at those points.
BACKGROUND_OFFSET_SAMPLES = 3
SAMPLES_A_SEED = 10000


def second_offset_due(seed):
    """Whether the point of this SIGNOFF_SEED ('' for the nominal point) follows the offset to the other temperature."""
    if seed == "":
        return True
    number = int(seed)
    if number < 1:
        raise ValueError(f"SIGNOFF_SEED {seed} is not a sample")
    return (number - 1) % SAMPLES_A_SEED < BACKGROUND_OFFSET_SAMPLES


def other_temperature(temperature):
    """The end of the temperature range farther from this one."""
    return max(TEMPERATURE_RANGE, key=lambda end: abs(end - temperature))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    seed = os.environ["SIGNOFF_SEED"]
    second = other_temperature(temperature) if second_offset_due(seed) else None
    blocks, extra = model_blocks.run_blocks(os.environ, second)
    weights = [blocks[f"w{k}"] for k in CAPACITORS]
    unsettled = [blocks[f"u{k}"] for k in CAPACITORS]

    # Block figures that rows hold directly
    for name in ("tau_0p3", "tau_0p9", "tau_1p5", "noise_lsb", "offset_lsb", "csample_ff", "atten"):
        print(f"{name} = {blocks[name]:.6g}")
    if second is not None:
        print(f"temp_second = {second:g}")
        for name in ("offset_second_lsb", "noise_second_lsb"):
            print(f"{name} = {blocks[name]:.6g}")
    print(f"tau_spread_ns = {max(blocks[f'tau_{level}'] for level in model_blocks.TRACK_LEVELS) - min(blocks[f'tau_{level}'] for level in model_blocks.TRACK_LEVELS):.4f}")
    print(f"q_min_lsb = {min(model_figures.margins(weights).values()):.4f}")
    # against the margins of the design units, as the settling bench does, so that a draw with a
    # negative margin still gets its settling figure and fails weight_margin alone
    design = [512 * units / sum(UNITS) for units in UNITS]
    print(f"settle_ratio = {model_figures.settle_ratio(design, unsettled):.4f}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")

    # The model: calibration, sines and DC levels, learning again, and the background run
    log, noise = model_run.run_model(folder, temperature, int(seed or 0), second_temperature=second)
    print(f"noise_applied_lsb = {noise:.5f}")
    print(f"kt_c_lsb = {model_run.sampled_noise(log):.5f}")
    if second is not None:
        print(f"noise_applied_second_lsb = {model_run.applied_noise(log, second=True):.5f}")
        print(f"kt_c_second_lsb = {model_run.sampled_noise(log, second=True):.5f}")
    print(f"cal_fail = {model_run.calibration_failed(log)}")
    return model_figures.main(["--cycles", str(SINE_CYCLES), "--background-pairs", str(model_run.BACKGROUND_PAIRS)]
                              + ["--background-offset"] * (second is not None) + [str(folder)])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_blocks.BlockRunError, model_run.ModelError, model_figures.FigureError, OSError, KeyError,
            ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

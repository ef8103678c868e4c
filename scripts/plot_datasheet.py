#!/usr/bin/env python3
"""Draws the datasheet's curves from the runs that `make plots` makes."""

import argparse
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import model_figures  # noqa: E402

SINE_CYCLES = 1847
LEVELS_V = (0.3, 0.9, 1.5)
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.0, 3.4)


def figure_of(log, name):
    """A value printed as 'name = number' in an ngspice log; exactly one must be there."""
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", pathlib.Path(log).read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"plot_datasheet: {log} prints {name} {len(found)} times")
    return float(found[0])


def finish(axes, title, path, source):
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    axes.figure.tight_layout(rect=(0, 0.03, 1, 1))
    axes.figure.savefig(path, dpi=110)
    plt.close(axes.figure)


def spectrum(model, path, source):
    codes = numpy.array([row[0] for row in model_figures.read_rows(model / "sine.txt", 2)])
    count = len(codes)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (1024 / 2) ** 2 * count ** 2 / 4
    level = 10 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale)
    enob = model_figures.enob(codes, SINE_CYCLES)
    _, axes = plt.subplots(figsize=SIZE)
    axes.plot(numpy.arange(len(level)) / count, level, linewidth=0.6)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    finish(axes, f"Calibrated output, -0.5 dBFS at {SINE_CYCLES}/{count} fs, ENOB {enob:.2f} bit (model, tt)",
           path, source)


def linearity(model, path, source):
    counts = numpy.array([row[1] for row in model_figures.read_rows(model / "histogram.txt", 2, int)], dtype=float)
    inner = counts[1:-1]
    dnl = inner / inner.mean() - 1
    inl = numpy.cumsum(dnl)
    inl -= numpy.linspace(inl[0], inl[-1], len(inl))
    codes = numpy.arange(1, 1023)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    top.plot(codes, dnl, linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Ramp histogram, {int(counts.sum())} conversions (model, tt)", fontsize=10)
    top.grid(True, alpha=0.3)
    bottom.plot(codes, inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def calibration(model, path, source):
    rows = numpy.array(model_figures.read_rows(model / "trajectory.txt", 8, int), dtype=float)
    pairs = rows[:, 0]
    weights = rows[:, 1:] / model_figures.WEIGHT_SCALE
    final = weights[-4096:].mean(axis=0)
    converged = model_figures.converge_pairs(numpy.column_stack([pairs, weights]))
    _, axes = plt.subplots(figsize=SIZE)
    for column, k in enumerate(range(3, 10)):
        axes.plot(pairs + 1, weights[:, column] - final[column], linewidth=0.6, label=f"W{k}")
    axes.axvline(converged, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_ylim(-4, 4)
    axes.set_xlabel("calibration pairs")
    axes.set_ylabel("weight less final (LSB)")
    axes.legend(fontsize=7, ncol=4)
    finish(axes, f"Weights learning from 3 LSB off, settled after {converged} pairs (model, tt)", path, source)


def decision(runs, overdrives_mv, path, source):
    _, axes = plt.subplots(figsize=SIZE)
    for corner, folder in runs.items():
        times = [figure_of(folder / f"{corner}_overdrive_{mv / 1000:g}" / "run.log", "decision_ns") for mv in overdrives_mv]
        axes.plot(overdrives_mv, times, marker="o", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("decision time (ns)")
    axes.legend(fontsize=8)
    finish(axes, "Comparator decision time, cmp_clk to out (extracted)", path, source)


def track(runs, path, source):
    _, axes = plt.subplots(figsize=SIZE)
    for corner, log in runs.items():
        taus = [figure_of(log, name) for name in ("tau_lo_ns", "tau_mid_ns", "tau_hi_ns")]
        axes.plot(LEVELS_V, taus, marker="o", label=corner)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("track time constant (ns)")
    axes.legend(fontsize=8)
    finish(axes, "Track time constant of a bottom plate, 1 kOhm source (schematic)", path, source)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, type=pathlib.Path, help="model bench run folder at tt")
    parser.add_argument("--track", required=True, type=pathlib.Path, help="folder of the track runs, one per corner")
    parser.add_argument("--decision", required=True, type=pathlib.Path, help="folder of the comparator sweeps")
    parser.add_argument("--overdrives-mv", required=True, type=float, nargs="+")
    parser.add_argument("--source", required=True, help="the run that made the plots, printed on each")
    parser.add_argument("--out", default="doc", type=pathlib.Path)
    arguments = parser.parse_args()
    out = arguments.out
    source = arguments.source
    spectrum(arguments.model, out / "spectrum.png", source)
    linearity(arguments.model, out / "linearity.png", source)
    calibration(arguments.model, out / "calibration.png", source)
    decision({corner: arguments.decision / corner / "spec/comparator" for corner in CORNERS},
             arguments.overdrives_mv, out / "decision_time.png", source)
    track({corner: arguments.track / corner / f"spec/track_tau/{corner}/run.log" for corner in CORNERS},
          out / "track_tau.png", source)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Plots of the datasheet, drawn from one sign-off run of the modulator and the error model.

Reads from the run folder (build/signoff/modulator by default):
  spec/values.csv                       the sndr row at each corner, for the worst corner
  spec/model/CORNER/command.log         the model's parameters at that corner
  spec/integrator_loop/CORNER/post.log  the first integrator's loop gain at each corner

and writes three small PNGs into doc/. The spectrum and the SNDR curve are simulated here by
the error model from the parameters that the run printed, with the model bench's seed, tone
and record length.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.signal import get_window

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import bench  # noqa: E402
from model.loop import simulate  # noqa: E402
from model.sndr import BAND, SAMPLE_RATE, WINDOW, coherent_tone, sndr  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+) = ({NUMBER})\s*$")
LOOP_LINE = re.compile(rf"^\s+({NUMBER}) Hz\s+\|T\|\s+({NUMBER}) dB\s+phase\s+({NUMBER}) deg$")
LEVELS_DBFS = [-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6.02, -4.5, -3, -2]
TOLERANCE_DB = 0.5
SIZE = (6.0, 3.4)
DPI = 100


class PlotError(Exception):
    pass


def corners():
    """Temperature of each corner of the locked limits."""
    limits = tomllib.loads((ROOT / "signoff/modulator.limits.toml").read_text())
    return {corner["name"]: corner["temp"] for corner in limits["corner"]}


def worst_sndr_corner(run):
    path = run / "spec/values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    values = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "sndr":
                values[row["where"]] = float(row["value"])
    if not values:
        raise PlotError(f"{path}: no value of the sndr row")
    corner = min(values, key=values.get)
    return corner, values[corner]


def model_values(run, corner):
    path = run / "spec/model" / corner / "command.log"
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "sndr_db" not in values:
        raise PlotError(f"{path}: the model printed no sndr_db")
    return values


def loop_gain(run, corner):
    """Differential loop gain of the first integrator with phase 2 held."""
    path = run / "spec/integrator_loop" / corner / "post.log"
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    frequency, magnitude, phase = [], [], []
    inside = False
    for line in path.read_text().splitlines():
        if line.startswith("dm loop, phase2 held:"):
            inside = line.strip() == "dm loop, phase2 held:"
            continue
        match = LOOP_LINE.match(line)
        if inside and match:
            frequency.append(float(match.group(1)))
            magnitude.append(float(match.group(2)))
            phase.append(float(match.group(3)))
        elif inside:
            inside = False
    if len(frequency) < 3:
        raise PlotError(f"{path}: fewer than 3 tones of the differential loop with phase 2 held")
    return np.array(frequency), np.array(magnitude), np.array(phase)


def tone_run(loop, amplitude, samples=bench.SAMPLES, settle=bench.SETTLE_CYCLES, seed=bench.SEED):
    """Bits of the model for a tone of the bench's frequency, past the loop's start-up."""
    tone = coherent_tone(samples)
    inputs = amplitude * np.sin(2 * np.pi * tone * np.arange(samples + settle) / SAMPLE_RATE)
    return simulate(inputs, loop, seed=seed)[settle:], tone


def finish(figure, source, path):
    """Write the figure with a line on where its data came from."""
    figure.text(0.01, 0.01, source, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_spectrum(loop, corner, sndr_db, run_name, path):
    bits, tone = tone_run(loop, bench.AMPLITUDE)
    result = sndr(bits, tone, samples=bench.SAMPLES)
    # The parameters are read back as printed, to 6 digits, which changes the loop's bit
    # pattern and so its noise by a few tenths of a dB, so only a larger gap means a misread.
    if abs(result - sndr_db) > TOLERANCE_DB:
        raise PlotError(f"the model gives {result:.2f} dB here and {sndr_db:.2f} dB in the run")
    # Scaled so that a tone reads its own level: full scale is a sine of amplitude 1
    values = 2.0 * bits - 1.0
    window = get_window(WINDOW, values.size, fftbins=True)
    amplitude = 2 * np.abs(np.fft.rfft(values * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(values.size, 1 / SAMPLE_RATE)
    level = 20 * np.log10(np.maximum(amplitude, 1e-12))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.text(BAND * 1.1, -20, "1 kHz band edge", fontsize=8, color="grey")
    axes.set_xlim(frequency[1], SAMPLE_RATE / 2)
    axes.set_ylim(-180, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Amplitude (dBFS)")
    axes.set_title(f"Output spectrum, -6 dBFS at {tone:.0f} Hz, model at {corner}: SNDR {result:.1f} dB",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, f"error model, parameters of {run_name}, where sndr gave {sndr_db:.2f} dB; "
                   "65,536 samples, Blackman-Harris, scaled for the tone", path)
    return result


def plot_sndr_curve(loop, corner, run_name, path):
    ideal, modelled = [], []
    for level in LEVELS_DBFS:
        amplitude = 10 ** (level / 20)
        bits, tone = tone_run(None, amplitude)
        ideal.append(sndr(bits, tone, samples=bench.SAMPLES))
        bits, tone = tone_run(loop, amplitude)
        modelled.append(sndr(bits, tone, samples=bench.SAMPLES))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(LEVELS_DBFS, ideal, "o-", markersize=3, linewidth=0.8, label="ideal loop, no noise")
    axes.plot(LEVELS_DBFS, modelled, "s-", markersize=3, linewidth=0.8, label=f"error model at {corner}")
    axes.axhline(84, color="grey", linestyle="--", linewidth=0.8)
    axes.text(-55, 78, "84 dB at -6 dBFS (specification)", fontsize=7, color="grey")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR in 1 kHz (dB)")
    axes.set_title("SNDR against input level, OSR 250", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    finish(figure, f"error model, parameters of {run_name}; 65,536 samples a level", path)
    return dict(zip(LEVELS_DBFS, modelled))


def plot_loop_gain(run, run_name, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for corner in corners():
        frequency, magnitude, phase = loop_gain(run, corner)
        top.semilogx(frequency, magnitude, "o-", markersize=2, linewidth=0.8, label=corner)
        bottom.semilogx(frequency, phase, "o-", markersize=2, linewidth=0.8, label=corner)
    top.axhline(0, color="grey", linewidth=0.6)
    bottom.axhline(-120, color="grey", linestyle="--", linewidth=0.6)
    bottom.text(frequency[0], -115, "-120 deg: 60 deg margin", fontsize=7, color="grey")
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("Phase of T (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    top.set_title("First integrator, differential loop gain, phase 2 held", fontsize=9)
    top.legend(fontsize=7)
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    finish(figure, f"extracted first integrator, integrator_loop bench of {run_name}", path)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/modulator", help="run folder of signoff")
    parser.add_argument("--name", required=True, help="name of the run, written on each plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    arguments = parser.parse_args()
    try:
        corner, sndr_db = worst_sndr_corner(arguments.run)
        values = model_values(arguments.run, corner)
        loop, _ = bench.loop_parameters(values, corners()[corner])
        result = plot_spectrum(loop, corner, sndr_db, arguments.name, arguments.out / "datasheet_spectrum.png")
        curve = plot_sndr_curve(loop, corner, arguments.name, arguments.out / "datasheet_sndr.png")
        plot_loop_gain(arguments.run, arguments.name, arguments.out / "datasheet_loop_gain.png")
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    print(f"plots: worst corner of sndr is {corner}, {sndr_db:.2f} dB in the run and {result:.2f} dB here")
    print("plots: SNDR of the model at " + ", ".join(f"{level:g} dBFS {value:.1f} dB" for level, value in curve.items()))
    peak = max(curve, key=curve.get)
    print(f"plots: peak SNDR {curve[peak]:.1f} dB at {peak:g} dBFS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Loop gain and phase margin

import argparse
import math
import os
import re
import sys

import numpy as np

USAGE = "Loop gain and phase margin of the integrator loop benches, from the files that the deck writes with wrdata."

LOOPS = ("dm", "cm")
PHASES = ("phase1", "phase2")
INJECTIONS = {"voltage": ("vx", "vy"), "current": ("ix", "iy")}
DC_FILE = "dc_gain.txt"
DC_COLUMNS = ("output", "summing_node")

CYCLE_TOLERANCE = 0.01
STEPS_PER_PERIOD = 8
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
TONE_COLUMN = re.compile(r"^tone(\d+)_hz$")


class BenchError(Exception):
    pass


def progress(text):
    print(text, flush=True)


def figure(figures, name, value):
    figures.append(f"{name} = {value:.6g}")


def read_wrdata(path):
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: file not found")
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({error})")
    if not text.strip():
        raise BenchError(f"{path}: file is empty")

    # Reject a file cut off mid-row
    if not text.endswith("\n"):
        raise BenchError(f"{path}: truncated, the last line has no line end")
    lines = text.rstrip("\n").split("\n")

    header = [column.lower() for column in lines[0].split()]
    if NUMBER.match(header[0]):
        raise BenchError(f"{path}: no column names on the first line (set wr_vecnames before wrdata)")
    if header[0] != "time":
        raise BenchError(f"{path}: first column is {header[0]}, not time")
    if len(set(header)) != len(header):
        raise BenchError(f"{path}: repeated column names {' '.join(header)} (set wr_singlescale before wrdata)")

    # Parse rows strictly
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise BenchError(f"{path}: blank line {number}, the file holds more than one run")
        if len(fields) != len(header):
            raise BenchError(f"{path}: truncated or malformed, line {number} has {len(fields)} of {len(header)} fields")
        for column, field in zip(header, fields):
            if not NUMBER.match(field):
                raise BenchError(f"{path}: line {number}, column {column}: '{field}' is not a number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value overflows")
    progress(f"read {name}: {len(rows)} rows, columns {' '.join(header[1:])}")
    return {column: data[:, index] for index, column in enumerate(header)}


def column(table, name, path):
    if name not in table:
        raise BenchError(f"{path}: missing column {name} (columns: {' '.join(table)})")
    return table[name]


def constant(table, name, path):
    values = column(table, name, path)
    if np.any(values != values[0]):
        raise BenchError(f"{path}: column {name} is not constant (make it with let after tran)")
    return float(values[0])


def run_setup(table, path):
    start = constant(table, "window_start", path)
    stop = constant(table, "window_stop", path)
    tones = sorted(constant(table, name, path) for name in table if TONE_COLUMN.match(name))
    if not tones:
        raise BenchError(f"{path}: no tone columns (tone1_hz, tone2_hz, ...)")
    time = table["time"]
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0)) + 3
        raise BenchError(f"{path}: time decreases at line {row}")
    if not stop > start:
        raise BenchError(f"{path}: window_stop {stop:g} is not after window_start {start:g}")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise BenchError(
            f"{path}: window {start:g} to {stop:g} s is outside the data, which runs from {time[0]:g} to {time[-1]:g} s"
        )

    # Check that every tone is resolvable
    width = stop - start
    cycles = []
    for tone in tones:
        count = tone * width
        if not tone > 0 or round(count) < 1 or abs(count - round(count)) > CYCLE_TOLERANCE:
            raise BenchError(
                f"{path}: tone {tone:g} Hz is not resolvable, it makes {count:.4g} cycles in the {width:g} s window"
            )
        cycles.append(round(count))
    if len(set(cycles)) != len(cycles):
        raise BenchError(f"{path}: two tones make the same number of cycles in the window")
    inside = time[(time >= start) & (time <= stop)]
    step = np.max(np.diff(np.concatenate(([start], inside, [stop]))))
    if step > 1 / (STEPS_PER_PERIOD * tones[-1]):
        raise BenchError(
            f"{path}: tone {tones[-1]:g} Hz is not resolvable, the largest step in the window is {step:g} s"
            f" (at most {1 / (STEPS_PER_PERIOD * tones[-1]):g} s)"
        )
    return start, stop, np.array(tones)


def window_grid(time, start, stop):
    keep = np.concatenate((np.diff(time) > 0, [True]))
    inside = keep & (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return keep, inside, grid


def segment_weights(theta):
    # Use the series near zero, where the closed forms cancel
    small = np.abs(theta) < 1e-2
    safe = np.where(small, 1.0, theta)
    exponential = np.exp(safe)
    first = np.where(
        small,
        1 + theta / 2 + theta**2 / 6 + theta**3 / 24 + theta**4 / 120,
        (exponential - 1) / safe,
    )
    second = np.where(
        small,
        0.5 + theta / 3 + theta**2 / 8 + theta**3 / 30 + theta**4 / 144,
        ((safe - 1) * exponential + 1) / safe**2,
    )
    return first, second


def projector(offset, omegas):
    """Integrals of a piecewise-linear waveform against 1, a ramp and each tone."""
    width = offset[-1]
    step = np.diff(offset)
    ramp_left = step * (2 * offset[:-1] + offset[1:]) / 6
    ramp_right = step * (offset[:-1] + 2 * offset[1:]) / 6
    weights = []
    for omega in omegas:
        first, second = segment_weights(-1j * omega * step)
        phase = step * np.exp(-1j * omega * offset[:-1])
        weights.append((phase * (first - second), phase * second))

    def project(values):
        left, right = values[:-1], values[1:]
        mean = np.sum(step * (left + right) / 2)
        moment = np.sum(ramp_left * left + ramp_right * right)
        result = [mean, (moment - width / 2 * mean) / width]
        for left_weight, right_weight in weights:
            tone = np.sum(left_weight * left + right_weight * right)
            result.extend((tone.real, -tone.imag))
        return np.array(result)

    return project


def fit_tones(time, signals, start, stop, tones, path):
    """Complex amplitude of each tone and rms residual, with offset and drift removed.

    Every basis function is projected through the same piecewise-linear
    interpolation as the data, so a sampled sinusoid is recovered exactly
    whatever the time steps are.
    """
    keep, inside, grid = window_grid(time, start, stop)
    offset = grid - start
    width = stop - start
    omegas = 2 * np.pi * tones

    # Project the basis onto itself
    basis = [np.ones_like(offset), offset / width - 0.5]
    for omega in omegas:
        basis.extend((np.cos(omega * offset), np.sin(omega * offset)))
    project = projector(offset, omegas)
    gram = np.column_stack([project(function) for function in basis])
    if np.linalg.cond(gram) > 1e8:
        raise BenchError(f"{path}: the tones are not resolvable in the window")

    # Fit each signal
    step = np.diff(offset)
    results = {}
    for name, values in signals.items():
        values = values[keep]
        samples = np.concatenate(
            ([np.interp(start, time[keep], values)], values[inside[keep]], [np.interp(stop, time[keep], values)])
        )
        coefficients = np.linalg.solve(gram, project(samples))
        residual = samples - sum(weight * function for weight, function in zip(coefficients, basis))
        rms = math.sqrt(np.sum(step * (residual[:-1] ** 2 + residual[1:] ** 2) / 2) / width)
        results[name] = (coefficients[2::2] - 1j * coefficients[3::2], rms)
    return results


def check_resolved(amplitudes, rms, tones, label, path):
    for tone, amplitude in zip(tones, amplitudes):
        if not abs(amplitude) > rms:
            raise BenchError(
                f"{path}: tone {tone:g} Hz is not resolvable, {label} has amplitude {abs(amplitude):.3g}"
                f" against a residual of {rms:.3g} rms"
            )


def injection_ratio(path, injection):
    first, second = INJECTIONS[injection]
    table = read_wrdata(path)
    start, stop, tones = run_setup(table, path)
    signals = {first: column(table, first, path), second: column(table, second, path)}
    if injection == "voltage":
        signals["injected"] = signals[second] - signals[first]
    else:
        signals["injected"] = signals[first] + signals[second]
    fits = fit_tones(table["time"], signals, start, stop, tones, path)
    check_resolved(*fits["injected"], tones, "the injected " + injection, path)
    check_resolved(*fits[first], tones, first, path)
    if injection == "voltage":
        ratio = -fits["vy"][0] / fits["vx"][0]
    else:
        ratio = fits["iy"][0] / fits["ix"][0]
    return tones, ratio


def run_pairs(folder, loop, phase):
    pattern = re.compile(rf"^loop_{loop}_{phase}_(voltage|current)(_.+)?\.txt$")
    found = {"voltage": set(), "current": set()}
    for name in sorted(os.listdir(folder)):
        match = pattern.match(name)
        if match:
            found[match.group(1)].add(match.group(2) or "")
    if not found["voltage"] and not found["current"]:
        raise BenchError(f"{folder}: missing file loop_{loop}_{phase}_voltage.txt (no {loop} {phase} runs)")
    for injection, other in (("voltage", "current"), ("current", "voltage")):
        unpaired = sorted(found[injection] - found[other])
        if unpaired:
            partner = os.path.join(folder, f"loop_{loop}_{phase}_{other}{unpaired[0]}.txt")
            raise BenchError(f"{partner}: file not found (partner of loop_{loop}_{phase}_{injection}{unpaired[0]}.txt)")
    return sorted(found["voltage"])


def loop_gain(folder, loop, phase):
    frequencies, gains = [], []
    for suffix in run_pairs(folder, loop, phase):
        voltage_path = os.path.join(folder, f"loop_{loop}_{phase}_voltage{suffix}.txt")
        current_path = os.path.join(folder, f"loop_{loop}_{phase}_current{suffix}.txt")
        voltage_tones, tv = injection_ratio(voltage_path, "voltage")
        current_tones, ti = injection_ratio(current_path, "current")
        if len(voltage_tones) != len(current_tones) or not np.allclose(voltage_tones, current_tones, rtol=1e-9, atol=0):
            raise BenchError(f"{current_path}: tones differ from those of {os.path.basename(voltage_path)}")
        gain = (tv * ti - 1) / (tv + ti + 2)
        if not np.all(np.isfinite(gain)) or np.any(gain == 0):
            raise BenchError(f"{current_path}: the loop gain is not finite with {os.path.basename(voltage_path)}")
        frequencies.extend(voltage_tones)
        gains.extend(gain)
    order = np.argsort(frequencies)
    frequencies = np.array(frequencies)[order]
    gains = np.array(gains)[order]
    if np.any(np.diff(frequencies) <= 1e-9 * frequencies[1:]):
        raise BenchError(f"{folder}: a {loop} {phase} tone appears in more than one run")
    return frequencies, gains


def crossover(frequencies, gains, phase):
    """Lowest margin over the downward crossings of |T| = 1, or None and the reason."""
    magnitude = np.log(np.abs(gains))
    if magnitude[0] <= 0:
        return None, f"|T| is {np.abs(gains[0]):.3g} at the lowest tone {frequencies[0]:g} Hz"
    crossings = []
    for k in range(len(frequencies) - 1):
        if magnitude[k] >= 0 > magnitude[k + 1]:
            fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            log_frequency = np.log(frequencies[k]) + fraction * np.log(frequencies[k + 1] / frequencies[k])
            margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
            crossings.append((float(margin), float(np.exp(log_frequency))))
    if not crossings:
        return None, f"|T| is {np.abs(gains[-1]):.3g} at the highest tone {frequencies[-1]:g} Hz"
    return min(crossings), len(crossings)


def loop_results(folder, loop, figures):
    prefix = "" if loop == "dm" else "cm_"
    margins = {}
    for held in PHASES:
        frequencies, gains = loop_gain(folder, loop, held)
        phase = np.degrees(np.unwrap(np.angle(gains)))
        progress(f"{loop} loop, {held} held:")
        for frequency, gain, angle in zip(frequencies, gains, phase):
            progress(f"  {frequency:11.4e} Hz  |T| {20 * np.log10(abs(gain)):7.2f} dB  phase {angle:8.2f} deg")

        # Report the crossing or why there is none
        result, detail = crossover(frequencies, gains, phase)
        if result is None:
            progress(f"{loop} loop, {held} held: 0 dB is not bracketed by the tones run ({detail}), no margin")
            margins[held] = None
            continue
        margin, unity_gain = result
        if detail > 1:
            progress(f"{loop} loop, {held} held: |T| falls through 1 at {detail} places, the lowest margin is given")
        progress(f"{loop} loop, {held} held: unity gain at {unity_gain:.4g} Hz, margin {margin:.2f} deg")
        figure(figures, f"{prefix}phase_margin_{held}_deg", margin)
        figure(figures, f"{prefix}unity_gain_{held}_hz", unity_gain)
        margins[held] = margin

    if None in margins.values():
        progress(f"{loop} loop: a held phase has no margin, so {prefix}phase_margin_deg is not given")
    else:
        figure(figures, f"{prefix}phase_margin_deg", min(margins.values()))


def dc_gain(folder, figures):
    path = os.path.join(folder, DC_FILE)
    if not os.path.exists(path):
        progress(f"no {DC_FILE} in the run folder, so dc_gain_db is not given")
        return
    table = read_wrdata(path)
    start, stop, tones = run_setup(table, path)
    if len(tones) != 1:
        raise BenchError(f"{path}: the DC run must hold exactly one tone, it holds {len(tones)}")
    signals = {name: column(table, name, path) for name in DC_COLUMNS}
    fits = fit_tones(table["time"], signals, start, stop, tones, path)
    for name in DC_COLUMNS:
        check_resolved(*fits[name], tones, name, path)
    output, summing = (abs(fits[name][0][0]) for name in DC_COLUMNS)
    progress(f"dc run at {tones[0]:g} Hz: output {output:.4g} V, summing node {summing:.4g} V")
    figure(figures, "dc_gain_db", 20 * math.log10(output / summing))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="loop_gain.py",
        description=USAGE,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_gain: error: no run folder (set SIGNOFF_DIR or name it)", file=sys.stderr)
        return 2
    if not os.path.isdir(folder):
        print(f"loop_gain: error: {folder}: no such folder", file=sys.stderr)
        return 2
    progress(f"loop gain from {folder}")

    # Print figures only once every run has been read
    figures = []
    try:
        for loop in LOOPS:
            loop_results(folder, loop, figures)
        dc_gain(folder, figures)
    except BenchError as error:
        print(f"loop_gain: error: {error}", file=sys.stderr)
        return 1
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

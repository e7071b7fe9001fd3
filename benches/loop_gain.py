#!/usr/bin/env python3
# Loop gain and phase margin

import argparse
import math
import os
import re
import sys

import numpy as np

USAGE = """\
Loop gain of the integrator loop benches

The loop benches break the loops of an integrator at its OTA output, between
the OTA side (ota_p, ota_n) and the load side (out_p, out_n), and measure the
loop gain in transient by Tian's double injection. This script reads the
waveforms that the deck writes with wrdata, fits the complex amplitude of
every injected tone over the analysis window, and forms the loop gain T from
the voltage-injection ratio Tv = -vy/vx and the current-injection ratio
Ti = iy/ix as

    T = (Tv*Ti - 1) / (Tv + Ti + 2)

The unity-gain frequency is interpolated on log|T| against log f between the
two tones that bracket |T| = 1, and the phase margin is 180 degrees plus the
phase of T there. The phase of the lowest tone is taken between -180 and
+180 degrees and is unwrapped from there toward higher tones. The
differential loop (dm) and the common-mode loop (cm) are each measured with
the switches held in phase 1 and, in other runs, in phase 2. The lower margin
of the two phases is the loop's figure.

The fit removes an offset and a linear drift. It projects every basis
function through the same piecewise-linear interpolation as the samples, so
the non-uniform steps of the transient cost no accuracy.

Running

The script runs after ngspice as the bench's post script, from the project
root, and reads the folder named by SIGNOFF_DIR. A folder given on the
command line overrides it.

    python3 benches/loop_gain.py [FOLDER]

Files

Every file is written by wrdata with wr_vecnames and wr_singlescale set, so
its first line holds the column names and its first column is time. Columns
are found by name, without regard to case, and their order is free.

| File                                 | Run                             | Columns             |
|--------------------------------------|---------------------------------|---------------------|
| loop_LOOP_PHASE_voltage[_SUFFIX].txt | voltage injection               | vx vy               |
| loop_LOOP_PHASE_current[_SUFFIX].txt | current injection               | ix iy               |
| dc_gain.txt                          | low-frequency run (about 1 kHz) | output summing_node |

LOOP is dm or cm and PHASE is phase1 or phase2, so a bench writes at least
eight loop files. A run can hold one tone or several. When the tones of one
loop and phase are spread over several runs, each voltage file and its
current partner carry the same SUFFIX (for example loop_cm_phase2_voltage_3.txt
and loop_cm_phase2_current_3.txt) and the same tones, and a tone may appear
in only one pair. The file dc_gain.txt is optional, because the second
integrator's bench has no DC run. Every file also holds the columns
window_start, window_stop and one column for each tone.

| Column             | Meaning                                                |
|--------------------|--------------------------------------------------------|
| vx                 | voltage on the load side of the injected source        |
| vy                 | voltage on the OTA side of the injected source         |
| ix                 | current from the injection node into the load side     |
| iy                 | current from the injection node into the OTA side      |
| output             | differential OTA output (ota_p minus ota_n)            |
| summing_node       | differential summing-node voltage                      |
| window_start       | start of the analysis window (s)                       |
| window_stop        | end of the analysis window (s)                         |
| tone1_hz, tone2_hz | tone frequencies (Hz), one column for each tone run    |

For the differential loop the deck writes p minus n, and for the common-mode
loop the sum or the mean of p and n. Only ratios are used, so the two signal
columns of one file must have the same scale. The DC file holds exactly one
tone.

The window and the tones are constants. Make them with let after each tran,
because wrdata repeats a constant of the run's own plot on every row but
refuses one made before the run (different lengths). Every tone must
complete a whole number of cycles in the window to within 0.01 cycle, no two
tones of a run may complete the same number, and the largest time step
inside the window must be at most an eighth of the period of the highest
tone (set the maximum step of tran). The window must lie inside the data. A
run of several tones therefore uses integer multiples of one base frequency
over a whole number of base periods.

Sign convention

Tv and Ti are ratios, so the polarity of the injected sources does not
matter. The directions of the measured quantities do.

| Quantity | Rule                                                                  |
|----------|-----------------------------------------------------------------------|
| vx, vy   | node voltages against one reference, on the two sides of the injected voltage source |
| ix, iy   | both leave the injection node, so ix + iy is the injected current     |

ngspice's i(V) is the current that enters the first node of the source V and
leaves by its second. A zero-volt source whose first node is the injection
node and whose second node leads to out_p therefore measures ix on the p
side, and one whose second node leads to ota_p measures iy.

With these signs a driver v = -a*vx with output impedance Zs into a load ZL
gives T = a*ZL/(ZL + Zs), which is positive at low frequency for negative
feedback.

Example

The break on each side holds the voltage injection source between the OTA
and the two sense sources, which meet at the injection node. The parameters
vdm and idm set the injected amplitudes of the differential runs, and the
node tone carries the sum of the tones.

    Btone tone 0 V = sin(2*pi*2meg*time) + sin(2*pi*4meg*time) + sin(2*pi*8meg*time)
    Binject_p ota_p y_p V = {vdm}/2*v(tone)
    Binject_n ota_n y_n V = -{vdm}/2*v(tone)
    Vsense_y_p inject_p y_p 0
    Vsense_x_p inject_p out_p 0
    Vsense_y_n inject_n y_n 0
    Vsense_x_n inject_n out_n 0
    Biinject_p 0 inject_p I = {idm}/2*v(tone)
    Biinject_n 0 inject_n I = -{idm}/2*v(tone)

This control block writes the two files of the differential loop with phase 2
held. The other loop and phase follow the same pattern.

    .control
    set wr_vecnames
    set wr_singlescale
    alterparam vdm=20m
    alterparam idm=0
    reset
    tran 1n 3u 0 1n
    let window_start = 2u
    let window_stop = 3u
    let tone1_hz = 2meg
    let tone2_hz = 4meg
    let tone3_hz = 8meg
    let vx = v(out_p) - v(out_n)
    let vy = v(ota_p) - v(ota_n)
    wrdata loop_dm_phase2_voltage.txt vx vy window_start window_stop tone1_hz tone2_hz tone3_hz
    alterparam vdm=0
    alterparam idm=20u
    reset
    tran 1n 3u 0 1n
    let window_start = 2u
    let window_stop = 3u
    let tone1_hz = 2meg
    let tone2_hz = 4meg
    let tone3_hz = 8meg
    let ix = i(Vsense_x_p) - i(Vsense_x_n)
    let iy = i(Vsense_y_p) - i(Vsense_y_n)
    wrdata loop_dm_phase2_current.txt ix iy window_start window_stop tone1_hz tone2_hz tone3_hz
    .endc

A file name can take a control variable as {$name}, which lets a foreach
loop write one pair for each tone.

Results

| Name                       | Meaning                                                 |
|----------------------------|---------------------------------------------------------|
| phase_margin_deg           | lower differential margin of the two phases (deg)       |
| phase_margin_phase1_deg    | differential margin, phase 1 held (deg)                 |
| unity_gain_phase1_hz       | differential unity-gain frequency, phase 1 held (Hz)    |
| phase_margin_phase2_deg    | differential margin, phase 2 held (deg)                 |
| unity_gain_phase2_hz       | differential unity-gain frequency, phase 2 held (Hz)    |
| cm_phase_margin_deg        | lower common-mode margin of the two phases (deg)        |
| cm_phase_margin_phase1_deg | common-mode margin, phase 1 held (deg)                  |
| cm_unity_gain_phase1_hz    | common-mode unity-gain frequency, phase 1 held (Hz)     |
| cm_phase_margin_phase2_deg | common-mode margin, phase 2 held (deg)                  |
| cm_unity_gain_phase2_hz    | common-mode unity-gain frequency, phase 2 held (Hz)     |
| dc_gain_db                 | 20*log10 of output over summing_node at the DC tone (dB) |

A margin is printed only when |T| is above 1 at the lowest tone and falls
through 1 between two tones. Otherwise a plain line says why, and neither
that phase's margin nor the loop's lower margin is printed. When |T| falls
through 1 more than once, the lowest of those margins is given. The figures
are printed after every file has been read, and every other line of output
is progress without an equals sign.

Failures

The script exits non-zero with a message, and prints no figure, on a missing
file or column, a voltage file without its current partner or the reverse,
a number that does not parse or is not finite, a truncated file, a window
outside the data, or a tone that is not resolvable. A tone is not
resolvable when it misses the whole-cycle or step rule above, or when the
injected amplitude (vy - vx or ix + iy), vx, ix or a DC-run column has less
amplitude at that tone than the rms residual of its fit.
"""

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

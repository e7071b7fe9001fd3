# Loop gain post script tests

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_gain.py"

specification = importlib.util.spec_from_file_location("loop_gain", SCRIPT)
loop_gain = importlib.util.module_from_spec(specification)
specification.loader.exec_module(loop_gain)

# Differential tones, several a run
DM_TONES = 1e6 * np.array([1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 20])
DM_WINDOW = (1e-6, 2e-6)

# Common-mode tones, one a run
CM_TONES = 1e6 * np.array([0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0])
CM_WINDOW = (1e-6, 5e-6)

SOURCE_RESISTANCE = 1e3
LOAD_RESISTANCE = 1.2e3


class Loop:
    """Driver v = -a(s)*vx with a one-pole a(s), Zs resistive and ZL an RC load."""

    def __init__(self, gain, pole_hz, load_pole_hz):
        self.gain = gain
        self.pole_hz = pole_hz
        parallel = SOURCE_RESISTANCE * LOAD_RESISTANCE / (SOURCE_RESISTANCE + LOAD_RESISTANCE)
        self.load_capacitance = 1 / (2 * np.pi * parallel * load_pole_hz)

    def parts(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        a = self.gain / (1 + s / (2 * np.pi * self.pole_hz))
        load = 1 / (1 / LOAD_RESISTANCE + s * self.load_capacitance)
        return a, SOURCE_RESISTANCE, load

    def tv(self, frequency):
        a, source, load = self.parts(frequency)
        return a + source / load

    def ti(self, frequency):
        a, source, load = self.parts(frequency)
        return (1 + a) * load / source

    def t(self, frequency):
        a, source, load = self.parts(frequency)
        return a * load / (load + source)

    def exact(self):
        unity = brentq(lambda f: abs(self.t(f)) - 1, 1e3, 1e9)
        return 180 + np.degrees(np.angle(self.t(unity))), unity


def time_grid(stop, seed, step):
    """Non-uniform steps around step with a few tiny ones, as ngspice gives near breakpoints."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 1.8, int(stop / step) + 200)
    steps[generator.choice(len(steps), 20, replace=False)] = 1e-13
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def waveform(time, tones, phasors, offset, drift):
    values = offset + drift * time
    for tone, phasor in zip(tones, phasors):
        values = values + np.real(phasor * np.exp(2j * np.pi * tone * time))
    return values


def write_wrdata(path, columns):
    names = list(columns)
    length = len(columns["time"])
    data = np.column_stack([np.broadcast_to(np.asarray(columns[name], float), (length,)) for name in names])
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines.extend("".join(f"{value: .10e} " for value in row) for row in data)
    path.write_text("\n".join(lines) + "\n")


def write_pair(folder, stem, loop, tones, window, seed, faults=()):
    """Voltage and current runs of one loop and phase over the given tones."""
    step = 1 / (40 * max(tones))
    time = time_grid(window[1], seed, step)
    generator = np.random.default_rng(seed + 1)
    constants = {"window_start": window[0], "window_stop": window[1]}
    constants.update({f"tone{k + 1}_hz": tone for k, tone in enumerate(tones)})

    # Voltage run, vy - vx is the injected voltage
    injected = 0.01 * np.exp(2j * np.pi * generator.uniform(size=len(tones)))
    tv = loop.tv(tones)
    vx = -injected / (1 + tv)
    vy = tv * injected / (1 + tv)
    if "vy_sign" in faults:
        vy = -vy
    write_wrdata(
        folder / f"loop_{stem.format('voltage')}.txt",
        {"time": time, "vx": waveform(time, tones, vx, 0.6, 1e3), "vy": waveform(time, tones, vy, 0.6, -2e3), **constants},
    )

    # Current run, ix + iy is the injected current
    time = time_grid(window[1], seed + 2, step)
    injected = 1e-5 * np.exp(2j * np.pi * generator.uniform(size=len(tones)))
    ti = loop.ti(tones)
    ix = injected / (1 + ti)
    iy = ti * injected / (1 + ti)
    if "ti_sign" in faults:
        iy = -iy
    if "current_factor" in faults:
        ix = 2 * ix
    write_wrdata(
        folder / f"loop_{stem.format('current')}.txt",
        {"time": time, "ix": waveform(time, tones, ix, 1e-6, 0.0), "iy": waveform(time, tones, iy, -1e-6, 1.0), **constants},
    )


def write_bench(folder, loops, faults=(), dc_ratio=None):
    """Every loop file of a bench, the differential runs multitone and the common-mode runs one tone each."""
    for index, held in enumerate(loop_gain.PHASES):
        write_pair(folder, f"dm_{held}_{{}}", loops["dm", held], DM_TONES, DM_WINDOW, 10 * index, faults)
        for k, tone in enumerate(CM_TONES):
            write_pair(folder, f"cm_{held}_{{}}_{k}", loops["cm", held], np.array([tone]), CM_WINDOW, 100 + 10 * index + k)
    if dc_ratio is not None:
        time = time_grid(3e-3, 7, 1e-6)
        summing = 3e-4 * np.exp(0.3j)
        write_wrdata(
            folder / "dc_gain.txt",
            {
                "time": time,
                "output": waveform(time, [1e3], [summing * dc_ratio], 0.6, 2.0),
                "summing_node": waveform(time, [1e3], [summing], 0.3, -0.05),
                "window_start": 1e-3,
                "window_stop": 3e-3,
                "tone1_hz": 1e3,
            },
        )


def run_script(folder, through_environment=False):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    command = [sys.executable, str(SCRIPT)]
    if through_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        command.append(str(folder))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    print(result.stdout[-2000:])
    print(result.stderr)
    return result, figures


def standard_loops(lower="phase2"):
    """Loops of both kinds whose lower margin is in the phase named lower."""
    higher = "phase1" if lower == "phase2" else "phase2"
    return {
        ("dm", lower): Loop(1000, 10e3, 8e6),
        ("dm", higher): Loop(1000, 10e3, 25e6),
        ("cm", lower): Loop(300, 10e3, 3e6),
        ("cm", higher): Loop(300, 10e3, 10e6),
    }


def within(figures, name_margin, name_unity, loop):
    margin, unity = loop.exact()
    if name_margin not in figures or name_unity not in figures:
        return False
    return abs(figures[name_margin] - margin) <= 1 and abs(figures[name_unity] / unity - 1) <= 0.02


@pytest.mark.parametrize("lower", ["phase1", "phase2"])
def test_margins_and_lower_phase(tmp_path, lower):
    loops = standard_loops(lower)
    write_bench(tmp_path, loops)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0

    # Check every phase of both loops
    for (loop, held), model in loops.items():
        prefix = "" if loop == "dm" else "cm_"
        margin, unity = model.exact()
        print(f"{loop} {held}: exact margin {margin:.2f} deg at {unity:.4g} Hz")
        assert abs(figures[f"{prefix}phase_margin_{held}_deg"] - margin) <= 1
        assert abs(figures[f"{prefix}unity_gain_{held}_hz"] / unity - 1) <= 0.02

    # Check that the lower margin is picked
    higher = "phase1" if lower == "phase2" else "phase2"
    for prefix in ("", "cm_"):
        assert figures[f"{prefix}phase_margin_deg"] == figures[f"{prefix}phase_margin_{lower}_deg"]
        assert figures[f"{prefix}phase_margin_deg"] < figures[f"{prefix}phase_margin_{higher}_deg"] - 5
    assert "dc_gain_db" not in figures


def test_tv_or_ti_alone_misses():
    for (loop, held), model in standard_loops().items():
        tones = DM_TONES if loop == "dm" else CM_TONES
        margin, unity = model.exact()
        for name, ratio in (("Tv", model.tv(tones)), ("Ti", model.ti(tones))):
            result, count = loop_gain.crossover(tones, ratio, np.degrees(np.unwrap(np.angle(ratio))))
            print(f"{loop} {held}, {name} alone: {result}, exact {margin:.2f} deg at {unity:.4g} Hz")
            assert result is None or abs(result[0] - margin) > 2


@pytest.mark.parametrize("fault", ["ti_sign", "vy_sign", "current_factor"])
def test_fault_moves_result(tmp_path, fault):
    loops = standard_loops()
    write_bench(tmp_path, loops, faults=(fault,))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0
    for held in loop_gain.PHASES:
        assert not within(figures, f"phase_margin_{held}_deg", f"unity_gain_{held}_hz", loops["dm", held])


def test_dc_gain(tmp_path):
    write_bench(tmp_path, standard_loops(), dc_ratio=10 ** (52.3 / 20) * np.exp(-0.2j))
    result, figures = run_script(tmp_path, through_environment=True)
    assert result.returncode == 0
    assert abs(figures["dc_gain_db"] - 52.3) <= 0.1


def test_not_bracketed(tmp_path):
    loops = standard_loops()
    loops["cm", "phase2"] = Loop(300, 10e3, 0.1e6)
    write_bench(tmp_path, loops)
    result, figures = run_script(tmp_path)
    assert result.returncode == 0
    assert "not bracketed" in result.stdout
    assert "cm_phase_margin_phase2_deg" not in figures
    assert "cm_phase_margin_deg" not in figures
    assert "cm_phase_margin_phase1_deg" in figures
    assert "phase_margin_deg" in figures


def edit_column(path, name, change):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line]
    for row in rows:
        row[header.index(name)] = change(row, header)
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def garble(path):
    lines = path.read_text().split("\n")
    fields = lines[40].split()
    fields[1] = fields[1][:4] + "x" + fields[1][5:]
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines))


def truncate(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])


def drop_column(path, name):
    lines = [line.split() for line in path.read_text().split("\n") if line]
    index = lines[0].index(name)
    path.write_text("\n".join(" ".join(line[:index] + line[index + 1 :]) for line in lines) + "\n")


DAMAGE = {
    "missing_file": lambda path: path.unlink(),
    "missing_partner": lambda path: path.unlink(),
    "missing_column": lambda path: drop_column(path, "iy"),
    "no_column_names": lambda path: path.write_text(path.read_text().split("\n", 1)[1]),
    "garbled_number": garble,
    "truncated_file": truncate,
    "truncated_dc_file": truncate,
    "window_too_long": lambda path: edit_column(path, "window_stop", lambda row, header: "2.5e-06"),
    "tone_off_grid": lambda path: edit_column(path, "tone7_hz", lambda row, header: "7.05e+06"),
    "no_injection": lambda path: edit_column(path, "vy", lambda row, header: row[header.index("vx")]),
}


@pytest.mark.parametrize(
    "damage, target, message",
    [
        ("missing_file", "loop_dm_phase1_current.txt", "file not found"),
        ("missing_partner", "loop_cm_phase2_voltage_3.txt", "file not found"),
        ("missing_column", "loop_dm_phase2_current.txt", "missing column iy"),
        ("no_column_names", "loop_cm_phase1_current_5.txt", "no column names"),
        ("garbled_number", "loop_cm_phase1_voltage_2.txt", "is not a number"),
        ("truncated_file", "loop_dm_phase2_voltage.txt", "truncated"),
        ("truncated_dc_file", "dc_gain.txt", "truncated"),
        ("window_too_long", "loop_dm_phase1_voltage.txt", "outside the data"),
        ("tone_off_grid", "loop_dm_phase2_current.txt", "not resolvable"),
        ("no_injection", "loop_dm_phase1_voltage.txt", "not resolvable"),
    ],
)
def test_bad_input_fails(tmp_path, damage, target, message):
    write_bench(tmp_path, standard_loops(), dc_ratio=300.0)
    DAMAGE[damage](tmp_path / target)
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures

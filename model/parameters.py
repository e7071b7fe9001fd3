# Model parameters from block simulations

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LOOP_BENCH = BENCHES / "integrator_loop.sp"

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.6

# Project seed of the mismatch run, and the comparators of benches/model_comparator.sp, each
# with a set of capacitors beside it in that run
MISMATCH_SEED = 20250
COMPARATORS = 6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SimulationError(RuntimeError):
    pass


def progress(text):
    print(text, flush=True)


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# Corner files

@dataclass
class Corner:
    header: Path
    netlist: Path
    directory: Path
    temperature: float
    vdd: float


def corner_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff, {' '.join(missing)} not set")
    corner = Corner(
        Path(os.environ["SIGNOFF_HEADER"]),
        Path(os.environ["SIGNOFF_NETLIST"]),
        Path(os.environ["SIGNOFF_DIR"]),
        float(os.environ["SIGNOFF_TEMP"]),
        float(os.environ["SIGNOFF_VDD"]),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: file not found")
    return corner


def mismatch_header(text, seed):
    """Header whose kit sections carry mismatch, with the project's seed."""
    lines = []
    changed = 0
    for line in text.splitlines():
        match = re.match(r"^(\.lib\s+\S+\s+)(mos|cap|res|hbt)_(\w+)$", line.strip(), re.IGNORECASE)
        if match and not match.group(3).endswith("mismatch"):
            line = f"{match.group(1)}{match.group(2)}_{match.group(3)}_mismatch"
            changed += 1
        if re.match(r"^\.options?\s", line, re.IGNORECASE):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line, flags=re.IGNORECASE)
            if f"seed={seed}" not in line:
                line += f" seed={seed}"
        lines.append(line)
    if not any(re.search(r"cornerMOSlv\.lib\s+mos_\w+_mismatch", line, re.IGNORECASE) for line in lines):
        raise SimulationError("the header calls no MOS mismatch section")
    if not any(re.search(r"cornerCAP\.lib\s+cap_\w+_mismatch", line, re.IGNORECASE) for line in lines):
        raise SimulationError("the header calls no capacitor mismatch section")
    if not any(f"seed={seed}" in line for line in lines):
        raise SimulationError("the header has no .option line for the seed")
    return "\n".join(lines) + "\n", changed


# Capacitors from the kit and the netlist

def kit_capacitor(header_text, temperature):
    """Capacitance per area and perimeter of cap_cmim at the corner's cap section."""
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(cap_\w+)", header_text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError("the header calls no cornerCAP.lib section")
    corner_file = Path(match.group(1))
    section = match.group(2).lower()
    text = corner_file.read_text()
    body = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise SimulationError(f"{corner_file}: no section {section}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", body.group(1), re.MULTILINE)
    include = re.search(r"^\.include\s+(\S+)", body.group(1), re.MULTILINE)
    if not area or not include:
        raise SimulationError(f"{corner_file}: section {section} has no cap_carea or no model file")
    per_area = 1.0
    for factor in area.group(1).split("*"):
        per_area *= float(factor)

    # Perimeter and temperature terms of the core model
    model_file = corner_file.parent / include.group(1)
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model_file.read_text(), re.IGNORECASE | re.MULTILINE)
    if not model:
        raise SimulationError(f"{model_file}: no cmim_core model")
    fields = dict(re.findall(r"(\w+)=([^\s)]+)", model.group(1)))
    per_perimeter = float(fields["CJSW"])
    tnom = float(fields["TNOM"])
    delta = temperature - tnom
    scale = 1 + float(fields["TC1"]) * delta + float(fields["TC2"]) * delta**2
    return per_area, per_perimeter, scale, section


def cmim_capacitance(width, length, kit):
    per_area, per_perimeter, scale, _ = kit
    width_um = width * 1e6
    length_um = length * 1e6
    return scale * (per_area * width_um * length_um + per_perimeter * 2 * (width_um + length_um))


def subcircuits(netlist_text):
    """Body lines of each subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL):
        parameters = dict(re.findall(r"(\w+)=(\S+)", match.group(2)))
        cells[match.group(1).lower()] = (parameters, match.group(3).splitlines())
    return cells


def cmim_instances(cells, cell, parameters=None):
    """(plus, minus, width, length) of each cap_cmim in a cell, level shifts included."""
    defaults, lines = cells[cell]
    values = {**defaults, **(parameters or {})}
    found = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        assigned = dict(re.findall(r"(\w+)=(\S+)", line))
        positional = [field for field in fields[1:] if "=" not in field]
        model = positional[-1].lower()
        if model == "cap_cmim":
            size = []
            for key in ("w", "l"):
                text = assigned[key]
                name = text.strip("{}")
                size.append(spice_number(values[name] if name in values else text))
            found.append((positional[0].lower(), positional[1].lower(), size[0], size[1]))
        elif model == "level_shift" and model in cells:
            # Name the level-shift nets as the extracted netlist does
            for plus, minus, width, length in cmim_instances(cells, model, assigned):
                rename = {net: net if net.startswith(("sum_", "ngate_", "pgate_")) else f"xls_{net}" for net in (plus, minus)}
                found.append((rename[plus], rename[minus], width, length))
    return found


def capacitor_between(instances, first, second):
    return [(width, length) for plus, minus, width, length in instances if {plus, minus} == {first, second}]


def netlist_capacitors(netlist_text, kit):
    """Capacitors of both integrators per side, in farads, from the netlist's cmim instances."""
    cells = subcircuits(netlist_text)
    for cell in ("first_integrator", "second_integrator"):
        if cell not in cells:
            raise SimulationError(f"the netlist has no subcircuit {cell}")
    first = cmim_instances(cells, "first_integrator")
    second = cmim_instances(cells, "second_integrator")
    roles = {
        "cs1": (first, "top_{s}", "bottom_{s}"),
        "ci1": (first, "sum_{s}", "out_{s}"),
        "cls_n1": (first, "sum_{s}", "ngate_{s}"),
        "cls_p1": (first, "sum_{s}", "pgate_{s}"),
        "cr_n1": (first, "xls_shared_{s}", "xls_refresh_n{s}"),
        "cr_p1": (first, "xls_shared_{s}", "xls_refresh_p{s}"),
        "ca2": (second, "top_{s}", "input_{s}"),
        "cb2": (second, "top_{s}", "reference_{s}"),
        "ci2": (second, "sum_{s}", "out_{s}"),
    }
    values = {}
    geometry = {}
    for role, (instances, first_net, second_net) in roles.items():
        for side in ("p", "n"):
            sizes = capacitor_between(instances, first_net.format(s=side), second_net.format(s=side))
            if not sizes:
                raise SimulationError(f"no cap_cmim for {role} between {first_net.format(s=side)} and {second_net.format(s=side)}")
            geometry[f"{role}_{side}"] = sizes
            values[f"{role}_{side}"] = sum(cmim_capacitance(width, length, kit) for width, length in sizes)
    return values, geometry


# Running ngspice

def inline(path, seen=()):
    """A deck's lines with its .include files read in, since the deck runs in another folder."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines(keepends=True):
        match = re.match(r"^\s*\.include\s+(\S+)", line, flags=re.IGNORECASE)
        if match:
            lines.extend(inline(path.parent / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return lines


def bench_deck(deck, header, netlist, parameters=None, extra=()):
    """A plain deck of benches/ at one corner: the header and cells included, the deck's own
    includes read in, and each named .param line set to its value."""
    lines = inline(BENCHES / deck)
    title = lines[0]
    body = [line for line in lines[1:] if not re.match(r"^\s*\.end\s*$", line, flags=re.IGNORECASE)]

    # Set each parameter on its own line, so a renamed one can't keep its default
    for name, value in (parameters or {}).items():
        found = [index for index, line in enumerate(body)
                 if re.match(rf"^\s*\.param\s+{name}\s*=\s*\S+\s*$", line, flags=re.IGNORECASE)]
        if len(found) != 1:
            raise SimulationError(f"{deck}: expected one line '.param {name}=...', found {len(found)}")
        body[found[0]] = f".param {name}={value}\n"
    return "".join([title, f".include {header}\n", f".include {netlist}\n", *body, *extra, ".end\n"])


def run_bench(corner, deck, parameters=None, extra=(), header=None):
    """Run a plain deck of benches/ in the corner's folder."""
    path = corner.directory / deck
    path.write_text(bench_deck(deck, header or corner.header, corner.netlist, parameters, extra))
    return run_deck(path)


def run_deck(path):
    path = Path(path)
    log = path.with_suffix(".log")
    messages = path.with_suffix(".err")
    progress(f"running {path.name}")

    # Keep stderr in a file of its own: ngspice's unbuffered notes otherwise land inside a
    # printed figure and cut it.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle, stderr=errors)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    progress(f"{path.name} took {cpu:.1f} s of CPU")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{path.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines() + messages.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or "timestep too small" in lowered or "simulation interrupted" in lowered
                or "simulation(s) aborted" in lowered):
            raise SimulationError(f"{path.name}: {line.strip()}")
    return printed_figures(text), text


def printed_figures(text):
    """Figures that a deck printed as 'name = number', the last of each name."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{deck}: no value printed for {' '.join(missing)}")
    bad = [name for name in names if not np.isfinite(figures[name])]
    if bad:
        raise SimulationError(f"{deck}: {' '.join(bad)} is not finite")
    return [figures[name] for name in names]


def swing_of_loop_bench(temperature, vdd):
    """First integrator's swing step at this corner, as the loop bench picks it."""
    text = LOOP_BENCH.read_text()
    values = dict(re.findall(r"swing_(\w+)=([0-9.]+)", text))
    for key in ("typical", "slow_cold", "slow_hot", "fast_hot"):
        if key not in values:
            raise SimulationError(f"{LOOP_BENCH}: no swing_{key}")
    if temperature < 0:
        return float(values["slow_cold"])
    if temperature < 100:
        return float(values["typical"])
    return float(values["fast_hot"]) if vdd > 1.2 else float(values["slow_hot"])


def read_columns(path):
    if not path.is_file():
        raise SimulationError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise SimulationError(f"{path}: too few lines")
    header = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable line ({error})")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match the header")
    return {name: data[:, index] for index, name in enumerate(header)}


def step_figures(time, output, start, end):
    """Time constant and slew rate of one settling step."""
    # Take the final value 20 ns before the phase ends, clear of the next clock edge
    inside = (time >= start) & (time <= end - 20e-9)
    t = time[inside] - start
    v = output[inside]
    final = v[-1]
    initial = np.interp(start, time, output)
    step = final - initial
    if abs(step) < 1e-3:
        raise SimulationError(f"no step in the integrating phase ({step:g} V)")

    # Slew from the steepest rise toward the final value
    slope = np.diff(v) / np.diff(t)
    slew = np.max(slope * np.sign(step))

    # Time constant from the exponential tail, between 1 % and 0.05 % of the step
    error = np.abs(v - final) / abs(step)
    tail = (error < 2e-2) & (error > 5e-4) & (t > 5e-9) & (t < 300e-9)
    if np.count_nonzero(tail) < 4:
        raise SimulationError("the step's tail has too few points for a time constant")
    fit = np.polyfit(t[tail], np.log(error[tail]), 1)
    if fit[0] >= 0:
        raise SimulationError("the step's tail does not decay")
    return step, -1 / fit[0], slew


def capacitor_lines(geometry, instances):
    """Every capacitor of the ratios, repeated as in the circuit, each on its own sense source.

    The units follow the netlist's geometry, so these lines are written here and run after the
    comparator deck, in the same run and under the same mismatch header.
    """
    lines = ["\n* capacitor ratios, each unit on its own sense source\n", "vac drive 0 dc 0 ac 1\n"]
    names = []
    for index in range(instances):
        for role in ("cs1", "ci1", "ca2", "cb2", "ci2"):
            for side in ("p", "n"):
                for unit, (width, length) in enumerate(geometry[f"{role}_{side}"]):
                    name = f"{role}_{side}_{index}_{unit}"
                    names.append(name)
                    lines.append(f"X{name} drive n{name} cap_cmim w={width:.6g} l={length:.6g}\n")
                    lines.append(f"v{name} n{name} 0 0\n")
    # Save every vector again, since the comparator deck's own save list holds only its outputs
    lines += [".control\n", "save all\n", "ac lin 1 1meg 1meg\n"]
    lines += [f"let c_{name} = abs(i(v{name}))/(2*pi*1e6)\n" for name in names]
    lines += ["print " + " ".join(f"c_{name}" for name in names[start:start + 8]) + "\n" for start in range(0, len(names), 8)]
    lines += [".endc\n"]
    return lines, names


def shift_unit(geometry):
    """Side of the level shift's capacitor units, which the noise deck holds two of a gate."""
    units = [size for gate in ("n", "p") for side in ("p", "n") for size in geometry[f"cls_{gate}1_{side}"]]
    counts = [len(geometry[f"cls_{gate}1_{side}"]) for gate in ("n", "p") for side in ("p", "n")]
    if counts != [2, 2, 2, 2] or len(set(units)) != 1:
        raise SimulationError(f"model_noise.sp holds two equal C_LS units a gate, the netlist has {units}")
    return units[0]


def comparator_offsets(figures, instances, deck):
    """Input offsets in volts, from comparators whose decisions each change once over the staircase."""
    changes = require(figures, [f"changes_{index}" for index in range(instances)], deck)
    offsets = require(figures, [f"offset_mv_{index}" for index in range(instances)], deck)
    for index, count in enumerate(changes):
        if count != 1:
            raise SimulationError(f"{deck}: comparator {index} has no single 0 to 1 change over the staircase "
                                  f"({count:g} changes)")
    return 1e-3 * np.array(offsets)


def cap_ratios(figures, names, instances, deck):
    values = dict(zip(names, require(figures, [f"c_{name}" for name in names], deck)))
    samples = []
    for index in range(instances):
        total = {}
        for role in ("cs1", "ci1", "ca2", "cb2", "ci2"):
            for side in ("p", "n"):
                prefix = f"{role}_{side}_{index}_"
                total[f"{role}_{side}"] = sum(value for name, value in values.items() if name.startswith(prefix))
        samples.append(total)
    return samples


def ratios(capacitors):
    sides = {}
    for side in ("p", "n"):
        sides[side] = {
            "a1": capacitors[f"cs1_{side}"] / capacitors[f"ci1_{side}"],
            "a2": capacitors[f"ca2_{side}"] / capacitors[f"ci2_{side}"],
            "b2": capacitors[f"cb2_{side}"] / capacitors[f"ci2_{side}"],
        }
    return sides


# Parameter sets

def dc_parameters(corner=None, mismatch=False):
    """Everything that a DC density depends on: comparator offset, integrator gain and leak, capacitor ratios.

    Runs the DC gain deck and the comparator staircase at the corner of corner (default: the one
    that signoff sets in the environment), and returns a dictionary of named figures.
    """
    corner = corner or corner_from_environment()
    header_text = corner.header.read_text()
    netlist_text = corner.netlist.read_text()
    kit = kit_capacitor(header_text, corner.temperature)
    capacitors, geometry = netlist_capacitors(netlist_text, kit)
    values = {f"{name}_pf": value * 1e12 for name, value in capacitors.items()}
    for side, coefficients in ratios(capacitors).items():
        for name, value in coefficients.items():
            values[f"{name}_{side}"] = value

    # Gain of both integrators at small signal and at the swing
    swing1 = swing_of_loop_bench(corner.temperature, corner.vdd)
    figures, _ = run_bench(corner, "model_dc_gain.sp", {"swing1": swing1})
    names = [
        "gain1_db", "gain1_swing_db", "swing1_output", "gain2_db", "gain2_swing_db", "swing2_output",
        "ngate", "ngate_other", "pgate", "pgate_other", "control_level", "cascode_n_level",
        "cascode_p_level", "vcm_level", "output_common",
    ]
    values.update(zip(names, require(figures, names, "model_dc_gain.sp")))

    # Comparator offset alone, since the capacitors' nominal ratios are known
    if not mismatch:
        figures, _ = run_bench(corner, "model_comparator.sp")
        values["comparator_offset_mv"] = 1e3 * comparator_offsets(figures, COMPARATORS, "model_comparator.sp")[0]
        return values

    # Comparator offset and capacitor ratios with mismatch, in one run under the seeded header
    header = corner.directory / "model_mismatch_header.spice"
    header.write_text(mismatch_header(header_text, MISMATCH_SEED)[0])
    extra, cap_names = capacitor_lines(geometry, COMPARATORS)
    figures, _ = run_bench(corner, "model_comparator.sp", extra=extra, header=header)
    offsets = comparator_offsets(figures, COMPARATORS, "model_comparator.sp")
    samples = cap_ratios(figures, cap_names, COMPARATORS, "model_comparator.sp")
    check_spread(offsets, "comparator offset")
    check_spread([sample["cs1_p"] for sample in samples], "Cs1 capacitance")
    worst = int(np.argmax(np.abs(offsets)))
    values["comparator_offset_mv"] = 1e3 * offsets[worst]
    values["comparator_offset_sigma_mv"] = 1e3 * np.std(offsets, ddof=1)
    values.update(worst_ratios(samples))
    return values


def check_spread(values, name):
    values = np.asarray(values)
    if np.all(values == values[0]):
        raise SimulationError(f"every mismatch sample gives the same {name} ({values[0]:g}), so no mismatch was drawn")


def worst_ratios(samples):
    """Ratios of the sample whose coefficients stray furthest from 2*a1*a2 = b2."""
    def stray(sample):
        sides = ratios(sample)
        a1 = (sides["p"]["a1"] + sides["n"]["a1"]) / 2
        a2 = (sides["p"]["a2"] + sides["n"]["a2"]) / 2
        b2 = (sides["p"]["b2"] + sides["n"]["b2"]) / 2
        return abs(b2 / (2 * a1 * a2) - 1)

    worst = max(samples, key=stray)
    values = {}
    for side, coefficients in ratios(worst).items():
        for name, value in coefficients.items():
            values[f"{name}_{side}"] = value
    values["mismatch_samples"] = len(samples)
    return values


def parameters(corner=None):
    """Every parameter of the error model, from the decks at one corner."""
    corner = corner or corner_from_environment()
    values = dc_parameters(corner, mismatch=True)

    # Settling steps of both integrators
    run_bench(corner, "model_step.sp")
    table = read_columns(corner.directory / "model_step.txt")
    time = table["time"]
    phase2 = table["phase2"] > corner.vdd / 2
    clock = table["clock"] > corner.vdd / 2
    rising = np.flatnonzero(np.diff(phase2.astype(int)) > 0)
    falling = np.flatnonzero(np.diff(phase2.astype(int)) < 0)
    falling_clock = np.flatnonzero(np.diff(clock.astype(int)) < 0)
    if falling_clock.size == 0:
        raise SimulationError("model_step.sp: the clock never falls")
    rising = rising[rising > falling_clock[0]]
    falling = falling[falling > (rising[0] if rising.size else time.size)]
    if rising.size == 0 or falling.size == 0:
        raise SimulationError("model_step.sp: no whole phase 2 in the run")
    start = time[rising[0] + 1]
    end = time[falling[0]]
    values["phase_time_ns"] = 1e9 * (end - start)
    for stage, column in (("1", "first"), ("2", "second")):
        step, tau, slew = step_figures(time, table[column], start, end)
        values[f"step{stage}_v"] = step
        values[f"tau{stage}_ns"] = 1e9 * tau
        values[f"slew{stage}_v_per_us"] = 1e-6 * slew

    # OTA noise at its operating point, referred to the summing node
    kit = kit_capacitor(corner.header.read_text(), corner.temperature)
    capacitors, geometry = netlist_capacitors(corner.netlist.read_text(), kit)
    width, length = shift_unit(geometry)
    levels = {
        "ngate_level": (values["ngate"] + values["ngate_other"]) / 2,
        "pgate_level": (values["pgate"] + values["pgate_other"]) / 2,
        "control_level": values["control_level"],
        "cascode_n_level": values["cascode_n_level"],
        "cascode_p_level": values["cascode_p_level"],
        "vcm_level": values["vcm_level"],
        "shift_width": width,
        "shift_length": length,
    }
    figures, _ = run_bench(corner, "model_noise.sp", {name: f"{value:.10g}" for name, value in levels.items()})
    out_p, out_n, attenuation_n, attenuation_p, gain_n, gain_p = require(
        figures, ["out_p_level", "out_n_level", "attenuation_n", "attenuation_p", "gain_n", "gain_p"], "model_noise.sp"
    )
    for level in (out_p, out_n):
        if not 0.15 < level < corner.vdd - 0.15:
            raise SimulationError(f"model_noise.sp: an OTA output sits at {level:.3f} V, out of its range")
    values["attenuation_n"] = attenuation_n
    values["attenuation_p"] = attenuation_p
    values["nmos_gain_share"] = gain_n / (gain_n + gain_p)

    # Refer the gates' noise to the summing node, each gate pair weighted by its share of the gain
    values["attenuation"] = (gain_n * attenuation_n + gain_p * attenuation_p) / (gain_n + gain_p)
    gate = read_columns(corner.directory / "model_noise_gate.txt")
    thermal, flicker = noise_fit(gate["frequency"], gate["inoise_spectrum"] ** 2)
    values["gate_thermal_nv2_per_hz"] = thermal * 1e18
    values["gate_flicker_coefficient_nv2"] = flicker * 1e18
    values["ota_thermal_nv2_per_hz"] = thermal / values["attenuation"] ** 2 * 1e18
    values["ota_flicker_coefficient_nv2"] = flicker / values["attenuation"] ** 2 * 1e18
    return values


def noise_fit(frequency, density):
    """White density W and 1/f coefficient K of density = W + K/f, fitted to density*f = W*f + K."""
    frequency = np.asarray(frequency)
    density = np.asarray(density)
    if frequency.size < 8 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise SimulationError("the noise spectrum is short or holds values that are not positive")
    if frequency[0] > 10 or frequency[-1] < 1e5:
        raise SimulationError("the noise run must span 10 Hz to 100 kHz")

    # Weight each point by its own size, so both ends of the decades count
    weight = 1 / (density * frequency)
    design = np.column_stack((frequency, np.ones_like(frequency))) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, density * frequency * weight, rcond=None)
    if white <= 0 or flicker < 0:
        raise SimulationError(f"the noise spectrum fits no white plus 1/f shape (W {white:g}, K {flicker:g})")
    return white, flicker

# Model parameters from block simulations

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LOOP_BENCH = ROOT / "benches" / "integrator_loop.sp"

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.6

# Second integrator steps, differential volts at its OTA output
# The swing is the 0.8 of full scale output of the plan's swing budget, 0.14 V a side.
SECOND_STEP = 0.1
SECOND_SWING = 0.28

# Project seeds of the mismatch decks, one run of several instances each
MISMATCH_SEED = 20250
MISMATCH_INSTANCES = 6

# Comparator staircase, differential input in volts
STAIR_LOW = -0.015
STAIR_STEP = 0.0015
STAIR_COUNT = 21
LATCH_PERIOD = 250e-9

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

def run_deck(path):
    path = Path(path)
    log = path.with_suffix(".log")
    progress(f"running {path.name}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    progress(f"{path.name} took {cpu:.1f} s of CPU")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{path.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or "timestep too small" in lowered or "simulation interrupted" in lowered
                or "simulation(s) aborted" in lowered):
            raise SimulationError(f"{path.name}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, text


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


# Deck text shared by the integrator decks

SUPPLIES = """\
* supply, bias and references
vdd vdd 0 {{vdd}}
iibias 0 ibias dc 1u
vrefp_source vrefp_drive 0 0.9
rrefp vrefp_drive vrefp 100
vrefn_source vrefn_drive 0 0.3
rrefn vrefn_drive vrefn 100

* input at the references that d = 1 selects
vinp_source inp_drive 0 {input_p}
rinp inp_drive inp 1k
vinn_source inn_drive 0 {input_n}
rinn inn_drive inn 1k
"""

WIRE_LOADS = """\
* wire loads of the modulator top level
XCWP1 p1 0 cparasitic c=100f
XCWP1B p1b 0 cparasitic c=100f
XCWP1D p1d 0 cparasitic c=100f
XCWP1DB p1db 0 cparasitic c=100f
XCWP2 p2 0 cparasitic c=100f
XCWP2B p2b 0 cparasitic c=100f
XCWP2D p2d 0 cparasitic c=100f
XCWP2DB p2db 0 cparasitic c=100f
XCWRP rp 0 cparasitic c=60f
XCWRPB rpb 0 cparasitic c=60f
XCWRN rn 0 cparasitic c=60f
XCWRNB rnb 0 cparasitic c=60f
XCWX1P x1p 0 cparasitic c=30f
XCWX1N x1n 0 cparasitic c=30f
XCWX2P x2p 0 cparasitic c=20f
XCWX2N x2n 0 cparasitic c=20f
XCWD dq 0 cparasitic c=100f
"""

BLOCKS = """\
* blocks as the modulator wires them
xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd 0 clock_generator
xbias ibias vcm vcmi bias_n1 bias_p1 bias_cm1 bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vdd 0 bias
xselect d db p2d p2db rp rpb rn rnb vdd 0 reference_select
xfirst inp inn vrefp vrefn {first_ota} x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n1 bias_p1 bias_cm1 cascode_n cascode_p vcm vcmi vdd 0 first_integrator
xsecond x1p x1n vrefp vrefn {second_ota} x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb
+ bias_n2 bias_p2 bias_cm2 cascode_n cascode_p vcm vcmi vdd 0 second_integrator
xcomparator x2p x2n latch rstb dq dqb vdd 0 comparator
"""


def write_dc_deck(corner, swing1):
    text = f"""* Integrator DC gain for the error model

.include {corner.header}
.include {corner.netlist}

.param release=0.2u fall=0.5u ramp=50n
.param up=0.95u down=1.5u swing_up=2.05u swing_down=2.6u
.param step1=0.3 swing1={swing1} step2={SECOND_STEP} swing2={SECOND_SWING}

{SUPPLIES.format(input_p=0.9, input_n=0.3)}
* clock high from the release, then held low in phase 2, reset released on the rising edge
vclk_source clk_drive 0 pwl(0 0 {{release}} 0 {{release + 2n}} {{vdd}} {{fall}} {{vdd}} {{fall + 2n}} 0)
rclk clk_drive clk 100
vreset_source reset_drive 0 pwl(0 {{vdd}} {{release}} {{vdd}} {{release + 2n}} 0)
rreset reset_drive reset 100
vd_source d_drive 0 {{vdd}}
rd d_drive d 100
vdb_source db_drive 0 0
rdb db_drive db 100

{BLOCKS.format(first_ota="ota1_p ota1_n", second_ota="ota2_p ota2_n")}
{WIRE_LOADS}
* steps in series with both loops, a small one and one to the swing
vgate_step gate_step 0 pwl(0 0 {{up}} 0 {{up + 2*ramp}} 1 {{down}} 1 {{down + 2*ramp}} 0)
vgate_swing gate_swing 0 pwl(0 0 {{swing_up}} 0 {{swing_up + 2*ramp}} 1 {{swing_down}} 1 {{swing_down + 2*ramp}} 0)
bstep1_p ota1_p x1p V = v(gate_step)*{{step1/2}} + v(gate_swing)*{{swing1/2}}
bstep1_n ota1_n x1n V = -v(gate_step)*{{step1/2}} - v(gate_swing)*{{swing1/2}}
bstep2_p ota2_p x2p V = v(gate_step)*{{step2/2}} + v(gate_swing)*{{swing2/2}}
bstep2_n ota2_n x2n V = -v(gate_step)*{{step2/2}} - v(gate_swing)*{{swing2/2}}

.control
set num_threads=1
save v(ota1_p) v(ota1_n) v(ota2_p) v(ota2_n) v(xfirst.sum_p) v(xfirst.sum_n) v(xsecond.sum_p) v(xsecond.sum_n)
save v(xfirst.ngate_p) v(xfirst.ngate_n) v(xfirst.pgate_p) v(xfirst.pgate_n) v(xfirst.control)
save v(cascode_n) v(cascode_p) v(vcm)
tran 1n 3.15u 0 5n
rusage all

* operating point of the first OTA in phase 2, before the steps
meas tran ngate avg v(xfirst.ngate_p) from=0.85u to=0.95u
meas tran ngate_other avg v(xfirst.ngate_n) from=0.85u to=0.95u
meas tran pgate avg v(xfirst.pgate_p) from=0.85u to=0.95u
meas tran pgate_other avg v(xfirst.pgate_n) from=0.85u to=0.95u
meas tran control_level avg v(xfirst.control) from=0.85u to=0.95u
meas tran cascode_n_level avg v(cascode_n) from=0.85u to=0.95u
meas tran cascode_p_level avg v(cascode_p) from=0.85u to=0.95u
meas tran vcm_level avg v(vcm) from=0.85u to=0.95u
meas tran output_common avg v(ota1_p) from=0.85u to=0.95u
print ngate ngate_other pgate pgate_other control_level cascode_n_level cascode_p_level vcm_level output_common
"""
    for stage, instance in (("1", "xfirst"), ("2", "xsecond")):
        text += f"""
* integrator {stage}, output over summing node on each settled step
let output{stage} = v(ota{stage}_p) - v(ota{stage}_n)
let summing{stage} = v({instance}.sum_p) - v({instance}.sum_n)
meas tran out{stage}_before avg output{stage} from=0.85u to=0.95u
meas tran out{stage}_step avg output{stage} from=1.4u to=1.5u
meas tran out{stage}_after avg output{stage} from=1.95u to=2.05u
meas tran out{stage}_swing avg output{stage} from=2.5u to=2.6u
meas tran out{stage}_settled avg output{stage} from=3.05u to=3.15u
meas tran sum{stage}_before avg summing{stage} from=0.85u to=0.95u
meas tran sum{stage}_step avg summing{stage} from=1.4u to=1.5u
meas tran sum{stage}_after avg summing{stage} from=1.95u to=2.05u
meas tran sum{stage}_swing avg summing{stage} from=2.5u to=2.6u
meas tran sum{stage}_settled avg summing{stage} from=3.05u to=3.15u
let gain{stage}_db = 20*log10(abs((out{stage}_step - (out{stage}_before + out{stage}_after)/2)/(sum{stage}_step - (sum{stage}_before + sum{stage}_after)/2)))
let gain{stage}_swing_db = 20*log10(abs((out{stage}_swing - (out{stage}_after + out{stage}_settled)/2)/(sum{stage}_swing - (sum{stage}_after + sum{stage}_settled)/2)))
let swing{stage}_output = out{stage}_swing
print gain{stage}_db gain{stage}_swing_db swing{stage}_output
"""
    text += ".endc\n\n.end\n"
    path = corner.directory / "model_dc_gain.sp"
    path.write_text(text)
    return path


def write_step_deck(corner):
    text = f"""* Integrator steps for the error model

.include {corner.header}
.include {corner.netlist}

.param release=0.2u fall=0.5u rise=1.5u

{SUPPLIES.format(input_p=0.9, input_n=0.3)}
* clock high from the release, then one whole phase 2 from a short phase 1
* Phase 1 is cut to 0.3 us, which still settles the input on Cs1 many times over.
vclk_source clk_drive 0 pwl(0 0 {{release}} 0 {{release + 2n}} {{vdd}} {{fall}} {{vdd}} {{fall + 2n}} 0 {{rise}} 0 {{rise + 2n}} {{vdd}})
rclk clk_drive clk 100
vreset_source reset_drive 0 pwl(0 {{vdd}} {{release}} {{vdd}} {{release + 2n}} 0)
rreset reset_drive reset 100

* decision held at 0, so phase 2 takes the opposite reference and the step is full scale
vd_source d_drive 0 0
rd d_drive d 100
vdb_source db_drive 0 {{vdd}}
rdb db_drive db 100

{BLOCKS.format(first_ota="x1p x1n", second_ota="x2p x2n")}
{WIRE_LOADS}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(x1p) v(x1n) v(x2p) v(x2n) v(p2) v(clk)
tran 1n 1.52u 0 5n
rusage all
let first = v(x1p) - v(x1n)
let second = v(x2p) - v(x2n)
let phase2 = v(p2)
let clock = v(clk)
wrdata model_step.txt first second phase2 clock
.endc

.end
"""
    path = corner.directory / "model_step.sp"
    path.write_text(text)
    return path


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


def write_noise_deck(corner, levels, capacitors, geometry):
    level_shift = "\n".join(
        f"XCLS{gate}{side}{index} s{side} {gate}gate_{side}a cap_cmim w={width} l={length}"
        for gate in ("n", "p") for side in ("p", "n")
        for index, (width, length) in enumerate(geometry[f"cls_{gate}1_{side}"])
    )
    text = f"""* First OTA noise for the error model

.include {corner.header}
.include {corner.netlist}

* supply and the operating point of the first OTA from the DC gain deck
vdd vdd 0 {{vdd}}
vbias_n bias_n 0 {(levels['ngate'] + levels['ngate_other']) / 2}
vbias_p bias_p 0 {(levels['pgate'] + levels['pgate_other']) / 2}
vcontrol control 0 {levels['control_level']}
vcascode_n cascode_n 0 {levels['cascode_n_level']}
vcascode_p cascode_p 0 {levels['cascode_p_level']}
vcm vcm 0 {levels['vcm_level']}

* differential drive of all four gates
vin in 0 dc 0 ac 1
engate_p ngate_p bias_n in 0 0.5
engate_n ngate_n bias_n in 0 -0.5
epgate_p pgate_p bias_p in 0 0.5
epgate_n pgate_n bias_p in 0 -0.5
xota ngate_p pgate_p ngate_n pgate_n out_p out_n control cascode_n cascode_p vdd 0 ota

* Noiseless loads hold the open-loop outputs near VCM, since no DC loop is closed here.
rload_p out_p vcm 1meg noisy=0
rload_n out_n vcm 1meg noisy=0

* level-shift attenuation, the same OTA behind C_LS
* The gates reach their bias through 1 Gohm, which is 3000 times the impedance of C_LS at
* 100 kHz. Gate leakage through 1 Tohm moved the gates by hundreds of millivolts.
vsum sp sn dc 0 ac 1
rsum sn 0 1k noisy=0
{level_shift}
rbias_np ngate_pa bias_n 1e9 noisy=0
rbias_nn ngate_na bias_n 1e9 noisy=0
rbias_pp pgate_pa bias_p 1e9 noisy=0
rbias_pn pgate_na bias_p 1e9 noisy=0
xota_a ngate_pa pgate_pa ngate_na pgate_na outa_p outa_n control cascode_n cascode_p vdd 0 ota
rloada_p outa_p vcm 1meg noisy=0
rloada_n outa_n vcm 1meg noisy=0

* share of the NMOS and PMOS gates in the gain, each pair driven alone
engate_np ngate_np bias_n in 0 0.5
engate_nn ngate_nn bias_n in 0 -0.5
xota_n ngate_np bias_p ngate_nn bias_p outn_p outn_n control cascode_n cascode_p vdd 0 ota
rloadn_p outn_p vcm 1meg noisy=0
rloadn_n outn_n vcm 1meg noisy=0
epgate_pp pgate_pp bias_p in 0 0.5
epgate_pn pgate_pn bias_p in 0 -0.5
xota_p bias_n pgate_pp bias_n pgate_pn outp_p outp_n control cascode_n cascode_p vdd 0 ota
rloadp_p outp_p vcm 1meg noisy=0
rloadp_n outp_n vcm 1meg noisy=0

.control
set num_threads=1
op
let out_p_level = v(out_p)
let out_n_level = v(out_n)
print out_p_level out_n_level
ac lin 1 100k 100k
let attenuation_n = abs((v(ngate_pa) - v(ngate_na))/(v(sp) - v(sn)))
let attenuation_p = abs((v(pgate_pa) - v(pgate_na))/(v(sp) - v(sn)))
let gain_n = abs(v(outn_p) - v(outn_n))
let gain_p = abs(v(outp_p) - v(outp_n))
print attenuation_n attenuation_p gain_n gain_p
set wr_vecnames
set wr_singlescale
noise v(out_p, out_n) vin dec 20 1 1meg
setplot noise1
wrdata model_noise_gate.txt inoise_spectrum
.endc

.end
"""
    path = corner.directory / "model_noise.sp"
    path.write_text(text)
    return path


def write_mismatch_deck(corner, header_text, geometry, instances, systematic_only=False):
    header = corner.directory / ("model_nominal_header.spice" if systematic_only else "model_mismatch_header.spice")
    header.write_text(header_text)
    low = STAIR_LOW
    rise = 2e-9
    period = LATCH_PERIOD
    points = []
    for index in range(STAIR_COUNT):
        value = low + index * STAIR_STEP
        time = index * period
        points.append(f"{time + 20e-9:.4g} {value:.6g} {time + period + 20e-9 - rise:.4g} {value:.6g}")
    stair = " ".join(points)
    lines = [
        "* Comparator offset and capacitor ratios for the error model",
        "",
        f".include {header}",
        f".include {corner.netlist}",
        "",
        "* supply and the input common mode of x2",
        "vdd vdd 0 {vdd}",
        "vcommon common 0 {vdd/2}",
        "",
        "* differential staircase, one step a latch period",
        f"vstair stair 0 pwl(0 {low:.6g} {stair})",
        "bhalf_p half_p 0 V = v(common) + v(stair)/2",
        "bhalf_n half_n 0 V = v(common) - v(stair)/2",
        "",
        "* latch clock, high for the decision",
        f"vlatch_source latch_drive 0 pulse(0 {{vdd}} {period / 2:.4g} {rise:.3g} {rise:.3g} {period / 2 - rise:.4g} {period:.4g})",
        "rlatch latch_drive latch 100",
    ]
    for index in range(instances):
        lines += [
            f"rinp{index} half_p inp{index} 1k",
            f"rinn{index} half_n inn{index} 1k",
            f"xcomparator{index} inp{index} inn{index} latch vdd d{index} db{index} vdd 0 comparator",
            f"XCWD{index} d{index} 0 cparasitic c=20f",
        ]

    # Every capacitor of the ratios, repeated as in the circuit, each on its own sense source
    lines += ["", "* capacitor ratios, each unit on its own sense source", "vac drive 0 dc 0 ac 1"]
    names = []
    for index in range(instances):
        for role in ("cs1", "ci1", "ca2", "cb2", "ci2"):
            for side in ("p", "n"):
                for unit, (width, length) in enumerate(geometry[f"{role}_{side}"]):
                    name = f"{role}_{side}_{index}_{unit}"
                    names.append(name)
                    lines.append(f"X{name} drive n{name} cap_cmim w={width} l={length}")
                    lines.append(f"v{name} n{name} 0 0")
    end = STAIR_COUNT * period + 20e-9
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "ac lin 1 1meg 1meg",
    ]
    for name in names:
        lines.append(f"let c_{name} = abs(i(v{name}))/(2*pi*1e6)")
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(f"c_{name}" for name in names[start:start + 8]))
    lines += [
        "save " + " ".join(f"v(d{index})" for index in range(instances)) + " v(latch)",
        f"tran 1n {end:.4g} 0 5n",
        "rusage all",
        "wrdata model_comparator.txt " + " ".join(f"v(d{index})" for index in range(instances)) + " v(latch)",
    ]
    lines += [".endc", "", ".end", ""]
    path = corner.directory / ("model_offset_nominal.sp" if systematic_only else "model_mismatch.sp")
    path.write_text("\n".join(lines))
    return path, names


def comparator_offsets(path, instances, vdd):
    table = read_columns(path)
    time = table["time"]
    offsets = []
    for index in range(instances):
        decision = table[f"v(d{index})"]

        # Read d at the end of each decision, just before the latch clock falls
        samples = [np.interp((step + 1) * LATCH_PERIOD - 5e-9, time, decision) > vdd / 2 for step in range(STAIR_COUNT)]
        values = STAIR_LOW + STAIR_STEP * np.arange(STAIR_COUNT)
        changes = np.flatnonzero(np.diff(np.array(samples, dtype=int)))
        if samples[0] or not samples[-1] or changes.size != 1:
            raise SimulationError(
                f"{path.name}: comparator {index} has no single 0 to 1 change over the staircase "
                f"({''.join('1' if bit else '0' for bit in samples)})"
            )
        crossing = (values[changes[0]] + values[changes[0] + 1]) / 2
        offsets.append(-crossing)
    return np.array(offsets)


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
    figures, _ = run_deck(write_dc_deck(corner, swing1))
    names = [
        "gain1_db", "gain1_swing_db", "swing1_output", "gain2_db", "gain2_swing_db", "swing2_output",
        "ngate", "ngate_other", "pgate", "pgate_other", "control_level", "cascode_n_level",
        "cascode_p_level", "vcm_level", "output_common",
    ]
    values.update(zip(names, require(figures, names, "model_dc_gain.sp")))

    # Comparator offset, systematic or with mismatch
    if mismatch:
        text, _ = mismatch_header(header_text, MISMATCH_SEED)
        instances = MISMATCH_INSTANCES
    else:
        text, instances = header_text, 1
    path, cap_names = write_mismatch_deck(corner, text, geometry, instances, systematic_only=not mismatch)
    figures, _ = run_deck(path)
    offsets = comparator_offsets(corner.directory / "model_comparator.txt", instances, corner.vdd)
    samples = cap_ratios(figures, cap_names, instances, path.name)
    if mismatch:
        check_spread(offsets, "comparator offset")
        check_spread([sample["cs1_p"] for sample in samples], "Cs1 capacitance")
        worst = int(np.argmax(np.abs(offsets)))
        values["comparator_offset_mv"] = 1e3 * offsets[worst]
        values["comparator_offset_sigma_mv"] = 1e3 * np.std(offsets, ddof=1)
        values.update(worst_ratios(samples))
    else:
        values["comparator_offset_mv"] = 1e3 * offsets[0]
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
    run_deck(write_step_deck(corner))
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
    figures, _ = run_deck(write_noise_deck(corner, values, capacitors, geometry))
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

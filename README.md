# inshore-gauge

inshore-gauge is a second-order, one-bit, discrete-time sigma-delta modulator on IHP SG13G2 for rail and current telemetry in a power-management chip. It samples a ±0.6 V differential input at 500 kHz (OSR 250, a 1 kHz band). The first integrator uses a class-AB, double-balanced, pseudo-differential OTA whose NMOS and PMOS input gates sit on switched-capacitor level shifts, so the stack fits 1.08 V at slow_cold. It runs from 1.08 to 1.32 V and from -40 to 125 °C, with sg13_lv MOS, cap_cmim and rppd only. A sinc3 decimator by 250 in SystemVerilog (`rtl/decimator.sv`) turns the bitstream into 25-bit words at 2 kS/s, and a Python error model (`model/`) gives the SNDR from block simulations at each corner. The datasheet is `doc/datasheet.md`.

```
            CLK ─► clock_generator ─► φ1 φ1d φ2 φ2d (+ complements), latch clock
                                                 │
 INP ─┐   ┌──────────────────┐   x1   ┌──────────────────┐   x2   ┌────────────┐  D
 INN ─┴──►│ first_integrator │──────►│ second_integrator │──────►│ comparator │──┬─► DOUT
 VREFP ──►│ Cs1 Ci1 OTA CMFB │       │ Ca2 Cb2 Ci2 OTA   │       │ StrongARM  │  │
 VREFN ──►└──────────────────┘       └──────────────────┘       │ + SR latch │  │
              ▲ reference select (D, φ2d) ◄──────────────────────┴────────────┘──┘
 IBIAS ─► bias: replica gate references, cascode biases, VCM buffer and VCMI (rppd divider)
```

The first integrator is drawn (`layout/first_integrator.py`, picture by `make picture`). It takes 348.1 x 217.8 um, and LVS gives its area as 75,810 um2 (`first_integrator.area_um2`), of which the capacitors' plates take about 37,000 um2.

![Layout of the first integrator: the Cs1/Ci1 array with its dummy ring, the level-shift and CMFB capacitors, the switch row, the routing channel and the OTA row](doc/first_integrator_layout.png)

## Status

The first integrator is drawn, and every bench that holds it simulates its extracted layout. The other blocks of the modulator are first cuts on transistors, simulated as schematics with estimated wire loads. The whole modulator runs through 200 cycles from reset at every corner and input, and its density meets 0.02 everywhere. The error model meets the 84 dB `sndr` row at every corner (85.38 dB at fast_hot), but not the 90 dB stretch. The decimator matches the model's bit for bit, passes its reset test, and closes the stock flow at slow and fast corners with no routing violation. The datasheet is `doc/datasheet.md`.

Three rows stay open in `signoff/pending`, so the modulator's sign-off ends in SIGNOFF OPEN. `iterations_per_period` is out of reach: a long run takes about 870 Newton iterations a period against 450, and six recorded attempts show why (`doc/attempts/`). `points_per_period` takes 216 points a period against 200, after the clock generator was rebuilt so that every event after a clock edge ends within 13 ns of it, and three recorded attempts say what is left. `model_agreement` is met at all twelve points in its own run (`make agreement`, `doc/agreement.rst`), but that bench runs outside CI because of its CPU time. The first integrator's own configuration (`signoff/first_integrator.toml`, kind analog) ends in SIGNOFF PASS: DRC finds nothing, LVS matches, its block-alone step settles at every corner and the planted layout fault is caught by LVS.

## Results

Figures from the CI run of commit ffdbcaf (.ci/run on a clean clone, 2 cores, 2026-12-23), verdict OPEN.

| Row | Status | From | Worst value, limit and where |
|---|---|---|---|
| density_typical | met | extracted first integrator, other blocks schematic | 0.00625 (at most 0.02) at typical xin=0.5; 3 values from 0 to 0.00625 |
| density | met | extracted first integrator, other blocks schematic | 0.00625 (at most 0.02) at typical xin=0.5; 12 values from 0 to 0.00625 |
| power | met | extracted first integrator, other blocks schematic | 79.59531 uW (at most 120) at typical xin=0.0; 3 values from 79.347 to 79.595 |
| startup | met | extracted first integrator, other blocks schematic | 12.75005 mV (at most 20) at fast_hot; 4 values from 1.0808 to 12.75 |
| dc_gain | met | extracted | 56.76994 dB (at least 50) at fast_hot; 4 values from 56.77 to 62.5 |
| phase_margin | met | extracted | 75.7937 deg (at least 60) at fast_hot; 4 values from 75.794 to 79.746 |
| cm_phase_margin | met | extracted | 89.8381 deg (at least 60) at typical; 4 values from 89.838 to 92.96 |
| settling | met | extracted | 0.01532053 % (at most 0.1) at fast_hot; 4 values from 0.0078698 to 0.015321 |
| offset | met | extracted | -2.521629 mV (at least -12, at most 12) at typical, 3sigma of 20 samples; 8 values from -2.5216 to 1.709 |
| sampling_capacitor | met | extracted | 2.415239 pF (at least 1) at fast_hot; 4 values from 2.4152 to 2.9269 |
| second_phase_margin | met | extracted first integrator, other blocks schematic | 80.3081 deg (at least 60) at slow_cold; 4 values from 80.308 to 82.951 |
| second_cm_phase_margin | met | extracted first integrator, other blocks schematic | 76.4543 deg (at least 60) at slow_hot; 4 values from 76.454 to 80.004 |
| model_agreement | open | not run here | there is no [[bench]] named agreement yet (pending) |
| sndr | met | model | 85.38 dB (at least 84) at fast_hot; 4 values from 85.38 to 88.09 |
| decimator_match | met | logic | 0 (at most 0) at typical |
| decimator_reset | met | logic | 0 (at most 0) at typical |
| decimator_setup_slack | met | logic | 1599.01 ns (at least 0) at typical |
| decimator_hold_slack | met | logic | 0.0934 ns (at least 0) at typical |
| decimator_route | met | logic | 0 (at most 0) at typical |
| clock_gap | met | schematic | 6.19 ns (at least 3) at typical; 4 values from 6.19 to 10.749 |
| clock_gap_max | met | schematic | 11.681 ns (at most 30) at slow_hot; 4 values from 6.7 to 11.681 |
| clock_advance | met | schematic | 6.19 ns (at least 3) at typical; 4 values from 6.19 to 10.85 |
| clock_advance_max | met | schematic | 10.867 ns (at most 15) at slow_hot; 4 values from 6.202 to 10.867 |
| select_margin | met | schematic | 11.74 ns (at least 3) at typical; 4 values from 11.74 to 20.676 |
| latch_lead | met | schematic | 6.298 ns (at least 0) at typical; 4 values from 6.298 to 10.94 |
| comparator_decision | met | schematic | 2.354 ns (at most 100) at slow_hot; 4 values from 1.262 to 2.354 |
| comparator_sign | met | schematic | 0 (at most 0) at typical; 4 values from 0 to 0 |
| dc_gain_swing | met | extracted | 54.30625 dB (at least 50) at slow_hot; 4 values from 54.306 to 61.034 |
| phase1_margin | met | extracted first integrator, other blocks schematic | 75.7937 deg (at least 60) at fast_hot; 4 values from 75.794 to 79.746 |
| phase1_cm_margin | met | extracted first integrator, other blocks schematic | 96.7039 deg (at least 60) at slow_hot; 4 values from 96.704 to 102.27 |
| second_phase1_margin | met | extracted first integrator, other blocks schematic | 80.3081 deg (at least 60) at slow_cold; 4 values from 80.308 to 83.033 |
| second_phase1_cm_margin | met | extracted first integrator, other blocks schematic | 76.4543 deg (at least 60) at slow_hot; 4 values from 76.454 to 80.004 |
| vcm_buffer_margin | met | extracted first integrator, other blocks schematic | 68.7225 deg (at least 60) at fast_hot; 4 values from 68.722 to 98.273 |
| points_per_period | met | extracted first integrator, other blocks schematic | 245.5319 (at most 300) at slow_cold |
| iterations_per_period | open | extracted first integrator, other blocks schematic | 1017.66 (at most 450) at slow_cold (pending) |
| wrong_decisions | met | extracted first integrator, other blocks schematic | 0 (at most 0) at typical xin=-0.5; 12 values from 0 to 0 |
| power_stretch | stretch | extracted first integrator, other blocks schematic | met on the schematic: 79.59531 uW (at most 80) at typical xin=0.0; 3 values from 79.347 to 79.595 |
| sndr_stretch | stretch | model | missed on the schematic: 85.38 dB (at least 90) at fast_hot; 4 values from 85.38 to 88.09, 4 outside |

The table is generated by `doc/results_table.py` from `build/signoff/modulator/report.json` of that run, and `doc/datasheet.md` holds the same table. It keeps the row names and pending marks that the table signoff writes itself (`spec/table.md`) leaves out. "extracted" marks the rows judged on the drawn first integrator's extracted netlist. "extracted first integrator, other blocks schematic" marks the rows whose bench holds the drawn first integrator beside blocks that are still schematics with estimated wire loads. "model" marks the error model, whose parameters come from block simulations at the same corner on those netlists, and "logic" the decimator's RTL in Icarus and through the stock flow. "not run here" marks `model_agreement`, whose bench ran outside CI then. From the next run on, `doc/results_table.py` marks that row "model against" the netlists of the `modulator` bench, whose transistor run it is compared with. The three planted faults were caught: `nor_feedback_from_advanced_phase` by `clock_gap` (-0.121 ns at slow_hot), `second_reference_capacitor_half` by `sndr` (-10.27 to 60.82 dB) and `comb_delay_one_bit_short` by `decimator_match` (156 words differ). In the same run `signoff/first_integrator.toml` ended in SIGNOFF PASS, with `block_settling` at most 0.0154 % (slow_hot) and an area of 75,810 um2.

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, through `signoff` |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models, PCells and the DRC deck |
| KLayout | draws the layout from the kit's PCells (`make layout`) |
| Python 3 with venv, make, patch | post scripts, tests and planted faults |
| Icarus Verilog (`iverilog`, `vvp`) | the decimator's testbench (`decimator` bench) |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys and OpenROAD | the decimator through the stock flow on ihp-sg13g2 (`decimator_flow` bench, `flow/run.sh`) |

`make setup` builds a Python environment in `build/env` from `requirements.txt` (numpy, scipy, pytest and matplotlib from PyPI).

## Running

Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make run` | runs the whole modulator at the typical corner for the three DC inputs, and the error model from the same reset, and prints both densities |
| `make test` | draws the layout, then runs `signoff run` whole on every configuration in `signoff/`, then pytest, then prints `signoff/pending`; this is what `.ci/run` calls |
| `make plots RUN="name"` | draws the datasheet's plots from the run in `build/signoff/modulator` |

`make layout` draws `build/gds/first_integrator.gds` with KLayout and writes the schematic that LVS reads (`build/lvs/first_integrator.spice`, the subcircuits inlined without their estimated wire loads). `make picture` redraws `doc/first_integrator_layout.png`. `signoff run signoff/first_integrator.toml -j 2` takes about 25 s (DRC 11 to 16 s, LVS and extraction 3 to 6 s each, the four step runs 17 s). `make points` runs the 20-cycle modulator at slow_cold and prints its time points a period. `make crossings` runs each block's shortest benches at the crossings of the specification's ranges, outside CI, and `doc/crossings.rst` records its last run. While you work on one block, `signoff sim signoff/modulator.toml BENCH --corner CORNER` runs one bench at one corner. The error model runs as the `model` bench (`doc/model.rst`), and the decimator as the `decimator` and `decimator_flow` benches (`doc/decimator.rst`). The `decimator` bench compares 34,031 words with the model's, from loop streams at ±0.5 and ±0.99 of full scale, runs of ones and zeros, and one run of 8,390,500 ones that takes the first integrator past 2^23. It takes about 47 s of CPU time, 45 s of it that long run, and every register of the RTL one bit short fails it. The `integrator_offset` bench simulates only the input branch of the second integrator and leaves out the comparator, which neither acts on the first integrator's summing node. It takes 5.7 to 8.3 s of CPU time a run against 10.9 to 16.9 s before that change (pairs of runs at typical and slow_cold, extracted first integrator, `doc/design_notes.rst`, section "Offset bench spent its time outside the first integrator"). `python3 doc/area.py --drawn 75810` prints the area table of the datasheet.

## Continuous integration

`.ci/run` installs the Debian packages that it uses, builds the Python environment and calls `make test`, which draws the layout and signs off every configuration in `signoff/` (`first_integrator.toml` and `modulator.toml`). It fails when any of them ends in SIGNOFF FAIL or ERROR, and passes on SIGNOFF OPEN while `signoff/pending` holds every open item.

The run of commit ffdbcaf on a clean clone, with an empty HOME and its processes held to 2 cores (`taskset -c 0,1`, so `make test` ran `signoff` with `-j 2`), took 5234 s, which is 87 minutes against the 120 minutes that CI may take on such a machine. Its processes used 169 CPU-minutes (user and system time of `.ci/run` and everything it started). The twelve 200-cycle runs of the modulator took 129 of them, 9.8 to 12.0 minutes of ngspice transient analysis each on one thread. The `model` bench took about a minute a corner, the stock flow of `decimator_flow` 3.5 minutes, and the three planted faults 4 minutes of wall time. The run of commit 8b25c95, which changed only how the agreement bench and the model ran their decks, passed `.ci/run` on a clean clone with 8 cores in 1513 s and 176 CPU-minutes, with the same figures in every row and the same three faults caught. Since then the `modulator` bench also runs the error model's DC loop after each long run. In its run at typical with x = +0.5 (`signoff sim`, commit 5395dfc) that part took 54 s of CPU beside 13.6 minutes of transient analysis, so the twelve long runs of CI gain about 11 CPU-minutes (`doc/agreement.rst`). No CI run has been made with it yet.

## Benches that no row uses

`switch_resistance` gives the DC on-resistance of the transmission gate at 0.54 V. It runs with `signoff sim`, and these figures come from one such run of the schematic at each corner.

| Corner | One unit (kOhm) | Four units, input switch (kOhm) |
|---|---|---|
| typical | 4.49 | 0.88 |
| slow_cold | 122 | 17.8 |
| slow_hot | 11.2 | 2.27 |
| fast_hot | 1.56 | 0.35 |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a file; `modulator.spice` only wires the leaves |
| `benches/` | ngspice testbenches, their post scripts, the error model's decks, the decimator's testbench and the `modulator` bench's command |
| `model/` | the error model: loop equations, noise terms, the runner of its decks, SNDR code, the decimator's arithmetic and the `model` bench |
| `rtl/` | the sinc3 decimator in SystemVerilog |
| `flow/` | the decimator's configuration and script for the stock OpenROAD flow |
| `layout/` | the KLayout script that draws the first integrator, its picture script and the LVS schematic writer |
| `crossings/` | the configuration of the crossings, its runner and its table script (`make crossings`) |
| `signoff/` | the configurations (`modulator.toml`, and `first_integrator.toml` for the drawn block), the locked limits and `pending`, the list of open items |
| `tests/` | pytest tests of the post scripts, the model, the SNDR code, the decimator and the datasheet scripts, test inputs under `tests/cases/`, and planted faults under `tests/faults/` |
| `doc/` | the datasheet with its plot and area scripts, design review, design notes, the error model, the decimator, the modulator bench and its agreement with the model, crossings, the loop-gain method, and the records of attempts at missed limits |

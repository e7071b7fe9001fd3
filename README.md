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

The first integrator is drawn, and every bench that holds it simulates its extracted layout. The other blocks of the modulator are first cuts on transistors, simulated as schematics with estimated wire loads. The whole modulator runs through 200 cycles from reset at every corner and input, its density meets 0.02 everywhere with no wrong decision, and the error model's DC loop, run from the same reset in the same bench, agrees with it within 0.00625 at all twelve points. It takes 79.34 uW at typical, inside the 80 uW stretch. The error model's `sndr` row reads 85.35 dB at fast_hot from one noise record, but over several records the SNDR at fast_hot and slow_hot is below 84 dB, so the specification's SNDR is not met. The 90 dB stretch is not met either. The decimator matches the model's bit for bit, passes its reset test, and closes the stock flow at slow and fast corners with no routing violation. The datasheet is `doc/datasheet.md`.

`make test` signs off every configuration with `signoff run --release`. In the CI run of commit f2829b7 the first integrator's configuration (`signoff/first_integrator.toml`, kind analog) ended in SIGNOFF PASS: DRC finds nothing, LVS matches, its block-alone step settles at every corner and the planted layout fault is caught by LVS. The modulator's (`signoff/modulator.toml`) ended in SIGNOFF OPEN, not signed off, because two rows stay open in `signoff/pending`, both recorded as out of reach. `iterations_per_period` takes 871 Newton iterations a period against 450, and six recorded attempts show why. `points_per_period` takes 216 points a period against 200, after the clock generator was rebuilt so that every event after a clock edge ends within 13 ns of it, and three recorded attempts say what is left (`doc/attempts/`).

## Results

Figures from the CI run of commit f2829b7 (.ci/run on a clean clone, 8 cores, 2026-12-24), verdict OPEN.

| Row | Status | From | Worst value, limit and where |
|---|---|---|---|
| density_typical | met | extracted first integrator, other blocks schematic | 0.00625 (at most 0.02) at typical xin=0.5; 3 values from 0 to 0.00625 |
| density | met | extracted first integrator, other blocks schematic | 0.00625 (at most 0.02) at typical xin=0.5; 12 values from 0 to 0.00625 |
| power | met | extracted first integrator, other blocks schematic | 79.3427 uW (at most 120) at typical xin=0.0; 3 values from 79.093 to 79.343 |
| startup | met | extracted first integrator, other blocks schematic | 10.52165 mV (at most 20) at fast_hot; 4 values from 1.2912 to 10.522 |
| dc_gain | met | extracted | 56.69745 dB (at least 50) at fast_hot; 4 values from 56.697 to 62.494 |
| phase_margin | met | extracted | 75.8063 deg (at least 60) at fast_hot; 4 values from 75.806 to 79.742 |
| cm_phase_margin | met | extracted | 90.0468 deg (at least 60) at typical; 4 values from 90.047 to 92.858 |
| settling | met | extracted | 0.01553075 % (at most 0.1) at slow_hot; 4 values from 0.0071155 to 0.015531 |
| offset | met | extracted | 1.870092 mV (at least -12, at most 12) at fast_hot, 3sigma of 20 samples; 8 values from -1.7921 to 1.8701 |
| sampling_capacitor | met | extracted | 2.422843 pF (at least 1) at fast_hot; 4 values from 2.4228 to 2.9346 |
| second_phase_margin | met | extracted first integrator, other blocks schematic | 80.3086 deg (at least 60) at slow_cold; 4 values from 80.309 to 82.962 |
| second_cm_phase_margin | met | extracted first integrator, other blocks schematic | 76.5489 deg (at least 60) at slow_hot; 4 values from 76.549 to 80.031 |
| model_agreement | met | model against extracted first integrator, other blocks schematic | 0.00625 (at most 0.015) at typical xin=0.5; 12 values from 0 to 0.00625 |
| sndr | met | model | 85.35 dB (at least 84) at fast_hot; 4 values from 85.35 to 88.43 |
| decimator_match | met | logic | 0 (at most 0) at typical |
| decimator_reset | met | logic | 0 (at most 0) at typical |
| decimator_setup_slack | met | logic | 1599.01 ns (at least 0) at typical |
| decimator_hold_slack | met | logic | 0.0934 ns (at least 0) at typical |
| decimator_route | met | logic | 0 (at most 0) at typical |
| clock_gap | met | schematic | 3.499 ns (at least 3) at fast_hot; 4 values from 3.499 to 5.114 |
| clock_gap_max | met | schematic | 5.174 ns (at most 30) at slow_cold; 4 values from 3.56 to 5.174 |
| clock_advance | met | schematic | 3.663 ns (at least 3) at fast_hot; 4 values from 3.663 to 4.907 |
| clock_advance_max | met | schematic | 4.95 ns (at most 15) at slow_hot; 4 values from 3.693 to 4.95 |
| select_margin | met | schematic | 3.556 ns (at least 3) at fast_hot; 4 values from 3.556 to 5.165 |
| latch_lead | met | schematic | 3.56 ns (at least 0) at fast_hot; 4 values from 3.56 to 4.987 |
| comparator_decision | met | schematic | 2.435 ns (at most 100) at slow_hot; 4 values from 1.318 to 2.435 |
| comparator_sign | met | schematic | 0 (at most 0) at typical; 4 values from 0 to 0 |
| decision_window | met | schematic | 4.775 ns (at least 2) at slow_hot; 4 values from 4.775 to 8.155 |
| dc_gain_swing | met | extracted | 54.32236 dB (at least 50) at slow_hot; 4 values from 54.322 to 61.014 |
| phase1_margin | met | extracted first integrator, other blocks schematic | 75.8063 deg (at least 60) at fast_hot; 4 values from 75.806 to 79.742 |
| phase1_cm_margin | met | extracted first integrator, other blocks schematic | 96.8537 deg (at least 60) at slow_hot; 4 values from 96.854 to 102.32 |
| second_phase1_margin | met | extracted first integrator, other blocks schematic | 80.3086 deg (at least 60) at slow_cold; 4 values from 80.309 to 83.03 |
| second_phase1_cm_margin | met | extracted first integrator, other blocks schematic | 76.5489 deg (at least 60) at slow_hot; 4 values from 76.549 to 80.031 |
| vcm_buffer_margin | met | extracted first integrator, other blocks schematic | 69.1065 deg (at least 60) at fast_hot; 4 values from 69.106 to 98.388 |
| points_per_period | open | extracted first integrator, other blocks schematic | 216.1702 (at most 200) at slow_cold (pending) |
| iterations_per_period | open | extracted first integrator, other blocks schematic | 871.404 (at most 450) at slow_cold (pending) |
| wrong_decisions | met | extracted first integrator, other blocks schematic | 0 (at most 0) at typical xin=-0.5; 12 values from 0 to 0 |
| power_stretch | stretch | extracted first integrator, other blocks schematic | met on the schematic: 79.3427 uW (at most 80) at typical xin=0.0; 3 values from 79.093 to 79.343 |
| sndr_stretch | stretch | model | missed on the schematic: 85.35 dB (at least 90) at fast_hot; 4 values from 85.35 to 88.43, 4 outside |

The `sndr` row reads one noise record. Over several records it is missed at fast_hot and slow_hot.

The table is generated by `doc/results_table.py` from `build/signoff/modulator/report.json` of that run, and `doc/datasheet.md` holds the same table. It keeps the row names and pending marks that the table signoff writes itself (`spec/table.md`) leaves out. "extracted" marks the rows judged on the drawn first integrator's extracted netlist. "extracted first integrator, other blocks schematic" marks the rows whose bench holds the drawn first integrator beside blocks that are still schematics with estimated wire loads. "model" marks the error model, whose parameters come from block simulations at the same corner on those netlists, "model against" the model's DC loop compared with the transistor run of the same `modulator` bench, and "logic" the decimator's RTL in Icarus and through the stock flow. The three planted faults were caught: `nor_feedback_from_advanced_phase` by `clock_gap` (-0.131 ns at fast_hot), `second_reference_capacitor_half` by `sndr` (-7.51 to 60.02 dB) and `comb_delay_one_bit_short` by `decimator_match` (16,973 words differ). In the same run `signoff/first_integrator.toml` ended in SIGNOFF PASS, with `block_settling` at most 0.0154 % (slow_hot) and an area of 75,810 um2.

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

`make layout` draws `build/gds/first_integrator.gds` with KLayout and writes the schematic that LVS reads (`build/lvs/first_integrator.spice`, the subcircuits inlined without their estimated wire loads). `make picture` redraws `doc/first_integrator_layout.png`. `signoff run signoff/first_integrator.toml -j 2` takes about 25 s (DRC 11 to 16 s, LVS and extraction 3 to 6 s each, the four step runs 17 s). `make points` runs the 20-cycle modulator at slow_cold and prints its time points a period. `make crossings` runs each block's shortest benches at the crossings of the specification's ranges, outside CI, and `doc/crossings.rst` records its last run. While you work on one block, `signoff sim signoff/modulator.toml BENCH --corner CORNER` runs one bench at one corner. The error model runs as the `model` bench (`doc/model.rst`), and the decimator as the `decimator` and `decimator_flow` benches (`doc/decimator.rst`). The `decimator` bench compares 34,031 words with the model's, from loop streams at ±0.5 and ±0.99 of full scale, runs of ones and zeros, and one run of 8,390,500 ones that takes the first integrator past 2^23. It takes about 47 s of CPU time, 45 s of it that long run, and every register of the RTL one bit short fails it. The `integrator_offset` bench simulates only the input branch of the second integrator and leaves out the comparator, which neither acts on the first integrator's summing node. It took 5.7 to 8.3 s of CPU time a run against 10.9 to 16.9 s before that change (pairs of runs at typical and slow_cold, extracted first integrator, `doc/design_notes.rst`, section "Offset bench spent its time outside the first integrator"), and its operating point now skips ngspice's direct attempt, which failed in every run. In the CI run of commit f2829b7 its 80 runs took 7.2 s a run on average and 9.1 s at most by ngspice's own time, at 5.00 ms an iteration; scaled to 6.5 ms that is 9.4 s on average and 11.8 s at most, so the slowest runs stay above 10 s (`doc/attempts/offset_time-1.rst`). `python3 doc/area.py --drawn 75810` prints the area table of the datasheet.

## Continuous integration

`.ci/run` installs the Debian packages that it uses, builds the Python environment and calls `make test`, which draws the layout, signs off every configuration in `signoff/` (`first_integrator.toml` and `modulator.toml`) with `signoff run --release`, and runs pytest. It fails when any configuration ends in SIGNOFF FAIL or ERROR, and passes on SIGNOFF OPEN, which `--release` allows only while every open row of `signoff/pending` carries its `out_of_reach` records.

The run of commit f2829b7 on a clean clone, with an empty HOME on 8 cores (`make test` ran `signoff` with `-j 8`), took 2160 s of wall time and 244.1 CPU-minutes (user and system time of `.ci/run` and everything that it started). On the same machine in the same run a Newton iteration of `modulator_points` at slow_cold cost 5.00 ms (108.1 s for 21,604 iterations), so the run scales by 6.5/5.00 = 1.30 to the slowest machine seen, about 47 minutes of wall time on 8 cores there. Item by item, against the plan's budget:

| Item | CPU-minutes in this run | Scaled to 6.5 ms an iteration | Budget |
|---|---|---|---|
| 12 long runs of `modulator`, transistor part (203.5 periods each) | 182.2 | 236.9 | 212 at 800 iterations a period |
| model's DC loop inside each long run | 10.5 | 13.7 | 12 |
| `model` bench at 4 corners, and again for its planted fault | 5.8 + 4.9 | 13.8 | 24 |
| `integrator_offset`, 80 runs (ngspice's own time) | 9.7 | 12.6 | 13 at 10 s a run |
| the rest: stock flow (5.9), `modulator_points`, the short benches, the other two faults, layout, DRC, LVS, pytest, set-up | 31.1 | 40.4 | 30 |
| total | 244.1 | 317.3 | about 290 |

Three items and the total miss their budgets, and `doc/attempts/ci_cost-1.rst` says what they reached and why: the long runs took 853 Newton iterations a period on average (799 to 898 by run) against the 800 budgeted, the model's part took 43 to 63 s of CPU a run against a minute scaled, and the short benches at four corners cost more than the plan allowed for. The slowest long run (slow_cold, x = 0) took 979.7 s of CPU in its transistor part and 62.7 s in its model part, 22.6 minutes scaled. The CI run of commit 83f16a2, which changed only documents and the reasons in `signoff/pending`, gave the same verdicts and every row the same figure, in 2092 s of wall time and 233.9 CPU-minutes at 4.41 ms an iteration. Its slowest long run (slow_hot, x = -0.5) took 990.2 s and 47.3 s, 25.5 minutes scaled, which set the bench's time-out at 51 minutes. No run was made on 2 cores: by its CPU time CI would take at least 122 minutes on two cores of this machine and 159 on two of the slowest machine seen, over the 120 minutes allowed; the plan records that two slow cores cannot carry the specification's twelve 200-cycle runs of this circuit.

Every bench's time-out (`minutes` in `signoff/*.toml`) is twice its slowest measured run scaled to 6.5 ms an iteration, and the comment beside it names that run and its scaling.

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

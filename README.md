# inshore-gauge

inshore-gauge is a second-order, one-bit, discrete-time sigma-delta modulator on IHP SG13G2 for rail and current telemetry in a power-management chip. It samples a ±0.6 V differential input at 500 kHz, and its bitstream is meant for a sinc3 decimator by 250 (OSR 250, a 1 kHz band). The first integrator uses a class-AB, double-balanced, pseudo-differential OTA whose NMOS and PMOS input gates sit on switched-capacitor level shifts, so the stack fits 1.08 V at slow_cold. It runs from 1.08 to 1.32 V and from -40 to 125 °C, with sg13_lv MOS, cap_cmim and rppd only.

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

The first integrator is drawn, and every bench that holds it simulates its extracted layout. Every other block of the modulator is a first cut on transistors, simulated as a schematic with estimated wire loads. The whole modulator runs through 200 cycles from reset at every corner and input, and its density meets 0.02 everywhere. The sinc3 decimator, the error model and the datasheet are not built yet, and `signoff/pending` lists them with every row that is still open, among them `iterations_per_period`: a long run takes about 1000 Newton iterations a period against 450. The modulator's sign-off ends in SIGNOFF OPEN until that list is empty. The first integrator's own configuration (`signoff/first_integrator.toml`, kind analog) ends in SIGNOFF PASS: DRC finds nothing, LVS matches, its block-alone step settles at every corner and the planted layout fault is caught by LVS.

## Results

Figures from the `.ci/run` run of commit 2d31a07 on a clean clone (schematic, 2026-12-23), verdict OPEN.

| Row | Status | From | Worst value, limit and where |
|---|---|---|---|
| density_typical | met | schematic | 0.00625 (at most 0.02) at typical xin=0.5; 3 values from 0 to 0.00625 |
| density | open | schematic | 3 of 12 runs gave no value: at slow_cold xin=0.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000381022, timestep = 2.5e-20: trouble with node "ibias", run simulation(s) aborted and 1 more; see build/signoff/modulator/spec/modulator/slow_cold_xin_0.0/run.log (pending) |
| power | met | schematic | 81.45588 uW (at most 120) at typical xin=-0.5; 3 values from 80.793 to 81.456 |
| startup | met | schematic | 8.797906 mV (at most 20) at fast_hot; 4 values from 1.3869 to 8.7979 |
| dc_gain | met | schematic | 57.09845 dB (at least 50) at slow_hot; 4 values from 57.098 to 62.776 |
| phase_margin | met | schematic | 72.1527 deg (at least 60) at fast_hot; 4 values from 72.153 to 77.159 |
| cm_phase_margin | met | schematic | 89.7925 deg (at least 60) at fast_hot; 4 values from 89.793 to 91.406 |
| settling | met | schematic | 0.009809914 % (at most 0.1) at slow_hot; 4 values from 0.00054218 to 0.0098099 |
| offset | met | schematic | -1.868606 mV (at least -12, at most 12) at fast_hot, 3sigma of 20 samples; 8 values from -1.8686 to 1.7353 |
| sampling_capacitor | met | schematic | 2.36503 pF (at least 1) at fast_hot; 4 values from 2.365 to 2.8698 |
| second_phase_margin | met | schematic | 80.3119 deg (at least 60) at slow_cold; 4 values from 80.312 to 82.954 |
| second_cm_phase_margin | met | schematic | 76.3881 deg (at least 60) at slow_hot; 4 values from 76.388 to 80.021 |
| model_agreement | open | not built | there is no [[bench]] named agreement yet (pending) |
| sndr | open | not built | there is no [[bench]] named model yet (pending) |
| decimator_match | open | not built | there is no [[bench]] named decimator yet (pending) |
| decimator_reset | open | not built | there is no [[bench]] named decimator yet (pending) |
| decimator_setup_slack | open | not built | there is no [[bench]] named decimator_flow yet (pending) |
| decimator_hold_slack | open | not built | there is no [[bench]] named decimator_flow yet (pending) |
| decimator_route | open | not built | there is no [[bench]] named decimator_flow yet (pending) |
| clock_gap | met | schematic | 6.186 ns (at least 3) at typical; 4 values from 6.186 to 10.737 |
| clock_gap_max | met | schematic | 11.68 ns (at most 30) at slow_hot; 4 values from 6.694 to 11.68 |
| clock_advance | met | schematic | 6.19 ns (at least 3) at fast_hot; 4 values from 6.19 to 10.85 |
| clock_advance_max | met | schematic | 10.87 ns (at most 15) at slow_hot; 4 values from 6.202 to 10.87 |
| select_margin | met | schematic | 11.739 ns (at least 3) at typical; 4 values from 11.739 to 20.668 |
| latch_lead | met | schematic | 6.28 ns (at least 0) at typical; 4 values from 6.28 to 10.915 |
| comparator_decision | met | schematic | 2.353 ns (at most 100) at slow_hot; 4 values from 1.26 to 2.353 |
| comparator_sign | met | schematic | 0 (at most 0) at typical; 4 values from 0 to 0 |
| phase1_margin | met | schematic | 72.1527 deg (at least 60) at fast_hot; 4 values from 72.153 to 77.159 |
| phase1_cm_margin | met | schematic | 92.7939 deg (at least 60) at slow_hot; 4 values from 92.794 to 103.78 |
| second_phase1_margin | met | schematic | 80.3119 deg (at least 60) at slow_cold; 4 values from 80.312 to 83.022 |
| second_phase1_cm_margin | met | schematic | 76.3881 deg (at least 60) at slow_hot; 4 values from 76.388 to 80.021 |
| vcm_buffer_margin | met | schematic | 68.6972 deg (at least 60) at fast_hot; 4 values from 68.697 to 98.6 |
| points_per_period | met | schematic | 182.766 (at most 300) at slow_cold |
| power_stretch | stretch | schematic | missed on the schematic: 81.45588 uW (at most 80) at typical xin=-0.5; 3 values from 80.793 to 81.456, 3 outside |
| sndr_stretch | stretch | not built | not measured: there is no [[bench]] named model yet |

The table is generated by `doc/results_table.py` from `build/signoff/modulator/report.json` of that run. It keeps the row names and pending marks that the table signoff writes itself (`spec/table.md`) leaves out. Every figure in that table comes from the schematic with estimated wire loads, and none comes from the model. The first integrator has been drawn since that run, and its figures on the extracted layout follow.

### Drawn first integrator

These figures come from the extracted layout of the first integrator (the other blocks are schematics), from one run of `signoff sim signoff/modulator.toml integrator_loop integrator_step integrator_offset -j 2` on commit cb0e7d4, with 20 mismatch samples a corner for the offset. The block's own row (`block_settling`) comes from `signoff run signoff/first_integrator.toml -j 2` on the same layout, which ended in SIGNOFF PASS with DRC clean, LVS matched and the planted layout fault caught by LVS.

| Row | typical | slow_cold | slow_hot | fast_hot | Limit |
|---|---|---|---|---|---|
| dc_gain (dB) | 61.13 | 62.50 | 56.79 | 56.77 | at least 50 |
| phase_margin (deg) | 76.50 | 79.75 | 77.80 | 75.80 | at least 60 |
| cm_phase_margin (deg) | 89.84 | 91.10 | 92.96 | 90.84 | at least 60 |
| settling (%) | 0.0089 | 0.0127 | 0.0083 | 0.0153 | at most 0.1 |
| sampling_capacitor (pF) | 2.667 | 2.907 | 2.927 | 2.415 | at least 1 |
| offset, mean ± 3 sigma (mV) | -1.81 to 1.81 | -1.80 to 1.73 | -1.78 to 1.77 | -1.77 to 1.88 | within ±12 |
| phase1_margin (deg) | 76.50 | 79.75 | 77.80 | 75.80 | at least 60 |
| phase1_cm_margin (deg) | 99.20 | 102.27 | 96.70 | 97.96 | at least 60 |
| block_settling (%) | 0.0068 | 0.0097 | 0.0154 | 0.0121 | at most 0.1 |

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, through `signoff` |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models, PCells and the DRC deck |
| KLayout | draws the layout from the kit's PCells (`make layout`) |
| Python 3 with venv, make, patch | post scripts, tests and planted faults |

`make setup` builds a Python environment in `build/env` from `requirements.txt` (numpy, scipy, pytest and matplotlib from PyPI).

## Running

Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make run` | runs the whole modulator at the typical corner for the three DC inputs and prints its densities |
| `make test` | draws the layout, then runs `signoff run` whole on every configuration in `signoff/`, then pytest, then prints `signoff/pending`; this is what `.ci/run` calls |

`make layout` draws `build/gds/first_integrator.gds` with KLayout and writes the schematic that LVS reads (`build/lvs/first_integrator.spice`, the subcircuits inlined without their estimated wire loads). `make picture` redraws `doc/first_integrator_layout.png`. `signoff run signoff/first_integrator.toml -j 2` takes about 25 s (DRC 11 to 16 s, LVS and extraction 3 to 6 s each, the four step runs 17 s). `make points` runs the 20-cycle modulator at slow_cold and prints its time points a period. `make crossings` runs each block's shortest benches at the crossings of the specification's ranges, outside CI, and `doc/crossings.rst` records its last run. While you work on one block, `signoff sim signoff/modulator.toml BENCH --corner CORNER` runs one bench at one corner.

## Continuous integration

`.ci/run` installs the Debian packages that it uses, builds the Python environment and calls `make test`, which signs off every configuration in `signoff/` (`first_integrator.toml` and `modulator.toml`). It fails when any of them ends in SIGNOFF FAIL or ERROR, and passes on SIGNOFF OPEN while `signoff/pending` holds every open item. Before the first integrator was drawn, on a clean clone with an empty HOME and 8 cores, it took 998 s, most of it in the twelve 200-cycle runs of the modulator (about 8 minutes of ngspice analysis time each).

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
| `benches/` | ngspice testbenches and the loop-gain post script |
| `layout/` | the KLayout script that draws the first integrator, its picture script and the LVS schematic writer |
| `crossings/` | the configuration of the crossings, its runner and its table script (`make crossings`) |
| `signoff/` | the configurations (`modulator.toml`, and `first_integrator.toml` for the drawn block), the locked limits and `pending`, the list of open items |
| `tests/` | pytest tests of the post script, and planted faults under `tests/faults/` |
| `doc/` | design review, design notes, crossings, the loop-gain method, and the records of attempts at missed limits |

# inshore-gauge datasheet

inshore-gauge is a second-order, one-bit, discrete-time sigma-delta modulator for rail and current telemetry on IHP SG13G2, with a sinc3 decimator by 250 in SystemVerilog. The modulator samples a ±0.6 V differential input at 500 kHz and gives one bit a clock. The decimator turns that bitstream into a 25-bit word at 2 kS/s, so the signal band is 1 kHz at an oversampling ratio of 250. The modulator uses sg13_lv MOS, cap_cmim and rppd only, and runs from one supply of 1.08 to 1.32 V between -40 and 125 °C.

The first integrator carries the design. Its OTA is a class-AB, double-balanced, pseudo-differential stage whose NMOS and PMOS input gates sit on their own switched-capacitor level shifts, so the stack fits 1.08 V at slow_cold. A switched-capacitor CMFB sets its output common mode, and its sampling capacitor is 2.5 pF a side. The second integrator uses the same OTA, a StrongARM latch is the quantiser, and the decision selects the feedback reference. A non-overlapping clock generator makes advanced and delayed phases from CLK.

## Pins

The modulator is the subcircuit `modulator` of `circuits/modulator.spice`.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | the one supply of every block, the clock generator included |
| INP, INN | analog in | 0.6 V common mode, ±0.6 V differential full scale | differential input, sampled on Cs1 in phase 1 |
| VREFP, VREFN | analog in | 0.9 V and 0.3 V | feedback references, ±0.6 V differential |
| IBIAS | current in | 1 uA into the pin | bias of every block, sunk by an NMOS diode |
| CLK | digital in | 500 kHz, 50 % duty | a rising edge ends phase 2, starts phase 1 and latches the comparator |
| RESET | digital in | high resets | clears both integrators to their common modes and holds the latch clock low. Hold it high for at least 7 us after VDD and IBIAS reach their levels, then release it on a rising edge of CLK. A release sooner can leave the integrators' common mode off VCM for more than ten cycles, because VCM is still rising. |
| DOUT | digital out | ones density (1 + x)/2 for an input of x of full scale | valid from 150 ns after a rising edge of CLK until the next one; sample it on the rising edge |
| VCM | analog out | about VDD/2 | output common mode of the integrators, for probing only |

The decimator is the module `decimator` of `rtl/decimator.sv`.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | the modulator's CLK, every register on its rising edge |
| `rst_n` | input | 1 | reset, active low, asserted at once and released through two flip-flops |
| `bit_in` | input | 1 | DOUT, taken as +1 for 1 and -1 for 0 |
| `data_out` | output | 25 | two's complement word, ±15,625,000 at full scale, about 38 nV a code |
| `data_valid` | output | 1 | high for one clock with each new word; the first three words after reset are not flagged |

## Operating conditions

Every figure below was simulated under these conditions. The benches drive INP and INN through 1 kOhm each, VREFP, VREFN, CLK and RESET through 100 Ohm, give CLK 2 ns edges, and load DOUT with 100 fF.

| Corner | Process (MOS, resistors, capacitors) | VDD | Temperature |
|---|---|---|---|
| typical | tt, typical, typical | 1.2 V | 27 °C |
| slow_cold | ss, wcs, wcs | 1.08 V | -40 °C |
| slow_hot | ss, wcs, wcs | 1.08 V | 125 °C |
| fast_hot | ff, bcs, bcs | 1.32 V | 125 °C |

## Performance

The main figures, worst over the four corners unless a corner is named, come from the CI run of commit f2829b7 (2026-12-24).

| Figure | Value | Specification | From |
|---|---|---|---|
| SNDR, -6 dBFS tone, 1 kHz band, OSR 250 | 85.35 dB (fast_hot), 88.43 dB at best (slow_cold), one noise record; below 84 dB at fast_hot and slow_hot over several records, so not met | at least 84 dB, 90 dB stretch | model |
| Peak SNDR | 89.6 dB at -2 dBFS (fast_hot) | none | model, `doc/plots.py` |
| Input level for 0 dB SNDR | about -93 dBFS (fast_hot) | none | model, `doc/plots.py` |
| Ones density over 160 cycles against (1 + x)/2 | within 0.00625 | within 0.02 | extracted first integrator, other blocks schematic |
| Model against transistors, ones density | within 0.00625 | within 0.015 | model against extracted first integrator, other blocks schematic |
| Power at 1.2 V, 27 °C, clock generator included | 79.3 uW | at most 120 uW, 80 uW stretch | extracted first integrator, other blocks schematic |
| First integrator DC gain | 56.7 dB (fast_hot), 54.3 dB at the largest swing (slow_hot) | at least 50 dB | extracted |
| First integrator phase margin, differential and common mode | 75.8 deg and 90.0 deg | at least 60 deg | extracted |
| First integrator settling, full-scale step, 300 ns | 0.0155 % | at most 0.1 % | extracted |
| First integrator offset, 3 sigma of 20 samples | 1.9 mV (fast_hot) | within ±12 mV | extracted |
| Sampling capacitor per side | 2.42 pF (fast_hot) | at least 1 pF | extracted |
| Decimator output | 25 bits at 2 kS/s, equal to the model's in every bit | bit for bit | logic |
| Decimator slack at slow and fast corners, 5 % derate | 1599 ns setup, 0.093 ns hold, 0 routing violations | no negative slack, no violation | logic, stock flow |

The spectrum and the SNDR curve were simulated again by `doc/plots.py` from the parameters that the run printed, to 6 digits. The spectrum's tone gives 85.35 dB, as the `sndr` row did. The curve's point at -6.02 dBFS gives 85.6 dB, from one noise record at a slightly different amplitude.

Each figure is marked by what it comes from. "model" is the error model (`model/`), whose parameters come from block simulations at the same corner on the extracted first integrator and the schematics of the other blocks. "extracted" is a bench on the first integrator's extracted layout alone. "extracted first integrator, other blocks schematic" is a bench that holds the extracted first integrator beside blocks that are not drawn yet, simulated as schematics with estimated wire loads. "schematic" is a bench of schematics only. "logic" is the decimator's RTL in Icarus or through the stock OpenROAD flow. The SNDR and its noise terms are estimates, because the OTA noise comes from `.noise` at the operating point and ngspice has no periodic noise analysis.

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

This table is generated by `doc/results_table.py` from the run's `report.json`, and the README holds the same table. A row marked "(pending)" is open in `signoff/pending`.

![Output spectrum of the error model at -6 dBFS at the worst corner](datasheet_spectrum.png)

![SNDR of the error model against input level](datasheet_sndr.png)

![Loop gain of the first integrator on its extracted layout at each corner](datasheet_loop_gain.png)

The plots are drawn by `doc/plots.py` (`make plots`) from the run folder of the same run. The spectrum and the SNDR curve are simulated by the error model from the parameters that the run's `model` bench printed at the worst corner of `sndr`, with that bench's seed, tone and 65,536 samples. The loop gain is the `integrator_loop` bench's differential loop with phase 2 held, on the extracted first integrator.

## Agreement of the model with the transistors

The error model's density of ones agrees with the transistors within 0.00625 at every corner and at x = -0.5, 0 and +0.5 of full scale, against the specification's 0.015, over the last 160 of 200 cycles from reset. Each figure comes from one run of the `modulator` bench in the CI run of commit f2829b7, which runs the transistors and then the model's DC loop from the same reset at the same corner and input, with the extracted first integrator and the other blocks as schematics (`doc/agreement.rst`).

| Corner | Worst difference | At x | Wrong decisions |
|---|---|---|---|
| typical | 0.00625 | +0.5 | 0 |
| slow_cold | 0.00625 | -0.5 and +0.5 | 0 |
| slow_hot | 0.00625 | -0.5 | 0 |
| fast_hot | 0.00625 | +0.5 | 0 |

## Area

The first integrator is drawn, and LVS gives its area. The other blocks are not drawn yet, so their areas are estimates. `doc/area.py` adds up the MIM plates, the rppd bodies and the MOS active areas of each block's schematic, and scales them by the ratio of layout area to device area of the drawn first integrator (1.98). That ratio comes from a block whose area is mostly capacitor plates, so it understates the small blocks of MOS and a few delay elements (comparator, clock generator and reference select), which together take about 1 % of the total.

| Block | MIM plates (um2) | MOS active (um2) | rppd (um2) | Area (um2) | Source |
|---|---|---|---|---|---|
| first_integrator | 36991 | 1218 | 0 | 75,810 | layout, LVS |
| second_integrator | 11800 | 1136 | 0 | 25,666 | estimate, 1.98 x device area |
| comparator | 0 | 89 | 0 | 176 | estimate, 1.98 x device area |
| clock_generator | 289 | 233 | 105 | 1,243 | estimate, 1.98 x device area |
| reference_select | 0 | 136 | 0 | 270 | estimate, 1.98 x device area |
| bias | 15316 | 873 | 6195 | 44,411 | estimate, 1.98 x device area |
| modulator | | | | 147,576 | sum, estimate but for the first integrator |

The decimator went through the stock flow at 40 % core utilisation. Its standard cells take 26,166 um2 on a die of 83,005 um2 (`decimator_flow` bench, `cell_area_um2` and `die_area_um2`, CI run of commit f2829b7).

![Layout of the first integrator](first_integrator_layout.png)

## Open items

- `iterations_per_period` (871.4 against 450) and `points_per_period` (216.2 against 200) are budgets of the project's own on the CPU time of a long run, not figures of the IP. Six and three recorded attempts show them out of reach (`doc/attempts/`), so the modulator's sign-off ends in SIGNOFF OPEN.
- `sndr_stretch` is missed: the model gives 85.35 to 88.43 dB against the 90 dB stretch. The first OTA's 1/f noise is the largest noise term at every corner, at two to four times its budget line (`doc/model.rst`).
- The `sndr` figure comes from one noise record with a fixed seed. The 1/f noise spreads it by a few dB from seed to seed, and over several fixed-seed records the SNDR is below 84 dB at fast_hot and slow_hot, so the specification's SNDR is not met.
- Only the first integrator is drawn. Every other block is a schematic with estimated wire loads, and its area is an estimate.
- The SNDR, and every noise term in it, is an estimate, because the OTA noise comes from `.noise` at the operating point.

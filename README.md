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

## Status

Every block of the modulator is a first cut on transistors, simulated as a schematic with estimated wire loads. Nothing is drawn yet. The sinc3 decimator, the error model and the datasheet are not built yet, and `signoff/pending` lists them with every row that is still open. The sign-off ends in SIGNOFF OPEN until that list is empty.

## Results

RESULTS_TABLE

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, through `signoff` |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models |
| Python 3 with venv, make, patch | post scripts, tests and planted faults |

`make setup` builds a Python environment in `build/env` from `requirements.txt` (numpy, scipy, pytest and matplotlib from PyPI).

## Running

Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make run` | runs the whole modulator at the typical corner for the three DC inputs and prints its densities |
| `make test` | runs `signoff run signoff/modulator.toml` whole, then pytest, then prints `signoff/pending`; this is what `.ci/run` calls |

`make points` runs the 20-cycle modulator at slow_cold and prints its time points a period. While you work on one block, `signoff sim signoff/modulator.toml BENCH --corner CORNER` runs one bench at one corner.

CI_TIME

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a file; `modulator.spice` only wires the leaves |
| `benches/` | ngspice testbenches and the loop-gain post script |
| `signoff/` | the configuration, the locked limits and `pending`, the list of open items |
| `tests/` | pytest tests of the post script, and planted faults under `tests/faults/` |
| `doc/` | design review, design notes, and the records of attempts at missed limits |

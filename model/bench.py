#!/usr/bin/env python3
# Error model bench

import sys
import traceback
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise
from model.loop import Integrator, LoopParameters, simulate
from model.parameters import FULL_SCALE, SimulationError, corner_from_environment, parameters
from model.sndr import coherent_tone, sndr

SAMPLES = 65536
SETTLE_CYCLES = 1024
AMPLITUDE = 0.5
SEED = 1


def dc_loop_parameters(values):
    """Loop of the model from the figures of dc_parameters alone: gain, leak, ratios and offset."""
    def stage(index, coefficient, reference):
        return Integrator(
            a=coefficient,
            b=reference,
            gain=10 ** (values[f"gain{index}_db"] / 20),
            gain_swing=10 ** (values[f"gain{index}_swing_db"] / 20),
            swing=abs(values[f"swing{index}_output"]) / FULL_SCALE,
        )

    a1 = (values["a1_p"] + values["a1_n"]) / 2
    return LoopParameters(
        first=stage(1, a1, a1),
        second=stage(2, (values["a2_p"] + values["a2_n"]) / 2, (values["b2_p"] + values["b2_n"]) / 2),
        comparator_offset=1e-3 * values["comparator_offset_mv"] / FULL_SCALE,
        side_mismatch=(values["a1_p"] - values["a1_n"]) / (2 * a1),
    )


def loop_parameters(values, celsius):
    """Loop of the model from the figures of the decks."""
    a1 = (values["a1_p"] + values["a1_n"]) / 2
    shift = (values["cls_n1_p_pf"] + values["cls_p1_p_pf"] + values["cls_n1_n_pf"] + values["cls_p1_n_pf"]) / 4
    integrating = (values["ci1_p_pf"] + values["ci1_n_pf"]) / 2
    parasitic = 2 * shift * (1 - values["attenuation"]) / integrating
    phase_time = 1e-9 * values["phase_time_ns"]
    first = Integrator(
        a=a1,
        b=a1,
        gain=10 ** (values["gain1_db"] / 20),
        gain_swing=10 ** (values["gain1_swing_db"] / 20),
        swing=abs(values["swing1_output"]) / FULL_SCALE,
        parasitic_ratio=parasitic,
        tau=1e-9 * values["tau1_ns"],
        slew=1e6 * values["slew1_v_per_us"] / FULL_SCALE,
        phase_time=phase_time,
    )
    second = Integrator(
        a=(values["a2_p"] + values["a2_n"]) / 2,
        b=(values["b2_p"] + values["b2_n"]) / 2,
        gain=10 ** (values["gain2_db"] / 20),
        gain_swing=10 ** (values["gain2_swing_db"] / 20),
        swing=abs(values["swing2_output"]) / FULL_SCALE,
        tau=1e-9 * values["tau2_ns"],
        slew=1e6 * values["slew2_v_per_us"] / FULL_SCALE,
        phase_time=phase_time,
    )

    # Noise a cycle at the input, in volts squared
    cs1 = 1e-12 * (values["cs1_p_pf"] + values["cs1_n_pf"]) / 2
    cr = 1e-12 * (values["cr_n1_p_pf"] + values["cr_p1_p_pf"] + values["cr_n1_n_pf"] + values["cr_p1_n_pf"]) / 4
    terms = {
        "sampling": noise.sampling(cs1, celsius),
        "refresh": noise.refresh(cr, 1e-12 * shift, celsius),
        "ota_thermal": noise.amplifier(1e-18 * values["ota_thermal_nv2_per_hz"], 1e-9 * values["tau1_ns"]),
    }
    ca2 = 1e-12 * (values["ca2_p_pf"] + values["ca2_n_pf"]) / 2
    cb2 = 1e-12 * (values["cb2_p_pf"] + values["cb2_n_pf"]) / 2
    loop = LoopParameters(
        first=first,
        second=second,
        comparator_offset=1e-3 * values["comparator_offset_mv"] / FULL_SCALE,
        input_noise_rms=np.sqrt(sum(terms.values())) / FULL_SCALE,
        flicker_coefficient=1e-18 * values["ota_flicker_coefficient_nv2"] / FULL_SCALE**2,
        second_noise_rms=np.sqrt(noise.second_stage(ca2, cb2, celsius)) / FULL_SCALE,
        side_mismatch=(values["a1_p"] - values["a1_n"]) / (2 * a1),
    )
    return loop, terms


def main():
    try:
        corner = corner_from_environment()
        print(f"model at {corner.temperature:g} C and {corner.vdd:g} V", flush=True)
        values = parameters(corner)
        loop, terms = loop_parameters(values, corner.temperature)
    except (SimulationError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    # In-band noise of each input term, and of the 1/f noise, in volts squared
    for name, variance in terms.items():
        print(f"inband_{name}_v2 = {noise.in_band(variance):.4g}")
    flicker = loop.flicker_coefficient * FULL_SCALE**2 * np.log(1e3 / (500e3 / SAMPLES))
    print(f"inband_ota_flicker_v2 = {flicker:.4g}")

    # Tone at -6 dBFS, past the start-up of the loop
    total = SAMPLES + SETTLE_CYCLES
    tone = coherent_tone(SAMPLES)
    inputs = AMPLITUDE * np.sin(2 * np.pi * tone * np.arange(total) / 500e3)
    bits = simulate(inputs, loop, seed=SEED)[SETTLE_CYCLES:]
    result = sndr(bits, tone, samples=SAMPLES)
    ideal = sndr(simulate(inputs)[SETTLE_CYCLES:], tone, samples=SAMPLES)
    print(f"tone_hz = {tone:.6g}")
    print(f"ideal_sndr_db = {ideal:.4g}")
    print(f"sndr_db = {result:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(1)

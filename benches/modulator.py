#!/usr/bin/env python3
# Modulator from reset, on transistors and in the model

import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from iterations import iterations_per_period  # noqa: E402
from model.bench import dc_loop_parameters  # noqa: E402
from model.loop import dc_density  # noqa: E402
from model.parameters import SimulationError, corner_from_environment, dc_parameters, require, run_bench  # noqa: E402

CYCLES = 200
COUNTED = 160

# Figures of the transistor run, as benches/modulator.sp prints them
TRANSISTOR_FIGURES = ("density", "density_error", "count", "power_uw", "decided", "missing_decisions",
                      "wrong_decisions", "x1_peak_v", "x1_side_peak_v", "points_per_period")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def transistor_results(figures, text, log):
    """Figures of the transistor run and its Newton iterations a period, checked."""
    results = dict(zip(TRANSISTOR_FIGURES, require(figures, TRANSISTOR_FIGURES, log)))
    if results["count"] != COUNTED:
        raise SimulationError(f"{log}: the run counted {results['count']:g} cycles, not {COUNTED}")
    try:
        results["iterations_per_period"], results["seconds"], results["periods_run"] = iterations_per_period(text, log)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    return results


def main():
    try:
        corner = corner_from_environment()
        xin = os.environ.get("SIGNOFF_XIN")
        if xin is None:
            raise SimulationError("SIGNOFF_XIN is not set; the bench needs an input (at = {xin = [...]})")
        xin = float(xin)

        # Run the transistors from reset
        print(f"modulator: {CYCLES} cycles on transistors at xin = {xin:g}", flush=True)
        figures, text = run_bench(corner, "modulator.sp", {"xin": xin, "cycles": CYCLES})
        transistors = transistor_results(figures, text, "modulator.log")
        print(f"modulator: transient analysis took {transistors['seconds'] / 60:.2f} CPU-minutes "
              f"over {transistors['periods_run']:.2f} periods", flush=True)

        # Run the model from the same reset, with the DC parameters of this corner
        print("modulator: DC parameters of the model at this corner", flush=True)
        start = cpu_seconds()
        values = dc_parameters(corner)
        density_model = dc_density(dc_loop_parameters(values), xin, cycles=CYCLES, counted=COUNTED)
        print(f"modulator: the model part took {cpu_seconds() - start:.1f} s of CPU, with gains "
              f"{values['gain1_db']:.1f} and {values['gain2_db']:.1f} dB and a comparator offset of "
              f"{values['comparator_offset_mv']:.2f} mV", flush=True)
    except (SimulationError, KeyError, OSError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1

    for name in ("density_error", "power_uw", "decided", "missing_decisions", "wrong_decisions",
                 "x1_peak_v", "x1_side_peak_v", "points_per_period", "iterations_per_period"):
        print(f"{name} = {transistors[name]:.6g}")
    print(f"density_transistor = {transistors['density']:.6g}")
    print(f"density_model = {density_model:.6g}")
    print(f"density_difference = {abs(transistors['density'] - density_model):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

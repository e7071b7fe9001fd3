#!/usr/bin/env python3
# Modulator on transistors against the model, from reset

import os
import re
import sys
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.bench import dc_loop_parameters  # noqa: E402
from model.loop import dc_density  # noqa: E402
from model.parameters import SimulationError, dc_parameters, run_deck  # noqa: E402

NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def inline(path, seen=()):
    """Return a deck's lines with its .include files read in, since the run folder is elsewhere."""
    path = os.path.abspath(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            match = re.match(r"^\s*\.include\s+(\S+)", line, flags=re.IGNORECASE)
            if match:
                target = os.path.join(os.path.dirname(path), match.group(1))
                lines.extend(inline(target, seen + (path,)))
            else:
                lines.append(line)
    return lines


def transistor_deck(header, netlist, xin):
    body = inline(os.path.join(ROOT, "benches", "modulator.sp"))

    # drop the title, the end and the deck's own input, which the header and this bench set
    body = body[1:]
    body = [line for line in body if not re.match(r"^\s*\.end\s*$", line, flags=re.IGNORECASE)]
    body = [line for line in body if not re.match(r"^\s*\.param\s+xin\s*=", line, flags=re.IGNORECASE)]
    lines = ["* Modulator from reset against the model\n",
             f".include {header}\n",
             f".include {netlist}\n",
             f".param xin={xin}\n"]
    return "".join(lines + body + [".end\n"])


def read_figure(text, name, path):
    values = re.findall(rf"^{name}\s*=\s*{NUMBER}\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{path}: expected one '{name} =' line, found {len(values)}")
    return float(values[0])


def run_transistors(folder, xin):
    deck = Path(folder) / "modulator.sp"
    deck.write_text(transistor_deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), xin))

    # run the 200 cycles on one thread
    print(f"agreement: transistor run at xin = {xin:g}, log {deck.with_suffix('.log')}", flush=True)
    _, text = run_deck(deck)
    return {name: read_figure(text, name, deck.with_suffix(".log"))
            for name in ("density", "count", "decided", "missing_decisions", "wrong_decisions", "periods_run")}


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        xin = float(environment("SIGNOFF_XIN"))

        # model from reset with the corner's DC parameters, first, since it is short
        print("agreement: DC parameters of the model at this corner", flush=True)
        values = dc_parameters()
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        density_model = dc_density(dc_loop_parameters(values), xin, cycles=200, counted=160)

        # transistors from the same reset
        transistors = run_transistors(folder, xin)
        if transistors["count"] != 160:
            raise BenchError(f"the transistor run counted {transistors['count']:g} cycles, not 160")
    except (BenchError, SimulationError, KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 1

    print(f"density_transistor = {transistors['density']:.6g}")
    print(f"density_model = {density_model:.6g}")
    print(f"decided = {transistors['decided']:g}")
    print(f"missing_decisions = {transistors['missing_decisions']:g}")
    print(f"wrong_decisions = {transistors['wrong_decisions']:g}")
    print(f"density_difference = {abs(transistors['density'] - density_model):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

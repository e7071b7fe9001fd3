#!/usr/bin/env python3
"""Area of each block: the drawn one from LVS, the others estimated from their devices.

Device area is the MIM plates, the rppd bodies and the MOS active areas of a block's schematic,
with every subcircuit expanded. The drawn first integrator gives the ratio of layout area to
device area, and each block that is not drawn is estimated as its device area times that ratio.
"""

import argparse
import ast
import operator
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["first_integrator", "second_integrator", "comparator", "clock_generator", "reference_select", "bias"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(?:[eE]([-+]?\d+))?(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)

# Source and drain length beside each finger, as the schematics' as and ad give it
DIFFUSION = 0.34e-6
TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(Exception):
    pass


def to_python(text):
    """A SPICE expression with its unit suffixes written out as powers of ten."""
    def number(match):
        value = float(match.group(1)) * 10 ** int(match.group(2) or 0)
        return repr(value * SCALE.get((match.group(3) or "").lower(), 1.0))
    return NUMBER.sub(number, text)


def evaluate(text, scope):
    tree = ast.parse(to_python(text.strip().strip("{}'")), mode="eval")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise AreaError(f"unknown parameter {node.id} in '{text}'")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise AreaError(f"cannot evaluate '{text}'")
    return walk(tree)


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(folder):
    subcircuits = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        for line in logical_lines(path):
            words = TOKEN.findall(line)
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                current = {"ports": ports, "defaults": defaults, "body": []}
                subcircuits.setdefault(words[1].lower(), current)
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["body"].append(words)
    return subcircuits


def device_area(name, values, where):
    def value(key, default=None):
        if key in values:
            return values[key]
        if default is None:
            raise AreaError(f"{where}: {name} has no {key}")
        return default

    if name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = value("ng", 1.0)
        width = value("w") / fingers
        return "mos", width * (fingers * value("l") + (fingers + 1) * DIFFUSION) * value("m", 1.0)
    if name == "cap_cmim":
        return "cap", value("w") * value("l") * value("m", 1.0)
    if name == "rppd":
        return "res", value("w") * value("l") * value("m", 1.0)
    if name == "cparasitic":
        return None, 0.0
    raise AreaError(f"{where}: no area rule for the kit device {name}")


def block_area(subcircuits, name, scope=None, where=""):
    """MOS, capacitor and resistor area of one subcircuit, its instances expanded."""
    definition = subcircuits[name]
    scope = {key: evaluate(text, {}) for key, text in definition["defaults"].items()} | (scope or {})
    totals = {"mos": 0.0, "cap": 0.0, "res": 0.0}
    for words in definition["body"]:
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        target = positional[-1].lower()
        assignments = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        values = {key.lower(): evaluate(text, scope) for key, text in assignments.items()}
        here = f"{where}{words[0]}."
        if target in subcircuits:
            inner = block_area(subcircuits, target, values, here)
            for key in totals:
                totals[key] += inner[key]
        else:
            kind, area = device_area(target, values, here.rstrip("."))
            if kind:
                totals[kind] += area
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--drawn", type=float, required=True,
                        help="area of the drawn first integrator in um2, as LVS gives it (first_integrator.area_um2)")
    arguments = parser.parse_args()
    try:
        subcircuits = read_subcircuits(ROOT / "circuits")
        areas = {block: block_area(subcircuits, block) for block in BLOCKS}
    except (AreaError, KeyError, SyntaxError) as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 1

    devices = {block: 1e12 * sum(area.values()) for block, area in areas.items()}
    ratio = arguments.drawn / devices["first_integrator"]
    print(f"area: the drawn first integrator takes {arguments.drawn:.0f} um2 for {devices['first_integrator']:.0f} um2 "
          f"of devices, a ratio of {ratio:.2f}")
    print()
    print("| Block | MIM plates (um2) | MOS active (um2) | rppd (um2) | Area (um2) | Source |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for block in BLOCKS:
        area = areas[block]
        if block == "first_integrator":
            estimate, source = arguments.drawn, "layout, LVS"
        else:
            estimate, source = ratio * devices[block], f"estimate, {ratio:.2f} x device area"
        total += estimate
        print(f"| {block} | {1e12 * area['cap']:.0f} | {1e12 * area['mos']:.0f} | {1e12 * area['res']:.0f} "
              f"| {estimate:,.0f} | {source} |")
    print(f"| modulator | | | | {total:,.0f} | sum, estimate but for the first integrator |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Results table of the README, generated from a sign-off report."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

# rows that the error model judges, rows of the model against the transistors, and rows of the
# decimator; every other row is a transistor bench
MODEL_ROWS = {"sndr", "sndr_stretch"}
AGREEMENT_ROWS = {"model_agreement"}
LOGIC_ROWS = {"decimator_match", "decimator_reset", "decimator_setup_slack",
              "decimator_hold_slack", "decimator_route"}


def drawn_benches(config):
    """Benches whose deck holds a drawn cell, directly or through the modulator top level."""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    top = Path("circuits/modulator.spice").read_text()
    holders = set(drawn)
    if any(re.search(rf"\s{name}\s*$", top, re.M) for name in drawn):
        holders.add("modulator")
    benches = {}
    for bench in config.get("bench", []):
        deck = bench.get("deck")

        # a command bench holds the cells that it lists
        if not deck:
            benches[bench["name"]] = drawn & set(bench.get("cell", []))
            continue
        text = Path(deck).read_text()
        for include in re.findall(r"^\.include\s+(\S+)", text, re.M):
            path = Path(deck).parent / include
            if path.suffix == ".inc":
                text += path.read_text()
        benches[bench["name"]] = {name for name in holders if re.search(rf"\s{name}\s*$", text, re.M)}
    return drawn, benches


def source(name, status, figures, drawn, benches, text=""):
    if "no [[bench]] named" in text:
        return "not run here"
    if name in MODEL_ROWS:
        return "model"
    if name in LOGIC_ROWS:
        return "logic"
    figure, cell = figures.get(name, ("", None))
    if cell in drawn:
        label = "extracted"
    elif not benches.get(figure.partition(".")[0]):
        label = "schematic"
    else:
        label = "extracted first integrator, other blocks schematic"
    return f"model against {label}" if name in AGREEMENT_ROWS else label


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path, help="report.json of a signoff run")
    parser.add_argument("--run", required=True, help="name of the run, printed above the table")
    parser.add_argument("--config", type=Path, default=Path("signoff/modulator.toml"),
                        help="configuration of the run, for the cells that are drawn")
    arguments = parser.parse_args()

    # read which benches hold a drawn cell
    config = tomllib.loads(arguments.config.read_text())
    for include in [config.get("include")] if config.get("include") else []:
        included = tomllib.loads(Path(include).read_text())
        config.setdefault("spec", []).extend(included.get("spec", []))
    figures = {row["name"]: (row["figure"], row.get("cell")) for row in config.get("spec", [])}
    drawn, benches = drawn_benches(config)

    # read the spec check
    report = json.loads(arguments.report.read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        sys.exit("results_table: the report has no spec check")
    items = spec["items"]
    if not items:
        sys.exit("results_table: the spec check has no items")

    # print one line a row
    print(f"Figures from {arguments.run}, verdict {report['verdict']}.")
    print()
    print("| Row | Status | From | Worst value, limit and where |")
    print("|---|---|---|---|")
    for item in items:
        status = {"pass": "met", "fail": "open", "error": "open"}.get(item["status"], item["status"])
        text = item["text"].replace("|", "/")
        if "pending" in item:
            text += " (pending)"
        print(f"| {item['name']} | {status} | {source(item['name'], item['status'], figures, drawn, benches, text)} | {text} |")

    # add the stretch rows, which gate nothing
    for note in spec.get("notes", []):
        if not note.startswith("stretch row "):
            continue
        name, _, text = note[len("stretch row "):].partition(", ")
        built = source(name, "pass", figures, drawn, benches, text)
        print(f"| {name} | stretch | {built} | {text.replace('|', '/')} |")


if __name__ == "__main__":
    main()

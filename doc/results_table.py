#!/usr/bin/env python3
"""Results table of the README, generated from a sign-off report."""

import argparse
import json
import sys
from pathlib import Path

# rows that an error model judges once it exists, every other row is a transistor bench
MODEL_ROWS = {"model_agreement", "sndr", "sndr_stretch"}
LOGIC_ROWS = {"decimator_match", "decimator_reset", "decimator_setup_slack",
              "decimator_hold_slack", "decimator_route"}


def source(name, status):
    if status == "fail" and name in MODEL_ROWS | LOGIC_ROWS:
        return "not built"
    if name in MODEL_ROWS:
        return "model"
    if name in LOGIC_ROWS:
        return "logic"
    return "schematic"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path, help="report.json of a signoff run")
    parser.add_argument("--run", required=True, help="name of the run, printed above the table")
    arguments = parser.parse_args()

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
        print(f"| {item['name']} | {status} | {source(item['name'], item['status'])} | {text} |")

    # add the stretch rows, which gate nothing
    for note in spec.get("notes", []):
        if not note.startswith("stretch row "):
            continue
        name, _, text = note[len("stretch row "):].partition(", ")
        built = "not built" if "no [[bench]]" in text else source(name, "pass")
        print(f"| {name} | stretch | {built} | {text.replace('|', '/')} |")


if __name__ == "__main__":
    main()

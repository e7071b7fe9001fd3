#!/usr/bin/env python3
"""Crossings configuration against the sign-off one."""

import sys
import tomllib
from pathlib import Path

# keys of a row that carry the specification's limit
LIMIT_KEYS = ("figure", "min", "max", "unit", "cell", "samples", "statistic", "stretch", "at")


def load(path):
    # read a configuration with its included files, whose rows and corners add up
    data = tomllib.loads(Path(path).read_text())
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = load(name)
        for key in ("spec", "corner", "bench", "cell"):
            if key in other or key in data:
                data[key] = other.get(key, []) + data.get(key, [])
    return data


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: check_config.py CROSSINGS_TOML SIGNOFF_TOML")
    crossings = load(sys.argv[1])
    signoff = load(sys.argv[2])
    problems = []

    # compare the netlists that are simulated
    for key, empty in (("library", {}), ("cell", []), ("spice", {})):
        if crossings.get(key, empty) != signoff.get(key, empty):
            problems.append(f"[{key}] differs from {sys.argv[2]}")

    # compare corners of the same name
    signoff_corners = {corner["name"]: corner for corner in signoff.get("corner", [])}
    for corner in crossings.get("corner", []):
        if corner["name"] in signoff_corners and corner != signoff_corners[corner["name"]]:
            problems.append(f"corner {corner['name']} differs from the sign-off corner of that name")

    # compare each row's limit and figure
    signoff_rows = {row["name"]: row for row in signoff.get("spec", [])}
    rows = crossings.get("spec", [])
    if not rows:
        problems.append("no [[spec]] row")
    for row in rows:
        reference = signoff_rows.get(row["name"])
        if reference is None:
            problems.append(f"row {row['name']} is not a sign-off row")
            continue
        for key in LIMIT_KEYS:
            if row.get(key) != reference.get(key):
                problems.append(f"row {row['name']}: {key} is {row.get(key)!r}, sign-off has {reference.get(key)!r}")

    # look for sign-off rows of these benches that were left out
    names = {row["name"] for row in rows}
    benches = {bench["name"] for bench in crossings.get("bench", [])}
    for name, reference in signoff_rows.items():
        if reference["figure"].split(".")[0] in benches and name not in names:
            problems.append(f"row {name} reads a bench of this file but is left out")

    # compare the benches that the rows read
    signoff_benches = {bench["name"]: bench for bench in signoff.get("bench", [])}
    for bench in crossings.get("bench", []):
        reference = signoff_benches.get(bench["name"])
        if reference is None:
            problems.append(f"bench {bench['name']} is not a sign-off bench")
        elif {key: bench.get(key) for key in ("deck", "post", "command", "cell")} != \
                {key: reference.get(key) for key in ("deck", "post", "command", "cell")}:
            problems.append(f"bench {bench['name']} differs from the sign-off bench of that name")

    for problem in problems:
        print(f"check_config: {problem}")
    if problems:
        sys.exit(1)
    print(f"check_config: {len(rows)} rows, their benches, cells and options agree with {sys.argv[2]}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Newton iterations of a long run

import os
import re
import sys


def read_figure(text, pattern, name, path):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"{path}: expected one '{name}' line, found {len(matches)}")
    return float(matches[0])


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("iterations: error: no run folder (set SIGNOFF_DIR or name it)", file=sys.stderr)
        return 2
    path = os.path.join(folder, "run.log")
    print(f"iterations from {path}", flush=True)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        number = r"([-+0-9.eE]+)"

        # Read ngspice's own counts and the periods that the deck ran
        iterations = read_figure(text, rf"^Transient iterations = {number}\s*$", "Transient iterations", path)
        seconds = read_figure(text, rf"^Transient analysis time = {number}\s*$", "Transient analysis time", path)
        periods = read_figure(text, rf"^periods_run = {number}\s*$", "periods_run", path)
    except (OSError, ValueError) as error:
        print(f"iterations: error: {error}", file=sys.stderr)
        return 1
    if not periods > 0:
        print(f"iterations: error: {path}: periods_run is {periods:g}", file=sys.stderr)
        return 1

    # Report the time as progress, since runs are judged by count
    print(f"transient analysis time {seconds / 60:.2f} CPU-minutes over {periods:.2f} periods", flush=True)
    print(f"iterations_per_period = {iterations / periods:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

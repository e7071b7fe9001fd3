#!/usr/bin/env python3
# Newton iterations of a long run

import os
import re
import sys

NUMBER = r"([-+0-9.eE]+)"


def read_figure(text, pattern, name, path):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"{path}: expected one '{name}' line, found {len(matches)}")
    return float(matches[0])


def iterations_per_period(text, path):
    """Newton iterations a period and CPU seconds of a long run, from its log."""
    iterations = read_figure(text, rf"^Transient iterations = {NUMBER}\s*$", "Transient iterations", path)
    seconds = read_figure(text, rf"^Transient analysis time = {NUMBER}\s*$", "Transient analysis time", path)
    periods = read_figure(text, rf"^periods_run = {NUMBER}\s*$", "periods_run", path)
    if not periods > 0:
        raise ValueError(f"{path}: periods_run is {periods:g}")
    return iterations / periods, seconds, periods


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("iterations: error: no run folder (set SIGNOFF_DIR or name it)", file=sys.stderr)
        return 2
    path = os.path.join(folder, "run.log")
    print(f"iterations from {path}", flush=True)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            rate, seconds, periods = iterations_per_period(handle.read(), path)
    except (OSError, ValueError) as error:
        print(f"iterations: error: {error}", file=sys.stderr)
        return 1

    # Report the time as progress, since runs are judged by count
    print(f"transient analysis time {seconds / 60:.2f} CPU-minutes over {periods:.2f} periods", flush=True)
    print(f"iterations_per_period = {rate:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

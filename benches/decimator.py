#!/usr/bin/env python3
# Decimator against the model

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import decimator, loop  # noqa: E402

SEED = 0
SAMPLE_RATE = 500e3
WORDS = 100
LENGTH = (WORDS + decimator.FILL_WORDS) * decimator.RATIO
TONE_AMPLITUDE = 0.5
TONE_CYCLES = 5

# Full-scale patterns, short because each word settles within three words of a change
FULL_SCALE_WORDS = 24
FULL_SCALE_LENGTH = (FULL_SCALE_WORDS + decimator.FILL_WORDS) * decimator.RATIO
RUN_LENGTH = 1500
NEAR_FULL_SCALE = 0.99

# All ones until the first integrator has passed 2^23, and a few words more
# A first integrator one bit short wraps only there, so no shorter stream can show it. The
# stream costs about 45 s of Icarus time.
LONG_WORDS = 2 ** (decimator.WIDTH - 2) // decimator.RATIO + 8
LONG_LENGTH = LONG_WORDS * decimator.RATIO

SOURCES = [ROOT / "rtl" / "decimator.sv", ROOT / "benches" / "decimator_tb.sv"]


def inputs():
    """Tone and DC inputs of the loop in fractions of full scale, one a clock."""
    time = np.arange(LENGTH)
    tone = TONE_AMPLITUDE * np.sin(2 * np.pi * TONE_CYCLES * time / LENGTH)
    streams = {"tone": tone}
    for level in (-0.5, 0.0, 0.5):
        streams[f"dc{level:+.1f}"] = np.full(LENGTH, level)
    for level in (-NEAR_FULL_SCALE, NEAR_FULL_SCALE):
        streams[f"dc{level:+.2f}"] = np.full(FULL_SCALE_LENGTH, level)
    return streams


def bitstreams():
    """Every stream of the bench: the loop's bits for each input, runs of ones and zeros, and a long run of ones."""
    streams = {name: loop.simulate(x, seed=SEED) for name, x in inputs().items()}

    # Alternate runs long enough for two full-scale words of each sign in every run
    clocks = np.arange(FULL_SCALE_LENGTH)
    streams["runs"] = (clocks // RUN_LENGTH % 2 == 0).astype(np.uint8)
    streams["ones"] = np.ones(LONG_LENGTH, dtype=np.uint8)
    return streams


def runs(bits):
    """Runs of equal bits as (bit, length) pairs."""
    bits = np.asarray(bits)
    if len(bits) == 0:
        return []
    changes = np.flatnonzero(np.diff(bits)) + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes, [len(bits)]))
    return [(int(bits[start]), int(end - start)) for start, end in zip(starts, ends)]


def write_stimulus(path, bitstreams):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"{len(bitstreams)}\n")
        for bits in bitstreams:
            pairs = runs(bits)
            handle.write(f"{len(pairs)}\n")
            handle.write("".join(f"{bit} {length}\n" for bit, length in pairs))


def read_words(path, streams):
    words = [[] for _ in range(streams)]
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, 1):
            match = re.fullmatch(r"(\d+) ([01xzXZ]{%d})" % decimator.WIDTH, line.strip())
            if not match or int(match[1]) >= streams:
                raise ValueError(f"{path}:{number}: unreadable word line '{line.strip()}'")
            words[int(match[1])].append(match[2])
    return words


def to_binary(word):
    return format(int(word) & (decimator.MODULUS - 1), f"0{decimator.WIDTH}b")


def read_figure(text, name):
    matches = re.findall(rf"^{name} = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"expected one '{name}' line from the testbench, found {len(matches)}")
    return int(matches[0])


def run(command, log):
    print("running " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
    if not str(folder) or str(folder) == ".":
        print("decimator: error: no run folder (set SIGNOFF_DIR or name it)", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    # Make the bitstreams, the ideal loop's with a fixed seed
    streams = bitstreams()
    for name, bits in streams.items():
        print(f"{name}: {len(bits)} bits, ones density {bits.mean():.4f}", flush=True)
    stimulus = folder / "decimator_bits.txt"
    write_stimulus(stimulus, streams.values())

    # Compile and run the testbench in Icarus
    words_path = folder / "decimator_words.txt"
    words_path.unlink(missing_ok=True)
    binary = folder / "decimator_tb.vvp"
    try:
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *map(str, SOURCES)], folder / "iverilog.log")
        text = run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+words={words_path}"], folder / "vvp.log")
        unknown = read_figure(text, "unknown_outputs")
        samples = read_figure(text, "samples")
        received = read_words(words_path, len(streams))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"decimator: error: {error}", file=sys.stderr)
        return 1
    if samples == 0:
        print("decimator: error: the reset test sampled no output", file=sys.stderr)
        return 1
    print(f"reset test: {unknown} unknown output bits in {samples} samples", flush=True)

    # Compare every word with the model's, bit for bit
    mismatches = 0
    total = 0
    for (name, bits), got in zip(streams.items(), received):
        expected = [to_binary(word) for word in decimator.decimate(bits)]
        if not got:
            print(f"decimator: error: no word came out for {name}", file=sys.stderr)
            return 1
        if len(got) != len(expected):
            print(f"decimator: error: {name} gave {len(got)} words, the model {len(expected)}", file=sys.stderr)
            return 1
        wrong = [index for index, pair in enumerate(zip(got, expected)) if pair[0] != pair[1]]
        for index in wrong[:3]:
            print(f"{name}: word {index} is {got[index]}, the model's {expected[index]}")
        print(f"{name}: {len(got)} words, {len(wrong)} differ", flush=True)
        mismatches += len(wrong)
        total += len(got)

    print(f"words = {total}")
    print(f"mismatches = {mismatches}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

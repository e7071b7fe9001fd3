# Offset bench's copy of the second integrator's input branch

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "integrator_offset.sp"
CIRCUIT = ROOT / "circuits" / "second_integrator.spice"

BRANCH_NODES = {"top_p", "top_n", "input_p", "input_n", "reference_p", "reference_n"}


def instances(text, subcircuit):
    """Instance lines of one subcircuit, continuations joined and spaces made single."""
    body = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert body, f"no subcircuit {subcircuit}"
    joined = re.sub(r"\n\+", " ", body[0])
    lines = [" ".join(line.split()) for line in joined.splitlines()]
    return {line.split()[0]: line for line in lines if line[:1].upper() == "X"}


def test_every_copied_line_is_the_second_integrators_own():
    copy = instances(BENCH.read_text(), "second_integrator_input")
    own = instances(CIRCUIT.read_text(), "second_integrator")
    print(f"checking {len(copy)} instances of the offset bench's input branch")
    assert copy
    for name, line in copy.items():
        assert own.get(name) == line, f"{name} differs from the second integrator: {line}"


def test_the_copy_holds_the_whole_input_branch():
    copy = instances(BENCH.read_text(), "second_integrator_input")
    own = instances(CIRCUIT.read_text(), "second_integrator")
    branch = {name for name, line in own.items() if BRANCH_NODES & set(line.split()[1:])}
    print(f"the second integrator has {len(branch)} instances on its input branch")
    assert branch
    assert branch <= set(copy), f"missing from the offset bench: {sorted(branch - set(copy))}"

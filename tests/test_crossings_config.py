# Crossings configuration tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "crossings" / "check_config.py"
CROSSINGS = ROOT / "crossings" / "crossings.toml"
SIGNOFF = "signoff/modulator.toml"


def check(config):
    return subprocess.run([sys.executable, str(SCRIPT), str(config), SIGNOFF],
                          cwd=ROOT, capture_output=True, text=True)


def test_committed_configuration_follows_signoff():
    result = check(CROSSINGS)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("old, new, says", [
    # an eased limit, both directions of a min row and a max row
    ("min = 50\n", "min = 45\n", "row dc_gain: min"),
    ("max = 0.1\n", "max = 0.2\n", "row settling: max"),
    # a cell drawn in sign-off but still a schematic here
    ('schematic = "circuits/{cell}.spice"\n',
     'schematic = "circuits/{cell}.spice"\nlayout = "build/{cell}.gds"\n', "[library] differs"),
    # another deck under a sign-off bench's name, or other cells for it
    ('deck = "benches/clock_timing.sp"', 'deck = "benches/comparator_decision.sp"',
     "bench clock_timing differs"),
    ('deck = "benches/clock_timing.sp"', 'deck = "benches/clock_timing.sp"\ncell = ["clock_generator"]',
     "bench clock_timing differs"),
    # the sign-off corner of the same name, moved
    ('name = "slow_cold"\nprocess = "ss"\nvdd = 1.08', 'name = "slow_cold"\nprocess = "ss"\nvdd = 1.2',
     "corner slow_cold differs"),
])
def test_drift_fails(tmp_path, old, new, says):
    text = CROSSINGS.read_text()
    assert old in text
    config = tmp_path / "crossings.toml"
    config.write_text(text.replace(old, new, 1))
    result = check(config)
    assert result.returncode == 1
    assert says in result.stdout


def test_dropped_row_fails(tmp_path):
    text = CROSSINGS.read_text()
    start = text.index('[[spec]]\nname = "latch_lead"')
    end = text.index("[[spec]]", start + 1)
    config = tmp_path / "crossings.toml"
    config.write_text(text[:start] + text[end:])
    result = check(config)
    assert result.returncode == 1
    assert "row latch_lead reads a bench of this file but is left out" in result.stdout


def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "nothing.toml")
    assert result.returncode != 0

# Agreement bench tests: the transistor deck that it writes, and its configuration

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("agreement", ROOT / "benches" / "agreement.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


agreement = load_bench()


def test_deck_is_the_long_run_with_the_header_and_input():
    deck = agreement.transistor_deck("/run/header.spice", "/run/cells.spice", 0.5)
    lines = deck.splitlines()
    includes = [line for line in lines if re.match(r"^\s*\.include", line, re.I)]
    assert includes == [".include /run/header.spice", ".include /run/cells.spice"]
    assert [line for line in lines if re.match(r"^\s*\.param\s+xin\s*=", line, re.I)] == [".param xin=0.5"]
    assert sum(1 for line in lines if re.match(r"^\s*\.end\s*$", line, re.I)) == 1
    assert lines[-1] == ".end"
    # the modulator, its drive and the shared decision count are read in
    assert ".subckt modulator" in deck
    assert "let wrong_decisions = 0" in deck
    assert re.search(r"^\.param cycles=200$", deck, re.M)
    assert re.search(r"^print count density density_error$", deck, re.M)


def test_figure_must_be_printed_once(tmp_path):
    assert agreement.read_figure("density = 0.25\n", "density", "log") == 0.25
    with pytest.raises(agreement.BenchError):
        agreement.read_figure("density_error = 0.25\n", "density", "log")
    with pytest.raises(agreement.BenchError):
        agreement.read_figure("density = 0.25\ndensity = 0.5\n", "density", "log")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_XIN", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert agreement.main() == 1


def test_configuration_simulates_the_signoff_netlists():
    ours = tomllib.loads((ROOT / "agreement" / "agreement.toml").read_text())
    signoff = tomllib.loads((ROOT / "signoff" / "modulator.toml").read_text())
    for key in ("library", "cell", "spice"):
        assert ours[key] == signoff[key], key
    assert ours["include"] == signoff["include"]
    bench = ours["bench"][0]
    assert bench["cell"] == signoff["library"]["cells"]

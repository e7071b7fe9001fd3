# Modulator bench tests: the deck that it runs, the figures that it reads, its configuration

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from model.parameters import SimulationError, bench_deck, printed_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("modulator_bench", ROOT / "benches" / "modulator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


modulator = load_bench()


def test_deck_is_the_long_run_with_the_header_and_input():
    print("assembling benches/modulator.sp at xin = 0.5")
    deck = bench_deck("modulator.sp", "/run/header.spice", "/run/cells.spice", {"xin": 0.5, "cycles": 200})
    lines = deck.splitlines()
    includes = [line for line in lines if re.match(r"^\s*\.include", line, re.I)]
    assert includes == [".include /run/header.spice", ".include /run/cells.spice"]
    assert [line for line in lines if re.match(r"^\s*\.param\s+xin\s*=", line, re.I)] == [".param xin=0.5"]
    assert [line for line in lines if re.match(r"^\s*\.param\s+cycles\s*=", line, re.I)] == [".param cycles=200"]
    assert lines[0] == "* Modulator from reset"
    assert sum(1 for line in lines if re.match(r"^\s*\.end\s*$", line, re.I)) == 1
    assert lines[-1] == ".end"

    # the modulator, its drive and the shared decision count are read in
    assert ".subckt modulator" in deck
    assert "vmark_rise0" in deck
    assert ".param rise_window_end=" in deck
    assert "let wrong_decisions = 0" in deck
    assert re.search(r"^print count density density_error$", deck, re.M)


def test_unknown_parameter_fails():
    with pytest.raises(SimulationError, match="cycle_count"):
        bench_deck("modulator.sp", "/run/header.spice", "/run/cells.spice", {"cycle_count": 20})


def test_figures_of_a_run():
    print("reading tests/cases/modulator_run.log")
    text = (CASES / "modulator_run.log").read_text()
    results = modulator.transistor_results(printed_figures(text), text, "modulator_run.log")
    assert results["density"] == 0.74375
    assert results["density_error"] == 0.00625
    assert results["power_uw"] == pytest.approx(79.59531)
    assert results["wrong_decisions"] == 0
    assert results["iterations_per_period"] == pytest.approx(1000)
    assert results["seconds"] == pytest.approx(698.4)


@pytest.mark.parametrize("old, new, says", [
    ("count = 1.600000e+02", "count = 1.590000e+02", "not 160"),
    ("wrong_decisions = 0.000000e+00\n", "", "wrong_decisions"),
    ("Transient iterations = 203500\n", "", "Transient iterations"),
    ("density = 7.437500e-01", "density = nan", "density"),
])
def test_garbled_run_fails(old, new, says):
    text = (CASES / "modulator_run.log").read_text()
    assert old in text
    text = text.replace(old, new)
    with pytest.raises(SimulationError, match=says):
        modulator.transistor_results(printed_figures(text), text, "modulator_run.log")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_XIN", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert modulator.main() == 1


def test_bench_prints_every_figure_that_a_row_reads():
    signoff = tomllib.loads((ROOT / "signoff" / "modulator.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "modulator.limits.toml").read_text())
    bench = next(bench for bench in signoff["bench"] if bench["name"] == "modulator")
    assert bench["command"] == "python3 benches/modulator.py"
    assert bench["cell"] == signoff["library"]["cells"]
    read = {row["figure"].split(".", 1)[1] for row in signoff["spec"] + limits["spec"]
            if row["figure"].startswith("modulator.")}
    assert read == {"density_error", "power_uw", "wrong_decisions", "density_difference"}
    source = (ROOT / "benches" / "modulator.py").read_text()
    for name in read:
        assert re.search(rf'"{name}"|print\(f"{name} =', source), name

# Area estimate tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


area = load("area")


def test_expressions_take_spice_suffixes():
    assert area.evaluate("{2*units*1u + 0.68u}", {"units": 2.0}) == pytest.approx(4.68e-6)
    assert area.evaluate("1e-14 + 2e-5*unit*unit", {"unit": 1e-6}) == pytest.approx(1e-14 + 2e-17)
    assert area.evaluate("3meg", {}) == pytest.approx(3e6)
    assert area.evaluate("5f", {}) == pytest.approx(5e-15)


def test_unknown_parameter_fails():
    with pytest.raises(area.AreaError):
        area.evaluate("{wide*2}", {})


def test_block_area_expands_instances(tmp_path):
    (tmp_path / "top.spice").write_text((CASES / "area_netlist.spice").read_text())
    subcircuits = area.read_subcircuits(tmp_path)
    totals = area.block_area(subcircuits, "top")

    # Two leaves of 2 and 1 units: 2-finger MOS of w/2 by (2*0.5u + 3*0.34u), and plates
    mos = sum((2e-6 * units / 2) * (2 * 0.5e-6 + 3 * 0.34e-6) for units in (2, 1))
    cap = sum(10e-6 * (5e-6 + units * 5e-6) for units in (2, 1))
    assert totals["mos"] == pytest.approx(mos)
    assert totals["cap"] == pytest.approx(cap)
    assert totals["res"] == pytest.approx(0.5e-6 * 20e-6)


def test_unknown_kit_device_fails(tmp_path):
    (tmp_path / "bad.spice").write_text(".subckt bad a b\nXQ1 a b a npn13G2 Nx=1\n.ends bad\n")
    with pytest.raises(area.AreaError):
        area.block_area(area.read_subcircuits(tmp_path), "bad")

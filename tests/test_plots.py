# Datasheet plot script tests: what it reads from a run folder

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def run_folder(tmp_path, rows):
    (tmp_path / "spec").mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"sndr,{where},{value},dB,schematic" for where, value in rows]
    (tmp_path / "spec/values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_loop_gain_reads_the_differential_loop_in_phase_2(tmp_path):
    folder = tmp_path / "spec/integrator_loop/typical"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "loop_gain_post.log", folder / "post.log")
    frequency, magnitude, phase = plots.loop_gain(tmp_path, "typical")
    assert list(frequency) == [2e6, 4e6, 8e6]
    assert list(magnitude) == [10.54, 4.40, -1.47]
    assert phase[-1] == -98.58


def test_loop_gain_fails_without_its_log(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.loop_gain(tmp_path, "typical")


@pytest.mark.parametrize("rows", [[("typical", 87.1), ("fast_hot", 85.4)], [("fast_hot", 85.4), ("typical", 87.1)]])
def test_worst_corner_is_the_lowest_sndr_in_either_order(tmp_path, rows):
    assert plots.worst_sndr_corner(run_folder(tmp_path, rows)) == ("fast_hot", 85.4)


def test_run_without_sndr_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.worst_sndr_corner(run_folder(tmp_path, []))
    with pytest.raises(plots.PlotError):
        plots.model_values(tmp_path, "typical")

# Error model decks: their wiring against the modulator, their parameters and the staircase

import re
from pathlib import Path

import pytest

from model.parameters import SimulationError, bench_deck, capacitor_lines, comparator_offsets, shift_unit, spice_number

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_DECKS = ["model_dc_gain.sp", "model_step.sp", "model_noise.sp", "model_comparator.sp"]

# Nets that a model deck wires otherwise than the modulator, by instance and position
# The DC gain deck opens both loops at the OTA outputs. Both integrator decks drive the
# reference select from sources (d, db) and leave the comparator's output apart (dq, dqb).
OPENED = {
    "model_dc_gain.sp": {("xfirst", 4): "ota1_p", ("xfirst", 5): "ota1_n",
                         ("xsecond", 4): "ota2_p", ("xsecond", 5): "ota2_n"},
    "model_step.sp": {},
}
DECISION = {("xselect", 0): "d", ("xselect", 1): "db", ("xcomparator", 4): "dq", ("xcomparator", 5): "dqb",
            ("xcwd", 0): "dq"}


def statements(path):
    """Lines of a SPICE file with continuations joined and comments left out."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def instances(path):
    """{instance name in lower case: (nodes, cell, parameters)} of the X lines."""
    found = {}
    for line in statements(path):
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field.lower() for field in fields[1:] if "=" not in field]
        parameters = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
        found[fields[0].lower()] = (positional[:-1], positional[-1], parameters)
    return found


def pins():
    cells = {}
    for path in (ROOT / "circuits").glob("*.spice"):
        for line in statements(path):
            fields = line.split()
            if fields[0].lower() == ".subckt":
                cells[fields[1].lower()] = [field.lower() for field in fields[2:] if "=" not in field]
    return cells


@pytest.mark.parametrize("deck", MODEL_DECKS + ["modulator_drive.inc"])
def test_every_block_has_its_pins(deck):
    print(f"checking the pins of the blocks in {deck}")
    cells = pins()
    used = [(name, nodes, cell) for name, (nodes, cell, _) in instances(BENCHES / deck).items() if cell in cells]
    assert used
    for name, nodes, cell in used:
        assert len(nodes) == len(cells[cell]), f"{deck}: {name} has {len(nodes)} nodes, {cell} has {len(cells[cell])} pins"


@pytest.mark.parametrize("deck", sorted(OPENED))
def test_blocks_are_wired_as_the_modulator(deck):
    print(f"comparing {deck} with circuits/modulator.spice")
    modulator = instances(ROOT / "circuits" / "modulator.spice")
    ours = instances(BENCHES / deck)
    differences = {**OPENED[deck], **DECISION}
    assert set(modulator) <= set(ours)
    for name, (nodes, cell, parameters) in modulator.items():
        their_nodes, their_cell, their_parameters = ours[name]
        assert (their_cell, their_parameters) == (cell, parameters), name
        assert len(their_nodes) == len(nodes), name
        for position, (net, their_net) in enumerate(zip(nodes, their_nodes)):
            expected = differences.get((name, position), "0" if net == "vss" else net)
            assert their_net == expected, f"{deck}: {name} node {position + 1} is {their_net}, not {expected}"


def test_opened_nets_are_what_the_deck_drives():
    # each renamed net must exist in the modulator as the net that it replaces
    modulator = instances(ROOT / "circuits" / "modulator.spice")
    for (name, position) in [*DECISION, *OPENED["model_dc_gain.sp"]]:
        assert modulator[name][0][position] in ("dout", "doutb", "x1p", "x1n", "x2p", "x2n"), (name, position)


def test_comparator_staircase():
    # -15 mV to +15 mV by 1.5 mV, one step a 250 ns latch period, 2 ns ramps, from 20 ns
    expected = [(0.0, -0.015)]
    for index in range(21):
        start = index * 250e-9 + 20e-9
        expected += [(start, -0.015 + index * 0.0015), (start + 248e-9, -0.015 + index * 0.0015)]
    lines = statements(BENCHES / "model_comparator.sp")
    drawn = re.search(r"vstair stair 0 pwl\(([^)]*)\)", " ".join(lines)).group(1).split()
    points = [(spice_number(time), spice_number(value)) for time, value in zip(drawn[0::2], drawn[1::2])]
    assert len(points) == len(expected)
    for (time, value), (expected_time, expected_value) in zip(points, expected):
        assert time == pytest.approx(expected_time, abs=1e-12)
        assert value == pytest.approx(expected_value, abs=1e-9)

    # the control block reads the same staircase, to its end
    text = "\n".join(lines)
    assert spice_number(re.search(r"^tran \S+ (\S+)", text, re.M).group(1)) >= points[-1][0]
    assert "while index < 21" in text
    assert "let sample = floor(((index + 1)*250n - 5n)/grid + 0.5)" in text
    assert "let offset_mv_$k = -(-15 + 1.5*(20.5 - ones))" in text

    # six comparators with their reset held off
    comparators = [item for item in instances(BENCHES / "model_comparator.sp").values() if item[1] == "comparator"]
    assert len(comparators) == 6
    assert all(nodes[3] == "vdd" for nodes, _, _ in comparators)


def test_comparator_offsets():
    figures = {f"changes_{index}": 1.0 for index in range(6)}
    figures.update({f"offset_mv_{index}": value for index, value in enumerate([-0.75, 3.75, 0.75, -2.25, 0.75, 2.25])})
    offsets = comparator_offsets(figures, 6, "deck")
    assert offsets[1] == pytest.approx(3.75e-3)
    assert offsets[3] == pytest.approx(-2.25e-3)

    # a comparator that changes twice, or a missing offset, fails
    with pytest.raises(SimulationError, match="comparator 2"):
        comparator_offsets({**figures, "changes_2": 3.0}, 6, "deck")
    del figures["offset_mv_5"]
    with pytest.raises(SimulationError, match="offset_mv_5"):
        comparator_offsets(figures, 6, "deck")


@pytest.mark.parametrize("deck, parameters", [
    ("model_dc_gain.sp", {"swing1": 0.6}),
    ("model_step.sp", {}),
    ("model_noise.sp", {"ngate_level": 0.15, "pgate_level": 1.04, "control_level": 0.17, "cascode_n_level": 0.33,
                        "cascode_p_level": 0.87, "vcm_level": 0.66, "shift_width": 3.651e-05, "shift_length": 3.651e-05}),
    ("model_comparator.sp", {}),
])
def test_model_sets_the_parameters_of_its_decks(deck, parameters):
    text = bench_deck(deck, "/run/header.spice", "/run/cells.spice", parameters)
    for name, value in parameters.items():
        assert re.findall(rf"^\.param {name}=(\S+)$", text, re.M) == [str(value)]
    assert text.splitlines()[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert text.endswith(".endc\n\n.end\n")


def test_level_shift_unit():
    unit = (3.651e-05, 3.651e-05)
    geometry = {f"cls_{gate}1_{side}": [unit, unit] for gate in ("n", "p") for side in ("p", "n")}
    assert shift_unit(geometry) == unit
    geometry["cls_p1_n"] = [unit, unit, unit]
    with pytest.raises(SimulationError, match="two equal C_LS units"):
        shift_unit(geometry)
    geometry["cls_p1_n"] = [unit, (3.651e-05, 2e-05)]
    with pytest.raises(SimulationError, match="two equal C_LS units"):
        shift_unit(geometry)


def test_capacitor_lines():
    geometry = {f"{role}_{side}": [(4.082e-05, 4.082e-05)] * units
                for role, units in (("cs1", 1), ("ci1", 5), ("ca2", 1), ("cb2", 1), ("ci2", 4)) for side in ("p", "n")}
    lines, names = capacitor_lines(geometry, 2)
    assert len(names) == 2 * 2 * 12
    assert names[0] == "cs1_p_0_0" and names[-1] == "ci2_n_1_3"
    assert "Xci1_p_1_4 drive nci1_p_1_4 cap_cmim w=4.082e-05 l=4.082e-05\n" in lines
    assert lines[-1] == ".endc\n"
    assert "save all\n" in lines
    printed = " ".join(line for line in lines if line.startswith("print")).split()
    assert sorted(name for name in printed if name != "print") == sorted(f"c_{name}" for name in names)

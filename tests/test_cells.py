"""Cell catalogue reader"""

from pathlib import Path

import pytest

from lagwear import cells
from lagwear.cells import CatalogueError

CASES = Path(__file__).resolve().parent / "cases" / "cells"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"


def test_dfrtp_4_loads():
    cell = cells.load_cell(DFRTP)
    assert cell.name == DFRTP and cell.kind == "ff"
    assert [(pin.name, pin.direction, pin.clock) for pin in cell.pins] == [
        ("CLK", "input", True), ("D", "input", False), ("RESET_B", "input", False),
        ("Q", "output", False)]
    assert cell.inputs == ["CLK", "D", "RESET_B"] and cell.outputs == ["Q"]
    assert cell.pin("Q").function == "IQ"
    assert cell.pin("CLK").capacitance_state == {"RESET_B": 1, "D": 0}
    assert cell.groups["ff"]["clocked_on"] == "CLK"

    # Check the delay arcs
    assert [arc.key for arc in cell.arcs] == ["Q.CLK.rising_edge", "Q.RESET_B.clear"]
    clock, reset = cell.arcs
    assert (clock.timing_sense, reset.timing_sense) == ("non_unate", "positive_unate")
    rise, fall = clock.cases
    assert (rise.output, rise.edge_pin, rise.edge_level) == ("rise", "CLK", 1)
    assert rise.start == {"RESET_B": 0, "CLK": 0, "D": 1}
    assert rise.steps == ({"RESET_B": 1},)
    assert fall.steps == ({"RESET_B": 1}, {"CLK": 1}, {"CLK": 0, "D": 0})
    assert len(reset.cases[0].sides) == 4
    assert reset.cases[0].sides[3] == ({"CLK": 1}, {"D": 0})
    assert (reset.cases[0].edge_pin, reset.cases[0].edge_level) == ("RESET_B", 0)

    # Check the constraint arcs
    assert [(c.pin, c.related_pin, c.timing_type) for c in cell.constraints] == [
        ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
        ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising")]


def test_small_catalogue_loads():
    cell = cells.load(CASES / "good.toml")
    case = cell.arcs[0].cases[1]
    sequences = list(case.sequences())
    assert len(sequences) == 2
    assert sequences[0] == ({"CLK": 0, "D": 1}, {"CLK": 1}, {"CLK": 0, "D": 0})
    assert sequences[1][-1] == {"D": 1}
    assert cell.arcs[0].cases[0].sides == ((),)


@pytest.mark.parametrize("text", ["A=2", "A", "A=1 A=0", "=1", "A=01", "A=1,B=0"])
def test_bad_vectors_raise(text):
    with pytest.raises(CatalogueError):
        cells.parse_vector(text, "test")


def test_good_vector_keeps_order():
    assert list(cells.parse_vector("B=1 A=0", "test").items()) == [("B", 1), ("A", 0)]


@pytest.mark.parametrize("name, message", [
    ("level_2.toml", "bad pin level"),
    ("level_missing.toml", "bad pin level"),
    ("pin_set_twice.toml", "set twice"),
    ("unknown_top_key.toml", "unknown key 'colour'"),
    ("unknown_case_key.toml", "unknown key 'delay'"),
    ("start_misses_input.toml", "start must set every input"),
    ("edge_two_pins.toml", "edge must move one pin"),
    ("edge_wrong_pin.toml", "the edge must move CLK"),
    ("step_unknown_pin.toml", "E is not an input"),
    ("sides_empty.toml", "sides is empty"),
    ("pin_twice.toml", "pin D is listed twice"),
    ("arc_twice.toml", "a second arc Q.CLK.rising_edge"),
    ("constraint_to_output.toml", "not between two inputs"),
    ("constraint_unknown_pin.toml", "not between two inputs"),
    ("garbled.toml", "garbled.toml"),
    ("same_output_twice.toml", "two cases measure the same output edge"),
    ("not_utf8.toml", "not UTF-8"),
])
def test_bad_catalogue_raises(name, message):
    with pytest.raises(CatalogueError, match=message):
        cells.load(CASES / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(CatalogueError, match="no such catalogue file"):
        cells.load(tmp_path / "absent.toml")


def test_name_must_match_file(tmp_path):
    (tmp_path / "other_dff.toml").write_text((CASES / "good.toml").read_text())
    with pytest.raises(CatalogueError, match="expected other_dff"):
        cells.load_cell("other_dff", tmp_path)


# Constraint cases

SETUP_CASE = """
[[constraint.case]]
table = "rise_constraint"
start = "CLK=0 D=0"
edge = "D=1"
related = "CLK=1"
rule = "push_out"
output = "Q"
level = 1
"""


def with_case(tmp_path, case_text):
    path = tmp_path / "cell.toml"
    path.write_text((CASES / "good.toml").read_text() + case_text)
    return path


def test_constraint_case_loads(tmp_path):
    cell = cells.load(with_case(tmp_path, SETUP_CASE))
    constraint = cell.constraints[0]
    assert constraint.key == "D.CLK.setup_rising" and constraint.before
    case, = constraint.cases
    assert (case.table, case.edge_pin, case.edge_level) == ("rise_constraint", "D", 1)
    assert (case.related_pin, case.related_level, case.rule, case.output, case.level, case.trigger) == (
        "CLK", 1, "push_out", "Q", 1, "CLK")


@pytest.mark.parametrize("old, new, message", [
    ('table = "rise_constraint"', 'table = "rise"', "rise_constraint or fall_constraint"),
    ('table = "rise_constraint"', 'table = "fall_constraint"', "a fall_constraint moves D to 0"),
    ('edge = "D=1"', 'edge = "CLK=1"', "moves D to 1"),
    ('related = "CLK=1"', 'related = "CLK=0"', "needs the rising edge of CLK"),
    ('related = "CLK=1"', 'related = "CLK=1 D=1"', "related must move CLK alone"),
    ('rule = "push_out"', 'rule = "pushout"', "rule must be push_out or hold_level"),
    ('output = "Q"', 'output = "D"', "D is not an output"),
    ("level = 1", "level = 2", "level must be 0 or 1"),
    ('level = 1', 'level = 1\ntrigger = "Q"', "trigger must be D or CLK"),
    ('start = "CLK=0 D=0"', 'start = "CLK=0 D=1"', "leaves D at 1"),
    ('start = "CLK=0 D=0"', 'start = "CLK=1 D=0"', "leaves CLK at 1"),
    ('level = 1', 'level = 1\nwhen = "D"', "unknown key 'when'"),
])
def test_bad_constraint_case_raises(tmp_path, old, new, message):
    assert old in SETUP_CASE
    with pytest.raises(CatalogueError, match=message):
        cells.load(with_case(tmp_path, SETUP_CASE.replace(old, new)))


def test_every_catalogued_constraint_has_cases():
    for name in ("dfrtp_4", "dlxtn_2", "dlclkp_4", "edfxtp_1", "sdfxtp_1", "dfbbn_2"):
        cell = cells.load_cell(f"sky130_fd_sc_hd__{name}")
        assert cell.constraints and all(constraint.cases for constraint in cell.constraints), name

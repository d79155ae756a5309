"""Unseen-point accuracy gate"""

import copy
import json
import shutil
from pathlib import Path

import pytest

from lagwear.checks import unseen
from lagwear.checks.unseen import UnseenError
from lagwear.errors import LagwearError

CASES = Path(__file__).resolve().parent / "cases" / "unseen"
CELL = "sky130_fd_sc_hd__dfrtp_4"
OTHER_CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80_fresh"
OTHER_CORNER = "tt_125C_1v80_10y"
ARC = "Q.CLK.rising_edge"

# good.json holds two 2 x 3 tables over slews 0.01 and 0.04 ns and loads 0.001, 0.004 and
# 0.007 pF, each bilinear in slew and load with six different values, so that the table
# interpolates its four gate values exactly. The gate points run along the diagonal of each
# of the two cells, at (0.02, 0.002), (0.03, 0.003), (0.02, 0.005) and (0.03, 0.006).
# cell_rise lies below 40 ps, where the 2 ps floor holds, and rise_transition lies above
# 58 ps, where 5% holds.
GOOD = json.loads((CASES / "good.json").read_text())

# constrained.json adds two 2 x 3 constraint tables over related slews 0.01 and 0.04 ns and
# constrained slews 0.01, 0.04 and 0.07 ns, each bilinear with six different values. The
# setup table lies near 230 ps, where 5% would allow over 10 ps, and the hold table lies
# between -65 and -30 ps. Its gate points lie at (0.02, 0.02), (0.03, 0.03), (0.02, 0.05)
# and (0.03, 0.06).
CONSTRAINED = json.loads((CASES / "constrained.json").read_text())
SETUP = "D.CLK.setup_rising"
HOLD = "D.CLK.hold_rising"


def good():
    return copy.deepcopy(GOOD)


def constrained():
    return copy.deepcopy(CONSTRAINED)


def write(build, document, cell=CELL, corner=CORNER):
    path = unseen.table_path(build, corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(document if isinstance(document, str) else json.dumps(document))
    return path


def shift(document, table, position, by_ns):
    document["gate"][ARC][table][position][2] += by_ns
    return document


def shift_constraint(document, arc, position, by_ns):
    document["constraint_gate"][arc]["rise_constraint"][position][2] += by_ns
    return document


def check(build, cells=CELL, corners=CORNER):
    return unseen.main(["--cells", cells, "--corners", corners, "--build", str(build)])


def report(build):
    return (Path(build) / "checks" / unseen.REPORT_NAME).read_text()


def last_line(build):
    return report(build).splitlines()[-1]


# Pass and miss

def test_good_tables_pass(tmp_path, capsys):
    write(tmp_path, good())
    assert check(tmp_path) == 0
    output = capsys.readouterr().out
    assert f"{CELL}.json: 2 tables, 8 points, worst 0.0000 ps" in output
    assert output.count(", pass\n") == 1
    assert last_line(tmp_path).startswith("Result: pass, 0 of 2 tables missed, worst ratio 0.0000")
    text = report(tmp_path)
    assert f"{CELL}  {CORNER}  {ARC}  cell_rise" in text
    assert "Miss:" not in text


def test_every_cell_and_corner_is_read(tmp_path, capsys):
    for cell in (CELL, OTHER_CELL):
        for corner in (CORNER, OTHER_CORNER):
            write(tmp_path, good(), cell, corner)
    assert check(tmp_path, f"{CELL},{OTHER_CELL}", f"{CORNER} {OTHER_CORNER}") == 0
    output = capsys.readouterr().out
    assert output.count(": 2 tables, 8 points,") == 4
    assert last_line(tmp_path).startswith("Result: pass, 0 of 8 tables missed")


@pytest.mark.parametrize("by_ns", [0.002001, -0.002001])
def test_just_over_2_ps_misses(tmp_path, capsys, by_ns):
    write(tmp_path, shift(good(), "cell_rise", 3, by_ns))
    assert check(tmp_path) == 1
    assert "MISS in 1 table" in capsys.readouterr().out
    text = report(tmp_path)
    assert "Miss: " in text
    assert "slew 0.03 ns load 0.006 pF" in text
    assert "error 2.0010 ps over bound 2.0000 ps" in text
    assert last_line(tmp_path).startswith("Result: FAIL, 1 of 2 tables missed, worst ratio 1.0005")


@pytest.mark.parametrize("by_ns", [0.001999, -0.001999])
def test_just_under_2_ps_passes(tmp_path, by_ns):
    write(tmp_path, shift(good(), "cell_rise", 3, by_ns))
    assert check(tmp_path) == 0
    assert last_line(tmp_path).startswith("Result: pass, 0 of 2 tables missed, worst ratio 0.9995")


# The bound is 5% of the simulated value, 86.6 ps shifted by the error
@pytest.mark.parametrize("by_ns, bound_ps, status", [
    (0.00456, 4.558, 1),
    (0.00455, 4.5575, 0),
    (-0.00413, 4.1235, 1),
    (-0.00412, 4.124, 0),
])
def test_just_past_five_percent(tmp_path, by_ns, bound_ps, status):
    path = write(tmp_path, shift(good(), "rise_transition", 3, by_ns))
    worst = unseen.judge_file(path, CELL, CORNER)[1].worst
    assert worst.bound * 1000 == pytest.approx(bound_ps, rel=1e-9)
    assert worst.error * 1000 == pytest.approx(abs(by_ns) * 1000, rel=1e-9)
    assert check(tmp_path) == status
    assert last_line(tmp_path).startswith(f"Result: {'FAIL' if status else 'pass'}, {status} of 2 tables missed")


@pytest.mark.parametrize("first, second", [(0.003, 0.004), (0.004, 0.003)])
def test_worst_of_two_misses_in_a_table(tmp_path, first, second):
    document = shift(shift(good(), "cell_rise", 0, first), "cell_rise", 3, second)
    path = write(tmp_path, document)
    cell_rise = unseen.judge_file(path, CELL, CORNER)[0]
    assert len(cell_rise.misses) == 2
    worst = cell_rise.worst
    assert worst.error == pytest.approx(0.004, rel=1e-9)
    assert (worst.slew, worst.load) == ((0.02, 0.002) if first > second else (0.03, 0.006))
    assert check(tmp_path) == 1
    where = "slew 0.02 ns load 0.002 pF" if first > second else "slew 0.03 ns load 0.006 pF"
    assert last_line(tmp_path) == (f"Result: FAIL, 1 of 2 tables missed, worst ratio 2.0000 "
                                   f"({CELL} {CORNER} {ARC} cell_rise {where})")


@pytest.mark.parametrize("cell_rise_ns, transition_ns, worst", [
    # 3 ps over 2 ps against 8 ps over 5% of 94.6 ps, and 4 ps over 2 ps against 6 ps over 5% of 92.6 ps
    (0.003, 0.008, "rise_transition"),
    (0.004, 0.006, "cell_rise"),
])
def test_worst_of_two_missed_tables(tmp_path, cell_rise_ns, transition_ns, worst):
    write(tmp_path, shift(shift(good(), "cell_rise", 3, cell_rise_ns), "rise_transition", 3, transition_ns))
    assert check(tmp_path) == 1
    assert last_line(tmp_path).startswith("Result: FAIL, 2 of 2 tables missed")
    assert last_line(tmp_path).endswith(f"{ARC} {worst} slew 0.03 ns load 0.006 pF)")
    row = [line for line in report(tmp_path).splitlines() if line.startswith(f"{CELL}  {CORNER}  2 ")]
    assert len(row) == 1 and f" {worst} " in row[0] and row[0].endswith("MISS")


# Constraint tables

def test_constraint_tables_pass(tmp_path, capsys):
    write(tmp_path, constrained())
    assert check(tmp_path) == 0
    assert f"{CELL}.json: 4 tables, 16 points, worst 0.0000 ps" in capsys.readouterr().out
    assert last_line(tmp_path).startswith("Result: pass, 0 of 4 tables missed, worst ratio 0.0000")
    text = report(tmp_path)
    rows = [line.split()[:8] for line in text.splitlines() if line.startswith(f"{CELL}  {CORNER}  ")]
    assert rows[:4] == [
        [CELL, CORNER, ARC, "cell_rise", "delay", "5%", "or", "2"],
        [CELL, CORNER, ARC, "rise_transition", "delay", "5%", "or", "2"],
        [CELL, CORNER, SETUP, "rise_constraint", "constraint", "5", "ps", "4"],
        [CELL, CORNER, HOLD, "rise_constraint", "constraint", "5", "ps", "4"]]
    assert "A setup, hold, recovery or removal point misses where that error exceeds 5 ps," in text


def test_file_without_constraints_passes(tmp_path):
    document = without(without(constrained(), "constraints"), "constraint_gate")
    path = write(tmp_path, document)
    assert [item.kind.name for item in unseen.judge_file(path, CELL, CORNER)] == ["delay", "delay"]
    assert check(tmp_path) == 0


@pytest.mark.parametrize("arc, position, by_ns", [
    (SETUP, 1, 0.005001), (SETUP, 1, -0.005001), (HOLD, 3, 0.005001), (HOLD, 3, -0.005001)])
def test_just_over_5_ps_misses_a_constraint(tmp_path, capsys, arc, position, by_ns):
    path = write(tmp_path, shift_constraint(constrained(), arc, position, by_ns))
    judged = {item.arc: item for item in unseen.judge_file(path, CELL, CORNER)}
    assert judged[arc].worst.bound == 0.005
    assert check(tmp_path) == 1
    assert "MISS in 1 table" in capsys.readouterr().out
    where = ("related slew 0.03 ns constrained slew 0.03 ns" if arc == SETUP
             else "related slew 0.03 ns constrained slew 0.06 ns")
    text = report(tmp_path)
    assert f"Miss: {CELL} {CORNER} {arc} rise_constraint {where}: " in text
    assert "error 5.0010 ps over bound 5.0000 ps" in text
    assert last_line(tmp_path) == (f"Result: FAIL, 1 of 4 tables missed, worst ratio 1.0002 "
                                   f"({CELL} {CORNER} {arc} rise_constraint {where})")


@pytest.mark.parametrize("arc, position, by_ns", [
    (SETUP, 1, 0.004999), (SETUP, 1, -0.004999), (HOLD, 3, 0.004999), (HOLD, 3, -0.004999)])
def test_just_under_5_ps_passes_a_constraint(tmp_path, arc, position, by_ns):
    write(tmp_path, shift_constraint(constrained(), arc, position, by_ns))
    assert check(tmp_path) == 0
    assert last_line(tmp_path).startswith("Result: pass, 0 of 4 tables missed, worst ratio 0.9998")
    assert f"{arc} rise_constraint related slew 0.03 ns" in last_line(tmp_path)


def test_negative_constraint_values_are_judged(tmp_path):
    # Move the hold table 4 ps up, past 5% of every value but inside 5 ps
    document = constrained()
    for position in range(4):
        shift_constraint(document, HOLD, position, 0.004)
    path = write(tmp_path, document)
    hold = [item for item in unseen.judge_file(path, CELL, CORNER) if item.arc == HOLD][0]
    assert all(point.simulated < 0 for point in hold.points)
    assert all(point.interpolated < 0 for point in hold.points)
    assert [point.error for point in hold.points] == pytest.approx([0.004] * 4, rel=1e-9)
    assert hold.passed
    assert check(tmp_path) == 0


@pytest.mark.parametrize("cell_rise_ns, setup_ns, worst", [
    # 3 ps over 2 ps against 6 ps over 5 ps, and 2.4 ps over 2 ps against 7.5 ps over 5 ps
    (0.003, 0.006, "delay"),
    (0.0024, 0.0075, "constraint"),
])
def test_worst_of_a_delay_miss_and_a_constraint_miss(tmp_path, capsys, cell_rise_ns, setup_ns, worst):
    document = shift_constraint(shift(constrained(), "cell_rise", 3, cell_rise_ns), SETUP, 1, setup_ns)
    write(tmp_path, document)
    assert check(tmp_path) == 1
    where = (f"{ARC} cell_rise slew 0.03 ns load 0.006 pF" if worst == "delay"
             else f"{SETUP} rise_constraint related slew 0.03 ns constrained slew 0.03 ns")
    assert f"(ratio 1.5000) at {where}, MISS in 2 tables" in capsys.readouterr().out
    assert last_line(tmp_path) == f"Result: FAIL, 2 of 4 tables missed, worst ratio 1.5000 ({CELL} {CORNER} {where})"
    row = [line for line in report(tmp_path).splitlines() if line.startswith(f"{CELL}  {CORNER}  4 ")]
    assert len(row) == 1 and f" 1.5000  {worst} " in row[0] and row[0].endswith("MISS")


# Missing and garbled inputs

def expect_error(build, capsys, *parts):
    assert check(build) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith("unseen: error: ")
    assert f"{CELL}.json: " in error
    for part in parts:
        assert part in error
    assert last_line(build).startswith("Result: FAIL, stopped at an input error")
    return error


def test_missing_file_fails(tmp_path, capsys):
    expect_error(tmp_path, capsys, f"{CORNER}/{CELL}.json: no such table file")


def test_missing_second_corner_fails_after_the_first(tmp_path, capsys):
    write(tmp_path, good())
    assert unseen.main(["--cells", CELL, "--corners", f"{CORNER},{OTHER_CORNER}", "--build", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert f"{OTHER_CORNER}/{CELL}.json: no such table file" in captured.err
    assert ": 2 tables, 8 points," in captured.out
    assert "stopped at an input error after 2 tables" in last_line(tmp_path)


@pytest.mark.parametrize("name", ["garbled.json", "truncated.json"])
def test_garbled_file_fails(tmp_path, capsys, name):
    path = unseen.table_path(tmp_path, CORNER, CELL)
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / name, path)
    expect_error(tmp_path, capsys, "is not valid JSON")


def test_file_not_utf8_fails(tmp_path, capsys):
    path = write(tmp_path, good())
    path.write_bytes(path.read_bytes().replace(b"rise_transition", b"rise_tr\xe4nsition"))
    expect_error(tmp_path, capsys, "is not UTF-8 text")


def test_stale_report_is_overwritten_by_an_error(tmp_path, capsys):
    write(tmp_path, good())
    assert check(tmp_path) == 0
    write(tmp_path, "[]")
    expect_error(tmp_path, capsys, "holds no JSON object")


def without(document, *keys):
    target = document
    for key in keys[:-1]:
        target = target[key]
    del target[keys[-1]]
    return document


def with_value(document, keys, value):
    target = document
    for key in keys[:-1]:
        target = target[key]
    target[keys[-1]] = value
    return document


OUTSIDE = [[0.02, 0.002, 0.0164], [0.03, 0.003, 0.0199], [0.02, 0.005, 0.023], [0.05, 0.006, 0.0268]]

BROKEN = {
    "no delays": (without(good(), "delays"), "delays: is missing"),
    "no gate": (without(good(), "gate"), "gate: is missing"),
    "table without a gate entry": (
        without(good(), "gate", ARC, "rise_transition"),
        f'gate["{ARC}"]["rise_transition"]: is missing, so the table has no gate points'),
    "arc without a gate entry": (
        without(good(), "gate", ARC), f'gate["{ARC}"]["cell_rise"]: is missing'),
    "gate entry without a table": (
        with_value(good(), ("gate", ARC, "cell_fall"), GOOD["gate"][ARC]["cell_rise"]),
        f'gate["{ARC}"]["cell_fall"]: has no table delays["{ARC}"]["cell_fall"]'),
    "gate entry without an arc": (
        with_value(good(), ("gate", "Q.RESET_B.clear"), {"cell_fall": GOOD["gate"][ARC]["cell_rise"]}),
        'gate["Q.RESET_B.clear"]["cell_fall"]: has no table'),
    "text in the values": (
        with_value(good(), ("delays", ARC, "cell_rise", "values", 1, 0), "0.0164"),
        f'delays["{ARC}"]["cell_rise"]["values"][1][0]: \'0.0164\' is not a finite number'),
    "null in an index": (
        with_value(good(), ("delays", ARC, "rise_transition", "index_2", 1), None),
        f'delays["{ARC}"]["rise_transition"]["index_2"][1]: None is not a finite number'),
    "short row": (
        with_value(good(), ("delays", ARC, "cell_rise", "values", 0), [0.0131]),
        f'delays["{ARC}"]["cell_rise"]["values"][0]: does not hold one value for each of the 3 loads'),
    "index not increasing": (
        with_value(good(), ("delays", ARC, "cell_rise", "index_1"), [0.04, 0.01]),
        f'delays["{ARC}"]["cell_rise"]: table index is not increasing'),
    "boolean gate value": (
        with_value(good(), ("gate", ARC, "cell_rise", 2, 2), True),
        f'gate["{ARC}"]["cell_rise"][2]: True is not a finite number'),
    "text gate value": (
        with_value(good(), ("gate", ARC, "cell_rise", 2, 2), "0.023"),
        f'gate["{ARC}"]["cell_rise"][2]: \'0.023\' is not a finite number'),
    "gate point of two values": (
        with_value(good(), ("gate", ARC, "cell_rise", 1), [0.02, 0.003]),
        f'gate["{ARC}"]["cell_rise"][1]: [0.02, 0.003] is not [slew, load, simulated]'),
    "empty gate entry": (
        with_value(good(), ("gate", ARC, "cell_rise"), []), f'gate["{ARC}"]["cell_rise"]: holds no gate points'),
    "gate point outside the grid": (
        with_value(good(), ("gate", ARC, "cell_rise"), OUTSIDE),
        f'gate["{ARC}"]["cell_rise"][3]: slew 0.05 ns load 0.006 pF is not a gate point'),
    "gate point on a grid load": (
        with_value(good(), ("gate", ARC, "cell_rise", 1), [0.03, 0.004, 0.0222]),
        f'gate["{ARC}"]["cell_rise"][1]: slew 0.03 ns load 0.004 pF is not a gate point'),
    "gate point off the diagonal": (
        with_value(good(), ("gate", ARC, "cell_rise", 1), [0.02, 0.003, 0.0186]),
        f'gate["{ARC}"]["cell_rise"][1]: slew 0.02 ns load 0.003 pF is not a gate point'),
    "gate point off the diagonal across two cells": (
        with_value(good(), ("gate", ARC, "cell_rise", 3), [0.03, 0.005, 0.0245]),
        f'gate["{ARC}"]["cell_rise"][3]: slew 0.03 ns load 0.005 pF is not a gate point'),
    "gate point at a probe point": (
        with_value(good(), ("gate", ARC, "cell_rise", 1), [0.025, 0.0025, 0.0186]),
        f'gate["{ARC}"]["cell_rise"][1]: slew 0.025 ns load 0.0025 pF is not a gate point'),
    "gate point left out": (
        without(good(), "gate", ARC, "rise_transition", 3),
        f'gate["{ARC}"]["rise_transition"]: lacks 1 of the 4 gate points of the table\'s grid, '
        f'the first at slew 0.03 ns load 0.006 pF'),
    "gate point twice": (
        with_value(good(), ("gate", ARC, "cell_rise", 3), [0.02, 0.002, 0.0164]),
        f'gate["{ARC}"]["cell_rise"][3]: repeats the point at slew 0.02 ns load 0.002 pF'),
}


RISE = GOOD["gate"][ARC]["cell_rise"]
SETUP_GATE = CONSTRAINED["constraint_gate"][SETUP]["rise_constraint"]

BROKEN.update({
    "constraints without a gate": (
        without(constrained(), "constraint_gate"), "constraint_gate: is missing or not an object"),
    "constraint gate not an object": (
        with_value(constrained(), ("constraint_gate",), [SETUP_GATE]), "constraint_gate: is missing or not"),
    "constraints not an object": (
        with_value(constrained(), ("constraints",), []), "constraints: is not an object of arcs or holds none"),
    "constraints empty": (
        with_value(without(constrained(), "constraint_gate"), ("constraints",), {}),
        "constraints: is not an object of arcs or holds none"),
    "constraint arc empty": (
        with_value(without(constrained(), "constraint_gate", HOLD), ("constraints", HOLD), {}),
        f'constraints["{HOLD}"]: holds no tables'),
    "constraint table without a gate entry": (
        without(constrained(), "constraint_gate", HOLD, "rise_constraint"),
        f'constraint_gate["{HOLD}"]["rise_constraint"]: is missing, so the table has no gate points'),
    "constraint gate entry without a table": (
        with_value(constrained(), ("constraint_gate", SETUP, "fall_constraint"), SETUP_GATE),
        f'constraint_gate["{SETUP}"]["fall_constraint"]: has no table constraints["{SETUP}"]["fall_constraint"]'),
    "constraint gate entry without an arc": (
        with_value(constrained(), ("constraint_gate", "D.CLK.recovery_rising"), {"rise_constraint": SETUP_GATE}),
        'constraint_gate["D.CLK.recovery_rising"]["rise_constraint"]: has no table'),
    "constraint gate without any constraints": (
        with_value(good(), ("constraint_gate",), {SETUP: {"rise_constraint": SETUP_GATE}}),
        f'constraint_gate["{SETUP}"]["rise_constraint"]: has no table constraints["{SETUP}"]["rise_constraint"]'),
    "delay gate entry for a constraint table": (
        with_value(constrained(), ("gate", SETUP), {"rise_constraint": SETUP_GATE}),
        f'gate["{SETUP}"]["rise_constraint"]: has no table delays["{SETUP}"]["rise_constraint"]'),
    "constraint gate entry for a delay table": (
        with_value(constrained(), ("constraint_gate", ARC), {"cell_rise": RISE}),
        f'constraint_gate["{ARC}"]["cell_rise"]: has no table constraints["{ARC}"]["cell_rise"]'),
    "text in the constraint values": (
        with_value(constrained(), ("constraints", HOLD, "rise_constraint", "values", 1, 2), "-0.035"),
        f'constraints["{HOLD}"]["rise_constraint"]["values"][1][2]: \'-0.035\' is not a finite number'),
    "short constraint row": (
        with_value(constrained(), ("constraints", SETUP, "rise_constraint", "values", 1), [0.259, 0.256]),
        f'constraints["{SETUP}"]["rise_constraint"]["values"][1]: '
        f'does not hold one value for each of the 3 constrained slews'),
    "constraint table without values": (
        without(constrained(), "constraints", SETUP, "rise_constraint", "values"),
        f'constraints["{SETUP}"]["rise_constraint"]: has no values'),
    "empty constraint gate entry": (
        with_value(constrained(), ("constraint_gate", SETUP, "rise_constraint"), []),
        f'constraint_gate["{SETUP}"]["rise_constraint"]: holds no gate points'),
    "constraint gate point of two values": (
        with_value(constrained(), ("constraint_gate", SETUP, "rise_constraint", 0), [0.02, 0.02]),
        f'constraint_gate["{SETUP}"]["rise_constraint"][0]: [0.02, 0.02] is not '
        f'[related slew, constrained slew, simulated]'),
    "constraint gate point off the diagonal": (
        with_value(constrained(), ("constraint_gate", SETUP, "rise_constraint", 1), [0.02, 0.03, 0.23]),
        f'constraint_gate["{SETUP}"]["rise_constraint"][1]: related slew 0.02 ns constrained slew 0.03 ns '
        f'is not a gate point'),
    "constraint gate point outside the grid": (
        with_value(constrained(), ("constraint_gate", SETUP, "rise_constraint", 3), [0.03, 0.08, 0.23]),
        f'constraint_gate["{SETUP}"]["rise_constraint"][3]: related slew 0.03 ns constrained slew 0.08 ns '
        f'is not a gate point'),
    "constraint gate point left out": (
        without(constrained(), "constraint_gate", HOLD, "rise_constraint", 0),
        f'constraint_gate["{HOLD}"]["rise_constraint"]: lacks 1 of the 4 gate points of the table\'s grid, '
        f'the first at related slew 0.02 ns constrained slew 0.02 ns'),
    "constraint gate point twice": (
        with_value(constrained(), ("constraint_gate", HOLD, "rise_constraint", 1), [0.02, 0.02, -0.052]),
        f'constraint_gate["{HOLD}"]["rise_constraint"][1]: repeats the point at '
        f'related slew 0.02 ns constrained slew 0.02 ns'),
})


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_input_fails_naming_the_file_and_key(tmp_path, capsys, case):
    document, message = BROKEN[case]
    write(tmp_path, document)
    expect_error(tmp_path, capsys, message)


def test_nan_gate_value_fails(tmp_path, capsys):
    # Match the closing bracket too, since 0.023 also begins the table value 0.0236
    text = json.dumps(good()).replace("0.023]", "NaN]", 1)
    assert "NaN" in text
    write(tmp_path, text)
    expect_error(tmp_path, capsys, f'gate["{ARC}"]["cell_rise"][2]: nan is not a finite number')


def test_nan_constraint_gate_value_fails(tmp_path, capsys):
    text = json.dumps(constrained()).replace("-0.038]", "NaN]", 1)
    assert "NaN" in text
    write(tmp_path, text)
    expect_error(tmp_path, capsys, f'constraint_gate["{HOLD}"]["rise_constraint"][3]: nan is not a finite number')


def test_constraint_error_after_good_delays_stops_the_report(tmp_path, capsys):
    write(tmp_path, without(constrained(), "constraint_gate", SETUP))
    expect_error(tmp_path, capsys, f'constraint_gate["{SETUP}"]["rise_constraint"]: is missing')
    assert "Result: pass" not in report(tmp_path)


def test_no_cell_fails(tmp_path, capsys):
    assert unseen.main(["--cells", "", "--corners", CORNER, "--build", str(tmp_path)]) == 2
    assert capsys.readouterr().err.strip() == "unseen: error: no cell asked for"
    with pytest.raises(UnseenError, match="no corner asked for"):
        unseen.run(tmp_path, [CELL], [], tmp_path / "checks")


def test_error_is_a_lagwear_error(tmp_path):
    with pytest.raises(LagwearError, match="no such table file"):
        unseen.run(tmp_path, [CELL], [CORNER], tmp_path / "out")
    assert (tmp_path / "out" / unseen.REPORT_NAME).is_file()


def test_left_out_table_fails(tmp_path, capsys):
    document = good()
    document["left_out"] = ["Q.CLK.rising_edge fall"]
    write(tmp_path, document)
    assert check(tmp_path) == 1
    assert f"Left out, not listed: {CELL} {CORNER} {ARC} fall, no pending row {key('fall')}" in capsys.readouterr().out
    assert "Pending list: none read, so every left-out table fails" in report(tmp_path)
    assert last_line(tmp_path).startswith("Result: FAIL, 0 of 2 tables missed")
    assert last_line(tmp_path).endswith(", 0 of 1 left-out table listed")


def test_empty_left_out_passes(tmp_path):
    document = good()
    document["left_out"] = []
    write(tmp_path, document)
    assert check(tmp_path) == 0


def test_left_out_that_is_not_a_list_fails(tmp_path, capsys):
    document = good()
    document["left_out"] = "Q.CLK.rising_edge fall"
    write(tmp_path, document)
    expect_error(tmp_path, capsys, "left_out: is not a list")


# Left-out tables and the pending list

REASON = "cell_fall misses its probes by 3.10 ps against 2.00 ps after the third refinement"


def key(part, arc=ARC, cell=CELL, corner=CORNER, scope="lib"):
    return f"lagwear-check:left_out:{scope}:{cell}/{corner}/{arc}/{part}"


def pending_list(build, *keys):
    path = Path(build) / "pending"
    path.write_text("".join(f"{row} {REASON}\n" for row in keys))
    return path


def check_pending(build, pending):
    status = unseen.main(["--cells", CELL, "--corners", CORNER, "--build", str(build), "--pending", str(pending)])
    print(f"judged {CELL} {CORNER} against {pending}: exit {status}")
    return status


def left_out(*entries):
    document = good()
    document["left_out"] = list(entries)
    return document


def test_listed_left_out_table_passes(tmp_path, capsys):
    write(tmp_path, left_out(f"{ARC} fall"))
    assert check_pending(tmp_path, pending_list(tmp_path, key("fall"))) == 0
    assert f"Left out, listed: {CELL} {CORNER} {ARC} fall: {REASON}" in capsys.readouterr().out
    rows = [line for line in report(tmp_path).splitlines() if line.split()[3:5] == ["fall", "listed"]]
    assert len(rows) == 1 and rows[0].split()[:3] == [CELL, CORNER, ARC] and rows[0].endswith(REASON)
    assert last_line(tmp_path).startswith("Result: pass, 0 of 2 tables missed")
    assert last_line(tmp_path).endswith(", 1 of 1 left-out table listed")


@pytest.mark.parametrize("entries", [
    [f"{ARC} fall", f"{SETUP} rise_constraint"],
    [f"{SETUP} rise_constraint", f"{ARC} fall"],
])
def test_unlisted_left_out_table_fails_beside_a_listed_one(tmp_path, capsys, entries):
    write(tmp_path, left_out(*entries))
    assert check_pending(tmp_path, pending_list(tmp_path, key("fall"))) == 1
    output = capsys.readouterr().out
    assert f"Left out, listed: {CELL} {CORNER} {ARC} fall: " in output
    assert (f"Left out, not listed: {CELL} {CORNER} {SETUP} rise_constraint, "
            f"no pending row {key('rise_constraint', SETUP)}") in output
    assert "1 left-out table NOT LISTED" in output
    rows = [line.split() for line in report(tmp_path).splitlines() if line.endswith("NOT LISTED")]
    assert rows == [[CELL, CORNER, SETUP, "rise_constraint", "NOT", "LISTED"]]
    assert last_line(tmp_path).startswith("Result: FAIL, 0 of 2 tables missed")
    assert last_line(tmp_path).endswith(", 1 of 2 left-out tables listed")


def test_listed_left_out_table_does_not_excuse_a_miss(tmp_path):
    document = shift(left_out(f"{ARC} fall"), "cell_rise", 3, 0.002001)
    write(tmp_path, document)
    assert check_pending(tmp_path, pending_list(tmp_path, key("fall"))) == 1
    assert last_line(tmp_path).startswith("Result: FAIL, 1 of 2 tables missed")


def test_file_with_every_delay_table_left_out_judges_its_constraints(tmp_path, capsys):
    document = with_value(with_value(constrained(), ("delays",), {}), ("gate",), {})
    document["left_out"] = [f"{ARC} rise"]
    write(tmp_path, document)
    assert check_pending(tmp_path, pending_list(tmp_path, key("rise"))) == 0
    assert last_line(tmp_path).startswith("Result: pass, 0 of 2 tables missed")


def test_file_with_every_constraint_table_left_out_judges_its_delays(tmp_path):
    document = with_value(with_value(constrained(), ("constraints",), {}), ("constraint_gate",), {})
    document["left_out"] = [f"{SETUP} rise_constraint", f"{HOLD} rise_constraint"]
    write(tmp_path, document)
    pending = pending_list(tmp_path, key("rise_constraint", SETUP), key("rise_constraint", HOLD))
    assert check_pending(tmp_path, pending) == 0
    assert last_line(tmp_path).startswith("Result: pass, 0 of 2 tables missed")


@pytest.mark.parametrize("emptied, entry, problem", [
    ("delays", f"{SETUP} rise_constraint", "delays: is missing or holds no arc"),
    ("constraints", f"{ARC} rise", "constraints: is not an object of arcs or holds none"),
])
def test_empty_tables_of_the_kind_not_left_out_fail(tmp_path, capsys, emptied, entry, problem):
    document = with_value(constrained(), (emptied,), {})
    document["left_out"] = [entry]
    write(tmp_path, document)
    assert check(tmp_path) == 2
    assert problem in capsys.readouterr().err


def test_stale_pending_row_fails(tmp_path, capsys):
    write(tmp_path, left_out(f"{ARC} fall"))
    assert check_pending(tmp_path, pending_list(tmp_path, key("fall"), key("rise"))) == 1
    assert f"Fail: pending row without a left-out table, remove it: {key('rise')}" in capsys.readouterr().out
    assert f"Fail: pending row without a left-out table, remove it: {key('rise')}" in report(tmp_path)
    assert last_line(tmp_path).endswith(", 1 of 1 left-out table listed, 1 stale pending row")


def test_left_out_entry_of_a_table_still_in_the_file_fails(tmp_path, capsys):
    write(tmp_path, left_out(f"{ARC} rise"))
    assert check_pending(tmp_path, pending_list(tmp_path, key("rise"))) == 2
    assert f"names {ARC} rise, whose table cell_rise the file still holds" in capsys.readouterr().err


@pytest.mark.parametrize("scope, other", [("lib", "sample"), ("sample", "lib")])
def test_rows_of_the_other_build_neither_excuse_nor_go_stale(tmp_path, capsys, scope, other):
    write(tmp_path, left_out(f"{ARC} fall"))
    pending = pending_list(tmp_path, key("fall", scope=other), key("rise", scope=other))
    arguments = ["--cells", CELL, "--corners", CORNER, "--build", str(tmp_path), "--pending", str(pending)]
    assert unseen.main(arguments + ["--scope", scope]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"no pending row {key('fall', scope=scope)}" in out and "Fail: pending row" not in out
    pending = pending_list(tmp_path, key("fall", scope=scope), key("fall", scope=other))
    assert unseen.main(arguments + ["--scope", scope]) == 0


def test_unknown_scope_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        unseen.main(["--cells", CELL, "--corners", CORNER, "--build", str(tmp_path), "--scope", "full"])
    with pytest.raises(unseen.UnseenError, match="scope 'full'"):
        unseen.left_out_prefix("full")


def test_row_of_a_table_that_this_build_did_not_make_is_not_stale(tmp_path, capsys):
    write(tmp_path, good())
    assert check_pending(tmp_path, pending_list(tmp_path, key("rise_constraint", arc=SETUP))) == 0
    assert "Fail: pending row" not in capsys.readouterr().out


def test_row_of_a_constraint_table_in_the_library_is_stale(tmp_path, capsys):
    write(tmp_path, constrained())
    assert check_pending(tmp_path, pending_list(tmp_path, key("rise_constraint", arc=SETUP))) == 1
    assert (f"Fail: pending row without a left-out table, remove it: {key('rise_constraint', arc=SETUP)}"
            in capsys.readouterr().out)


@pytest.mark.parametrize("cell, corner", [(CELL, OTHER_CORNER), (OTHER_CELL, CORNER)])
def test_pending_row_of_another_cell_or_corner_is_ignored(tmp_path, capsys, cell, corner):
    write(tmp_path, good())
    assert check_pending(tmp_path, pending_list(tmp_path, key("fall", cell=cell, corner=corner))) == 0
    assert "Fail: pending row" not in capsys.readouterr().out
    assert last_line(tmp_path).startswith("Result: pass, 0 of 2 tables missed")


@pytest.mark.parametrize("entry, problem", [
    (ARC, f"left_out[0]: {ARC!r} is not an arc and a table part"),
    (f"{ARC} fall rise", f"left_out[0]: '{ARC} fall rise' is not an arc and a table part"),
    (None, "left_out[0]: None is not an arc and a table part"),
])
def test_garbled_left_out_entry_fails(tmp_path, capsys, entry, problem):
    write(tmp_path, left_out(entry))
    assert check_pending(tmp_path, pending_list(tmp_path, key("fall"))) == 2
    assert problem in capsys.readouterr().err
    assert last_line(tmp_path).startswith("Result: FAIL, stopped at an input error")


def test_repeated_left_out_entry_fails(tmp_path, capsys):
    write(tmp_path, left_out(f"{ARC} fall", f"{ARC} fall"))
    assert check_pending(tmp_path, pending_list(tmp_path, key("fall"))) == 2
    assert f"left_out[1]: repeats {ARC} fall" in capsys.readouterr().err


@pytest.mark.parametrize("text, problem", [
    (f"{key('fall')}\n", "has no reason"),
    (f"left out {REASON}\n", "garbled key 'left'"),
])
def test_garbled_pending_list_fails(tmp_path, capsys, text, problem):
    write(tmp_path, left_out(f"{ARC} fall"))
    pending = Path(tmp_path) / "pending"
    pending.write_text(text)
    with pytest.raises(UnseenError, match=problem):
        unseen.run(tmp_path, [CELL], [CORNER], pending=pending)
    assert check_pending(tmp_path, pending) == 2
    assert f"unseen: error: pending list {pending}:1: " in capsys.readouterr().err
    assert last_line(tmp_path) == "Result: FAIL, stopped at an input error after 0 tables"


def test_missing_pending_list_fails(tmp_path, capsys):
    write(tmp_path, left_out(f"{ARC} fall"))
    pending = Path(tmp_path) / "pending"
    with pytest.raises(UnseenError, match="no pending list"):
        unseen.run(tmp_path, [CELL], [CORNER], pending=pending)
    assert check_pending(tmp_path, pending) == 2
    assert f"unseen: error: pending list {pending}: no pending list" in capsys.readouterr().err

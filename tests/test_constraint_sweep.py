"""Constraint values by a skew sweep"""

import json
import shutil
from pathlib import Path

import pytest

from lagwear import cells, constraints, kit, ngspice, spec
from lagwear.build import cell_conditions, extracted_path
from lagwear.checks import constraint_sweep as sweep
from lagwear.checks.constraint_sweep import FAR_NS, SENTINEL, SweepError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "constraint_sweep"
SPEC = REPO / "ageing" / "bti_worst_case.toml"
CORNER = "tt_025C_1v80_fresh"
AGED_CORNER = "tt_125C_1v80_10y"
SETUP_CELL = "sky130_fd_sc_hd__dfrtp_4"
SETUP = "D.CLK.setup_rising"
DATA_HOLD = "D.CLK.hold_rising"
HOLD_CELL = "sky130_fd_sc_hd__dlclkp_4"
HOLD = "GATE.CLK.hold_rising"
PS = 0.001

PORTS = {
    SETUP_CELL: "CLK D RESET_B VGND VNB VPB VPWR Q",
    HOLD_CELL: "CLK GATE VGND VNB VPB VPWR GCLK",
}

# Judging limits of a 1.8 V corner with the output rising
VDD = 1.8
MARGIN = 0.18
FACTOR = 1.1
REFERENCE_S = 300e-12

# Table values of tables.json at 0.01 ns
SETUP_NS = 0.0415
SETUP_FALL_NS = 0.0688
DATA_HOLD_NS = -0.0226

# Table values of tables_125C_10y.json at 0.01 ns
AGED_SETUP_NS = 0.0493
AGED_DATA_HOLD_NS = -0.0268

# Clock gate tables with every corner different, hold value at 0.01 ns
HOLD_NS = -0.0187
AGED_HOLD_NS = -0.0161


def hold_tables(values):
    return {
        "delays": {},
        "constraints": {
            HOLD: {"rise_constraint": {"index_1": [0.01, 0.5], "index_2": [0.01, 0.5], "values": values}},
        },
    }


HOLD_TABLES = hold_tables([[HOLD_NS, -0.0542], [0.1466, 0.1108]])
AGED_HOLD_TABLES = hold_tables([[AGED_HOLD_NS, -0.0497], [0.1592, 0.1226]])


def push_out_run(passed, reference_s=REFERENCE_S, rail=VDD):
    if passed:
        return {"after": rail, "delay": 1.05 * reference_s}
    return {"after": VDD - rail, "delay": SENTINEL}


def hold_level_run(passed, rail=0.0):
    if passed:
        return {"maximum": rail + 0.02, "minimum": rail - 0.01, "after": rail + 0.001}
    return {"maximum": 1.2, "minimum": rail - 0.01, "after": VDD}


def measured(rule, table_ns, threshold_ns, rail=None):
    """A hand-made sweep around table_ns that passes from threshold_ns up."""
    rail = (VDD if rule == "push_out" else 0.0) if rail is None else rail
    made = push_out_run if rule == "push_out" else hold_level_run
    runs = {skew: made(skew >= threshold_ns - 1e-9, rail=rail) for skew in sweep.skews_around(table_ns)}
    if rule == "push_out":
        runs[FAR_NS] = {"after": rail, "delay": REFERENCE_S}
    return runs


def judged(rule, table_ns, runs, rail=None):
    rail = (VDD if rule == "push_out" else 0.0) if rail is None else rail
    return sweep.judge("cell", CORNER, "arc", rule, table_ns, runs, rail, MARGIN, FACTOR)


def test_skews_run_8_ps_either_side_then_the_far_skew():
    skews = sweep.skews_around(SETUP_NS)
    print(f"skews: {skews}")
    assert len(skews) == 18
    assert skews[0] == pytest.approx(SETUP_NS - 8 * PS, abs=1e-9)
    assert skews[16] == pytest.approx(SETUP_NS + 8 * PS, abs=1e-9)
    assert skews[8] == SETUP_NS
    assert skews[-1] == FAR_NS
    assert all(later > earlier for earlier, later in zip(skews, skews[1:]))


@pytest.mark.parametrize("value", [float("nan"), None, "0.04", 1.495])
def test_unusable_table_value_has_no_sweep(value):
    with pytest.raises(SweepError):
        sweep.skews_around(value)


# Crossing and window

@pytest.mark.parametrize("rule, table_ns", [("push_out", SETUP_NS), ("hold_level", HOLD_NS)])
def test_crossing_at_the_table_value_passes(rule, table_ns):
    judgement = judged(rule, table_ns, measured(rule, table_ns, table_ns))
    print(judgement.line())
    assert judgement.status == "pass"
    assert judgement.last_fail_ns == pytest.approx(table_ns - PS, abs=1e-9)
    assert judgement.first_pass_ns == pytest.approx(table_ns, abs=1e-9)
    assert sum(skew.passed for skew in judgement.skews) == 10


@pytest.mark.parametrize("rule", ["push_out", "hold_level"])
@pytest.mark.parametrize("offset_ps, status", [
    (-1.5, "pass"), (-1.6, "miss"), (0.5, "pass"), (0.6, "miss"),
])
def test_window_limits_on_either_side(rule, offset_ps, status):
    # The sweep fails at -1 ps and passes at 0 ps from the centre, so the window runs from -1.5 to +0.5 ps.
    centre = 0.0300
    runs = measured(rule, centre, centre)
    judgement = judged(rule, centre + offset_ps * PS, runs)
    print(judgement.line())
    assert judgement.status == status


@pytest.mark.parametrize("rule", ["push_out", "hold_level"])
def test_doubled_table_value_fails(rule):
    true_ns = 0.0062
    runs = measured(rule, true_ns, true_ns)
    assert judged(rule, true_ns, runs).status == "pass"
    assert judged(rule, 2 * true_ns, runs).status == "miss"


def test_doubled_table_value_beyond_the_sweep_is_unusable():
    runs = measured("push_out", 2 * SETUP_NS, SETUP_NS)
    judgement = judged("push_out", 2 * SETUP_NS, runs)
    assert judgement.status == "unusable"
    assert "every skew" in judgement.problem and "passes" in judgement.problem


def test_table_value_of_the_wrong_edge_fails():
    runs = measured("push_out", SETUP_FALL_NS, SETUP_NS)
    judgement = judged("push_out", SETUP_FALL_NS, runs)
    assert judgement.status != "pass"
    near = measured("push_out", SETUP_NS + 5 * PS, SETUP_NS)
    assert judged("push_out", SETUP_NS + 5 * PS, near).status == "miss"


@pytest.mark.parametrize("rule", ["push_out", "hold_level"])
@pytest.mark.parametrize("every", [True, False])
def test_sweep_without_a_crossing_is_unusable(rule, every):
    runs = measured(rule, 0.03, -1.0 if every else 1.0)
    judgement = judged(rule, 0.03, runs)
    assert judgement.status == "unusable"
    assert "no crossing in the sweep" in judgement.problem
    assert ("below" if every else "above") in judgement.problem


@pytest.mark.parametrize("rule", ["push_out", "hold_level"])
def test_two_crossings_are_unusable(rule):
    runs = measured(rule, 0.03, 0.03)
    made = push_out_run if rule == "push_out" else hold_level_run
    runs[sweep.skews_around(0.03)[14]] = made(False)
    judgement = judged(rule, 0.03, runs)
    assert judgement.status == "unusable"
    assert "3 changes between fail and pass" in judgement.problem


def test_change_from_pass_to_fail_is_unusable():
    skews = sweep.skews_around(0.03)
    runs = {skew: push_out_run(skew < 0.03 - 1e-9) for skew in skews}
    runs[FAR_NS] = {"after": VDD, "delay": REFERENCE_S}
    judgement = judged("push_out", 0.03, runs)
    assert judgement.status == "unusable"
    assert "from pass to fail" in judgement.problem


def test_failing_far_skew_is_unusable():
    runs = measured("hold_level", HOLD_NS, HOLD_NS)
    runs[FAR_NS] = hold_level_run(False)
    judgement = judged("hold_level", HOLD_NS, runs)
    assert judgement.status == "unusable"
    assert "far skew" in judgement.problem


def test_missing_far_skew_is_unusable():
    runs = measured("hold_level", HOLD_NS, HOLD_NS)
    del runs[FAR_NS]
    assert "no run at the far skew" in judged("hold_level", HOLD_NS, runs).problem


# Rules at their limits

@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (1.1001, False)])
def test_push_out_limit(ratio, passed):
    skew = sweep.judge_push_out(0.04, {"after": VDD, "delay": ratio * REFERENCE_S}, VDD, MARGIN, FACTOR, REFERENCE_S)
    print(skew.line())
    assert skew.passed is passed


@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("distance, passed", [(0.1799, True), (0.1801, False)])
def test_push_out_final_level_limit(rail, distance, passed):
    after = rail + distance if rail == 0.0 else rail - distance
    skew = sweep.judge_push_out(0.04, {"after": after, "delay": REFERENCE_S}, rail, MARGIN, FACTOR, REFERENCE_S)
    assert skew.passed is passed


@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("side", ["maximum", "minimum"])
@pytest.mark.parametrize("distance, passed", [(0.1799, True), (0.1801, False)])
def test_hold_level_excursion_limit(rail, side, distance, passed):
    values = {"maximum": rail, "minimum": rail, "after": rail}
    values[side] = rail + distance if side == "maximum" else rail - distance
    skew = sweep.judge_hold_level(0.01, values, rail, MARGIN)
    print(skew.line())
    assert skew.passed is passed


@pytest.mark.parametrize("first, second", [(0.05, 0.17), (0.17, 0.05)])
def test_hold_level_takes_the_larger_excursion(first, second):
    values = {"maximum": first, "minimum": -second, "after": 0.0}
    assert "largest excursion 0.1700 V" in sweep.judge_hold_level(0.01, values, 0.0, MARGIN).line()
    values = {"maximum": first + 0.02, "minimum": -second - 0.02, "after": 0.0}
    assert not sweep.judge_hold_level(0.01, values, 0.0, MARGIN).passed


def test_push_out_missing_delay_at_the_rail_is_unusable():
    with pytest.raises(SweepError, match="found nothing"):
        sweep.judge_push_out(0.04, {"after": VDD, "delay": SENTINEL}, VDD, MARGIN, FACTOR, REFERENCE_S)


def test_reference_off_the_rail_is_unusable():
    runs = measured("push_out", SETUP_NS, SETUP_NS)
    runs[FAR_NS] = {"after": 0.5, "delay": REFERENCE_S}
    judgement = judged("push_out", SETUP_NS, runs)
    assert judgement.status == "unusable"
    assert "no reference delay" in judgement.problem


@pytest.mark.parametrize("values, words", [
    ({"after": VDD}, "no delay"),
    ({"after": float("nan"), "delay": REFERENCE_S}, "not a number"),
    ({"after": "1.8", "delay": REFERENCE_S}, "not a number"),
    ({"after": SENTINEL, "delay": REFERENCE_S}, "found nothing"),
])
def test_garbled_skew_figures_are_unusable(values, words):
    runs = measured("push_out", SETUP_NS, SETUP_NS)
    runs[sweep.skews_around(SETUP_NS)[3]] = values
    judgement = judged("push_out", SETUP_NS, runs)
    assert judgement.status == "unusable"
    assert words in judgement.problem


@pytest.mark.parametrize("first, second, status", [
    ("pass", "miss", 1), ("miss", "pass", 1), ("unusable", "miss", 2), ("miss", "unusable", 2),
    ("pass", "pass", 0), ("pass", "unusable", 2), ("unusable", "pass", 2),
])
def test_exit_status_takes_the_worst_arc(first, second, status):
    runs = measured("push_out", 0.03, 0.03)
    made = {
        "pass": judged("push_out", 0.03, runs),
        "miss": judged("push_out", 0.0306, runs),
        "unusable": judged("push_out", 0.03, {}),
    }
    assert sweep.exit_status([made[first], made[second]]) == status
    assert sweep.exit_status([]) == 2


# Pending rows

def test_pending_key_names_the_corner():
    runs = measured("push_out", 0.03, 0.03)
    aged = sweep.judge("cell", AGED_CORNER, "arc", "push_out", 0.03, runs, VDD, MARGIN, FACTOR)
    assert aged.key == f"lagwear-check:constraint_sweep:cell/{AGED_CORNER}/arc/rise_constraint"
    assert aged.key != judged("push_out", 0.03, runs).key
    assert aged.name == f"cell {AGED_CORNER} arc"


def test_listed_miss_passes_and_an_unlisted_one_fails():
    runs = measured("push_out", 0.03, 0.03)
    miss = judged("push_out", 0.0306, runs)
    good = sweep.judge("cell", CORNER, "other arc", "push_out", 0.03, runs, VDD, MARGIN, FACTOR)
    listed = {miss.key}
    print(f"miss {miss.line()}, listed {listed}")
    for order in ([miss, good], [good, miss]):
        assert sweep.exit_status(order, listed) == 0
        assert sweep.exit_status(order) == 1
        assert sweep.verdict_line(order, listed).endswith("outside the window and listed as pending")


def test_row_of_another_corner_does_not_excuse_a_miss():
    runs = measured("push_out", 0.03, 0.03)
    miss = judged("push_out", 0.0306, runs)
    other = sweep.pending_key("cell", AGED_CORNER, "arc")
    assert sweep.exit_status([miss], {other}) == 1
    assert sweep.verdict_line([miss], {other}) == f"Result: FAIL, cell {CORNER} arc outside the window"


def test_stale_pending_row_fails():
    runs = measured("push_out", 0.03, 0.03)
    good = judged("push_out", 0.03, runs)
    assert sweep.exit_status([good], {good.key}) == 1
    assert f"pending row {good.key} names a value within its window, remove it" in sweep.verdict_line(
        [good], {good.key})


def test_listed_row_does_not_excuse_an_unusable_value():
    unusable = judged("push_out", 0.03, {})
    assert sweep.exit_status([unusable], {unusable.key}) == 2


@pytest.mark.parametrize("text", ["lagwear-check:constraint_sweep:x\n", "bad key reason\n"])
def test_garbled_pending_list_is_unusable(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(sweep.SweepError, match="pending list"):
        sweep.read_pending(path)
    assert sweep.run(tmp_path / "no build", pending_path=path) == 2


def test_missing_pending_list_is_unusable(tmp_path):
    assert sweep.run(tmp_path / "no build", pending_path=tmp_path / "no pending") == 2


# Corners

def test_corners_split_on_spaces_and_commas():
    assert sweep.corner_names(f" {CORNER},{AGED_CORNER}  tt_025C_1v80_1y, ") == [
        CORNER, AGED_CORNER, "tt_025C_1v80_1y"]
    assert sweep.corner_names(" , ") == []


def test_default_corners_are_the_ci_corners():
    assert sweep.CI_CORNERS == ("tt_025C_1v80_fresh", "tt_025C_1v80_10y", "tt_125C_1v80_fresh", "tt_125C_1v80_10y")
    assert [corner.name for corner in sweep.spec_corners(SPEC, sweep.CI_CORNERS)] == list(sweep.CI_CORNERS)


@pytest.mark.parametrize("names, words", [
    ([], "no corner named"),
    ([CORNER, "tt_025C_1v80_5y"], "corner 'tt_025C_1v80_5y' is not in the spec"),
    ([AGED_CORNER, CORNER, AGED_CORNER], f"corner {AGED_CORNER} named more than once"),
])
def test_unusable_corner_list_is_refused(names, words):
    with pytest.raises(SweepError, match=words):
        sweep.spec_corners(SPEC, names)


def test_corners_of_a_missing_spec_are_refused(tmp_path):
    with pytest.raises(SweepError):
        sweep.spec_corners(tmp_path / "no spec.toml", [CORNER])


# Pairs

def test_pairs_cover_each_rule_and_a_hold_with_a_data_step():
    rules = [sweep.sweep_case(cells.load_cell(cell), arc)[1].rule for cell, arc in sweep.PAIRS]
    print(f"pairs: {list(zip(sweep.PAIRS, rules))}")
    assert set(rules) == set(constraints.VALUE_NAMES)
    assert sweep.PAIRS == ((SETUP_CELL, SETUP), (SETUP_CELL, DATA_HOLD), (HOLD_CELL, HOLD))


def test_data_hold_pair_pushes_q_out():
    _, case = sweep.sweep_case(cells.load_cell(SETUP_CELL), DATA_HOLD)
    assert (case.rule, case.output, case.edge_pin) == ("push_out", "Q", "D")


def test_hold_pair_keeps_gclk_low():
    _, case = sweep.sweep_case(cells.load_cell(HOLD_CELL), HOLD)
    assert (case.rule, case.output, case.level, case.edge_pin) == ("hold_level", "GCLK", 0, "GATE")


def test_pair_without_its_table_is_refused():
    with pytest.raises(SweepError, match=f"{HOLD_CELL} has no {SETUP} rise_constraint"):
        sweep.sweep_case(cells.load_cell(HOLD_CELL), SETUP)


# Table file

def write_hold_tables(path, data=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(HOLD_TABLES if data is None else data))
    return path


@pytest.mark.parametrize("name, arc, table, related, constrained, value", [
    ("tables.json", SETUP, "rise_constraint", 0.01, 0.01, SETUP_NS),
    ("tables.json", DATA_HOLD, "rise_constraint", 0.01, 0.01, DATA_HOLD_NS),
    ("tables.json", DATA_HOLD, "rise_constraint", 0.5, 0.5, 0.0089),
    ("tables.json", SETUP, "rise_constraint", 0.01, 0.5, 0.0872),
    ("tables.json", SETUP, "rise_constraint", 0.5, 0.01, 0.0123),
    ("tables.json", SETUP, "fall_constraint", 0.01, 0.01, SETUP_FALL_NS),
    ("tables_125C_10y.json", SETUP, "rise_constraint", 0.01, 0.01, AGED_SETUP_NS),
    ("tables_125C_10y.json", DATA_HOLD, "rise_constraint", 0.01, 0.01, AGED_DATA_HOLD_NS),
    ("tables_125C_10y.json", SETUP, "rise_constraint", 0.5, 0.01, 0.0171),
])
def test_table_value_read_by_arc_and_slews(name, arc, table, related, constrained, value):
    assert sweep.table_value(CASES / name, arc, table, related, constrained) == value


@pytest.mark.parametrize("related, constrained, value", [
    (0.01, 0.01, HOLD_NS), (0.01, 0.5, -0.0542), (0.5, 0.01, 0.1466), (0.5, 0.5, 0.1108),
])
def test_hold_value_read_by_slews(tmp_path, related, constrained, value):
    tables = write_hold_tables(tmp_path / f"{HOLD_CELL}.json")
    assert sweep.table_value(tables, HOLD, "rise_constraint", related, constrained) == value


def test_hold_table_left_out_by_the_build_is_refused(tmp_path):
    left_out = {"delays": {}, "constraints": {}}
    tables = write_hold_tables(tmp_path / f"{HOLD_CELL}.json", left_out)
    with pytest.raises(SweepError, match="no such constraint table"):
        sweep.table_value(tables, HOLD)


@pytest.mark.parametrize("name, arc, words", [
    ("missing.json", SETUP, "no such table file"),
    ("truncated.json", SETUP, "cannot read the tables"),
    ("no_constraints.json", SETUP, "no constraints entry"),
    ("tables.json", "RESET_B.CLK.recovery_rising", "no such constraint table"),
    ("text_value.json", SETUP, "is not a number"),
    ("short_row.json", SETUP, "do not match index_1 by index_2"),
    ("other_slews.json", SETUP, "holds 0 slews of 0.01 ns"),
])
def test_missing_or_garbled_table_is_refused(name, arc, words):
    with pytest.raises(SweepError, match=words):
        sweep.table_value(CASES / name, arc)


def test_tables_and_netlists_are_found_by_corner(tmp_path):
    tables = tmp_path / "tables" / AGED_CORNER / f"{HOLD_CELL}.json"
    assert sweep.tables_path(tmp_path, AGED_CORNER, HOLD_CELL) == tables
    assert sweep.netlist_path(tmp_path, AGED_CORNER, HOLD_CELL) == tmp_path / AGED_CORNER / f"{HOLD_CELL}.sp"


# Deck

EDGE = {"pin": "D", "wave": "0.000000e+00 0.0000 1.0e-09 0.0000 1.02e-09 1.8000 0 1.8000 0 0.0000",
        "index": 6, "base": "5.000000e-09", "sign": -1, "ramp": "1.666667e-11"}


@pytest.mark.parametrize("sign, start", [(-1, 4.96e-9), (1, 5.04e-9)])
def test_edge_placed_at_the_skew(sign, start):
    words = sweep.edge_pwl(dict(EDGE, sign=sign), 0.04).split()
    assert words[:6] == EDGE["wave"].split()[:6]
    assert float(words[6]) == pytest.approx(start, abs=1e-18)
    assert float(words[8]) == pytest.approx(start + 1.666667e-11, abs=1e-18)
    assert words[7] == "1.8000" and words[9] == "0.0000"


def test_edge_before_the_set_up_corners_is_refused():
    with pytest.raises(SweepError, match="before its last set-up corner"):
        sweep.edge_pwl(EDGE, 3.99)
    with pytest.raises(SweepError, match="fields"):
        sweep.edge_pwl(dict(EDGE, index=4), 0.04)


SPEC_CORNERS = [corner.name for corner in spec.load(SPEC).corners]


def write_netlist(folder, corner, cell):
    netlist = folder / corner / f"{cell}.sp"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f".subckt {cell} {PORTS[cell]}\n.ends\n")


def conditions(tmp_path, monkeypatch, cell=SETUP_CELL, corner=CORNER):
    monkeypatch.setattr(ngspice, "model_text", lambda: '.include "/models/fet.spice"')
    for name in SPEC_CORNERS:
        for each in PORTS:
            write_netlist(tmp_path, name, each)
    return sweep.load_conditions(tmp_path, spec.load(SPEC).corner(corner), cell)


@pytest.mark.parametrize("corner, temperature", [(CORNER, 25.0), (AGED_CORNER, 125.0)])
def test_conditions_are_those_of_the_named_cell_and_corner(tmp_path, monkeypatch, corner, temperature):
    setting = conditions(tmp_path, monkeypatch, HOLD_CELL, corner)
    assert setting.cell.name == HOLD_CELL
    assert setting.corner.name == corner
    assert setting.corner.temperature_c == temperature
    assert Path(setting.netlist) == tmp_path / corner / f"{HOLD_CELL}.sp"
    assert list(setting.ports) == PORTS[HOLD_CELL].split()


def test_deck_takes_the_temperature_of_its_corner(tmp_path, monkeypatch):
    for corner, temperature in ((CORNER, "25.0"), (AGED_CORNER, "125.0")):
        setting = conditions(tmp_path, monkeypatch, HOLD_CELL, corner)
        _, point = sweep.sweep_point(setting, HOLD)
        deck = sweep.render(setting, point, sweep.skews_around(HOLD_NS), "test deck")
        assert f"\n.temp {temperature}\n" in deck
        assert f'.include "{tmp_path / corner / HOLD_CELL}.sp"' in deck


@pytest.mark.parametrize("cell, arc, rule, names", [
    (SETUP_CELL, SETUP, "push_out", ["after", "delay"]),
    (HOLD_CELL, HOLD, "hold_level", ["maximum", "minimum", "after"]),
])
def test_deck_runs_one_transient_a_skew(tmp_path, monkeypatch, cell, arc, rule, names):
    setting = conditions(tmp_path, monkeypatch, cell)
    case, point = sweep.sweep_point(setting, arc)
    assert case.rule == rule
    skews = sweep.skews_around(SETUP_NS)
    deck = sweep.render(setting, point, skews, "test deck")
    assert deck.count("\ntran ") == len(skews)
    assert deck.count(f"\ntran 1.000000e-12 {point['stop']} 0 2.000000e-12\n") == len(skews)
    assert point["state"] is None and point["tran"]["bound"] != " 0 2.000000e-12"
    assert deck.count(f"alter @V{case.edge_pin}[pwl]") == len(skews)
    assert "while" not in deck
    assert "$&from_time" not in deck and "$&end_time" not in deck
    assert f"XCELL {PORTS[cell]} {cell}" in deck
    for number, skew in enumerate(skews):
        assert f"[ {sweep.edge_pwl(point['edge'], skew)} ]" in deck
        for name in names:
            assert f"LAGWEAR_VALUE s{number}.{name} " in deck
            assert (f"LAGWEAR_FAIL s{number}.{name}" in deck) is not (name == "delay")
    assert deck.rstrip().endswith("echo LAGWEAR_DONE\n.endc\n.end")


def test_printed_values_map_to_skews(tmp_path, monkeypatch):
    setting = conditions(tmp_path, monkeypatch)
    _, point = sweep.sweep_point(setting, SETUP)
    skews = [0.04, FAR_NS]
    values = {"s0.after": 1.79, "s0.delay": 3.1e-10, "s1.after": 1.8, "s1.delay": 3.0e-10}
    assert sweep.measured_runs(values, point, skews) == {
        0.04: {"after": 1.79, "delay": 3.1e-10}, FAR_NS: {"after": 1.8, "delay": 3.0e-10}}
    with pytest.raises(SweepError, match="no value for s1.delay"):
        sweep.measured_runs({key: value for key, value in values.items() if key != "s1.delay"}, point, skews)
    with pytest.raises(SweepError, match="unexpected values s2.after"):
        sweep.measured_runs(dict(values, **{"s2.after": 1.8}), point, skews)


def test_garbled_ngspice_output_is_refused():
    with pytest.raises(ngspice.NgspiceError, match="unparsed value line"):
        ngspice.parse_output("LAGWEAR_VALUE s0.after 1.8V\nLAGWEAR_DONE\n", "deck")
    with pytest.raises(ngspice.NgspiceError, match="failed measures s3.after"):
        ngspice.parse_output("LAGWEAR_FAIL s3.after\nLAGWEAR_DONE\n", "deck")


# Whole check without ngspice

TABLE_VALUES = {SETUP: SETUP_NS, DATA_HOLD: DATA_HOLD_NS, HOLD: HOLD_NS}
AGED_TABLE_VALUES = {SETUP: AGED_SETUP_NS, DATA_HOLD: AGED_DATA_HOLD_NS, HOLD: AGED_HOLD_NS}
RULES = {SETUP: "push_out", DATA_HOLD: "push_out", HOLD: "hold_level"}

# Q ends low after the data hold case and high after the set-up case
RAILS = {SETUP: VDD, DATA_HOLD: 0.0, HOLD: 0.0}

# The aged hot corner has tables of its own, and the other corners copies of the fresh ones
TABLE_FILES = {AGED_CORNER: ("tables_125C_10y.json", AGED_HOLD_TABLES)}


def table_values(corner):
    return AGED_TABLE_VALUES if corner == AGED_CORNER else TABLE_VALUES


def fake_deck(offsets_ps=None, run_dirs=None):
    """A run_deck stand-in whose sweep crosses at each table value, or offsets_ps[(corner, arc)] from it."""
    offsets_ps = offsets_ps or {}

    def run_deck(text, run_dir, deck_name="deck", label=None):
        _, cell, corner, arc, _ = label.split()
        assert (cell, arc) in sweep.PAIRS
        if run_dirs is not None:
            run_dirs.append(run_dir)
        table_ns = table_values(corner)[arc]
        crossing_ns = table_ns + offsets_ps.get((corner, arc), 0) * PS
        runs = measured(RULES[arc], table_ns, crossing_ns, RAILS[arc])
        return {f"s{number}.{name}": value for number, skew in enumerate(sorted(runs))
                for name, value in runs[skew].items()}
    return run_deck


def tables_file(folder, corner, cell):
    path = folder / "tables" / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    return path


def write_tables(folder, corners=sweep.CI_CORNERS):
    for corner in corners:
        name, hold = TABLE_FILES.get(corner, ("tables.json", HOLD_TABLES))
        shutil.copy(CASES / name, tables_file(folder, corner, SETUP_CELL))
        write_hold_tables(tables_file(folder, corner, HOLD_CELL), hold)


def build_folder(tmp_path, monkeypatch, corners=sweep.CI_CORNERS):
    conditions(tmp_path, monkeypatch)
    write_tables(tmp_path, corners)
    return tmp_path


def report_of(folder):
    report = (folder / "checks" / sweep.REPORT_NAME).read_text()
    print(report)
    return report


def judgement_line(report, cell, corner, arc):
    [line] = [line for line in report.splitlines() if line.startswith(f"{cell} {corner} {arc} rise_constraint:")]
    return line


def test_run_passes_where_each_sweep_crosses_at_its_table_value(tmp_path, monkeypatch):
    build = build_folder(tmp_path, monkeypatch)
    run_dirs = []
    monkeypatch.setattr(ngspice, "run_deck", fake_deck(run_dirs=run_dirs))
    assert sweep.run(build, SPEC) == 0
    report = report_of(build)
    assert "Result: pass, 12 table values within their windows" in report
    assert f"Corners: {', '.join(sweep.CI_CORNERS)}" in report
    assert f"Netlists: {build}/CORNER/CELL.sp" in report
    assert f"Tables: {build}/tables/CORNER/CELL.json" in report
    assert judgement_line(report, SETUP_CELL, CORNER, SETUP).startswith(
        f"{SETUP_CELL} {CORNER} {SETUP} rise_constraint: fails at +40.500 ps, passes at +41.500 ps, table +41.500 ps")
    assert judgement_line(report, SETUP_CELL, AGED_CORNER, SETUP).startswith(
        f"{SETUP_CELL} {AGED_CORNER} {SETUP} rise_constraint: fails at +48.300 ps, passes at +49.300 ps")
    assert judgement_line(report, SETUP_CELL, CORNER, DATA_HOLD).startswith(
        f"{SETUP_CELL} {CORNER} {DATA_HOLD} rise_constraint: fails at -23.600 ps, passes at -22.600 ps")
    assert judgement_line(report, HOLD_CELL, AGED_CORNER, HOLD).startswith(
        f"{HOLD_CELL} {AGED_CORNER} {HOLD} rise_constraint: fails at -17.100 ps, passes at -16.100 ps")
    for corner in sweep.CI_CORNERS:
        for cell, arc in sweep.PAIRS:
            assert judgement_line(report, cell, corner, arc).endswith(", pass")

    # Keep the skews of passing values out of the report
    assert "  skew " not in report
    assert sorted(run_dirs) == sorted(build / "runs" / "constraint_sweep" / corner / cell / arc
                                      for corner in sweep.CI_CORNERS for cell, arc in sweep.PAIRS)


@pytest.mark.parametrize("cores, jobs", [(2, 2), (64, 12)])
def test_runs_spread_over_the_usable_cores(tmp_path, monkeypatch, capsys, cores, jobs):
    build = build_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    monkeypatch.setattr(sweep, "usable_cores", lambda: cores)
    assert sweep.run(build, SPEC) == 0
    first = capsys.readouterr().out.splitlines()[0]
    assert first.endswith(f", 12 runs on {jobs} cores")
    assert f"3 arcs at 4 corners ({', '.join(sweep.CI_CORNERS)})" in first


def test_run_reads_tables_from_a_results_folder(tmp_path, monkeypatch):
    build = build_folder(tmp_path / "build", monkeypatch)
    results = tmp_path / "sample"
    for corner in sweep.CI_CORNERS:
        for cell in PORTS:
            tables_file(results, corner, cell).write_text(tables_file(build, corner, cell).read_text())
            tables_file(build, corner, cell).unlink()
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    print(f"sweeping with tables in {results}")
    assert sweep.main(["--build", str(build), "--spec", str(SPEC), "--results", str(results)]) == 0
    report = report_of(results)
    assert f"Netlists: {build}/CORNER/CELL.sp" in report
    assert f"Tables: {results}/tables/CORNER/CELL.json" in report


def test_run_with_an_empty_results_folder_is_unusable(tmp_path, monkeypatch):
    build = build_folder(tmp_path / "build", monkeypatch)
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    assert sweep.run(build, SPEC, results=tmp_path / "sample") == 2
    assert "not judged" in report_of(tmp_path / "sample")


@pytest.mark.parametrize("late, cell", [(SETUP, SETUP_CELL), (DATA_HOLD, SETUP_CELL), (HOLD, HOLD_CELL)])
def test_run_misses_where_one_sweep_crosses_elsewhere(tmp_path, monkeypatch, late, cell):
    build = build_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(ngspice, "run_deck", fake_deck({(CORNER, late): 3}))
    assert sweep.main(["--build", str(build), "--spec", str(SPEC)]) == 1
    assert report_of(build).endswith(f"\nResult: FAIL, {cell} {CORNER} {late} outside the window\n")


@pytest.mark.parametrize("corners", [[CORNER, AGED_CORNER], [AGED_CORNER, CORNER]])
@pytest.mark.parametrize("missed", [CORNER, AGED_CORNER])
def test_two_corners_where_one_misses(tmp_path, monkeypatch, corners, missed):
    build = build_folder(tmp_path, monkeypatch, corners)
    passed = next(corner for corner in corners if corner != missed)
    monkeypatch.setattr(ngspice, "run_deck", fake_deck({(missed, SETUP): 3}))
    pending = tmp_path / "pending"
    command = ["--build", str(build), "--spec", str(SPEC), "--corners", ",".join(corners), "--pending", str(pending)]

    # Fail on the miss while no row names it, and while a row names the other corner
    for rows in ([], [passed]):
        pending.write_text("".join(f"{sweep.pending_key(SETUP_CELL, corner, SETUP)} earlier sweep\n"
                                   for corner in rows))
        assert sweep.main(command) == 1
        report = report_of(build)
        assert f"Result: FAIL, {SETUP_CELL} {missed} {SETUP} outside the window" in report
        assert judgement_line(report, SETUP_CELL, missed, SETUP).endswith("MISS, outside the window")
        assert judgement_line(report, SETUP_CELL, passed, SETUP).endswith(", pass")
        assert f"\n{SETUP_CELL} {missed} {SETUP} rise_constraint (push_out), table " in report
        assert f"\n{SETUP_CELL} {passed} {SETUP} rise_constraint (push_out)" not in report
        assert report.count("  skew ") == 18

    # Pass once the row names the missed corner
    key = f"lagwear-check:constraint_sweep:{SETUP_CELL}/{missed}/{SETUP}/rise_constraint"
    pending.write_text(f"{key} the sweep crosses 3 ps above the table value\n")
    assert sweep.main(command) == 0
    assert report_of(build).endswith(
        f"\nResult: pass, 5 table values within their windows, {SETUP_CELL} {missed} {SETUP} outside the window "
        f"and listed as pending\n")


def test_stale_row_at_one_corner_only(tmp_path, monkeypatch):
    corners = [CORNER, AGED_CORNER]
    build = build_folder(tmp_path, monkeypatch, corners)
    monkeypatch.setattr(ngspice, "run_deck", fake_deck({(CORNER, HOLD): 3}))
    fresh = sweep.pending_key(HOLD_CELL, CORNER, HOLD)
    aged = sweep.pending_key(HOLD_CELL, AGED_CORNER, HOLD)
    unswept = sweep.pending_key(HOLD_CELL, "tt_025C_1v80_1y", HOLD)
    pending = tmp_path / "pending"
    pending.write_text(f"{fresh} earlier sweep\n{aged} earlier sweep\n{unswept} earlier sweep\n")
    assert sweep.run(build, SPEC, pending, corners=corners) == 1
    verdict = report_of(build).splitlines()[-1]
    assert verdict == f"Result: FAIL, pending row {aged} names a value within its window, remove it"


def test_unknown_corner_fails_in_one_line(tmp_path, monkeypatch, capsys):
    build = build_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    assert sweep.main(["--build", str(build), "--spec", str(SPEC), "--corners", f"{CORNER} tt_025C_1v80_5y"]) == 2
    [line] = capsys.readouterr().out.splitlines()
    print(line)
    assert line.startswith("constraint sweep: Result: FAIL, ")
    assert "corner 'tt_025C_1v80_5y' is not in the spec" in line
    assert not (build / "checks" / sweep.REPORT_NAME).exists()


@pytest.mark.parametrize("text", ["", " , ", ","])
def test_empty_corner_list_fails(tmp_path, monkeypatch, capsys, text):
    build = build_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    assert sweep.main(["--build", str(build), "--spec", str(SPEC), "--corners", text]) == 2
    assert capsys.readouterr().out.splitlines() == ["constraint sweep: Result: FAIL, no corner named"]
    assert not (build / "checks" / sweep.REPORT_NAME).exists()


def test_repeated_corner_fails(tmp_path, monkeypatch, capsys):
    build = build_folder(tmp_path, monkeypatch)
    assert sweep.main(["--build", str(build), "--spec", str(SPEC), "--corners", f"{CORNER},{CORNER}"]) == 2
    assert capsys.readouterr().out.splitlines() == [
        f"constraint sweep: Result: FAIL, corner {CORNER} named more than once"]


@pytest.mark.parametrize("offset_ps, status, verdict", [(0, 0, "pass"), (-1, 1, "MISS, outside the window")])
def test_hold_crossing_one_step_below_the_table_value_misses(tmp_path, monkeypatch, offset_ps, status, verdict):
    # The skews sit on the table value in 1 ps steps, so the nearest miss is a crossing one step below it,
    # whose window ends 0.5 ps short of the value.
    build = build_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(ngspice, "run_deck", fake_deck({(CORNER, HOLD): offset_ps}))
    assert sweep.run(build, SPEC) == status
    line = judgement_line(report_of(build), HOLD_CELL, CORNER, HOLD)
    assert line.endswith(f"table -18.700 ps, window {-19.700 - 0.5 + offset_ps:+.3f} ps to "
                         f"{-18.700 + 0.5 + offset_ps:+.3f} ps, {verdict}")


def test_run_with_a_failed_deck_is_unusable(tmp_path, monkeypatch):
    build = build_folder(tmp_path, monkeypatch)

    def failed(text, run_dir, deck_name="deck", label=None):
        raise ngspice.NgspiceError(f"{label}: failed measures s3.after")
    monkeypatch.setattr(ngspice, "run_deck", failed)
    assert sweep.run(build, SPEC) == 2
    report = report_of(build)
    assert f"constraint_sweep {HOLD_CELL} {AGED_CORNER} {HOLD} rise_constraint: failed measures s3.after" in report
    assert "not judged" in report


def test_run_without_constraint_tables_at_one_corner_is_unusable(tmp_path, monkeypatch):
    build = build_folder(tmp_path, monkeypatch)
    shutil.copy(CASES / "no_constraints.json", tables_file(build, AGED_CORNER, SETUP_CELL))
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    assert sweep.run(build, SPEC) == 2
    report = report_of(build)
    assert report.count("no constraints entry") == 2
    assert judgement_line(report, SETUP_CELL, AGED_CORNER, SETUP).startswith(
        f"{SETUP_CELL} {AGED_CORNER} {SETUP} rise_constraint: FAIL, unusable, "
        f"{build}/tables/{AGED_CORNER}/{SETUP_CELL}.json: no constraints entry")
    assert judgement_line(report, SETUP_CELL, CORNER, SETUP).endswith(", pass")


@pytest.mark.parametrize("name", ["truncated.json", "text_value.json", "short_row.json"])
def test_run_with_a_garbled_table_file_is_unusable(tmp_path, monkeypatch, name):
    build = build_folder(tmp_path, monkeypatch)
    shutil.copy(CASES / name, tables_file(build, CORNER, HOLD_CELL))
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    assert sweep.run(build, SPEC) == 2
    report = report_of(build)
    assert f"{HOLD_CELL} {CORNER} {HOLD} rise_constraint: FAIL, unusable" in report
    assert report.endswith(f"\nResult: FAIL, {HOLD_CELL} {CORNER} {HOLD} not judged\n")


@pytest.mark.parametrize("left_out", [CORNER, AGED_CORNER])
def test_run_with_the_hold_table_left_out_at_one_corner_is_unusable(tmp_path, monkeypatch, left_out):
    build = build_folder(tmp_path, monkeypatch)
    write_hold_tables(tables_file(build, left_out, HOLD_CELL), {"delays": {}, "constraints": {}})
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    assert sweep.run(build, SPEC) == 2
    report = report_of(build)
    assert report.count("no such constraint table") == 1
    assert f"{left_out}/{HOLD_CELL}.json {HOLD} rise_constraint: no such constraint table" in report
    assert report.endswith(f"\nResult: FAIL, {HOLD_CELL} {left_out} {HOLD} not judged\n")
    for corner in sweep.CI_CORNERS:
        assert judgement_line(report, SETUP_CELL, corner, SETUP).endswith(", pass")


@pytest.mark.parametrize("missing", [CORNER, AGED_CORNER])
def test_run_without_the_tables_of_one_corner_is_unusable(tmp_path, monkeypatch, missing):
    build = build_folder(tmp_path, monkeypatch, [corner for corner in sweep.CI_CORNERS if corner != missing])
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    assert sweep.run(build, SPEC) == 2
    report = report_of(build)
    assert report.count("no such table file") == len(sweep.PAIRS)
    for cell, arc in sweep.PAIRS:
        assert judgement_line(report, cell, missing, arc).endswith(
            f"{build}/tables/{missing}/{cell}.json: no such table file")
    unjudged = " and ".join(f"{cell} {missing} {arc}" for cell, arc in sweep.PAIRS)
    assert report.endswith(f"\nResult: FAIL, {unjudged} not judged\n")


def test_run_without_a_build_is_unusable(tmp_path):
    assert sweep.run(tmp_path, SPEC) == 2
    report = report_of(tmp_path)
    assert report.count("no such table file") == len(sweep.PAIRS) * len(sweep.CI_CORNERS)
    assert "Result: FAIL" in report


@pytest.mark.parametrize("missing", list(PORTS))
def test_run_without_one_cell_netlist_at_one_corner_is_unusable(tmp_path, monkeypatch, missing):
    build = build_folder(tmp_path, monkeypatch)
    (build / AGED_CORNER / f"{missing}.sp").unlink()
    monkeypatch.setattr(ngspice, "run_deck", fake_deck())
    assert sweep.run(build, SPEC) == 2
    report = report_of(build)
    assert report.count(f"{AGED_CORNER}/{missing}.sp: no such netlist") == [
        cell for cell, _ in sweep.PAIRS].count(missing)
    assert report.count("no such netlist") == report.count(f"{AGED_CORNER}/{missing}.sp: no such netlist")
    assert "table +49.300 ps" in report and "table -16.100 ps" in report


def test_run_without_a_netlist_is_unusable(tmp_path):
    write_tables(tmp_path)
    assert sweep.run(tmp_path, SPEC) == 2
    report = report_of(tmp_path)
    assert report.count("no such netlist") == len(sweep.PAIRS) * len(sweep.CI_CORNERS)
    assert "table +41.500 ps" in report and "table -18.700 ps" in report


# Clock gate in ngspice

def test_clock_gate_hold_deck_fails_early_and_passes_far(tmp_path):
    ageing = spec.load(SPEC)
    setting = cell_conditions(extracted_path(REPO / "build", HOLD_CELL), tmp_path / f"{HOLD_CELL}.sp",
                              cells.load_cell(HOLD_CELL), kit.read_cell(HOLD_CELL), ageing.corner(CORNER),
                              ageing, kit.read_header())
    case, point = sweep.sweep_point(setting, HOLD)
    rail, margin, factor = sweep.judging_limits(setting, case)

    # Run GATE 0.5 ns ahead of CLK, where GCLK pulses, and at the far skew, where it stays low
    skews = [-0.5, FAR_NS]
    title = f"constraint_sweep test {HOLD_CELL} {HOLD}"
    print(f"clock gate: {title}, skews {skews} ns", flush=True)
    values = ngspice.run_deck(sweep.render(setting, point, skews, title), tmp_path / "run", "deck", label=title)
    early, far = sweep.judge_skews(case.rule, sweep.measured_runs(values, point, skews), rail, margin, factor)
    print(f"clock gate: {early.line()}\nclock gate: {far.line()}", flush=True)
    assert not early.passed
    assert far.passed

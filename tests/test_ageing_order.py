"""Aged-no-faster and temperature-order checks"""

import copy
import json
import shutil
from pathlib import Path

import pytest

from lagwear.checks import ageing_order
from lagwear.checks.ageing_order import Point

CASES = Path(__file__).resolve().parent / "cases" / "ageing_order"
CELL = "sky130_fd_sc_hd__dfrtp_4"
ARC = "Q.CLK.rising_edge"
RESET_ARC = "Q.RESET_B.clear"
SLEWS = [0.01, 0.5]
LOADS = [0.0005, 0.05]
COLD_FRESH, COLD_AGED = "tt_025C_1v80_fresh", "tt_025C_1v80_10y"
HOT_FRESH, HOT_AGED = "tt_125C_1v80_fresh", "tt_125C_1v80_10y"
FOUR_CORNERS = [COLD_FRESH, COLD_AGED, HOT_FRESH, HOT_AGED]

# Fresh values at 25 C, in ns, all four corners of the grid different
BASE = [[0.25, 0.375], [0.4375, 0.5625]]


def table(values, index_1=SLEWS, index_2=LOADS):
    return {"index_1": list(index_1), "index_2": list(index_2), "values": [list(row) for row in values]}


def shifted(values, by_ns):
    return [[value + by_ns for value in row] for row in values]


def delays(values, names=("cell_rise",), arcs=(ARC,)):
    return {arc: {name: table(values) for name in names} for arc in arcs}


def point(margin_ps, arc=ARC, name="cell_rise", slew=0.01, load=0.0005):
    return Point(arc, name, slew, load, (("fresh", 0.0), ("aged", margin_ps)), margin_ps, margin_ps >= 0)


def corner_tables(cold_ns=0.015625, hot_ns=0.03125):
    """Tables of the four corners, with a uniform degradation at each temperature."""
    hot_fresh = shifted(BASE, 0.0625)
    return {
        COLD_FRESH: delays(BASE, ageing_order.TABLE_NAMES),
        COLD_AGED: delays(shifted(BASE, cold_ns), ageing_order.TABLE_NAMES),
        HOT_FRESH: delays(hot_fresh, ageing_order.TABLE_NAMES),
        HOT_AGED: delays(shifted(hot_fresh, hot_ns), ageing_order.TABLE_NAMES),
    }


def write_build(root, tables, cell=CELL):
    for corner, arcs in tables.items():
        path = root / "tables" / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"delays": arcs, "capacitances": {"D": [0.0017, 0.0018]}}))
    return root


def report(root):
    text = (root / "checks" / "ageing_order.txt").read_text()
    print(text)
    return text


# Aged no faster, at the limit

def test_aged_equal_to_fresh_passes():
    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, delays(BASE), delays(BASE))
    print(ageing_order.summary_line(result))
    assert result.passed and len(result.points) == 4
    assert result.worst.margin_ps == 0.0


def test_aged_0p001_ps_below_fresh_fails():
    aged = copy.deepcopy(BASE)
    aged[1][0] -= 0.000001
    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, delays(aged), delays(BASE))
    for line in ageing_order.miss_lines(result):
        print(line)
    assert not result.passed and len(result.misses) == 1
    miss = result.misses[0]
    assert (miss.slew_ns, miss.load_pf) == (0.5, 0.0005)
    assert miss.margin_ps == pytest.approx(-0.001, abs=1e-9)


def test_aged_0p001_ps_above_fresh_passes():
    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH,
                                         delays(shifted(BASE, 0.000001)), delays(BASE))
    assert result.passed
    assert result.worst.margin_ps == pytest.approx(0.001, abs=1e-9)


def test_every_table_name_is_judged():
    aged = delays(BASE, ageing_order.TABLE_NAMES)
    aged[ARC]["fall_transition"] = table(shifted(BASE, -0.000001))
    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, aged,
                                         delays(BASE, ageing_order.TABLE_NAMES))
    assert len(result.points) == 16
    assert {miss.table for miss in result.misses} == {"fall_transition"}
    assert len(result.misses) == 4


# Negative fresh delay

def test_negative_fresh_delay_is_judged_as_a_difference():
    fresh = [[-0.0628, 0.1], [0.2, 0.3]]
    slower = [[-0.0600, 0.1], [0.2, 0.3]]
    faster = [[-0.0650, 0.1], [0.2, 0.3]]

    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, delays(slower), delays(fresh))
    print(ageing_order.summary_line(result))
    assert result.passed
    # The aged delay is 2.8 ps slower, although aged over fresh is below 1
    assert result.points[0].margin_ps == pytest.approx(2.8, abs=1e-9)

    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, delays(faster), delays(fresh))
    print(ageing_order.summary_line(result))
    assert not result.passed
    assert result.misses[0].margin_ps == pytest.approx(-2.2, abs=1e-9)


# Temperature order, at the limit

def test_equal_degradation_at_both_temperatures_fails():
    tables = corner_tables(cold_ns=0.03125, hot_ns=0.03125)
    result = ageing_order.temperature_order(CELL, HOT_AGED, COLD_AGED, tables[HOT_FRESH], tables[HOT_AGED],
                                            tables[COLD_FRESH], tables[COLD_AGED])
    print(ageing_order.summary_line(result))
    assert not result.passed
    assert len(result.misses) == len(result.points) == 16
    assert result.worst.margin_ps == 0.0


def test_hot_degradation_0p001_ps_above_cold_passes():
    tables = corner_tables(cold_ns=0.03125, hot_ns=0.03125 + 0.000001)
    result = ageing_order.temperature_order(CELL, HOT_AGED, COLD_AGED, tables[HOT_FRESH], tables[HOT_AGED],
                                            tables[COLD_FRESH], tables[COLD_AGED])
    print(ageing_order.summary_line(result))
    assert result.passed
    assert result.worst.margin_ps == pytest.approx(0.001, abs=1e-9)


def test_hot_degradation_0p001_ps_below_cold_fails_with_its_values():
    tables = corner_tables(cold_ns=0.03125, hot_ns=0.03125 + 0.000002)
    tables[HOT_AGED][ARC]["cell_fall"]["values"][0][1] -= 0.000003
    result = ageing_order.temperature_order(CELL, HOT_AGED, COLD_AGED, tables[HOT_FRESH], tables[HOT_AGED],
                                            tables[COLD_FRESH], tables[COLD_AGED])
    worst = result.worst
    lines = ageing_order.miss_lines(result)
    print("\n".join(lines))
    assert len(lines) == 1
    line = lines[0]
    assert (worst.table, worst.slew_ns, worst.load_pf) == ("cell_fall", 0.01, 0.05)
    assert worst.margin_ps == pytest.approx(-0.001, abs=1e-9)
    assert dict(worst.values_ps)["cold degradation"] == pytest.approx(31.25)
    assert "cold degradation 31.2500 ps" in line and "slew 0.01 ns load 0.05 pF" in line


# Worst point in either order

def test_worst_point_takes_the_least_margin_in_both_orders():
    small, large = point(0.5), point(3.0, slew=0.5)
    assert ageing_order.worst_point([small, large]) is small
    assert ageing_order.worst_point([large, small]) is small
    shallow, deep = point(-0.2), point(-4.0, load=0.05)
    assert ageing_order.worst_point([shallow, deep]) is deep
    assert ageing_order.worst_point([deep, shallow]) is deep


def test_worst_point_of_no_points_is_none():
    assert ageing_order.worst_point([]) is None


def test_worst_point_is_found_whichever_arc_comes_first():
    fresh = delays(BASE, arcs=(ARC, RESET_ARC))
    small = table(shifted(BASE, 0.002))
    large = table(shifted(BASE, 0.004))
    for first, second in ((ARC, RESET_ARC), (RESET_ARC, ARC)):
        aged = {first: {"cell_rise": small}, second: {"cell_rise": large}}
        result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, aged, fresh)
        print(ageing_order.summary_line(result))
        assert result.worst.arc == first
        assert result.worst.margin_ps == pytest.approx(2.0)


def test_worst_point_is_found_whichever_grid_corner_holds_it():
    for i, j in ((0, 0), (1, 1), (0, 1), (1, 0)):
        aged = shifted(BASE, 0.003)
        aged[i][j] = BASE[i][j] + 0.001
        result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, delays(aged), delays(BASE))
        assert (result.worst.slew_ns, result.worst.load_pf) == (SLEWS[i], LOADS[j])
        assert result.worst.margin_ps == pytest.approx(1.0)


def test_verdict_line_names_the_worst_comparison_in_both_orders():
    near = ageing_order.Comparison(ageing_order.AGED_NO_FASTER, CELL, COLD_AGED, COLD_FRESH, [point(0.5)])
    far = ageing_order.Comparison(ageing_order.AGED_NO_FASTER, CELL, HOT_AGED, HOT_FRESH, [point(7.0)])
    for order in ([near, far], [far, near]):
        line = ageing_order.verdict_line(order, [])
        print(line)
        assert f"worst aged minus fresh +0.5000 ps ({CELL} {COLD_AGED}" in line


# Grids and tables

@pytest.mark.parametrize("key, other", [("index_1", [0.01, 0.6]), ("index_2", [0.0005, 0.06])])
def test_mismatched_grid_fails(key, other):
    aged = delays(shifted(BASE, 0.001))
    aged[ARC]["cell_rise"][key] = other
    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, aged, delays(BASE))
    print(result.problems)
    assert not result.passed and result.verdict == "FAIL"
    assert f"{key} differs" in result.problems[0]


def test_mismatched_grid_across_temperatures_fails():
    tables = corner_tables()
    for arcs in (tables[HOT_FRESH], tables[HOT_AGED]):
        arcs[ARC]["cell_rise"]["index_2"] = [0.0005, 0.06]
    result = ageing_order.temperature_order(CELL, HOT_AGED, COLD_AGED, tables[HOT_FRESH], tables[HOT_AGED],
                                            tables[COLD_FRESH], tables[COLD_AGED])
    print(result.problems)
    assert not result.passed and "index_2 differs" in result.problems[0]


def test_table_without_fresh_twin_fails():
    aged = delays(shifted(BASE, 0.001), arcs=(ARC, RESET_ARC))
    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, aged, delays(BASE))
    print(result.problems)
    assert not result.passed
    assert result.problems == [f"{RESET_ARC} cell_rise: no table at {COLD_FRESH}"]


def test_fresh_table_without_aged_twin_fails():
    fresh = delays(BASE, ("cell_rise", "rise_transition"))
    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, delays(BASE), fresh)
    assert not result.passed
    assert result.problems == [f"{ARC} rise_transition: no table at {COLD_AGED}"]


def test_unknown_table_name_fails():
    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, delays(BASE, ("rise_constraint",)),
                                         delays(BASE, ("rise_constraint",)))
    assert not result.passed and "unknown table" in result.problems[0]


@pytest.mark.parametrize("change, problem", [
    (lambda t: t["values"][1].pop(), "does not have one value for each"),
    (lambda t: t["values"].pop(), "one row for each"),
    (lambda t: t["values"][0].__setitem__(0, float("nan")), "not a finite number"),
    (lambda t: t["values"][0].__setitem__(0, True), "not a finite number"),
    (lambda t: t["values"][0].__setitem__(0, "0.25"), "not a finite number"),
    (lambda t: t["index_1"].clear(), "index_1 is not a non-empty list"),
    (lambda t: t.pop("index_2"), "has no index_2"),
])
def test_garbled_table_fails(change, problem):
    aged = delays(BASE)
    change(aged[ARC]["cell_rise"])
    result = ageing_order.aged_no_faster(CELL, COLD_AGED, COLD_FRESH, aged, delays(BASE))
    print(result.problems)
    assert not result.passed and not result.points
    assert problem in result.problems[0]


def test_no_points_is_not_a_pass():
    result = ageing_order.Comparison(ageing_order.AGED_NO_FASTER, CELL, COLD_AGED, COLD_FRESH)
    assert not result.passed and result.verdict == "FAIL"


# Table files

def test_garbled_json_raises():
    with pytest.raises(ageing_order.TableError, match="not valid JSON"):
        ageing_order.load_delays(CASES / "garbled.json")


def test_file_without_delays_raises():
    with pytest.raises(ageing_order.TableError, match="no \"delays\" object"):
        ageing_order.load_delays(CASES / "no_delays.json")


def test_missing_file_raises(tmp_path):
    with pytest.raises(ageing_order.TableError, match="cannot read"):
        ageing_order.load_delays(tmp_path / "absent.json")


# Corner pairs

def test_fresh_twin_is_the_same_temperature_at_age_0():
    ageing = ageing_order.spec.load(ageing_order.DEFAULT_SPEC)
    assert ageing_order.fresh_twin(ageing, ageing.corner(HOT_AGED)) == HOT_FRESH
    assert ageing_order.fresh_twin(ageing, ageing.corner("tt_025C_1v80_1y")) == COLD_FRESH


def test_pairings_of_the_four_corners():
    ageing = ageing_order.spec.load(ageing_order.DEFAULT_SPEC)
    pairings = ageing_order.plan_pairings(ageing, FOUR_CORNERS)
    for pairing in pairings:
        print(pairing)
    assert [(p.check, p.corner, p.against, p.problem) for p in pairings] == [
        (ageing_order.AGED_NO_FASTER, COLD_AGED, COLD_FRESH, None),
        (ageing_order.AGED_NO_FASTER, HOT_AGED, HOT_FRESH, None),
        (ageing_order.TEMPERATURE_ORDER, HOT_AGED, COLD_AGED, None),
    ]
    assert pairings[2].needs == (HOT_FRESH, HOT_AGED, COLD_FRESH, COLD_AGED)


# Whole run

def test_run_passes_on_good_tables(tmp_path):
    build = write_build(tmp_path, corner_tables())
    assert ageing_order.run(build, [CELL], FOUR_CORNERS)
    text = report(build)
    assert "generated by lagwear.checks.ageing_order" in text
    assert text.count(" pass") >= 3 and "Result: pass" in text
    assert "worst aged minus fresh +15.6250 ps" in text
    assert "worst hot over cold degradation +15.6250 ps" in text


def test_run_reports_every_miss(tmp_path):
    tables = corner_tables()
    tables[COLD_AGED][ARC]["rise_transition"]["values"][1][1] = BASE[1][1] - 0.0021
    tables[COLD_AGED][ARC]["cell_fall"]["values"][0][0] = BASE[0][0] - 0.0005
    build = write_build(tmp_path, tables)
    assert not ageing_order.run(build, [CELL], FOUR_CORNERS)
    text = report(build)
    misses = [line for line in text.splitlines() if line.startswith("Miss: aged no faster")]
    assert len(misses) == 2
    assert any("rise_transition slew 0.5 ns load 0.05 pF: fresh 562.5000 ps, aged 560.4000 ps" in line
               for line in misses)
    assert "worst aged minus fresh -2.1000 ps" in text and "Result: FAIL, 2 points missed" in text


def test_run_fails_on_garbled_json(tmp_path):
    build = write_build(tmp_path, corner_tables())
    shutil.copy(CASES / "garbled.json", build / "tables" / HOT_FRESH / f"{CELL}.json")
    assert not ageing_order.run(build, [CELL], FOUR_CORNERS)
    text = report(build)
    assert "not valid JSON" in text and "Result: FAIL" in text


def test_run_fails_on_a_missing_file(tmp_path):
    tables = corner_tables()
    del tables[COLD_FRESH]
    build = write_build(tmp_path, tables)
    assert not ageing_order.run(build, [CELL], FOUR_CORNERS)
    text = report(build)
    assert "cannot read the table file" in text and "Result: FAIL" in text


def test_run_fails_without_the_fresh_twin_among_the_corners(tmp_path):
    build = write_build(tmp_path, corner_tables())
    assert not ageing_order.run(build, [CELL], [COLD_FRESH, COLD_AGED, HOT_AGED])
    text = report(build)
    assert f"fresh twin {HOT_FRESH} is not among the corners asked for" in text


def test_run_fails_with_one_temperature(tmp_path):
    build = write_build(tmp_path, corner_tables())
    assert not ageing_order.run(build, [CELL], [HOT_FRESH, HOT_AGED])
    text = report(build)
    assert "age 10y is asked for only at 125 C" in text


def test_run_fails_without_an_aged_corner(tmp_path):
    build = write_build(tmp_path, corner_tables())
    assert not ageing_order.run(build, [CELL], [COLD_FRESH, HOT_FRESH])
    assert "no aged corner" in report(build)


def test_run_fails_on_a_corner_outside_the_spec(tmp_path):
    build = write_build(tmp_path, corner_tables())
    assert not ageing_order.run(build, [CELL], [*FOUR_CORNERS, "tt_085C_1v80_10y"])
    assert "corner 'tt_085C_1v80_10y' is not in the spec" in report(build)


def test_run_fails_without_cells(tmp_path):
    build = write_build(tmp_path, corner_tables())
    assert not ageing_order.run(build, [], FOUR_CORNERS)
    assert "no cell asked for" in report(build)


def test_pending_split_in_both_orders():
    missed = {"lagwear-check:aged_no_faster:c/k/a/t1", "lagwear-check:aged_no_faster:c/k/a/t2"}
    listed = {"lagwear-check:aged_no_faster:c/k/a/t2", "lagwear-check:aged_no_faster:c/k/a/t3"}
    known, unlisted, stale = ageing_order.judge_pending(missed, listed)
    assert known == ["lagwear-check:aged_no_faster:c/k/a/t2"]
    assert unlisted == ["lagwear-check:aged_no_faster:c/k/a/t1"]
    assert stale == ["lagwear-check:aged_no_faster:c/k/a/t3"]
    known, unlisted, stale = ageing_order.judge_pending(listed, missed)
    assert unlisted == ["lagwear-check:aged_no_faster:c/k/a/t3"]
    assert stale == ["lagwear-check:aged_no_faster:c/k/a/t1"]


def test_listed_keys_keep_only_these_cells_and_corners(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lagwear-check:aged_no_faster:cell_a/corner_1/Q.CLK.rising_edge/cell_rise 1 ps fast\n"
                    "lagwear-check:aged_no_faster:cell_b/corner_1/Q.CLK.rising_edge/cell_rise 1 ps fast\n"
                    "lagwear-check:other_check:cell_a/corner_1/x/y reason\n"
                    "plan:study:histograms not built yet\n")
    assert ageing_order.listed_keys(path, ["cell_a"], ["corner_1"]) == {
        "lagwear-check:aged_no_faster:cell_a/corner_1/Q.CLK.rising_edge/cell_rise"}


def test_run_holds_misses_to_the_pending_list(tmp_path):
    tables = corner_tables()
    tables[COLD_AGED][ARC]["fall_transition"] = table(shifted(BASE, -0.001))
    root = write_build(tmp_path / "build", tables)
    key = f"lagwear-check:aged_no_faster:{CELL}/{COLD_AGED}/{ARC}/fall_transition"
    pending = tmp_path / "pending"

    # Fail on an unlisted miss
    pending.write_text("plan:study:derate not built yet\n")
    assert not ageing_order.run(root, [CELL], FOUR_CORNERS, pending_path=pending)

    # Pass once the missed table is listed
    pending.write_text(f"{key} 1 ps faster when aged\n")
    assert ageing_order.run(root, [CELL], FOUR_CORNERS, pending_path=pending)

    # Fail on a listed row that no longer misses
    stale = key.replace("fall_transition", "rise_transition")
    pending.write_text(f"{key} 1 ps faster when aged\n{stale} no longer misses\n")
    assert not ageing_order.run(root, [CELL], FOUR_CORNERS, pending_path=pending)


def test_run_fails_without_the_pending_list(tmp_path):
    root = write_build(tmp_path / "build", corner_tables())
    assert not ageing_order.run(root, [CELL], FOUR_CORNERS, pending_path=tmp_path / "absent")

"""Input capacitance by an RC step"""

from pathlib import Path

import pytest

from lagwear import cells, ngspice, spec
from lagwear.checks import capacitance
from lagwear.checks.capacitance import CapacitanceError

REPO = Path(__file__).resolve().parent.parent
SPEC = REPO / "ageing" / "bti_worst_case.toml"
CELL = "sky130_fd_sc_hd__dfrtp_4"
FF = 1e-15
FC = 1e-15

# Unequal table values, 30% apart, so that a swap shows
TABLE = {"rise": 2.0 * FF, "fall": 2.6 * FF}


def liberty_text(pin="D", rise="0.002000", fall="0.002600", unit='(1.0, "pf")'):
    rise_line = f"            rise_capacitance : {rise};\n" if rise is not None else ""
    fall_line = f"            fall_capacitance : {fall};\n" if fall is not None else ""
    return (f"/* Test library for lagwear.checks.capacitance */\n"
            f'library ("lagwear_sky130_fd_sc_hd__tt_025C_1v80_fresh") {{\n'
            f"    capacitive_load_unit {unit};\n"
            f'    cell ("{CELL}") {{\n'
            f'        pin ("{pin}") {{\n'
            f'            direction : "input";\n'
            f"{rise_line}{fall_line}"
            f"        }}\n"
            f"    }}\n"
            f"}}\n")


def scaled(table, rise_factor, fall_factor):
    return {"rise": table["rise"] * rise_factor, "fall": table["fall"] * fall_factor}


def verdicts(edges):
    return {edge.edge: edge.passed for edge in edges}


def test_charge_over_swing_matches_a_hand_calculation():
    assert capacitance.capacitance_from_charge("rise", 3.6 * FC, 1.8) == pytest.approx(2.0 * FF, rel=1e-12)
    assert capacitance.capacitance_from_charge("fall", -3.6 * FC, 1.8) == pytest.approx(2.0 * FF, rel=1e-12)
    assert capacitance.capacitance_from_charge("rise", 3.6 * FC, 1.2) == pytest.approx(3.0 * FF, rel=1e-12)


@pytest.mark.parametrize("edge, charge", [("rise", -3.6 * FC), ("fall", 3.6 * FC), ("rise", 0.0)])
def test_charge_of_the_wrong_sign_is_refused(edge, charge):
    with pytest.raises(CapacitanceError, match="wrong way"):
        capacitance.capacitance_from_charge(edge, charge, 1.8)


@pytest.mark.parametrize("charge", [float("nan"), float("inf"), None, "3.6e-15"])
def test_unusable_charge_is_refused(charge):
    with pytest.raises(CapacitanceError, match="not a number"):
        capacitance.capacitance_from_charge("rise", charge, 1.8)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan"), None])
def test_unusable_vdd_is_refused(vdd):
    with pytest.raises(CapacitanceError, match="VDD"):
        capacitance.capacitance_from_charge("rise", 3.6 * FC, vdd)


def test_unknown_edge_is_refused():
    with pytest.raises(CapacitanceError, match="not an edge"):
        capacitance.capacitance_from_charge("high", 3.6 * FC, 1.8)


def off_by(edge, factor):
    return scaled(TABLE, factor if edge == "rise" else 1.0, factor if edge == "fall" else 1.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor", [1.049, 0.951])
def test_within_the_bound_passes_in_both_directions(edge, factor):
    edges = capacitance.compare(off_by(edge, factor), TABLE)
    assert verdicts(edges) == {"rise": True, "fall": True}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor", [1.051, 0.949])
def test_just_past_the_bound_fails_in_both_directions(edge, factor):
    edges = capacitance.compare(off_by(edge, factor), TABLE)
    other = "fall" if edge == "rise" else "rise"
    assert verdicts(edges) == {edge: False, other: True}
    assert "MISS, outside 5%" in edges[capacitance.EDGES.index(edge)].line()


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    edges = capacitance.compare(scaled(TABLE, factor, factor), TABLE)
    assert verdicts(edges) == {"rise": False, "fall": False}


def test_swapped_rise_and_fall_fail():
    swapped = {"rise": TABLE["fall"], "fall": TABLE["rise"]}
    assert verdicts(capacitance.compare(TABLE, TABLE)) == {"rise": True, "fall": True}
    assert verdicts(capacitance.compare(swapped, TABLE)) == {"rise": False, "fall": False}


@pytest.mark.parametrize("rise, fall", [(2.0, 2.6), (2.6, 2.0)])
def test_swap_note_says_a_swap_shows(rise, fall):
    edges = capacitance.compare({"rise": rise * FF, "fall": fall * FF}, {"rise": rise * FF, "fall": fall * FF})
    assert "differ by 30.00%, more than the 5% bound" in capacitance.swap_note(edges)


@pytest.mark.parametrize("rise, fall", [(2.151, 2.152), (2.152, 2.151), (2.0, 2.098), (2.098, 2.0)])
def test_swap_note_says_a_close_pair_hides_a_swap(rise, fall):
    edges = capacitance.compare({"rise": rise * FF, "fall": fall * FF}, {"rise": rise * FF, "fall": fall * FF})
    assert "does not catch a swap of rise and fall" in capacitance.swap_note(edges)
    swapped = capacitance.compare({"rise": fall * FF, "fall": rise * FF}, {"rise": rise * FF, "fall": fall * FF})
    assert verdicts(swapped) == {"rise": True, "fall": True}


@pytest.mark.parametrize("rise, fall", [(2.0, 2.102), (2.102, 2.0)])
def test_swap_note_takes_the_smaller_value_as_the_base(rise, fall):
    edges = capacitance.compare({"rise": rise * FF, "fall": fall * FF}, {"rise": rise * FF, "fall": fall * FF})
    assert "differ by 5.10%, more than the 5% bound" in capacitance.swap_note(edges)
    swapped = capacitance.compare({"rise": fall * FF, "fall": rise * FF}, {"rise": rise * FF, "fall": fall * FF})
    assert not all(verdicts(swapped).values())


def test_swap_note_without_a_table_edge():
    edges = capacitance.judge(liberty_text(pin="RESET_B"), TABLE)
    assert "not judged" in capacitance.swap_note(edges)


@pytest.mark.parametrize("rise, fall, worst", [(1.03, 0.98, "rise"), (0.98, 1.03, "fall")])
def test_verdict_names_the_worst_edge(rise, fall, worst):
    edges = capacitance.compare(scaled(TABLE, rise, fall), TABLE)
    assert capacitance.verdict_line(edges, []) == f"Result: pass, worst {worst} +3.00%"


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -2.0 * FF])
def test_missing_measured_value_fails(value):
    edges = capacitance.compare({"rise": value, "fall": TABLE["fall"]}, TABLE)
    assert verdicts(edges) == {"rise": False, "fall": True}
    assert "no measured rise capacitance" in edges[0].line()


def test_missing_measured_edge_fails():
    edges = capacitance.compare({"rise": TABLE["rise"]}, TABLE)
    assert verdicts(edges) == {"rise": True, "fall": False}


def test_table_values_read_in_picofarads_and_femtofarads():
    table = capacitance.table_capacitances(liberty_text(), CELL, "D")
    assert table["rise"] == pytest.approx(2.0 * FF)
    assert table["fall"] == pytest.approx(2.6 * FF)
    femto = capacitance.table_capacitances(liberty_text(rise="2.0", fall="2.6", unit='(1, "ff")'), CELL, "D")
    assert femto["rise"] == pytest.approx(2.0 * FF)
    assert femto["fall"] == pytest.approx(2.6 * FF)


def test_judge_passes_a_matching_library():
    assert verdicts(capacitance.judge(liberty_text(), scaled(TABLE, 1.04, 0.96))) == {"rise": True, "fall": True}


def test_missing_pin_in_the_library_fails():
    edges = capacitance.judge(liberty_text(pin="RESET_B"), TABLE)
    assert verdicts(edges) == {"rise": False, "fall": False}
    assert "holds 0 pins named D" in edges[0].line()


@pytest.mark.parametrize("missing", ["rise", "fall"])
def test_missing_table_value_fails(missing):
    text = liberty_text(**{missing: None})
    edges = capacitance.judge(text, TABLE)
    assert verdicts(edges) == {"rise": False, "fall": False}
    assert f"no single positive {missing}_capacitance" in edges[0].line()


def test_text_table_value_fails():
    edges = capacitance.judge(liberty_text(fall='"small"'), TABLE)
    assert verdicts(edges) == {"rise": False, "fall": False}


def test_unknown_capacitance_unit_fails():
    edges = capacitance.judge(liberty_text(unit='(1.0, "kf")'), TABLE)
    assert "is not understood" in edges[0].line()
    assert not any(edge.passed for edge in edges)


def test_garbled_library_fails():
    edges = capacitance.judge(liberty_text()[:120], TABLE)
    assert "does not parse" in edges[0].line()
    assert not any(edge.passed for edge in edges)


def test_pin_off_its_rail_is_a_problem():
    values = {"low_before_rise": 0.0, "high_before_fall": 1.8, "low_at_end": 0.0}
    assert capacitance.level_problems(values, 1.8) == []
    assert capacitance.level_problems(dict(values, low_before_rise=0.019), 1.8)
    assert capacitance.level_problems(dict(values, high_before_fall=1.781), 1.8)
    assert capacitance.level_problems(dict(values, low_at_end=0.019), 1.8)
    assert capacitance.level_problems(dict(values, low_at_end=0.017), 1.8) == []


def test_deck_holds_sentinels_and_the_held_inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "model_text", lambda: '.include "/models/fet.spice"')
    netlist = tmp_path / f"{CELL}.sp"
    netlist.write_text(f".subckt {CELL} CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    corner = spec.load(SPEC).corner("tt_025C_1v80_fresh")
    deck = capacitance.render(cells.load_cell(CELL), corner, netlist, "D", 25e3)
    assert '.include "/models/fet.spice"' in deck
    assert ".option scale=1e-6" in deck
    assert ".temp 25.0" in deck
    assert "VRESET_B RESET_B 0 1.8000" in deck
    assert "VCLK CLK 0 0.0000" in deck
    assert "RSERIES step D 25000" in deck
    assert f"XCELL CLK D RESET_B VGND VNB VPB VPWR Q {CELL}" in deck
    assert "let resistor_current = (v(step) - v(D)) / 25000" in deck
    assert "integ resistor_current from=5.000000e-10 to=2.501000e-09" in deck
    assert "integ resistor_current from=2.501000e-09 to=4.502000e-09" in deck
    names = [measure["name"] for measure in capacitance.measures("D")]
    assert names == ["low_before_rise", "high_before_fall", "low_at_end", "rise_charge", "fall_charge"]
    for index, name in enumerate(names):
        sentinel = deck.index(f"let m{index} = -1e30")
        measure = deck.index(f"meas tran m{index} ")
        fail = deck.index(f"echo LAGWEAR_FAIL r0.{name}")
        assert sentinel < measure < fail
    assert deck.count("LAGWEAR_VALUE") == len(names)
    assert deck.rstrip().endswith("echo LAGWEAR_DONE\n.endc\n.end")


def test_run_without_a_build_fails(tmp_path):
    assert not capacitance.run(tmp_path, SPEC)
    report = (tmp_path / "checks" / capacitance.REPORT_NAME).read_text()
    assert "no such netlist" in report
    assert "cannot read the library" in report
    assert "Result: FAIL" in report


def test_run_with_a_library_but_no_netlist_fails(tmp_path):
    library = tmp_path / "liberty" / capacitance.CORNER / f"{capacitance.CELL}.lib"
    library.parent.mkdir(parents=True)
    library.write_text(liberty_text())
    assert not capacitance.run(tmp_path, SPEC)
    report = (tmp_path / "checks" / capacitance.REPORT_NAME).read_text()
    assert "no measured rise capacitance" in report
    assert "no such netlist" in report


def test_run_reads_the_library_from_the_results_folder(tmp_path):
    library = tmp_path / "build" / "liberty" / capacitance.CORNER / f"{capacitance.CELL}.lib"
    library.parent.mkdir(parents=True)
    library.write_text(liberty_text())
    results = tmp_path / "sample"
    assert not capacitance.main(["--build", str(tmp_path / "build"), "--spec", str(SPEC),
                                 "--results", str(results)]) == 0
    report = (results / "checks" / capacitance.REPORT_NAME).read_text()
    assert f"Liberty: {results / 'liberty' / capacitance.CORNER / capacitance.CELL}.lib" in report
    assert "cannot read the library" in report

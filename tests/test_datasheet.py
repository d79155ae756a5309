"""Datasheets from table files"""

import json
from pathlib import Path

import numpy
import pytest

from lagwear import build as builder
from lagwear import cells, characterise, cli, datasheet, kit, ngspice, spec
from lagwear.tables import Table
from test_build import INVERTER

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
FRESH, AGED = "tt_025C_1v80_fresh", "tt_025C_1v80_10y"
CLOCK = "Q.CLK.rising_edge"

# An irregular grid whose corners all differ
SLEWS = (0.01, 0.05, 0.4, 1.5)
LOADS = (0.0005, 0.003, 0.02)


def table(offset, slope=1.0):
    return Table(SLEWS, LOADS, tuple(tuple(offset + slope * (0.1 * i + 0.013 * j + 0.0007 * i * j)
                                           for j in range(len(LOADS))) for i in range(len(SLEWS))))


def record(value):
    return {"index_1": list(value.index_1), "index_2": list(value.index_2), "values": [list(row) for row in value.values]}


def write_build(folder, aged_offset=0.01, left_out=False, aged_grid=None):
    """Table files of dfrtp_4 at the fresh and 10-year 25 C corners."""
    for corner, offset in ((FRESH, 0.0), (AGED, aged_offset)):
        rise = table(0.3 + offset)
        if corner == AGED and aged_grid:
            rise = Table(aged_grid, LOADS, tuple(tuple(0.3 for _ in LOADS) for _ in aged_grid))
        delays = {CLOCK: {"cell_rise": record(rise), "cell_fall": record(table(0.32 + offset)),
                          "rise_transition": record(table(0.05 + offset / 2)),
                          "fall_transition": record(table(0.04 - offset / 4))}}
        if left_out and corner == AGED:
            delays[CLOCK].pop("cell_fall")
        data = {"delays": delays, "capacitances": {"CLK": [0.0021, 0.0023], "D": [0.0019, 0.002]},
                "constraints": {"D.CLK.setup_rising": {"rise_constraint": record(table(0.1 + offset))}},
                "left_out": [f"{CLOCK} fall"] if left_out and corner == AGED else []}
        path = folder / "tables" / corner / f"{DFRTP}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
    return folder


@pytest.fixture
def table_curves(monkeypatch):
    """Curve values read from the table files themselves, in place of ngspice runs."""
    def curves(cell, plan, ageing, build, runner):
        values = {}
        for temperature in (25, 125):
            for age_name, years in (("fresh", 0.0),) + datasheet.CURVE_AGES:
                for arc, case, name, pairs in plan:
                    for slew, load in pairs:
                        offset = 0.0 if years == 0 else 0.01 * (years / 10) ** (1 / 6)
                        values[(temperature, age_name, arc.key, case.output, slew, load)] = \
                            table(0.3 if name == "cell_rise" else 0.32).at(slew, load) + offset
        return values
    monkeypatch.setattr(datasheet, "simulate_curves", curves)
    monkeypatch.setattr(datasheet.runners, "Runner", lambda *arguments, **options: SimpleRunner())


class SimpleRunner:
    transients = model_loads = cached = 0
    usage = {}

    def close(self):
        pass


def test_degradation_is_aged_minus_fresh_in_ps():
    fresh, aged = table(0.3), table(0.3125)
    values = datasheet.degradation(fresh, aged, "test")
    print(f"degradation at the last point: {values[-1, -1]:.4f} ps")
    assert values[2, 1] == pytest.approx((aged.values[2][1] - fresh.values[2][1]) * 1000)
    assert values[-1, -1] == pytest.approx(12.5)

    # Check the percent view against a hand value at one point
    percent = datasheet.percent_of_aged(fresh, aged)
    assert percent[0, 0] == pytest.approx(0.0125 / 0.3125 * 100)


def test_percent_is_blank_where_the_aged_value_is_not_above_zero():
    fresh = Table((0.01, 1.5), (0.001, 0.01), ((-0.02, 0.1), (0.1, 0.2)))
    aged = Table((0.01, 1.5), (0.001, 0.01), ((-0.01, 0.11), (0.1, 0.21)))
    percent = datasheet.percent_of_aged(fresh, aged)
    assert numpy.isnan(percent[0, 0]) and percent[0, 1] == pytest.approx(0.01 / 0.11 * 100)


def test_differing_grids_are_refused():
    with pytest.raises(datasheet.DatasheetError, match="fresh and aged grids differ"):
        datasheet.degradation(table(0.3), Table((0.01, 1.5), LOADS, ((0.3,) * 3,) * 2), "test")


def test_heat_map_places_each_value_at_its_own_slew_and_load(tmp_path):
    values = datasheet.degradation(table(0.3), table(0.31, slope=1.2), "test")
    meshes = datasheet.figure([("25 C, 10y", SLEWS, LOADS, values)], "test", "ps", "output load, pF",
                              tmp_path / "map.png")
    drawn = numpy.asarray(meshes[0].get_array()).reshape(len(SLEWS), len(LOADS))
    assert numpy.allclose(drawn, values)

    # Check that each cell of the mesh holds its own grid point, in both axes and in the last interval
    corners = meshes[0].get_coordinates()
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            low_load, high_load = corners[row, column, 0], corners[row, column + 1, 0]
            low_slew, high_slew = corners[row, column, 1], corners[row + 1, column, 1]
            assert low_load < load < high_load and low_slew < slew < high_slew, (row, column)
    assert (tmp_path / "map.png").stat().st_size > 0


@pytest.mark.parametrize("order", [1, -1])
def test_one_signed_scale_covers_the_largest_magnitude_of_either_sign(tmp_path, order):
    small = numpy.array([[1.0, 2.0], [0.5, 1.5]])
    negative = numpy.array([[-3.0, 0.5], [0.25, 1.0]])
    maps = [("a", (0.01, 1.5), (0.001, 0.01), small), ("b", (0.01, 1.5), (0.001, 0.01), negative)][::order]
    meshes = datasheet.figure(maps, "test", "ps", "output load, pF", tmp_path / "scale.png")
    for mesh in meshes:
        assert (mesh.norm.vmin, mesh.norm.vmax) == (-3.0, 3.0)


def test_datasheet_of_a_build(tmp_path, capsys, table_curves):
    build = write_build(tmp_path / "build")
    assert cli.main(["datasheet", "--cells", DFRTP, "--corners", f"{FRESH} {AGED}", "--build", str(build),
                     "--spec", str(SPEC)]) == 0
    text = (build / "datasheet" / f"{DFRTP}.md").read_text()
    print(text[:600])
    for heading in ("## Pins", "## Arcs", "## Delay degradation", "## Transition degradation",
                    "## Constraint degradation", f"### {CLOCK} cell_rise", "### D.CLK.setup_rising rise_constraint"):
        assert heading in text
    assert "| CLK | input | clock | 2.10, 2.30 |" in text
    assert "input slew 0.0531329 ns and load 16.6006 fF" in text
    assert (build / "datasheet" / DFRTP / f"{CLOCK}.cell_rise.png").is_file()
    assert (build / "datasheet" / DFRTP / f"{CLOCK}.cell_rise.percent.png").is_file()
    assert "25 C, 10y: +10.0 to +10.0 ps" in text
    assert "## Degradation versus time" in text
    assert (build / "datasheet" / DFRTP / f"{CLOCK}.cell_rise.curve.png").is_file()


def test_a_left_out_table_is_named_with_its_listed_error(tmp_path, table_curves):
    build = write_build(tmp_path / "build", left_out=True)
    rows = tmp_path / "pending"
    rows.write_text(f"lagwear-check:left_out:sample:{DFRTP}/{AGED}/{CLOCK}/fall misses by 5.5 ps in a test\n")
    datasheet.write_datasheets([DFRTP], [FRESH, AGED], build, SPEC, pending_path=rows, scope="sample")
    text = (build / "datasheet" / f"{DFRTP}.md").read_text()
    assert "Not drawn at 25 C, 10y: misses by 5.5 ps in a test" in text
    assert not (build / "datasheet" / DFRTP / f"{CLOCK}.cell_fall.png").exists()

    # Check that a row of the other scope gives no reason
    datasheet.write_datasheets([DFRTP], [FRESH, AGED], build, SPEC, pending_path=rows, scope="lib")
    text = (build / "datasheet" / f"{DFRTP}.md").read_text()
    assert f"no pending row lagwear-check:left_out:lib:{DFRTP}/{AGED}/{CLOCK}/fall names it" in text


def test_a_table_left_out_wherever_it_was_built_still_has_its_section(tmp_path, table_curves):
    build = write_build(tmp_path / "build")
    for corner in (FRESH, AGED):
        path = build / "tables" / corner / f"{DFRTP}.json"
        data = json.loads(path.read_text())
        data["constraints"] = {}
        data["left_out"] = ["D.CLK.setup_rising rise_constraint"]
        path.write_text(json.dumps(data))
    datasheet.write_datasheets([DFRTP], [FRESH, AGED], build, SPEC, pending_path=None)
    text = (build / "datasheet" / f"{DFRTP}.md").read_text()
    assert "### D.CLK.setup_rising rise_constraint" in text
    assert "Not drawn at 25 C, 10y: left out by the build at tt_025C_1v80_fresh" in text


@pytest.mark.parametrize("damage, message", [
    ("missing", "no table file"),
    ("garbled", "not a table file"),
    ("grid", "fresh and aged grids differ"),
])
def test_bad_table_files_fail_in_one_line(tmp_path, capsys, damage, message, table_curves):
    build = write_build(tmp_path / "build", aged_grid=(0.01, 1.5) if damage == "grid" else None)
    path = build / "tables" / AGED / f"{DFRTP}.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text('{"delays": {')
    assert cli.main(["datasheet", "--cells", DFRTP, "--corners", f"{FRESH} {AGED}", "--build", str(build),
                     "--spec", str(SPEC)]) == 2
    lines = capsys.readouterr().err.splitlines()
    print(lines)
    assert len(lines) == 1 and lines[0].startswith("lagwear: error: ") and message in lines[0]


def test_an_aged_corner_needs_its_fresh_twin():
    ageing = spec.load(SPEC)
    with pytest.raises(datasheet.DatasheetError, match="has no fresh corner at 25 C"):
        datasheet._pairs([ageing.corner(AGED)])


def test_a_missing_constraint_corner_is_named_as_not_built(tmp_path, table_curves):
    build = write_build(tmp_path / "build")
    path = build / "tables" / AGED / f"{DFRTP}.json"
    data = json.loads(path.read_text())
    data.pop("constraints")
    path.write_text(json.dumps(data))
    datasheet.write_datasheets([DFRTP], [FRESH, AGED], build, SPEC, pending_path=None)
    text = (build / "datasheet" / f"{DFRTP}.md").read_text()
    assert f"Not drawn at 25 C, 10y: not built at {AGED}" in text


# Degradation curves

def test_curve_netlist_holds_the_hand_shift_of_one_day_at_25_c(tmp_path):
    ageing = spec.load(SPEC)
    corner = datasheet.curve_corner(ageing, 25, "1d", 1 / 365.25)
    assert corner.name == "tt_025C_1v80_1d" and not corner.extrapolated
    source = tmp_path / "inv_1.spice"
    source.write_text(INVERTER)
    name = "sky130_fd_sc_hd__inv_1"
    target = tmp_path / corner.name / f"{name}.sp"
    builder.cell_conditions(source, target, cells.load_cell(name), kit.read_cell(name), corner, ageing,
                            kit.read_header())
    sources = {line.split()[0]: float(line.split()[-1]) for line in target.read_text().splitlines()
               if line.startswith("VX")}
    print(f"1 day at 25 C: {sources}")
    assert sources == {"VX0": pytest.approx(-0.0109, abs=5e-5), "VX1": pytest.approx(0.0158, abs=5e-5)}


def test_curve_corners_above_125_c_are_flagged():
    assert datasheet.curve_corner(spec.load(SPEC), 130, "10y", 10.0).extrapolated


def test_reference_points_take_the_first_a_middle_and_the_last_grid_point():
    assert datasheet.reference_points(table(0.3)) == [(0.01, 0.0005), (0.4, 0.003), (1.5, 0.02)]


@pytest.mark.parametrize("offset_ns, passes", [(0.0, True), (0.000099, True), (-0.000099, True),
                                               (0.000101, False), (-0.000101, False)])
def test_curve_points_must_equal_the_tables(tmp_path, offset_ns, passes):
    build = write_build(tmp_path / "build")
    ageing = spec.load(SPEC)
    cell = cells.load_cell(DFRTP)
    builts = [datasheet.read_tables(build, ageing.corner(name), DFRTP) for name in (FRESH, AGED)]
    plan = datasheet.curve_plan(cell, builts[0])
    values = {}
    for built in builts:
        for arc, case, name, pairs in plan:
            source = datasheet.table_of(built.data["delays"][arc.key][name], "test")
            for slew, load in pairs:
                shift = offset_ns if built.corner.name == AGED and slew == 1.5 else 0.0
                values[(25, built.corner.age_name, arc.key, case.output, slew, load)] = source.at(slew, load) + shift
    if passes:
        assert datasheet.check_curves(cell, plan, values, builts) == 2 * 3 * len(plan)
    else:
        with pytest.raises(datasheet.DatasheetError, match="the curve run gives"):
            datasheet.check_curves(cell, plan, values, builts)


# Study temperature

class DelayRunner:
    """Answers every delay point from a plane in slew and load, 2 ps slower at 10 years."""

    transients = model_loads = cached = 0
    usage = {}

    def run(self, jobs_list):
        results = {}
        for conditions, points in jobs_list:
            aged = 0.002 if conditions.corner.age_years else 0.0
            for point in points:
                point["key"] = repr((conditions.corner.name, point["arc"], point["output"], point["side"],
                                     point["slew_ns"], point["load_pf"]))
                before, after = (0.0, 1.8) if point["output"] == "rise" else (1.8, 0.0)
                delay = 0.3 + 0.1 * point["slew_ns"] + point["load_pf"] + aged
                results[point["key"]] = {"before": before, "after": after, "delay": delay * 1e-9,
                                         "transition": (0.05 + point["load_pf"]) * 1e-9}
        return results

    def close(self):
        pass


def test_study_temperature_writes_flagged_tables_and_maps(tmp_path, monkeypatch, table_curves):
    monkeypatch.setattr(datasheet.runners, "Runner", lambda *arguments, **options: DelayRunner())
    build = write_build(tmp_path / "build")
    (build / "extracted").mkdir()
    (build / "extracted" / f"{DFRTP}.spice").write_text(
        (ROOT / "tests" / "fixtures" / "dfrtp_4_extracted_piece.spice").read_text())
    datasheet.write_datasheets([DFRTP], [FRESH, AGED], build, SPEC, pending_path=None, study_c=130.0)

    # Check the study tables, their flag and the 2 ps of the made-up ageing
    study = json.loads((build / "study" / "tt_130C_1v80_10y" / f"{DFRTP}.json").read_text())
    assert study["extrapolated"] == datasheet.EXTRAPOLATED and "constraints" not in study
    assert not (build / "liberty").exists()
    text = (build / "datasheet" / f"{DFRTP}.md").read_text()
    assert f"130 C, 10y ({datasheet.EXTRAPOLATED}): +2.0 to +2.0 ps" in text
    assert extrapolation_main([str(build / "datasheet"), str(build / "study")]) == 0


def extrapolation_main(arguments):
    from lagwear.checks import extrapolation
    return extrapolation.main(arguments)


# A curve point against a second simulation

def test_a_curve_point_equals_its_own_direct_run(tmp_path):
    name = "sky130_fd_sc_hd__inv_1"
    ageing = spec.load(SPEC)
    cell = cells.load_cell(name)
    arc = cell.arcs[0]
    case = arc.cases[0]
    plan = [(arc, case, f"cell_{case.output}", [(0.5, 0.0168)])]
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    (build / "extracted" / f"{name}.spice").write_text((ROOT / "build" / "extracted" / f"{name}.spice").read_text())
    runner = datasheet.runners.Runner(build, 2, tmp_path / "cache", runs=tmp_path / "runs")
    try:
        values = datasheet.simulate_curves(cell, plan, ageing, build, runner)
    finally:
        runner.close()

    # Run 1 week at 125 C again in a deck of its own, from time zero
    corner = datasheet.curve_corner(ageing, 125, "1w", 7 / 365.25)
    conditions = builder.cell_conditions(build / "extracted" / f"{name}.spice", tmp_path / "again" / f"{name}.sp",
                                         cell, kit.read_cell(name), corner, ageing, kit.read_header())
    point = characterise.delay_point(conditions, arc, case, 0, 0.5, 0.0168, settled=False)
    again = ngspice.run_deck(characterise.deck_text(conditions, [point], "again"), tmp_path / "again", "deck")
    curve = values[(125, "1w", arc.key, case.output, 0.5, 0.0168)]
    fresh = values[(125, "fresh", arc.key, case.output, 0.5, 0.0168)]
    print(f"{name} {arc.key} {case.output} at 125 C, 1 week: curve {curve * 1000:.3f} ps, second run "
          f"{again['p0.delay'] * 1e12:.3f} ps, fresh {fresh * 1000:.3f} ps")
    assert abs(curve - again["p0.delay"] * 1e9) <= 0.0001
    assert curve > fresh


def test_bench_rows_add_up(tmp_path):
    runner = SimpleRunner()
    runner.usage = {("inv", "b"): (10, 2, 1.5, 0, 0, 0.0), ("inv", "a"): (4, 1, 0.5, 0, 0, 0.0)}
    path = tmp_path / "bench.txt"
    path.write_text("Earlier table\n")
    datasheet.write_bench(path, runner, "Curves")
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0] == "Earlier table" and "Curves" in lines
    assert lines[-3].split() == ["inv", "a", "4", "1", "0.5"]
    assert lines[-1].split() == ["all", "14", "3", "2.0"]


def test_a_figure_without_a_finite_value_fails(tmp_path):
    blank = numpy.full((2, 2), numpy.nan)
    with pytest.raises(datasheet.DatasheetError, match="no finite value to draw"):
        datasheet.figure([("a", (0.01, 1.5), (0.001, 0.01), blank)], "blank", "%", "output load, pF",
                         tmp_path / "blank.png")


def test_a_figure_of_zeros_gets_a_scale_of_one(tmp_path):
    meshes = datasheet.figure([("a", (0.01, 1.5), (0.001, 0.01), numpy.zeros((2, 2)))], "zero", "ps",
                              "output load, pF", tmp_path / "zero.png")
    assert (meshes[0].norm.vmin, meshes[0].norm.vmax) == (-1.0, 1.0)

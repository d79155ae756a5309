"""Constraint grid refinement on probes and gate points"""

import dataclasses
import math
from types import SimpleNamespace

import pytest

from lagwear import build, cells, grids, kit
from test_characterise import conditions

DFRTP = "sky130_fd_sc_hd__dfrtp_4"
EDFXTP = "sky130_fd_sc_hd__edfxtp_1"
FRESH, AGED = "tt_025C_1v80_fresh", "tt_125C_1v80_10y"
SETUP = "D.CLK.setup_rising"
TABLE = (SETUP, "rise_constraint")
ENABLE = ("DE.CLK.setup_rising", "rise_constraint")


def corner_conditions(name):
    setting = conditions()
    return dataclasses.replace(setting, corner=SimpleNamespace(name=name, vdd=1.8, temperature_c=25),
                               header=SimpleNamespace(**vars(setting.header), violation_delay_degrade_pct=10.0))


def plane(related, constrained):
    return 0.05 + 0.1 * related - 0.05 * constrained


class SurfaceRunner:
    """Answers every point from made-up surfaces, one per (corner, arc, table)."""

    def __init__(self, surfaces):
        self.surfaces = surfaces
        self.batches = []

    def run(self, jobs_list):
        results = {}
        batch = []
        for conditions_value, points in jobs_list:
            corner = conditions_value.corner.name
            vdd = conditions_value.vdd
            for point in points:
                if point["kind"] == "constraint":
                    where = (point["arc"], point["table"], point["case"], point["side"],
                             point["related_slew_ns"], point["constrained_slew_ns"])
                    surface = self.surfaces.get((corner, point["arc"], point["table"]), plane)
                    value = {"value": surface(point["related_slew_ns"], point["constrained_slew_ns"]),
                             "transients": 4.0}
                elif point["kind"] == "delay":
                    where = (point["arc"], point["output"], point["side"], point["slew_ns"], point["load_pf"])
                    before, after = (0.0, vdd) if point["output"] == "rise" else (vdd, 0.0)
                    value = {"before": before, "after": after, "transients": 1.0,
                             "delay": (0.2 + 0.3 * point["slew_ns"] + 2.0 * point["load_pf"]) * 1e-9,
                             "transition": (0.05 + 0.1 * point["slew_ns"] + 4.0 * point["load_pf"]) * 1e-9}
                else:
                    where = (point["pin"],)
                    value = {"rise_charge": -2.0e-15 * vdd, "fall_charge": 2.1e-15 * vdd}
                point["key"] = repr((corner, point["kind"]) + where)
                results[point["key"]] = value
                batch.append(point)
        self.batches.append(batch)
        return results


def characterise(surfaces, corners=(FRESH, AGED)):
    settings = [corner_conditions(name) for name in corners]
    entry = build.Cell(settings[0].cell, kit.read_cell(DFRTP), settings)
    runner = SurfaceRunner(surfaces)
    planned, results, dropped = build.characterise_grids([entry], runner)
    print(f"{len(runner.batches)} runs, {sum(len(batch) for batch in runner.batches)} points, "
          f"grid {[len(axis) for axis in entry.constraint_grids[TABLE]]}, "
          f"{entry.constraint_rounds[TABLE]} refinements, dropped {dropped}")
    return entry, planned, results, dropped


def quadratic(curvature):
    return lambda related, constrained: plane(related, constrained) + curvature * related * related


def kink(related, constrained):
    return plane(related, constrained) + 2.0 * abs(related - 1.2345)


# Put a narrow bump on the first gate point of the kit grid's last cell, where no grid or probe point lies
GATE_POINT = (0.5 + 1.0 / 3, 0.5 + 1.0 / 3)


def gate_bump(related, constrained):
    height = math.exp(-((related - GATE_POINT[0]) / 0.01) ** 2 - ((constrained - GATE_POINT[1]) / 0.01) ** 2)
    return plane(related, constrained) + 0.02 * height


def test_a_table_that_passes_at_the_round_before_the_limit_is_written(monkeypatch):
    monkeypatch.setattr(grids, "CONSTRAINT_ROUNDS", 2)

    # Miss by 15 ps at the middle of the last related interval, and pass once it is split
    entry, _, _, dropped = characterise({(FRESH, *TABLE): quadratic(0.06), (AGED, *TABLE): quadratic(0.06)})
    assert entry.constraint_rounds[TABLE] == 1
    assert entry.constraint_grids[TABLE] == ((0.01, 0.5, 1.0, 1.5), (0.01, 0.255, 0.5, 1.0, 1.5))
    assert dropped == {(DFRTP, FRESH): [], (DFRTP, AGED): []}


def test_a_table_that_misses_at_the_limit_is_left_out_and_named(monkeypatch, capsys):
    monkeypatch.setattr(grids, "CONSTRAINT_ROUNDS", 2)
    entry, _, _, dropped = characterise({(FRESH, *TABLE): kink, (AGED, *TABLE): kink})
    out = capsys.readouterr().out
    print(out)
    assert entry.constraint_rounds[TABLE] == 2
    assert dropped == {(DFRTP, FRESH): [("constraint", *TABLE)], (DFRTP, AGED): [("constraint", *TABLE)]}
    assert f"left out {DFRTP} {SETUP} rise_constraint at {FRESH}: probe of rise_constraint misses" in out
    assert "after 2 refinements" in out


def test_a_table_that_misses_at_one_corner_is_left_out_there_only(monkeypatch):
    monkeypatch.setattr(grids, "CONSTRAINT_ROUNDS", 2)
    entry, _, _, dropped = characterise({(AGED, *TABLE): kink})
    assert entry.constraint_rounds[TABLE] == 2
    assert dropped == {(DFRTP, FRESH): [], (DFRTP, AGED): [("constraint", *TABLE)]}


def test_a_gate_miss_refines_one_axis_and_draws_a_fresh_gate_set():
    entry, planned, results, dropped = characterise({(AGED, *TABLE): gate_bump})
    assert entry.gate_rounds == {TABLE: 1}
    assert entry.constraint_rounds[TABLE] == 1
    assert dropped == {(DFRTP, FRESH): [], (DFRTP, AGED): []}

    # Check that the point that steered the grid is not one that judges it
    (steering,) = entry.steering[TABLE]
    assert steering == pytest.approx(GATE_POINT)
    first, second = entry.constraint_grids[TABLE]
    assert sorted((len(first), len(second))) == [3, 4]
    assert grids.steering_on_gates(first, second, [steering]) == []
    judged = [(point["related_slew_ns"], point["constrained_slew_ns"])
              for point in planned[(DFRTP, AGED)]["constraint_gates"]
              if (point["arc"], point["table"]) == TABLE]
    assert judged and all(not (math.isclose(slew, steering[0]) and math.isclose(other, steering[1]))
                          for slew, other in judged)


def test_a_table_whose_gate_set_holds_a_steering_point_is_left_out_at_every_corner():
    entry, planned, results, dropped = characterise({})
    assert dropped == {(DFRTP, FRESH): [], (DFRTP, AGED): []}

    # Put a point of the final gate set among the points that steered the grid
    entry.steering[TABLE] = {grids.gate_set(*entry.constraint_grids[TABLE])[3]}
    dropped = build.gate_misses([entry], planned, results, {})
    assert dropped == {(DFRTP, FRESH): [("constraint", *TABLE)], (DFRTP, AGED): [("constraint", *TABLE)]}


def test_a_refined_grid_over_the_axis_limit_is_refused(monkeypatch, capsys):
    monkeypatch.setattr(grids, "CONSTRAINT_AXIS_VALUES", 4)
    entry, _, _, dropped = characterise({(FRESH, *TABLE): kink, (AGED, *TABLE): kink})
    out = capsys.readouterr().out
    print(out)
    assert max(len(axis) for axis in entry.constraint_grids[TABLE]) <= 4
    assert "holds more than 4 values on an axis" in out
    assert ("constraint", *TABLE) in dropped[(DFRTP, FRESH)]


@pytest.mark.parametrize("raised_walk", [0, -1])
def test_probes_run_only_in_the_walks_largest_around_them(raised_walk):
    settings = [dataclasses.replace(corner_conditions(FRESH), cell=cells.load_cell(EDFXTP))]
    entry = build.Cell(settings[0].cell, kit.read_cell(EDFXTP), settings)
    runner = SurfaceRunner({})
    grid_points = entry.constraint_walks(settings[0], {})
    results = runner.run([(settings[0], grid_points)])

    # Raise one walk of the table above the other at every grid point but the first
    walks = sorted({(point["case"], point["side"]) for point in grid_points
                    if (point["arc"], point["table"]) == ENABLE})
    assert len(walks) == 2
    raised = walks[raised_walk]
    for point in grid_points:
        if (point["arc"], point["table"], point["case"], point["side"]) == (*ENABLE, *raised):
            first = (point["related_slew_ns"], point["constrained_slew_ns"]) == (0.01, 0.01)
            results[point["key"]] = {"value": results[point["key"]]["value"] + (-0.1 if first else 0.1),
                                     "transients": 4.0}
    probes = entry.constraint_checks(settings[0], grid_points, results, grids.probe_set, every_walk=False)
    gates = entry.constraint_checks(settings[0], grid_points, results, grids.gate_set)
    mine = [point for point in probes if (point["arc"], point["table"]) == ENABLE]
    print(f"{len(walks)} walks, {len(mine)} probes of the table")

    # Expect both walks in the first cell and the raised walk alone in the three others
    first_cell = sorted((point["case"], point["side"]) for point in mine if point["related_slew_ns"] < 0.5
                        and point["constrained_slew_ns"] < 0.5)
    others = {(point["case"], point["side"]) for point in mine if point["related_slew_ns"] > 0.5
              or point["constrained_slew_ns"] > 0.5}
    assert first_cell == walks
    assert others == {raised}
    assert len(mine) == 5

    # Check that gate points still run in every walk
    assert len([point for point in gates if (point["arc"], point["table"]) == ENABLE]) == 8 * len(walks)


def bent_bump(curve_1, curve_2, height):
    """A plane bent along one axis, with a narrow bump on a gate point that no probe sees."""
    def surface(related, constrained):
        bump = math.exp(-((related - GATE_POINT[0]) / 0.01) ** 2 - ((constrained - GATE_POINT[1]) / 0.01) ** 2)
        return (plane(related, constrained) + curve_1 * related * related + curve_2 * constrained * constrained
                + height * bump)
    return surface


@pytest.mark.parametrize("order, split", [(1, 1), (-1, 2)])
def test_a_gate_refinement_judges_the_axis_at_the_corner_of_the_worst_miss(order, split):
    heights = (0.02, 0.01)[::order]
    surfaces = {(FRESH, *TABLE): bent_bump(0.005, 0.0, heights[0]), (AGED, *TABLE): bent_bump(0.0, 0.005, heights[1])}
    entry, _, _, dropped = characterise(surfaces)
    first, second = entry.constraint_grids[TABLE]
    print(f"heights {heights}: grid {first} x {second}")
    assert entry.gate_rounds == {TABLE: 1}
    assert (len(first), len(second)) == ((4, 3) if split == 1 else (3, 4))


def test_a_gate_miss_at_the_round_limit_leaves_the_table_out(monkeypatch):
    monkeypatch.setattr(grids, "CONSTRAINT_ROUNDS", 0)
    entry, _, _, dropped = characterise({(AGED, *TABLE): gate_bump})
    assert entry.gate_rounds == {} and entry.constraint_rounds[TABLE] == 0
    assert dropped == {(DFRTP, FRESH): [], (DFRTP, AGED): [("constraint", *TABLE)]}

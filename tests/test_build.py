"""Slowest sides, probe and gate planning, refinement and the bench"""

import bisect
import dataclasses
import itertools
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from lagwear import build, cells, constraints, grids, kit, liberty, ngspice
from lagwear import runner as runners
from lagwear.tables import Table
from lagwear.ngspice import NgspiceError
from test_characterise import conditions

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
INV = "sky130_fd_sc_hd__inv_1"
INV_ARC = "Y.A.combinational"
CORNER = "tt_025C_1v80_fresh"
RESET = "Q.RESET_B.clear"
CLOCK = "Q.CLK.rising_edge"

# Keep the inverter in the test, since the build/ line of .gitignore also hides tests/cases/build
INVERTER = """\
* sky130_fd_sc_hd__inv_1 for the build tests, two transistors at the kit layout's sizes and one wire capacitance
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 4.76e-17
.ends sky130_fd_sc_hd__inv_1
"""

SLEWS = (0.01, 0.1, 0.5)
LOADS = (0.001, 0.01, 0.05)


def inverter_conditions():
    return dataclasses.replace(conditions(), cell=cells.load_cell(INV), max_loads={"Y": 0.18})


def delay_point(side, slew, load, key, output="fall", arc=RESET):
    return {"kind": "delay", "arc": arc, "output": output, "side": side,
            "slew_ns": slew, "load_pf": load, "key": key}


def measured(delay_ns, transition_ns, output="fall", vdd=1.8):
    before, after = (vdd, 0.0) if output == "fall" else (0.0, vdd)
    return {"before": before, "after": after,
            "delay": delay_ns * 1e-9, "transition": transition_ns * 1e-9}


# Slowest side states

@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("slow", [0, 1])
def test_slowest_values_keeps_delay_and_transition_apart(order, slow):
    fast = 1 - slow
    points, results = [], {}

    # Give the slow side the longer delay but the shorter transition
    for side, delay, transition in ((slow, 0.120, 0.040), (fast, 0.100, 0.050)):
        key = f"near-{side}"
        points.append(delay_point(side, 0.1, 0.01, key))
        results[key] = measured(delay, transition)

    # Swap the roles at a second (slew, load)
    for side, delay, transition in ((slow, 0.300, 0.090), (fast, 0.310, 0.080)):
        key = f"far-{side}"
        points.append(delay_point(side, 0.5, 0.05, key))
        results[key] = measured(delay, transition)

    # Add a capacitance point without results, which slowest_values must pass over
    points.append({"kind": "capacitance", "pin": "CLK", "key": "unmeasured"})
    if order == "reverse":
        points.reverse()

    slowest = build.slowest_values(conditions(), points, results)
    assert set(slowest) == {(RESET, "fall", 0.1, 0.01), (RESET, "fall", 0.5, 0.05)}
    (delay, delay_side), (transition, transition_side) = slowest[(RESET, "fall", 0.1, 0.01)]
    assert (delay, delay_side) == (pytest.approx(0.120, rel=1e-12), slow)
    assert (transition, transition_side) == (pytest.approx(0.050, rel=1e-12), fast)
    (delay, delay_side), (transition, transition_side) = slowest[(RESET, "fall", 0.5, 0.05)]
    assert (delay, delay_side) == (pytest.approx(0.310, rel=1e-12), fast)
    assert (transition, transition_side) == (pytest.approx(0.090, rel=1e-12), slow)


def test_slowest_values_raises_on_output_off_its_rail():
    points = [delay_point(0, 0.1, 0.01, "good"), delay_point(1, 0.1, 0.01, "off")]
    results = {"good": measured(0.1, 0.05), "off": dict(measured(0.3, 0.05), before=1.8 - 0.181)}
    with pytest.raises(NgspiceError, match="side 1 slew 0.1 load 0.01: output at 1.619 V before the edge"):
        build.slowest_values(conditions(), points, results)


def test_slowest_values_raises_on_missing_result_or_measure():
    points = [delay_point(0, 0.1, 0.01, "first"), delay_point(1, 0.1, 0.01, "second")]
    with pytest.raises(KeyError, match="second"):
        build.slowest_values(conditions(), points, {"first": measured(0.1, 0.05)})
    garbled = {"first": measured(0.1, 0.05), "second": measured(0.1, 0.05)}
    del garbled["second"]["transition"]
    with pytest.raises(KeyError, match="transition"):
        build.slowest_values(conditions(), points, garbled)


def test_slowest_values_refuses_nan_before_a_finite_side():
    points = [delay_point(0, 0.1, 0.01, "nan"), delay_point(1, 0.1, 0.01, "finite")]
    results = {"nan": measured(math.nan, 0.05), "finite": measured(0.1, 0.05)}
    with pytest.raises(NgspiceError, match="delay is nan"):
        build.slowest_values(conditions(), points, results)


def test_slowest_values_refuses_nan_level():
    results = {"nan": dict(measured(0.1, 0.05), before=math.nan)}
    with pytest.raises(NgspiceError):
        build.slowest_values(conditions(), [delay_point(0, 0.1, 0.01, "nan")], results)


# Sides around an off-grid point

# Slowest delay side and slowest transition side at each grid point of the RESET_B case,
# by slew (rows) and load (columns)
DELAY_SIDES = ((0, 0, 1), (0, 0, 1), (2, 2, 1))
TRANSITION_SIDES = ((0, 0, 0), (0, 0, 0), (0, 0, 3))

# Sides that _neighbour_sides must choose in each interval (slew interval, load interval)
INTERVAL_SIDES = {(0, 0): {0}, (0, 1): {0, 1}, (1, 0): {0, 2}, (1, 1): {0, 1, 2, 3}}


def reset_slowest():
    slowest = {}
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            slowest[(RESET, "fall", slew, load)] = ((0.1 + i + j, DELAY_SIDES[i][j]),
                                                    (0.05 + i + j, TRANSITION_SIDES[i][j]))
            for output in ("rise", "fall"):
                slowest[(CLOCK, output, slew, load)] = ((0.2 + i + j, 0), (0.06 + i + j, 0))
    return slowest


def interval(slew, load):
    return bisect.bisect_right(SLEWS, slew) - 1, bisect.bisect_right(LOADS, load) - 1


@pytest.mark.parametrize("slew, load, expected", [
    (0.05, 0.005, {0}),
    (0.05, 0.03, {0, 1}),
    (0.3, 0.005, {0, 2}),
    (0.3, 0.03, {0, 1, 2, 3}),
])
def test_neighbour_sides_joins_the_four_corners(slew, load, expected):
    sides = build._neighbour_sides(reset_slowest(), RESET, "fall", (SLEWS, LOADS))
    assert sides(slew, load) == expected


def test_neighbour_sides_takes_transition_sides_too():
    # Check that side 3, slowest only in transition at the last corner, is chosen
    sides = build._neighbour_sides(reset_slowest(), RESET, "fall", (SLEWS, LOADS))
    assert 3 in sides(0.49, 0.049)
    assert 3 not in {side for row in DELAY_SIDES for side in row}


# Probe and gate planning

def kit_cell(cell):
    return SimpleNamespace(name=cell.name, delay_grids={
        (arc.pin, arc.related_pin, arc.timing_type):
            {"cell_rise": SimpleNamespace(index_1=SLEWS, index_2=LOADS)} for arc in cell.arcs})


def planned_pairs(points):
    """Sides of each (arc, output, slew, load), in planning order."""
    pairs = {}
    for point in points:
        pairs.setdefault((point["arc"], point["output"], point["slew_ns"], point["load_pf"]),
                         []).append(point["side"])
    return pairs


def check_sets(pairs, cases):
    probe_set, gate_set = set(grids.probe_set(SLEWS, LOADS)), set(grids.gate_set(SLEWS, LOADS))
    grid_set = {(slew, load) for slew in SLEWS for load in LOADS}
    assert not gate_set & (grid_set | probe_set)
    for case in cases:
        assert {pair[2:] for pair in pairs["probes"] if pair[:2] == case} == probe_set
        assert {pair[2:] for pair in pairs["gates"] if pair[:2] == case} == gate_set


def test_check_points_one_side_cell_plans_each_pair_once():
    setting = inverter_conditions()
    entry = build.Cell(setting.cell, kit_cell(setting.cell), [setting], constraints_wanted=False)
    assert entry.one_side
    probes = entry.check_points(setting, None, grids.probe_set)
    gates = entry.check_points(setting, None, grids.gate_set)
    pairs = {"probes": planned_pairs(probes), "gates": planned_pairs(gates)}
    print(f"inv_1: {len(probes)} probe and {len(gates)} gate points")
    assert len(probes) == 2 * 4 and len(gates) == 2 * 8
    for name in pairs:
        assert all(sides == [0] for sides in pairs[name].values())
    check_sets(pairs, [(INV_ARC, "rise"), (INV_ARC, "fall")])


def test_check_points_multi_side_plans_neighbour_sides():
    setting = conditions()
    entry = build.Cell(setting.cell, kit_cell(setting.cell), [setting], constraints_wanted=False)
    assert not entry.one_side
    probes = entry.check_points(setting, reset_slowest(), grids.probe_set)
    gates = entry.check_points(setting, reset_slowest(), grids.gate_set)
    pairs = {"probes": planned_pairs(probes), "gates": planned_pairs(gates)}
    check_sets(pairs, [(CLOCK, "rise"), (CLOCK, "fall"), (RESET, "fall")])
    for name in pairs:
        for (arc, _, slew, load), sides in pairs[name].items():
            expected = INTERVAL_SIDES[interval(slew, load)] if arc == RESET else {0}
            assert sides == sorted(expected), (name, slew, load)

    # Check that the RESET_B case plans fewer than its four sides at every pair
    reset_gates = sum(len(sides) for (arc, *_), sides in pairs["gates"].items() if arc == RESET)
    assert reset_gates == 2 * (1 + 2 + 2 + 4) < 4 * 8


# Probe judgement

# Hand tables with nine different values. At slew 0.2 ns and load 0.02 pF, in the last
# interval of both axes, u = v = 0.25 and the tables interpolate to 0.103 and 0.0210625 ns.
DELAY_ROWS = ((0.020, 0.031, 0.083), (0.045, 0.058, 0.112), (0.160, 0.181, 0.247))
TRANSITION_ROWS = ((0.004, 0.006, 0.015), (0.010, 0.013, 0.024), (0.030, 0.034, 0.046))
PROBE = (0.2, 0.02)


def judged(delay_ns, transition_ns):
    setting = conditions()
    points, results = [], {}
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            key = f"grid-{i}-{j}"
            points.append(delay_point(0, slew, load, key))
            results[key] = measured(DELAY_ROWS[i][j], TRANSITION_ROWS[i][j])
    tables, _ = build.assemble(setting, points, results)
    probe = delay_point(0, *PROBE, "probe")
    results["probe"] = measured(delay_ns, transition_ns)
    found = build._judge(setting, tables, [probe], results)
    assert set(found) == {(RESET, "fall", "cell_fall"), (RESET, "fall", "fall_transition")}
    (delay,), (transition,) = found[(RESET, "fall", "cell_fall")], found[(RESET, "fall", "fall_transition")]
    assert delay.interpolated == pytest.approx(0.103, rel=1e-12)
    assert transition.interpolated == pytest.approx(0.0210625, rel=1e-12)
    return delay, transition


@pytest.mark.parametrize("delay_ns, missed", [
    (0.1084, False),
    (0.1085, True),
    (0.0982, False),
    (0.0980, True),
])
def test_judge_delay_against_five_percent(delay_ns, missed):
    # Check that 5% of the simulated delay is the bound, above the 2 ps floor
    delay, _ = judged(delay_ns, 0.0210625)
    assert delay.bound == pytest.approx(0.05 * delay_ns, rel=1e-12) and delay.bound > 0.002
    assert delay.missed is missed


@pytest.mark.parametrize("transition_ns, missed", [
    (0.0230, False),
    (0.0231, True),
    (0.0191, False),
    (0.0190, True),
])
def test_judge_transition_against_two_picoseconds(transition_ns, missed):
    # Check that the 2 ps floor is the bound, above 5% of the simulated transition
    _, transition = judged(0.103, transition_ns)
    assert transition.bound == 0.002
    assert transition.missed is missed


# End to end with made-up surfaces

def smooth(offset, slope, load_slope, cross):
    return lambda slew, load: offset + slope * slew + load_slope * load + cross * slew * load


def bend(slew, load):
    return 0.03 + 0.2 * slew + 4.0 * load + 0.3 * slew * slew


# Put a narrow bump at the middle of one kit grid cell, so that the first probe finds it
# and every later probe next to it still sees the bilinear spread of its grid point.
BUMP_SLEW = (0.122474 + 0.282311) / 2
BUMP_LOAD = (0.0254232 + 0.0678883) / 2


def bump(slew, load):
    height = math.exp(-((slew - BUMP_SLEW) / 0.002) ** 2 - ((load - BUMP_LOAD) / 0.0005) ** 2)
    return 0.05 + 0.2 * slew + 4.0 * load + 0.2 * height


# Put a narrow bump on the first gate point of one kit grid cell, where no grid or probe point lies
GATE_SLEW = 0.122474 + (0.282311 - 0.122474) / 3
GATE_LOAD = 0.0254232 + (0.0678883 - 0.0254232) / 3


def gate_bump(slew, load):
    height = math.exp(-((slew - GATE_SLEW) / 0.002) ** 2 - ((load - GATE_LOAD) / 0.0005) ** 2)
    return 0.05 + 0.2 * slew + 4.0 * load + 0.2 * height


FALL = {("fall", "delay"): smooth(0.02, 0.25, 3.0, 1.5), ("fall", "transition"): smooth(0.01, 0.12, 5.0, 0.0)}
RISE_TRANSITION = smooth(0.015, 0.1, 6.0, 0.4)


class SurfaceNgspice:
    """Answers each deck from made-up surfaces, read back from the deck's edges and loads."""

    def __init__(self, surfaces):
        self.surfaces = surfaces
        waveform = kit.read_header().driver_waveform
        self.slews = list(waveform.slews)
        self.swings = [waveform.full_swing_ns(slew) for slew in self.slews]
        self.decks = 0

    def slew(self, ramp_ns):
        # Invert the driver waveform, which is linear between its rows
        upper = min(max(bisect.bisect_left(self.swings, ramp_ns), 1), len(self.swings) - 1)
        low, high = self.swings[upper - 1], self.swings[upper]
        return self.slews[upper - 1] + (ramp_ns - low) / (high - low) * (self.slews[upper] - self.slews[upper - 1])

    def __call__(self, text, run_dir, deck_name="deck", label=None):
        self.decks += 1
        vdd = float(re.search(r"^VVPWR VPWR 0 (\S+)$", text, re.MULTILINE).group(1))
        values = {}
        for block in text.split("\n* point ")[1:]:
            name = block.split()[0]
            pwl = {pin: [float(word) for word in wave.split()]
                   for pin, wave in re.findall(r"^alter @V(\S+)\[pwl\] = \[ (.*) \]$", block, re.MULTILINE)}
            loads = dict(re.findall(r"^alter CLOAD_(\S+) (\S+)$", block, re.MULTILINE))
            texts = dict(re.findall(r"^meas tran (m\d+) (.*)$", block, re.MULTILINE))
            vectors = dict(re.findall(rf"echo LAGWEAR_VALUE {name}\.(\w+) \$&(m\d+)", block))
            values[f"{name}.transients"] = 2.0 if "* Settle state" in block else 1.0
            if "delay" not in vectors:
                values[f"{name}.rise_charge"] = -2.0e-15 * vdd
                values[f"{name}.fall_charge"] = 2.1e-15 * vdd
                continue

            # Read the edge, its ramp and the output load of a delay point
            delay_text = texts[vectors["delay"]]
            edge_pin = re.search(r"trig v\((\w+)\)", delay_text).group(1)
            output_pin = re.search(r"targ v\((\w+)\)", delay_text).group(1)
            output = delay_text.split()[-1].split("=")[0]
            wave = pwl[edge_pin]
            ramp_ns = (wave[-2] - wave[-4]) * 1e9
            slew, load = self.slew(ramp_ns), float(loads[output_pin]) * 1e12
            before, after = (0.0, vdd) if output == "rise" else (vdd, 0.0)
            values.update({f"{name}.before": before, f"{name}.after": after,
                           f"{name}.delay": self.surfaces[(output, "delay")](slew, load) * 1e-9,
                           f"{name}.transition": self.surfaces[(output, "transition")](slew, load) * 1e-9})
        return values, 0.01


def run_inverter(tmp_path, monkeypatch, rise_delay, out=None):
    surfaces = {**FALL, ("rise", "delay"): rise_delay, ("rise", "transition"): RISE_TRANSITION}
    fake = SurfaceNgspice(surfaces)
    monkeypatch.setattr(ngspice, "run_deck_timed", fake)
    monkeypatch.setattr(ngspice, "base_key", lambda netlist, template: "base")

    # Keep the points of each run, two a round and one for the gate points
    runs = []
    original = runners.Runner.run

    def counted(self, jobs_list):
        runs.append([point for _, points in jobs_list for point in points])
        return original(self, jobs_list)
    monkeypatch.setattr(runners.Runner, "run", counted)

    target = tmp_path / "build"
    (target / "extracted").mkdir(parents=True)
    (target / "extracted" / f"{INV}.spice").write_text(INVERTER)
    print(f"building {INV} at {CORNER} with made-up surfaces")
    written = build.build_libraries([INV], [CORNER], SPEC, build=target, jobs=2, cache=tmp_path / "cache", out=out)
    results = target if out is None else out
    assert written == [results / "liberty" / CORNER / f"{INV}.lib"]
    print(f"{len(runs)} runs of {[len(points) for points in runs]} points in {fake.decks} decks")
    data = json.loads((results / "tables" / CORNER / f"{INV}.json").read_text())
    return data, written[0].read_text(), surfaces, runs


def check_tables(data, surfaces, names):
    delays, gate = data["delays"][INV_ARC], data["gate"][INV_ARC]
    assert set(delays) == set(gate) == set(names)
    for name in names:
        output = "rise" if "rise" in name else "fall"
        surface = surfaces[(output, "delay" if name.startswith("cell") else "transition")]
        table = delays[name]
        for slew, row in zip(table["index_1"], table["values"]):
            assert row == pytest.approx([surface(slew, load) for load in table["index_2"]], rel=1e-5)

        # Check the gate values along the cell diagonals of the final grid
        assert sorted((slew, load) for slew, load, _ in gate[name]) == sorted(
            grids.gate_set(table["index_1"], table["index_2"]))
        for slew, load, value in gate[name]:
            assert value == pytest.approx(surface(slew, load), rel=1e-5)


def test_build_writes_tables_and_liberty_to_its_output_folder(tmp_path, monkeypatch):
    out = tmp_path / "sample"
    data, text, _, _ = run_inverter(tmp_path, monkeypatch, bend, out=out)
    assert data["delays"][INV_ARC]
    assert f'cell ("{INV}")' in text
    assert (tmp_path / "build" / CORNER / f"{INV}.sp").is_file()
    assert not (tmp_path / "build" / "tables").exists()
    assert not (tmp_path / "build" / "liberty").exists()


def test_build_refines_a_bent_table_until_its_probes_pass(tmp_path, monkeypatch):
    data, text, surfaces, runs = run_inverter(tmp_path, monkeypatch, bend)
    kit_slews, kit_loads = build.kit_grid(kit.read_cell(INV), cells.load_cell(INV).arcs[0])
    rounds = (len(runs) - 1) // 2
    refinements = rounds - 1
    assert len(runs) == 2 * rounds + 1 and 1 <= refinements <= grids.ROUNDS
    assert data["refinements"] == {f"{INV_ARC} rise": refinements, f"{INV_ARC} fall": 0}
    assert data["refinements"] == {f"{INV_ARC} rise": refinements, f"{INV_ARC} fall": 0}
    assert data["left_out"] == []

    # Check that the rise grid grew from the kit grid and the fall grid did not
    rise = data["delays"][INV_ARC]["cell_rise"]
    assert len(rise["index_1"]) > len(kit_slews) and set(kit_slews) <= set(rise["index_1"])
    assert set(kit_loads) <= set(rise["index_2"])
    assert data["delays"][INV_ARC]["rise_transition"]["index_1"] == rise["index_1"]
    assert data["delays"][INV_ARC]["cell_fall"]["index_1"] == list(kit_slews)
    print(f"rise grid {len(rise['index_1'])} x {len(rise['index_2'])} after {refinements} refinements")
    check_tables(data, surfaces, ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
    assert data["capacitances"] == {"A": pytest.approx([0.002, 0.0021], rel=1e-9)}

    # Check that the Liberty file holds the refined index
    assert f'index_1 ("{liberty._index(rise["index_1"])}");' in text
    assert "cell_rise" in text and "rise_transition" in text


def test_build_leaves_out_a_table_that_misses_after_the_last_round(tmp_path, monkeypatch):
    data, text, surfaces, runs = run_inverter(tmp_path, monkeypatch, bump)
    assert len(runs) == 2 * (grids.ROUNDS + 1) + 1
    assert data["refinements"] == {f"{INV_ARC} rise": grids.ROUNDS, f"{INV_ARC} fall": 0}
    assert data["left_out"] == [f"{INV_ARC} rise"]

    # Check that both rise tables are gone from the JSON and the Liberty file
    check_tables(data, surfaces, ["cell_fall", "fall_transition"])
    assert "cell_rise" not in text and "rise_transition" not in text
    assert "cell_fall" in text and "fall_transition" in text
    assert 'related_pin : "A";' in text


def _is_third(value, axis):
    return any(math.isclose(value, low + part * (high - low) / 3, rel_tol=1e-9)
               for low, high in itertools.combinations(axis, 2) for part in (1, 2))


def test_delay_gate_points_run_once_after_the_last_round(tmp_path, monkeypatch):
    data, _, _, runs = run_inverter(tmp_path, monkeypatch, bend)
    axes = {output: (data["delays"][INV_ARC][f"cell_{output}"]["index_1"],
                     data["delays"][INV_ARC][f"cell_{output}"]["index_2"]) for output in ("rise", "fall")}
    expected = sorted(pair for grid in axes.values() for pair in grids.gate_set(*grid))
    print(f"{len(runs)} runs, {len(expected)} gate points of the final grids")
    assert data["refinements"][f"{INV_ARC} rise"] >= 1

    # Check that the last run holds exactly the final gate points
    assert sorted((point["slew_ns"], point["load_pf"]) for point in runs[-1]) == expected

    # Check that no earlier run holds a gate point of any grid that the rounds had
    for number, points in enumerate(runs[:-1]):
        for point in points:
            if point["kind"] != "delay":
                continue
            slews, loads = axes[point["output"]]
            assert not (_is_third(point["slew_ns"], slews) and _is_third(point["load_pf"], loads)), (number, point)


# Constraint steps

def test_constraint_steps_count_each_point_once_per_table():
    points = [{"arc": "D.CLK.setup_rising", "table": "rise_constraint", "key": "a"},
              {"arc": "D.CLK.setup_rising", "table": "rise_constraint", "key": "b"},
              {"arc": "D.CLK.setup_rising", "table": "rise_constraint", "key": "a"},
              {"arc": "D.CLK.hold_rising", "table": "rise_constraint", "key": "c"}]
    results = {"a": {"value": 0.1, "transients": 11.0}, "b": {"value": 0.1, "transients": 9.0},
               "c": {"value": -0.1, "transients": 15.0}}
    steps = build.constraint_steps(points, results)
    print(f"steps {steps}")
    assert steps == {"D.CLK.setup_rising rise_constraint": [2, 20], "D.CLK.hold_rising rise_constraint": [1, 15]}


def test_constraint_steps_refuse_a_point_without_a_result():
    with pytest.raises(KeyError):
        build.constraint_steps([{"arc": "D.CLK.setup_rising", "table": "rise_constraint", "key": "a"}], {})


# Constraint corners

def corner_conditions(name):
    setting = conditions()
    return dataclasses.replace(setting, corner=SimpleNamespace(name=name, vdd=1.8, temperature_c=25),
                               header=SimpleNamespace(**vars(setting.header), violation_delay_degrade_pct=10.0))


def test_constraints_run_only_at_named_corners():
    named, other = corner_conditions("tt_025C_1v80_fresh"), corner_conditions("tt_125C_1v80_10y")
    entry = build.Cell(named.cell, kit.read_cell(named.cell.name), [named, other],
                       constraint_corners={"tt_025C_1v80_fresh"})
    walks = entry.constraint_walks(named, {})
    print(f"{len(walks)} constraint grid points at {named.corner.name}, "
          f"{len(entry.constraint_walks(other, {}))} at {other.corner.name}")
    assert len(walks) == sum(len(case.sides) * 9 for constraint in named.cell.constraints
                             for case in constraint.cases)
    assert entry.constraint_walks(other, {}) == []
    assert entry.constraint_checks(other, [], {}, grids.gate_set) == []


def test_unknown_constraint_corner_is_refused_before_any_netlist(tmp_path):
    with pytest.raises(build.BuildError, match="constraint corner tt_125C_1v80_1y is not one of the corners"):
        build.build_libraries([INV], [CORNER], SPEC, build=tmp_path, constraint_cells=[INV],
                              constraint_corners=["tt_125C_1v80_1y"])


def test_build_leaves_out_a_table_whose_gate_points_miss(tmp_path, monkeypatch):
    data, text, surfaces, runs = run_inverter(tmp_path, monkeypatch, gate_bump)
    print(f"runs {[len(points) for points in runs]}, left out {data['left_out']}")
    assert data["refinements"] == {f"{INV_ARC} rise": 0, f"{INV_ARC} fall": 0}
    assert data["left_out"] == [f"{INV_ARC} rise"]

    # Check that the rise tables are gone and the fall tables stay
    check_tables(data, surfaces, ["cell_fall", "fall_transition"])
    assert "cell_rise" not in text and "rise_transition" not in text
    assert "cell_fall" in text and "fall_transition" in text


# Bench

def test_write_bench_rows_and_total(tmp_path, capsys):
    def entry(name, grid_sizes, corners):
        return SimpleNamespace(
            cell=SimpleNamespace(name=name),
            grids={(f"arc{index}", "rise"): (tuple(range(slews)), tuple(range(loads)))
                   for index, (slews, loads) in enumerate(grid_sizes)},
            conditions=[SimpleNamespace(corner=SimpleNamespace(name=corner)) for corner in corners])

    # Give the flip-flop 12 + 4 table points and the inverter 49
    entries = [entry("dff", [(3, 4), (2, 2)], ["fresh", "aged"]), entry("inv", [(7, 7)], ["fresh"])]
    runner = SimpleNamespace(jobs=4, usage={("dff", "fresh"): [40, 2, 3.3, 5, 20, 2.0],
                                            ("dff", "aged"): [24, 1, 1.5, 0, 0, 0.0],
                                            ("inv", "fresh"): [98, 3, 0.5, 0, 0, 0.0]})
    path = tmp_path / "bench" / "bench.txt"
    build.write_bench(path, entries, runner, 12.34)
    text = path.read_text()
    assert capsys.readouterr().out == text

    lines = text.splitlines()
    assert lines[0].split()[:12] == ["cell", "corner", "transients", "model", "loads", "CPU", "s", "table",
                                     "points", "transients", "per", "point"]
    assert [line.split() for line in lines[1:5]] == [
        ["dff", "fresh", "40", "2", "3.3", "16", "2.50", "5", "4.00", "0.400"],
        ["dff", "aged", "24", "1", "1.5", "16", "1.50", "0", "-", "-"],
        ["inv", "fresh", "98", "3", "0.5", "49", "2.00", "0", "-", "-"],
        ["all", "162", "6", "5.3", "81", "2.00", "5", "4.00", "0.400"],
    ]
    assert lines[5:] == ["", "Wall time 12.3 s on 4 parallel runs."]


def test_write_bench_counts_a_cell_without_runs_as_zero(tmp_path):
    entries = [SimpleNamespace(cell=SimpleNamespace(name="inv"), grids={("arc", "fall"): ((1, 2), (1, 2))},
                               conditions=[SimpleNamespace(corner=SimpleNamespace(name="fresh"))])]
    build.write_bench(tmp_path / "bench.txt", entries, SimpleNamespace(jobs=1, usage={}), 0.0)
    rows = [line.split() for line in (tmp_path / "bench.txt").read_text().splitlines()[1:3]]
    assert rows == [["inv", "fresh", "0", "0", "0.0", "4", "0.00", "0", "-", "-"],
                    ["all", "0", "0", "0.0", "4", "0.00", "0", "-", "-"]]


# Leave-out steps

@pytest.mark.parametrize("order", [1, -1])
def test_probe_misses_keep_the_worst_point_in_either_order(order, capsys):
    entry = build.Cell(cells.load_cell(INV), kit.read_cell(INV), [], constraints_wanted=False)
    small = grids.Point(0.1, 0.002, 0.100, 0.1055, 0.0055, 0.005)
    large = grids.Point(0.3, 0.004, 0.200, 0.2130, 0.0130, 0.010)
    other = grids.Point(0.2, 0.003, 0.150, 0.1560, 0.0060, 0.005)
    found = [("cell_rise", "tt_125C_1v80_10y", small), ("rise_transition", "tt_125C_1v80_10y", large),
             ("cell_rise", "tt_025C_1v80_fresh", other)][::order]
    left_out = build.probe_misses({(entry, ("delay", INV_ARC, "rise")): found})
    print(capsys.readouterr().out.strip())
    assert left_out == {
        (INV, "tt_125C_1v80_10y"): {("delay", INV_ARC, "rise"): ("rise_transition", "tt_125C_1v80_10y", large)},
        (INV, "tt_025C_1v80_fresh"): {("delay", INV_ARC, "rise"): ("cell_rise", "tt_025C_1v80_fresh", other)}}


def test_probe_misses_leave_out_only_the_corners_that_miss():
    entry = build.Cell(cells.load_cell(INV), kit.read_cell(INV), [], constraints_wanted=False)
    point = grids.Point(0.1, 0.002, 0.100, 0.1055, 0.0055, 0.005)
    left_out = build.probe_misses({(entry, ("delay", INV_ARC, "rise")): [("cell_rise", "tt_125C_1v80_10y", point)]})
    assert list(left_out) == [(INV, "tt_125C_1v80_10y")]


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_table_keeps_the_largest_case_in_either_order(order):
    cases = [{"arc": "DE.CLK.setup_rising", "table": "rise_constraint", "related_slew_ns": 0.01,
              "constrained_slew_ns": 0.5, "key": key} for key in ("de_q0", "de_q1")][::order]
    results = {"de_q0": {"value": 0.1213}, "de_q1": {"value": 0.1379}}
    largest = build.largest_constraints(cases, results)
    print(f"largest {largest}")
    assert largest == {("DE.CLK.setup_rising", "rise_constraint", 0.01, 0.5): 0.1379}


# Constraint predictions

def test_walk_predictions_follow_the_snake_order():
    slews, others = (0.01, 0.5, 1.5), (0.01, 0.5, 1.5)
    order = [(0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2)]

    def name(row, column):
        return f"{row}{column}"
    made = [build._walk_prediction(order[:place], row, column, slews, others, name)
            for place, (row, column) in enumerate(order)]
    for (row, column), predicted in zip(order, made):
        print(f"({row}, {column}): {predicted}")
    assert made[0] is None
    assert made[1]["terms"] == [["00", 1.0]] and made[1]["step"] == constraints.ONE_POINT_STEP_NS
    assert made[2]["terms"] == [["01", pytest.approx(3.0408163)], ["00", pytest.approx(-2.0408163)]]
    assert made[3]["terms"] == [["02", 1.0]] and made[3]["step"] == constraints.ONE_POINT_STEP_NS
    assert made[4]["terms"] == [["12", 1.0], ["01", 1.0], ["02", -1.0]]
    assert made[6]["terms"] == [["10", pytest.approx(3.0408163)], ["00", pytest.approx(-2.0408163)]]
    assert made[8]["terms"] == [["21", 1.0], ["12", 1.0], ["11", -1.0]]
    assert all(predicted["step"] == constraints.EXTRAPOLATED_STEP_NS for predicted in made[4:])


def test_refined_prediction_takes_a_probe_and_corrects_by_its_line():
    earlier = Table((0.01, 0.5, 1.5), (0.01, 0.5, 1.5),
                    ((0.10, 0.12, 0.15), (0.13, 0.16, 0.20), (0.17, 0.21, 0.27)))
    probed = {(0.255, 0.255): 0.150, (0.255, 1.0): 0.190}
    print(f"probes {probed}")

    # Check the probe's own point and a point on the new row between two probes
    assert build._refined_prediction(earlier, probed, 0.255, 0.255) == 0.150
    base = grids.predict(earlier, 0.255, 0.5)
    misses = [0.150 - grids.predict(earlier, 0.255, 0.255), 0.190 - grids.predict(earlier, 0.255, 1.0)]
    assert build._refined_prediction(earlier, probed, 0.255, 0.5) == pytest.approx(base + sum(misses) / 2)

    # Check a point on the new row at the edge, next to one probe, and one with no probe on its line
    assert build._refined_prediction(earlier, probed, 0.255, 0.01) == pytest.approx(
        grids.predict(earlier, 0.255, 0.01) + misses[0])
    assert build._refined_prediction(earlier, probed, 1.0, 0.5) == pytest.approx(grids.predict(earlier, 1.0, 0.5))


# Side-change estimate in the refinement

def side_points(values, skip=None):
    """Grid points of the clear arc's fall edge in two side states, with results from values[side][(slew, load)]."""
    points, results = [], {}
    for side, grid in values.items():
        for (slew, load), value in grid.items():
            if (side, slew, load) == skip:
                continue
            key = f"{side}-{slew}-{load}"
            points.append(delay_point(side, slew, load, key))
            results[key] = measured(value, 2 * value)
    return points, results


def crossing_values():
    first = {(slew, load): 0.1 - 0.02 * row for row, slew in enumerate(SLEWS[:2]) for load in LOADS[:2]}
    second = {(slew, load): 0.08 + 0.02 * row for row, slew in enumerate(SLEWS[:2]) for load in LOADS[:2]}
    return {0: first, 1: second}


def test_side_tables_hold_each_side_and_both_tables():
    points, results = side_points(crossing_values())
    tables = build.side_tables(points, results)
    assert set(tables) == {(RESET, "fall", "cell_fall"), (RESET, "fall", "fall_transition")}
    delays = tables[(RESET, "fall", "cell_fall")]
    assert delays[0].index_1 == SLEWS[:2] and delays[0].index_2 == LOADS[:2]
    assert [row for row in delays[0].values] == [pytest.approx(row) for row in ((0.1, 0.1), (0.08, 0.08))]
    assert [row for row in delays[1].values] == [pytest.approx(row) for row in ((0.08, 0.08), (0.1, 0.1))]
    transitions = tables[(RESET, "fall", "fall_transition")][1].values
    assert [row for row in transitions] == [pytest.approx(row) for row in ((0.16, 0.16), (0.2, 0.2))]


def test_side_tables_refuse_a_missing_grid_value():
    points, results = side_points(crossing_values(), skip=(1, SLEWS[1], LOADS[0]))
    with pytest.raises(ValueError, match="side 1: no grid value at slew 0.1 ns"):
        build.side_tables(points, results)


class RefinedCell:
    """The parts of a build cell entry that the refinement uses, with one delay table."""

    def __init__(self, rounds):
        self.cell = SimpleNamespace(name="cell")
        self.grids = {(RESET, "fall"): (SLEWS, LOADS)}
        self.rounds = {(RESET, "fall"): rounds}

    def refinements(self, kind):
        assert kind == "delay"
        return self.rounds


def estimated(entry):
    estimate = grids.Estimate(0.2, 0.02, 0.1, 0.11, 0.01, 0.005)
    return {(entry, ("delay", RESET, "fall")): [("cell_fall", CORNER, estimate)]}


def test_side_change_estimate_refines_a_table_with_rounds_left():
    entry = RefinedCell(0)
    assert build.refine_on_probes({}, estimated(entry)) == 1
    assert entry.grids[(RESET, "fall")] == ((0.01, 0.1, 0.2, 0.5), (0.001, 0.01, 0.02, 0.05))
    assert entry.rounds[(RESET, "fall")] == 1


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_side_change_refinement_draws_the_worst_bend_only(order):
    entry = RefinedCell(0)
    worse = grids.Estimate(0.3, 0.04, 0.1, 0.12, 0.02, 0.005)
    milder = grids.Estimate(0.2, 0.02, 0.1, 0.11, 0.01, 0.005)
    found = [("cell_fall", CORNER, worse), ("fall_transition", "tt_125C_1v80_10y", milder)]
    if order == "reverse":
        found.reverse()
    assert build.refine_on_probes({}, {(entry, ("delay", RESET, "fall")): found}) == 1
    assert entry.grids[(RESET, "fall")] == ((0.01, 0.1, 0.3, 0.5), (0.001, 0.01, 0.04, 0.05))


def test_side_change_estimate_at_the_round_limit_changes_nothing():
    entry = RefinedCell(grids.ROUNDS)
    missed = {}
    assert build.refine_on_probes(missed, estimated(entry)) == 0
    assert entry.grids[(RESET, "fall")] == (SLEWS, LOADS) and entry.rounds[(RESET, "fall")] == grids.ROUNDS
    assert build.probe_misses(missed) == {}

"""Library build"""

import itertools
import json
import math
import time
from bisect import bisect_right
from pathlib import Path

from lagwear import cells as catalogue
from lagwear import characterise, constraints, deck, grids, kit, liberty, netlist, ngspice, spec
from lagwear import runner as runners
from lagwear.checks.report import aligned
from lagwear.errors import LagwearError
from lagwear.tables import Table

DELAY_NAMES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class BuildError(LagwearError):
    pass


def extracted_path(build, cell_name):
    path = Path(build) / "extracted" / f"{cell_name}.spice"
    if not path.is_file():
        raise BuildError(f"{path}: no extracted netlist, run `signoff extract` first (make extract)")
    return path


def cell_netlist_path(build, corner_name, cell_name):
    return Path(build) / corner_name / f"{cell_name}.sp"


def cell_conditions(source, target, cell, kit_cell, corner, ageing, header):
    """Write the cell's netlist for one corner and return what its decks need."""
    netlist.write_cell_netlist(source, target, cell.name, corner, ageing, cell.inputs)
    return deck.Conditions(cell, corner, target, deck.subckt_ports(target, cell.name),
                                   header, kit_cell.max_capacitance)


def kit_grid(kit_cell, arc):
    key = (arc.pin, arc.related_pin, arc.timing_type)
    if key not in kit_cell.delay_grids:
        raise kit.KitError(f"{kit_cell.name}: the kit has no grid for {key}")
    grids_of_arc = kit_cell.delay_grids[key]
    grid = next(iter(grids_of_arc.values()))
    return tuple(grid.index_1), tuple(grid.index_2)


def table_points(conditions, arc, case, pairs, sides=None):
    """Delay points of one arc's output edge at (slew, load) pairs, in the given side states."""
    points = []
    for slew, load in pairs:
        chosen = sides(slew, load) if sides else range(len(case.sides))
        for side in sorted(chosen):
            points.append(characterise.delay_point(conditions, arc, case, side, slew, load))
    return points


def capacitance_points(conditions):
    return [characterise.capacitance_point(conditions, pin, characterise.CAPACITANCE_SLEW_NS)
            for pin in conditions.cell.inputs]


def _judge_levels(conditions, point, values):
    """Raise unless the output starts and ends at the right rails."""
    vdd = conditions.vdd
    limit = deck.RAIL_FRACTION * vdd
    where = (f"{conditions.cell.name} {conditions.corner.name} {point['arc']} "
             f"{point['output']} side {point['side']} slew {point['slew_ns']} load {point['load_pf']}")

    # Refuse a value that is not a number before any comparison, which a NaN would pass
    for name in ("before", "after"):
        if not math.isfinite(values[name]):
            raise ngspice.NgspiceError(f"{where}: {name} is {values[name]}")
    start_rail, end_rail = (0.0, vdd) if point["output"] == "rise" else (vdd, 0.0)
    if abs(values["before"] - start_rail) > limit:
        raise ngspice.NgspiceError(
            f"{where}: output at {values['before']:.3f} V before the edge")
    if abs(values["after"] - end_rail) > limit:
        raise ngspice.NgspiceError(
            f"{where}: output at {values['after']:.3f} V at the end of the window")


def slowest_values(conditions, points, results):
    """Per (arc, output, slew, load): the slowest delay and the largest transition in ns,
    and the side states that gave them."""
    slowest = {}
    for point in points:
        if point["kind"] != "delay":
            continue
        values = results[point["key"]]
        _judge_levels(conditions, point, values)
        key = (point["arc"], point["output"], point["slew_ns"], point["load_pf"])
        for name in ("delay", "transition"):
            if not math.isfinite(values[name]):
                raise ngspice.NgspiceError(
                    f"{conditions.cell.name} {conditions.corner.name} {point['arc']} side {point['side']} "
                    f"slew {point['slew_ns']} load {point['load_pf']}: {name} is {values[name]}")
        delay = (values["delay"] * 1e9, point["side"])
        transition = (values["transition"] * 1e9, point["side"])

        # Keep the slowest side state of the delay and of the transition
        if key in slowest:
            delay = max(delay, slowest[key][0], key=lambda pair: pair[0])
            transition = max(transition, slowest[key][1], key=lambda pair: pair[0])
        slowest[key] = (delay, transition)
    return slowest


def side_tables(points, results):
    """Per (arc, output) and table name: each side state's grid values as a Table, in ns."""
    found = {}
    for point in points:
        if point["kind"] != "delay":
            continue
        values = results[point["key"]]
        delay_name, transition_name = DELAY_NAMES[point["output"]]
        for name, table_name in (("delay", delay_name), ("transition", transition_name)):
            by_side = found.setdefault((point["arc"], point["output"], table_name), {})
            by_side.setdefault(point["side"], {})[(point["slew_ns"], point["load_pf"])] = values[name] * 1e9
    tables = {}
    for key, by_side in found.items():
        slews = sorted({slew for values in by_side.values() for slew, _ in values})
        loads = sorted({load for values in by_side.values() for _, load in values})
        for side, values in by_side.items():
            missing = [pair for pair in ((s, c) for s in slews for c in loads) if pair not in values]
            if missing:
                raise ValueError(f"{key[0]} {key[1]} side {side}: no grid value at slew {missing[0][0]:g} ns, "
                                 f"load {missing[0][1]:g} pF")
            rows = tuple(tuple(values[(s, c)] for c in loads) for s in slews)
            tables.setdefault(key, {})[side] = Table(tuple(slews), tuple(loads), rows)
    return tables


def assemble(conditions, points, results):
    """Tables per arc, keeping the slowest side state, and pin capacitances."""
    vdd = conditions.vdd
    capacitances = {}
    for point in points:
        if point["kind"] == "capacitance":
            values = results[point["key"]]
            rise = -values["rise_charge"] / vdd * 1e12
            fall = values["fall_charge"] / vdd * 1e12
            capacitances[point["pin"]] = (rise, fall)
    slowest = slowest_values(conditions, points, results)

    tables = {}
    axes = {}
    for (arc, output, slew, load) in slowest:
        slews, loads = axes.setdefault((arc, output), (set(), set()))
        slews.add(slew)
        loads.add(load)
    for (arc, output), (slews, loads) in axes.items():
        slews, loads = sorted(slews), sorted(loads)
        delay_name, transition_name = DELAY_NAMES[output]
        delay_rows = [[slowest[(arc, output, s, c)][0][0] for c in loads] for s in slews]
        transition_rows = [[slowest[(arc, output, s, c)][1][0] for c in loads] for s in slews]
        tables.setdefault(arc, {})[delay_name] = Table(tuple(slews), tuple(loads), tuple(map(tuple, delay_rows)))
        tables[arc][transition_name] = Table(tuple(slews), tuple(loads), tuple(map(tuple, transition_rows)))
    return tables, capacitances


def _neighbour_sides(slowest, arc_key, output, grid):
    """Side states that were slowest at any grid point around (slew, load)."""
    index_1, index_2 = grid

    def sides(slew, load):
        i = min(max(bisect_right(index_1, slew) - 1, 0), len(index_1) - 2)
        j = min(max(bisect_right(index_2, load) - 1, 0), len(index_2) - 2)
        chosen = set()
        for s in index_1[i:i + 2]:
            for c in index_2[j:j + 2]:
                delay, transition = slowest[(arc_key, output, s, c)]
                chosen.update((delay[1], transition[1]))
        return chosen
    return sides


def kit_constraint_grid(kit_cell, constraint, table):
    key = (constraint.pin, constraint.related_pin, constraint.timing_type)
    if key not in kit_cell.constraint_grids or table not in kit_cell.constraint_grids[key]:
        raise kit.KitError(f"{kit_cell.name}: the kit has no {table} grid for {key}")
    grid = kit_cell.constraint_grids[key][table]
    return tuple(grid.index_1), tuple(grid.index_2)


def largest_constraints(points, results):
    """Per (arc, table, related slew, constrained slew): the largest value over cases and sides, in ns."""
    largest = {}
    for point in points:
        key = (point["arc"], point["table"], point["related_slew_ns"], point["constrained_slew_ns"])
        value = results[point["key"]]["value"]
        if not math.isfinite(value):
            raise ngspice.NgspiceError(f"{constraints.describe(point)}: value is {value}")
        largest[key] = max(value, largest.get(key, value))
    return largest


def constraint_tables(points, results):
    """Constraint tables per arc key and table name."""
    largest = largest_constraints(points, results)
    axes = {}
    for (arc, table, slew, other) in largest:
        slews, others = axes.setdefault((arc, table), (set(), set()))
        slews.add(slew)
        others.add(other)
    tables = {}
    for (arc, table), (slews, others) in axes.items():
        slews, others = sorted(slews), sorted(others)
        rows = tuple(tuple(largest[(arc, table, s, o)] for o in others) for s in slews)
        tables.setdefault(arc, {})[table] = Table(tuple(slews), tuple(others), rows)
    return tables


def judge_constraints(tables, points, results):
    """Compare off-grid constraint points with each table: {(arc, table): [Point, ...]}."""
    measured = {}
    for (arc, table, slew, other), value in largest_constraints(points, results).items():
        measured.setdefault((arc, table), {})[(slew, other)] = value
    return {key: grids.compare(tables[key[0]][key[1]], values, bound=grids.constraint_bound_ns)
            for key, values in measured.items()}


def gate_judgements(conditions, plan, results):
    """(kind, arc, part, table name, [Point, ...]) for every table of one cell and corner against its gate set."""
    tables, _ = assemble(conditions, plan["grid"], results)
    judged = [("delay", arc, output, name, points)
              for (arc, output, name), points in _judge(conditions, tables, plan["gates"], results).items()]
    if plan["walks"]:
        limits = constraint_tables(plan["walks"], results)
        judged.extend(("constraint", arc, table, table, points) for (arc, table), points
                      in judge_constraints(limits, plan["constraint_gates"], results).items())
    return judged


def constraint_steps(points, results):
    """Transients per constraint table, as {"ARC TABLE": [points, transients]} over its final grid, last probes and gate points."""
    steps = {}
    seen = set()
    for point in points:
        if point["key"] in seen:
            continue
        seen.add(point["key"])
        counts = steps.setdefault(f"{point['arc']} {point['table']}", [0, 0])
        counts[0] += 1
        counts[1] += int(results[point["key"]]["transients"])
    return steps


def _rounded(value):
    """A slew as refinement rounds the index values that it inserts."""
    return float(f"{value:.{grids.INDEX_DIGITS}g}")


def _point_id(walk, slew, other):
    return f"{walk[0]}|{walk[1]}|{walk[2]}|{slew!r}|{other!r}"


def _known_table(known):
    """A Table of values known at every point of a grid, or None where no full grid of two by two is known."""
    slews = sorted({slew for slew, _ in known})
    others = sorted({other for _, other in known})
    if len(slews) < 2 or len(others) < 2 or len(known) != len(slews) * len(others):
        return None
    return Table(tuple(slews), tuple(others), tuple(tuple(known[(s, o)] for o in others) for s in slews))


def _refined_prediction(earlier, probed, slew, other):
    """Value of a grid point that a refinement adds, from the earlier grid and the probes of its case.

    A new grid line runs through the probes of the cells that it splits, so the
    prediction from the earlier grid is corrected by the mean miss of the probes on
    that line next to the point. A point where a probe ran takes its value.
    """
    def probe(s, o):
        return probed.get((_rounded(s), _rounded(o)))

    if probe(slew, other) is not None:
        return probe(slew, other)
    base = grids.predict(earlier, slew, other)
    slews, others = earlier.index_1, earlier.index_2
    beside = []
    if slew not in slews and other in others:
        column = others.index(other)
        beside = [(slew, (low + high) / 2) for low, high in zip(others, others[1:])][max(column - 1, 0):column + 1]
    elif other not in others and slew in slews:
        row = slews.index(slew)
        beside = [((low + high) / 2, other) for low, high in zip(slews, slews[1:])][max(row - 1, 0):row + 1]
    misses = [probe(s, o) - grids.predict(earlier, s, o) for s, o in beside if probe(s, o) is not None]
    return base + sum(misses) / len(misses) if misses else base


def _walk_prediction(before, row, column, slews, others, name):
    """Prediction of a first-round grid point from the points that its walk ran before it.

    Along the first row the value is extrapolated in the constrained slew. On later
    rows the first point extrapolates the two rows above it, and each further point
    carries the step from the row above along its row.
    """
    if not before:
        return None
    if len(before) == 1:
        return constraints.prediction([(name(*before[0]), 1.0)], 0.0, constraints.ONE_POINT_STEP_NS)
    if row == 0:
        near, far = before[-1][1], before[-2][1]
        share = (others[column] - others[near]) / (others[near] - others[far])
        return constraints.prediction([(name(0, near), 1.0 + share), (name(0, far), -share)], 0.0,
                                      constraints.EXTRAPOLATED_STEP_NS)
    if before[-1][0] == row:
        beside = before[-1][1]
        return constraints.prediction([(name(row, beside), 1.0), (name(row - 1, column), 1.0),
                                       (name(row - 1, beside), -1.0)], 0.0, constraints.EXTRAPOLATED_STEP_NS)
    if row == 1:
        return constraints.prediction([(name(0, column), 1.0)], 0.0, constraints.ONE_POINT_STEP_NS)
    share = (slews[row] - slews[row - 1]) / (slews[row - 1] - slews[row - 2])
    return constraints.prediction([(name(row - 1, column), 1.0 + share), (name(row - 2, column), -share)], 0.0,
                                  constraints.EXTRAPOLATED_STEP_NS)


def _table_json(table):
    return {"index_1": table.index_1, "index_2": table.index_2, "values": table.values}


class Cell:
    """One cell's catalogue entry, kit grids and conditions at each corner."""

    def __init__(self, cell, kit_cell, conditions, constraints_wanted=True, constraint_corners=None):
        self.cell = cell
        self.conditions = conditions
        self.constraint_corners = constraint_corners
        self.grids = {}
        self.rounds = {}
        for arc in cell.arcs:
            for case in arc.cases:
                key = (arc.key, case.output)
                self.grids[key] = kit_grid(kit_cell, arc)
                self.rounds[key] = 0
        self.constraint_grids = {}
        self.constraint_rounds = {}
        self.constraint_points = {}
        self.constraint_probes = {}
        self.gate_rounds = {}
        self.steering = {}
        if constraints_wanted:
            for constraint in cell.constraints:
                for case in constraint.cases:
                    key = (constraint.key, case.table)
                    self.constraint_grids[key] = kit_constraint_grid(kit_cell, constraint, case.table)
                    self.constraint_rounds[key] = 0

    def fit_constraint_grid(self, key, grid, steering=None):
        """Take a refined constraint grid, moved off the points that steered it, if each axis fits.

        A grid that does not fit is refused and the table keeps its grid, as at its round limit.
        """
        steering = self.steering.get(key, set()) if steering is None else steering
        first, second = grids.clear_steering(*grid, sorted(steering))
        if max(len(first), len(second)) > grids.CONSTRAINT_AXIS_VALUES:
            print(f"  keep {self.cell.name} {key[0]} {key[1]}: a refined grid of {len(first)} x {len(second)} "
                  f"holds more than {grids.CONSTRAINT_AXIS_VALUES} values on an axis", flush=True)
            return False
        self.constraint_grids[key] = (first, second)
        return True

    def refinements(self, kind):
        """Refinement count per table key of one kind, delay or constraint."""
        return self.rounds if kind == "delay" else self.constraint_rounds

    @property
    def one_side(self):
        return all(len(case.sides) == 1 for arc in self.cell.arcs for case in arc.cases)

    def cases(self):
        for arc in self.cell.arcs:
            for case in arc.cases:
                yield arc, case, (arc.key, case.output)

    def grid_points(self, conditions):
        points = []
        for arc, case, key in self.cases():
            slews, loads = self.grids[key]
            points.extend(table_points(conditions, arc, case, [(s, c) for s in slews for c in loads]))
        return points + capacitance_points(conditions)

    def constraint_cases(self):
        for constraint in self.cell.constraints:
            for number, case in enumerate(constraint.cases):
                if (constraint.key, case.table) in self.constraint_grids:
                    for side in range(len(case.sides)):
                        yield constraint, number, case, side

    def constraint_walks(self, conditions, results):
        """Grid points of every constraint case and side, each with a prediction of its value.

        The first round walks each grid in one order and predicts each point from the
        points before it. A point that a refinement adds is predicted from the earlier
        grid, or takes the value of the probe at its slews, and earlier points keep
        their keys, so that only new points run.
        """
        points = []
        if not self.constraints_at(conditions):
            return points
        corner = conditions.corner.name
        stored = self.constraint_points.setdefault(corner, {})
        probed = self.constraint_probes.get(corner, {})
        for constraint, number, case, side in self.constraint_cases():
            slews, others = self.constraint_grids[(constraint.key, case.table)]
            walk = (constraint.key, number, side)
            known = {coordinates[3:]: results[point["key"]]["value"]
                     for coordinates, point in stored.items() if coordinates[:3] == walk}
            earlier = _known_table(known)
            order = [(row, column) for row in range(len(slews))
                     for column in (range(len(others)) if row % 2 == 0 else reversed(range(len(others))))]
            for place, (row, column) in enumerate(order):
                slew, other = slews[row], others[column]
                if walk + (slew, other) in stored:
                    points.append(stored[walk + (slew, other)])
                    continue
                if earlier is not None:
                    own = {coordinates[3:]: value for coordinates, value in probed.items() if coordinates[:3] == walk}
                    predicted = constraints.prediction((), _refined_prediction(earlier, own, slew, other),
                                                       constraints.NARROW_STEP_NS)
                else:
                    predicted = _walk_prediction(order[:place], row, column, slews, others,
                                                 lambda r, c: _point_id(walk, slews[r], others[c]))
                point = constraints.constraint_point(conditions, constraint, case, side, slew, other, predicted)
                point["case"] = number
                point["id"] = _point_id(walk, slew, other)
                stored[walk + (slew, other)] = point
                points.append(point)
        return points

    def constraints_at(self, conditions):
        return self.constraint_corners is None or conditions.corner.name in self.constraint_corners

    def constraint_checks(self, conditions, grid_points, results, make_set, every_walk=True):
        """Probe or gate points of the constraint grids, each predicted from its case's grid values.

        Without every_walk a point runs only in the cases and side states that were
        largest at one of the four grid points around it.
        """
        if not self.constraints_at(conditions):
            return []
        known = {}
        for point in grid_points:
            walk = (point["arc"], point["case"], point["side"])
            known.setdefault(walk, {})[(point["related_slew_ns"], point["constrained_slew_ns"])] = \
                results[point["key"]]["value"]

        # Find the walks that are largest at each grid point, keeping every walk of a tie
        largest = {}
        for constraint, number, case, side in self.constraint_cases():
            walk = (constraint.key, number, side)
            for pair, value in known[walk].items():
                best = largest.setdefault((constraint.key, case.table), {}).get(pair)
                if best is None or value > best[0]:
                    largest[(constraint.key, case.table)][pair] = (value, {walk})
                elif value == best[0]:
                    best[1].add(walk)

        points = []
        for constraint, number, case, side in self.constraint_cases():
            slews, others = self.constraint_grids[(constraint.key, case.table)]
            walk = (constraint.key, number, side)
            table = _known_table(known[walk])
            for slew, other in make_set(slews, others):
                if not every_walk:
                    row = min(max(bisect_right(slews, slew) - 1, 0), len(slews) - 2)
                    column = min(max(bisect_right(others, other) - 1, 0), len(others) - 2)
                    around = largest[(constraint.key, case.table)]
                    if not any(walk in around[(s, o)][1] for s in slews[row:row + 2] for o in others[column:column + 2]):
                        continue
                predicted = constraints.prediction((), grids.predict(table, slew, other), constraints.NARROW_STEP_NS)
                point = constraints.constraint_point(conditions, constraint, case, side, slew, other, predicted)
                point["case"] = number
                points.append(point)
        return points

    def keep_probes(self, conditions, probes, results):
        """Remember the probe values of one corner, which predict the grid points that a refinement adds."""
        self.constraint_probes[conditions.corner.name] = {
            (point["arc"], point["case"], point["side"], _rounded(point["related_slew_ns"]),
             _rounded(point["constrained_slew_ns"])): results[point["key"]]["value"] for point in probes}

    def check_points(self, conditions, slowest, make_set):
        """Probe or gate points of the current delay grids, in the side states that matter."""
        points = []
        for arc, case, key in self.cases():
            grid = self.grids[key]
            sides = None if slowest is None else _neighbour_sides(slowest, arc.key, case.output, grid)
            points.extend(table_points(conditions, arc, case, make_set(*grid), sides))
        return points


def _judge(conditions, tables, points, results):
    """Compare off-grid points with each table: {(arc, output): [Point, ...]} per table name."""
    slowest = slowest_values(conditions, points, results)
    measured = {}
    for (arc, output, slew, load), (delay, transition) in slowest.items():
        delay_name, transition_name = DELAY_NAMES[output]
        measured.setdefault((arc, output, delay_name), {})[(slew, load)] = delay[0]
        measured.setdefault((arc, output, transition_name), {})[(slew, load)] = transition[0]
    judged = {}
    for (arc, output, name), values in measured.items():
        judged[(arc, output, name)] = grids.compare(tables[arc][name], values)
    return judged


def build_libraries(cell_names, corner_names, spec_path, build="build", jobs=None, cache=None,
                    bench=None, constraint_cells=None, constraint_corners=None, out=None, scheduler=None):
    """Characterise every cell at every corner, refine its grids and write its Liberty file.

    constraint_cells names the cells whose constraint tables are built, and
    constraint_corners the corners where they are; None builds them all. The
    tables and Liberty files go under out, which defaults to the build folder.
    With a scheduler address the decks run on that Dask cluster.
    """
    began = time.monotonic()
    build = Path(build)
    out = build if out is None else Path(out)

    # Judge the inputs, then connect, so that a bad name or a scheduler that does not answer leaves nothing behind
    inputs = judge_inputs(cell_names, corner_names, spec_path, build, constraint_cells, constraint_corners)
    runner = runners.Runner(build, jobs, cache, scheduler, runs=out / "runs")
    try:
        header = kit.read_header()
        cells = prepare_cells(inputs, build, header, constraint_cells, constraint_corners)
        planned, results, dropped = characterise_grids(cells, runner)
        written = write_outputs(cells, planned, results, dropped, header, kit.read_areas(), out)
    finally:
        runner.close()

    # Report the work
    elapsed = time.monotonic() - began
    print(f"lagwear: {runner.transients} transients and {runner.model_loads} model loads run, "
          f"{runner.cached} points from the cache, {elapsed:.1f} s", flush=True)
    if bench:
        write_bench(bench, cells, runner, elapsed)
    return written


def judge_inputs(cell_names, corner_names, spec_path, build, constraint_cells, constraint_corners):
    """Read the specification, corners, cells and extracted netlists, and judge the constraint names.

    Nothing is written, so a bad input leaves the build folder as it was.
    """
    ageing = spec.load(spec_path)
    corners = [ageing.corner(name) for name in corner_names]
    entries = [(catalogue.load_cell(name), kit.read_cell(name)) for name in cell_names]
    for name in constraint_cells or ():
        if name not in cell_names:
            raise BuildError(f"constraint cell {name} is not one of the cells built")
    for name in constraint_corners or ():
        if name not in corner_names:
            raise BuildError(f"constraint corner {name} is not one of the corners built")
    sources = [extracted_path(build, name) for name in cell_names]
    return ageing, corners, entries, sources


def prepare_cells(inputs, build, header, constraint_cells, constraint_corners):
    """Write each judged cell's netlist at every corner."""
    ageing, corners, entries, sources = inputs

    # Write the netlists
    cells = []
    for (cell, kit_cell), source in zip(entries, sources):
        conditions = []
        for corner in corners:
            target = cell_netlist_path(build, corner.name, cell.name)
            conditions.append(cell_conditions(source, target, cell, kit_cell, corner, ageing, header))
        wanted = constraint_cells is None or cell.name in constraint_cells
        cells.append(Cell(cell, kit_cell, conditions, wanted, constraint_corners))
    print(f"lagwear: {len(cells)} cells, {len(corners)} corners", flush=True)
    return cells


def _each(cells):
    for entry in cells:
        for conditions in entry.conditions:
            yield entry, conditions, (entry.cell.name, conditions.corner.name)


def characterise_grids(cells, runner):
    """Refine every grid on its probes, then on its gate points, and judge the final grids.

    Return the plan of every cell and corner, the results and the tables to leave out.
    """
    results = {}
    numbers = itertools.count(1)
    while True:
        planned, missed = refine_grids(cells, runner, results, numbers)
        simulate_gates(cells, planned, runner, results)
        if not refine_on_gates(cells, planned, results, missed):
            break
    left_out = probe_misses(missed)
    return planned, results, gate_misses(cells, planned, results, left_out)


def round_limit(kind):
    return grids.ROUNDS if kind == "delay" else grids.CONSTRAINT_ROUNDS


def refine_grids(cells, runner, results, numbers=None):
    """Simulate the grids and probes, refining each grid until its probes pass or it reaches its round limit.

    Return the plan of every cell and corner and the probe misses of the last round.
    numbers counts the rounds on from those of an earlier call.
    """
    for round_number in numbers or itertools.count(1):
        # Simulate the grids, with the probe points of cells that have one side state
        print(f"lagwear: round {round_number}, grid points", flush=True)
        planned = {}
        for entry, conditions, key in _each(cells):
            plan = {"grid": entry.grid_points(conditions), "walks": entry.constraint_walks(conditions, results),
                    "probes": []}
            if entry.one_side:
                plan["probes"] = entry.check_points(conditions, None, grids.probe_set)
            planned[key] = plan
        results.update(runner.run([(conditions, planned[key]["grid"] + planned[key]["probes"] + planned[key]["walks"])
                                   for _, conditions, key in _each(cells)]))

        # Simulate the other probe points, which start from the grid results
        print(f"lagwear: round {round_number}, probe points", flush=True)
        later = []
        for entry, conditions, key in _each(cells):
            plan = planned[key]
            points = []
            if not entry.one_side:
                slowest = slowest_values(conditions, plan["grid"], results)
                plan["probes"] = entry.check_points(conditions, slowest, grids.probe_set)
                points.extend(plan["probes"])
            plan["constraint_probes"] = entry.constraint_checks(conditions, plan["walks"], results, grids.probe_set,
                                                                every_walk=False)
            later.append((conditions, points + plan["constraint_probes"]))
        results.update(runner.run(later))
        for entry, conditions, key in _each(cells):
            entry.keep_probes(conditions, planned[key]["constraint_probes"], results)

        # Refine where a probe or a side-change estimate missed at any corner
        missed = probe_judgements(cells, planned, results)
        estimated = side_change_judgements(cells, planned, results)
        if not refine_on_probes(missed, estimated):
            return planned, missed


def refine_on_probes(missed, estimated):
    """Refine each table with a probe miss or a side-change estimate miss, unless it is at its round limit.

    An estimate only steers the grid. A table at its limit keeps its grid, and the
    estimate leaves nothing out, since only simulated probes and gate points judge a
    table. Return how many tables were refined.
    """
    refined = 0
    for entry, (kind, arc, part) in sorted({*missed, *estimated}, key=_table_order):
        found = missed.get((entry, (kind, arc, part)), [])
        guessed = estimated.get((entry, (kind, arc, part)), [])
        if entry.refinements(kind)[(arc, part)] >= round_limit(kind):
            if guessed:
                print(f"  keep {entry.cell.name} {arc} {part}: {len(guessed)} side-change estimate misses "
                      f"at the round limit", flush=True)
            continue
        grid_map = entry.grids if kind == "delay" else entry.constraint_grids
        grid = grid_map[(arc, part)]
        if found:
            grid = grids.refine(*grid, [point for _, _, point in found])

        # Draw one slew line and one load line a round, through the worst bend, since
        # each line also straightens the bend in the cells that it crosses
        if guessed:
            _, _, worst = max(guessed, key=lambda item: item[2].ratio)
            grid = grids.refine_at_bends(*grid, [worst])
        if kind == "delay":
            grid_map[(arc, part)] = grid
        elif not entry.fit_constraint_grid((arc, part), grid):
            continue
        entry.refinements(kind)[(arc, part)] += 1
        refined += 1
        first, second = grid_map[(arc, part)]
        estimates = ""
        if guessed:
            estimates = (f", {len(guessed)} side-change estimate misses, worst {worst.error * 1000:.2f} ps against "
                         f"{worst.bound * 1000:.2f} ps at {worst.slew:g} ns, {worst.load:g}")
        print(f"  refine {entry.cell.name} {arc} {part}: {len(found)} probe misses{estimates}, "
              f"grid now {len(first)} x {len(second)}", flush=True)
    return refined


def _table_order(item):
    entry, (kind, arc, part) = item
    return entry.cell.name, kind, arc, part


def refine_on_gates(cells, planned, results, missed):
    """Refine each constraint table whose probes pass but whose gate points miss at any corner.

    A table at its round limit is left as it is. Each missed gate point splits one
    interval, and is kept as a point that steered the table's grid. Return how many
    tables were refined.
    """
    found = {}
    for entry, conditions, key in _each(cells):
        plan = planned[key]
        if not plan["walks"]:
            continue
        limits = constraint_tables(plan["walks"], results)
        for (arc, table), points in judge_constraints(limits, plan["constraint_gates"], results).items():
            if (entry, ("constraint", arc, table)) in missed:
                continue
            for point in points:
                if point.missed:
                    found.setdefault((entry, arc, table), []).append((limits[arc][table], point))

    # Split each table once, judging the axis on the corner of its worst miss
    refined = 0
    for (entry, arc, table), misses in found.items():
        if entry.constraint_rounds[(arc, table)] >= grids.CONSTRAINT_ROUNDS:
            continue
        limit, _ = max(misses, key=lambda pair: pair[1].ratio)
        points = [point for _, point in misses]
        steering = entry.steering.get((arc, table), set()) | {(point.slew, point.load) for point in points}
        if not entry.fit_constraint_grid((arc, table), grids.refine_on_gates(limit, points), steering):
            continue
        entry.constraint_rounds[(arc, table)] += 1
        entry.gate_rounds[(arc, table)] = entry.gate_rounds.get((arc, table), 0) + 1
        entry.steering[(arc, table)] = steering
        refined += 1
        first, second = entry.constraint_grids[(arc, table)]
        print(f"  refine {entry.cell.name} {arc} {table}: {len(points)} gate point misses, "
              f"grid now {len(first)} x {len(second)}", flush=True)
    return refined


def probe_judgements(cells, planned, results):
    """Probe misses per (cell entry, (kind, arc, part)), as (table name, corner name, Point)."""
    missed = {}
    for entry, conditions, key in _each(cells):
        plan = planned[key]
        tables, _ = assemble(conditions, plan["grid"], results)
        judged = [("delay", arc, output, name, points) for (arc, output, name), points
                  in _judge(conditions, tables, plan["probes"], results).items()]
        if plan["walks"]:
            limits = constraint_tables(plan["walks"], results)
            judged.extend(("constraint", arc, table, table, points) for (arc, table), points
                          in judge_constraints(limits, plan["constraint_probes"], results).items())
        for kind, arc, part, name, points in judged:
            for point in points:
                if point.missed:
                    missed.setdefault((entry, (kind, arc, part)), []).append((name, conditions.corner.name, point))
    return missed


def side_change_judgements(cells, planned, results):
    """Estimated misses of the delay tables of multi-side cells, per (cell entry, ("delay", arc, output)),
    as (table name, corner name, Estimate)."""
    estimated = {}
    for entry, conditions, key in _each(cells):
        if entry.one_side:
            continue
        for (arc, output, name), by_side in side_tables(planned[key]["grid"], results).items():
            for estimate in grids.side_change_estimates(by_side):
                if estimate.missed:
                    estimated.setdefault((entry, ("delay", arc, output)), []).append(
                        (name, conditions.corner.name, estimate))
    return estimated


def simulate_gates(cells, planned, runner, results):
    """Simulate the delay and constraint gate points of the final grids once."""
    print("lagwear: gate points", flush=True)
    for entry, conditions, key in _each(cells):
        plan = planned[key]
        slowest = None if entry.one_side else slowest_values(conditions, plan["grid"], results)
        plan["gates"] = entry.check_points(conditions, slowest, grids.gate_set)
        plan["constraint_gates"] = entry.constraint_checks(conditions, plan["walks"], results, grids.gate_set)
    results.update(runner.run([(conditions, planned[key]["gates"] + planned[key]["constraint_gates"])
                               for _, conditions, key in _each(cells)]))


def probe_misses(missed):
    """Tables whose final probes miss, per (cell, corner), with the worst point there.

    The probes of the final grids steered nothing, so each corner is judged by its own.
    """
    left_out = {}
    for (entry, key), found in missed.items():
        for corner_name in sorted({corner for _, corner, _ in found}):
            name, _, point = max((item for item in found if item[1] == corner_name), key=lambda item: item[2].ratio)
            left_out.setdefault((entry.cell.name, corner_name), {})[key] = (name, corner_name, point)
            print(f"lagwear: left out {entry.cell.name} {key[1]} {key[2]} at {corner_name}: probe of {name} "
                  f"misses by {point.error * 1000:.2f} ps against {point.bound * 1000:.2f} ps at "
                  f"{point.slew:g} ns, {point.load:g}, after {entry.refinements(key[0])[key[1:]]} refinements",
                  flush=True)
    return left_out


def gate_misses(cells, planned, results, left_out):
    """Tables to leave out per (cell, corner): those whose probes missed, and those whose gate points miss there."""
    dropped = {}
    for entry, conditions, key in _each(cells):
        dropped[key] = list(left_out.get(key, {}))
        for kind, arc, part, name, points in gate_judgements(conditions, planned[key], results):
            if (kind, arc, part) in left_out.get(key, {}):
                continue
            point = grids.worst(points)
            if point.missed:
                dropped[key].append((kind, arc, part))
                print(f"lagwear: left out {entry.cell.name} {arc} {part} at {conditions.corner.name}: "
                      f"gate point of {name} misses by {point.error * 1000:.2f} ps against "
                      f"{point.bound * 1000:.2f} ps at {point.slew:g} ns, {point.load:g}", flush=True)
                continue

            # Leave out a table whose final gate set holds a point that steered its grid
            if kind == "constraint":
                steered = grids.steering_on_gates(*entry.constraint_grids[(arc, part)],
                                                  sorted(entry.steering.get((arc, part), ())))
                if steered:
                    dropped[key].append((kind, arc, part))
                    print(f"lagwear: left out {entry.cell.name} {arc} {part} at {conditions.corner.name}: "
                          f"its gate set holds {len(steered)} points that steered its grid, first at "
                          f"{steered[0][0]:g} and {steered[0][1]:g} ns", flush=True)
    return dropped


def write_outputs(cells, planned, results, dropped, header, areas, out):
    """Write the tables with their gate values, and the Liberty file, of every cell and corner."""
    written = []
    for entry, conditions, key in _each(cells):
        plan = planned[key]
        data, tables, capacitances, limits = table_data(entry, conditions, plan, results, dropped[key])
        cell, corner = conditions.cell, conditions.corner
        data_path = out / "tables" / corner.name / f"{cell.name}.json"
        data_path.parent.mkdir(parents=True, exist_ok=True)
        data_path.write_text(json.dumps(data, indent=1))
        dropped_delays = {arc for kind, arc, _ in dropped[key] if kind == "delay"}
        text = liberty.render(cell, corner, header, areas[cell.name], tables, capacitances,
                              left_out=dropped_delays, constraints=limits)
        target = out / "liberty" / corner.name / f"{cell.name}.lib"
        size = liberty.write(target, text)
        written.append(target)
        print(f"  wrote {target} ({size} bytes)", flush=True)
    return written


def table_data(entry, conditions, plan, results, dropped):
    """The JSON record of one cell and corner, and the tables that its Liberty file holds."""
    dropped_delays = {(arc, part) for kind, arc, part in dropped if kind == "delay"}
    dropped_limits = {(arc, part) for kind, arc, part in dropped if kind == "constraint"}
    tables, capacitances = assemble(conditions, plan["grid"], results)
    for arc_key, output in dropped_delays:
        for name in DELAY_NAMES[output]:
            tables[arc_key].pop(name)
        if not tables[arc_key]:
            tables.pop(arc_key)
    gate = {}
    for (arc_key, output, slew, load), (delay, transition) in slowest_values(
            conditions, plan["gates"], results).items():
        if (arc_key, output) in dropped_delays:
            continue
        delay_name, transition_name = DELAY_NAMES[output]
        gate.setdefault(arc_key, {}).setdefault(delay_name, []).append([slew, load, delay[0]])
        gate[arc_key].setdefault(transition_name, []).append([slew, load, transition[0]])
    data = {
        "delays": {arc: {name: _table_json(table) for name, table in named.items()}
                   for arc, named in tables.items()},
        "capacitances": {pin: list(pair) for pin, pair in capacitances.items()},
        "gate": gate,
        "refinements": {f"{arc} {output}": count for (arc, output), count in entry.rounds.items()},
        "left_out": [f"{arc} {part}" for _, arc, part in dropped],
    }

    # Add the constraint tables and their gate values
    limits = {}
    if plan["walks"]:
        limits = constraint_tables(plan["walks"], results)
        for arc_key, table in dropped_limits:
            limits[arc_key].pop(table)
            if not limits[arc_key]:
                limits.pop(arc_key)
        limit_gate = {}
        for (arc_key, table, slew, other), value in largest_constraints(plan["constraint_gates"], results).items():
            if (arc_key, table) not in dropped_limits:
                limit_gate.setdefault(arc_key, {}).setdefault(table, []).append([slew, other, value])
        data["constraints"] = {arc: {name: _table_json(table) for name, table in named.items()}
                               for arc, named in limits.items()}
        data["constraint_gate"] = limit_gate
        data["constraint_refinements"] = {f"{arc} {table}": count for (arc, table), count
                                          in entry.constraint_rounds.items()}
        data["constraint_gate_refinements"] = {f"{arc} {table}": count for (arc, table), count
                                               in entry.gate_rounds.items()}
        data["constraint_steering"] = {f"{arc} {table}": sorted(points) for (arc, table), points
                                       in entry.steering.items()}
        data["constraint_steps"] = constraint_steps(
            plan["walks"] + plan["constraint_probes"] + plan["constraint_gates"], results)
    return data, tables, capacitances, limits


def write_bench(path, cells, runner, elapsed):
    """Transients, model loads and CPU time per cell and corner against the table points.

    A table point is a grid point of one output edge's delay and transition tables, or
    of one constraint table. A constraint point is one run of a constraint deck, at a
    grid, probe or gate point, and its CPU time holds its share of the model loads.
    """
    def ratio(numerator, denominator, digits=2):
        return f"{numerator / denominator:.{digits}f}" if denominator else "-"

    rows = [["cell", "corner", "transients", "model loads", "CPU s", "table points", "transients per point",
             "constraint points", "transients per constraint point", "CPU s per constraint point"]]
    total = [0, 0, 0.0, 0, 0, 0, 0.0]
    for entry in cells:
        table_points = sum(len(first) * len(second) for first, second in
                           [*entry.grids.values(), *getattr(entry, "constraint_grids", {}).values()])
        for conditions in entry.conditions:
            transients, loads, cpu, points, limit_transients, limit_cpu = runner.usage.get(
                (entry.cell.name, conditions.corner.name), (0, 0, 0.0, 0, 0, 0.0))
            rows.append([entry.cell.name, conditions.corner.name, str(transients), str(loads), f"{cpu:.1f}",
                         str(table_points), ratio(transients, table_points), str(points),
                         ratio(limit_transients, points), ratio(limit_cpu, points, 3)])
            for index, value in enumerate((transients, loads, cpu, table_points, points, limit_transients,
                                           limit_cpu)):
                total[index] += value
    rows.append(["all", "", str(total[0]), str(total[1]), f"{total[2]:.1f}", str(total[3]),
                 ratio(total[0], total[3]), str(total[4]), ratio(total[5], total[4]), ratio(total[6], total[4], 3)])
    text = "\n".join(aligned(rows)) + f"\n\nWall time {elapsed:.1f} s on {runner.jobs} parallel runs.\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="", flush=True)

"""Library build"""

import json
import time
from pathlib import Path

from lagwear import cells as catalogue
from lagwear import characterise, kit, liberty, netlist, spec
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


def _delay_grid(kit_cell, arc):
    key = (arc.pin, arc.related_pin, arc.timing_type)
    if key not in kit_cell.delay_grids:
        raise kit.KitError(f"{kit_cell.name}: the kit has no grid for {key}")
    grids = kit_cell.delay_grids[key]
    grid = next(iter(grids.values()))
    return grid.index_1, grid.index_2


def plan_cell(conditions, kit_cell):
    """Points of every delay arc and every capacitance of one cell and corner."""
    cell = conditions.cell
    points = []
    for arc in cell.arcs:
        slews, loads = _delay_grid(kit_cell, arc)
        for case in arc.cases:
            for side in range(len(case.sides)):
                for slew in slews:
                    for load in loads:
                        points.append(characterise.delay_point(
                            conditions, arc, case, side, slew, load))
    for pin in cell.inputs:
        points.append(characterise.capacitance_point(
            conditions, pin, characterise.CAPACITANCE_SLEW_NS))
    return points


def _judge_levels(conditions, point, values):
    """Raise unless the output starts and ends at the right rails."""
    vdd = conditions.vdd
    limit = characterise.RAIL_FRACTION * vdd
    start_rail, end_rail = (0.0, vdd) if point["output"] == "rise" else (vdd, 0.0)
    where = (f"{conditions.cell.name} {conditions.corner.name} {point['arc']} "
             f"{point['output']} side {point['side']} slew {point['slew_ns']} load {point['load_pf']}")
    if abs(values["before"] - start_rail) > limit:
        raise characterise.ngspice.NgspiceError(
            f"{where}: output at {values['before']:.3f} V before the edge")
    if abs(values["after"] - end_rail) > limit:
        raise characterise.ngspice.NgspiceError(
            f"{where}: output at {values['after']:.3f} V at the end of the window")


def assemble(conditions, points, results):
    """Tables per arc, keeping the slowest side state, and pin capacitances."""
    vdd = conditions.vdd
    slowest = {}
    capacitances = {}
    for point in points:
        values = results[point["key"]]
        if point["kind"] == "capacitance":
            rise = -values["rise_charge"] / vdd * 1e12
            fall = values["fall_charge"] / vdd * 1e12
            capacitances[point["pin"]] = (rise, fall)
            continue
        _judge_levels(conditions, point, values)
        key = (point["arc"], point["output"], point["slew_ns"], point["load_pf"])
        delay_ns = values["delay"] * 1e9
        transition_ns = values["transition"] * 1e9

        # Keep the slowest side state of the delay and of the transition
        if key in slowest:
            delay_ns = max(delay_ns, slowest[key][0])
            transition_ns = max(transition_ns, slowest[key][1])
        slowest[key] = (delay_ns, transition_ns)

    tables = {}
    axes = {}
    for (arc, output, slew, load) in slowest:
        slews, loads = axes.setdefault((arc, output), (set(), set()))
        slews.add(slew)
        loads.add(load)
    for (arc, output), (slews, loads) in axes.items():
        slews, loads = sorted(slews), sorted(loads)
        delay_name, transition_name = DELAY_NAMES[output]
        delay_rows = [[slowest[(arc, output, s, c)][0] for c in loads] for s in slews]
        transition_rows = [[slowest[(arc, output, s, c)][1] for c in loads] for s in slews]
        tables.setdefault(arc, {})[delay_name] = Table(tuple(slews), tuple(loads), tuple(map(tuple, delay_rows)))
        tables[arc][transition_name] = Table(tuple(slews), tuple(loads), tuple(map(tuple, transition_rows)))
    return tables, capacitances


def _tables_json(tables, capacitances):
    return {
        "delays": {arc: {name: {"index_1": t.index_1, "index_2": t.index_2, "values": t.values}
                         for name, t in named.items()} for arc, named in tables.items()},
        "capacitances": {pin: list(pair) for pin, pair in capacitances.items()},
    }


def build_libraries(cell_names, corner_names, spec_path, build="build", jobs=None):
    """Characterise every cell at every corner and write its Liberty file."""
    began = time.monotonic()
    build = Path(build)
    ageing = spec.load(spec_path)
    header = kit.read_header()
    areas = kit.read_areas()
    runner = characterise.Runner(build, jobs)

    # Judge the corners and cells before any netlist is read
    corners = [ageing.corner(name) for name in corner_names]
    cells = [(catalogue.load_cell(name), kit.read_cell(name)) for name in cell_names]
    sources = [extracted_path(build, name) for name in cell_names]

    # Write the netlists and plan the points
    work = []
    for (cell, kit_cell), source in zip(cells, sources):
        for corner in corners:
            target = cell_netlist_path(build, corner.name, cell.name)
            netlist.write_cell_netlist(source, target, cell.name, corner, ageing, cell.inputs)
            conditions = characterise.Conditions(
                cell, corner, target, characterise.subckt_ports(target, cell.name), header)
            work.append((conditions, plan_cell(conditions, kit_cell)))
    total = sum(len(points) for _, points in work)
    print(f"lagwear: {len(cell_names)} cells, {len(corner_names)} corners, {total} points", flush=True)

    # Simulate every uncached point
    results = runner.run(work)

    # Write the tables and the libraries
    written = []
    for conditions, points in work:
        tables, capacitances = assemble(conditions, points, results)
        cell, corner = conditions.cell, conditions.corner
        data_path = build / "tables" / corner.name / f"{cell.name}.json"
        data_path.parent.mkdir(parents=True, exist_ok=True)
        data_path.write_text(json.dumps(_tables_json(tables, capacitances), indent=1))
        text = liberty.render(cell, corner, header, areas[cell.name], tables, capacitances)
        target = build / "liberty" / corner.name / f"{cell.name}.lib"
        size = liberty.write(target, text)
        written.append(target)
        print(f"  wrote {target} ({size} bytes)", flush=True)
    elapsed = time.monotonic() - began
    print(f"lagwear: {runner.transients} transients and {runner.model_loads} model loads run, "
          f"{runner.cached} points from the cache, {elapsed:.1f} s", flush=True)
    return written

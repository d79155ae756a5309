"""Cell datasheets"""

import json
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from matplotlib.colors import Normalize  # noqa: E402

from lagwear import build as builder  # noqa: E402
from lagwear import cells as catalogue  # noqa: E402
from lagwear import kit, spec  # noqa: E402
from lagwear import runner as runners  # noqa: E402
from lagwear.checks.report import aligned  # noqa: E402
from lagwear.checks import pending, unseen  # noqa: E402
from lagwear.errors import LagwearError  # noqa: E402
from lagwear.tables import Table  # noqa: E402

EXTRAPOLATED = "extrapolated above 125 C"
DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
FIGURE_DPI = 90
COLOUR_MAP = "RdBu_r"

# Print a value in its cell of the map only where the cell is this wide, in points
TEXT_POINTS = 26

# Ages of the degradation curves, by name and in years
CURVE_AGES = (("1d", 1 / 365.25), ("1w", 7 / 365.25), ("1mo", 1 / 12), ("3mo", 0.25), ("1y", 1.0), ("3y", 3.0),
              ("10y", 10.0))

# Largest difference between a curve point and its library table entry, in ns
CURVE_MATCH_NS = 0.0001

# Paths whose last change names the sources of a datasheet
SOURCE_PATHS = ("lagwear", "cells", "ageing", "pyproject.toml")


class DatasheetError(LagwearError, RuntimeError):
    pass


@dataclass(frozen=True)
class Built:
    """The table file of one cell at one corner."""
    corner: spec.Corner
    data: dict


def read_tables(build, corner, cell_name):
    """The table file of a cell at a corner; a missing or garbled file raises."""
    path = Path(build) / "tables" / corner.name / f"{cell_name}.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no table file")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not a table file ({error.__class__.__name__})") from error
    if not isinstance(data, dict) or not isinstance(data.get("delays"), dict):
        raise DatasheetError(f"{path}: not a table file (no delays)")
    return Built(corner, data)


def table_of(record, where):
    """A Table from its JSON record; a record that is not a full table raises."""
    try:
        table = Table(tuple(float(value) for value in record["index_1"]),
                      tuple(float(value) for value in record["index_2"]),
                      tuple(tuple(float(value) for value in row) for row in record["values"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{where}: not a table ({error.__class__.__name__})") from error
    if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
        raise DatasheetError(f"{where}: values do not match the index")
    return table


def degradation(fresh: Table, aged: Table, where):
    """Aged minus fresh in ps at every grid point; tables on different grids raise."""
    if fresh.index_1 != aged.index_1 or fresh.index_2 != aged.index_2:
        raise DatasheetError(f"{where}: the fresh and aged grids differ")
    return numpy.array([[(a - f) * 1000.0 for f, a in zip(fresh_row, aged_row)]
                        for fresh_row, aged_row in zip(fresh.values, aged.values)])


def percent_of_aged(fresh: Table, aged: Table):
    """Aged minus fresh in percent of the aged value, masked where the aged value is not above zero."""
    result = numpy.full((len(aged.index_1), len(aged.index_2)), numpy.nan)
    for row, (fresh_row, aged_row) in enumerate(zip(fresh.values, aged.values)):
        for column, (f, a) in enumerate(zip(fresh_row, aged_row)):
            if a > 0:
                result[row, column] = (a - f) / a * 100.0
    return result


def _edges(values):
    """Cell edges around each grid value, halfway on a log scale, so that every value sits in its own cell."""
    logs = numpy.log10(values)
    middles = (logs[1:] + logs[:-1]) / 2
    first = logs[0] - (middles[0] - logs[0])
    last = logs[-1] + (logs[-1] - middles[-1])
    return 10 ** numpy.concatenate(([first], middles, [last]))


def heat_map(axes, index_1, index_2, values, limit, first_name, other_name):
    """Draw one map on a signed scale from -limit to limit, with every grid point marked."""
    index_1, index_2 = numpy.asarray(index_1), numpy.asarray(index_2)
    mesh = axes.pcolormesh(_edges(index_2), _edges(index_1), numpy.ma.masked_invalid(values),
                           cmap=COLOUR_MAP, norm=Normalize(-limit, limit), shading="flat")
    axes.set_xscale("log")
    axes.set_yscale("log")
    loads, slews = numpy.meshgrid(index_2, index_1)
    axes.plot(loads.ravel(), slews.ravel(), ".", color="black", markersize=2)

    # Mark the zero line where the values cross it
    finite = values[numpy.isfinite(values)]
    if finite.size and finite.min() < 0 < finite.max() and min(values.shape) > 1:
        axes.contour(index_2, index_1, numpy.nan_to_num(values), levels=[0.0], colors="black", linewidths=0.8)

    # Print each value where its cell is wide enough
    figure_width = axes.get_figure().get_size_inches()[0] * 72 * axes.get_position().width
    cell_points = figure_width / max(len(index_2), 1)
    if cell_points >= TEXT_POINTS:
        for row, slew in enumerate(index_1):
            for column, load in enumerate(index_2):
                value = values[row, column]
                text = "n/a" if not math.isfinite(value) else f"{value:.0f}" if abs(value) >= 10 else f"{value:.1f}"
                axes.text(load, slew, text, ha="center", va="center", fontsize=6)
    axes.set_xlabel(other_name)
    axes.set_ylabel(first_name)
    return mesh


def figure(maps, title, unit, other_name, path, first_name="input slew, ns"):
    """One figure of maps, each (label, index_1, index_2, values), on one signed colour scale."""
    finite = [numpy.abs(values[numpy.isfinite(values)]) for _, _, _, values in maps]
    finite = [values for values in finite if values.size]
    if not finite:
        raise DatasheetError(f"{title}: no finite value to draw")

    # Give maps that are zero everywhere a scale of 1, since a scale needs a width
    limit = max(float(values.max()) for values in finite)
    limit = limit if limit > 0 else 1.0
    columns = len(maps)
    plot, axes = plt.subplots(1, columns, figsize=(3.4 * columns + 1.0, 3.1), squeeze=False, layout="constrained")
    meshes = []
    for place, (label, index_1, index_2, values) in zip(axes[0], maps):
        meshes.append(heat_map(place, index_1, index_2, values, limit, first_name, other_name))
        place.set_title(label, fontsize=8)
    bar = plot.colorbar(meshes[0], ax=axes[0].tolist(), shrink=0.9)
    bar.set_label(unit)
    bar.ax.axhline(0.0, color="black", linewidth=1.0)
    plot.suptitle(title, fontsize=9)
    path.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(path, dpi=FIGURE_DPI)
    plt.close(plot)
    return meshes


def source_commit():
    """The last commit that changed the sources, so that a later commit of other files makes the same text,
    marked where the sources hold uncommitted changes; 'unknown' outside a work tree."""
    root = Path(__file__).resolve().parent.parent
    try:
        done = subprocess.run(["git", "log", "-1", "--format=%h", "--abbrev=12", "--", *SOURCE_PATHS], cwd=root,
                              capture_output=True, text=True, timeout=30)
        changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCE_PATHS], cwd=root,
                                 capture_output=True, text=True, timeout=30)
    except OSError:
        return "unknown"
    if done.returncode != 0 or not done.stdout.strip():
        return "unknown"
    return done.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def _pairs(corners):
    """(fresh, [aged corners]) per temperature, in spec order; an aged corner without its fresh twin raises."""
    by_temperature = {}
    for corner in corners:
        by_temperature.setdefault(corner.temperature_c, []).append(corner)
    pairs = []
    for temperature, group in by_temperature.items():
        fresh = [corner for corner in group if corner.age_years == 0]
        aged = [corner for corner in group if corner.age_years > 0]
        if aged and not fresh:
            raise DatasheetError(f"corner {aged[0].name} has no fresh corner at {temperature:g} C")
        if fresh:
            pairs.append((fresh[0], aged))
    return pairs


def _label(corner):
    text = f"{corner.temperature_c:g} C, {corner.age_name}"
    return f"{text} ({EXTRAPOLATED})" if corner.extrapolated else text


def _part(table):
    """The part by which the build leaves a table out: its output edge, or the constraint table's name."""
    return table if table.endswith("_constraint") else table.replace("cell_", "").split("_")[0]


def _left_out_note(built, key, pending_rows, cell_name, scope):
    """Why a table is missing at a corner: the pending row of a table that the build left out, else that it
    was not built there."""
    arc, table = key
    if f"{arc} {_part(table)}" not in built.data.get("left_out", []):
        return f"not built at {built.corner.name}"
    wanted = unseen.left_out_key(scope, cell_name, built.corner.name, arc, _part(table))
    for row_key, reason in pending_rows:
        if row_key == wanted:
            return reason
    return f"left out by the build at {built.corner.name}, and no pending row {wanted} names it"


def _left_out_keys(built, names):
    """(arc, table) of each table of names that the build's table file lists as left out."""
    found = set()
    for entry in built.data.get("left_out", []):
        arc, _, part = entry.rpartition(" ")
        found.update((arc, name) for name in names if _part(name) == part)
    return found


def _tables(built, group):
    return {(arc, name): record for arc, named in built.data.get(group, {}).items() for name, record in named.items()}


class Sheet:
    """The datasheet of one cell, written section by section."""

    def __init__(self, cell, builts, out, pending_rows, scope):
        self.cell = cell
        self.builts = builts
        self.folder = out / cell.name
        self.pending_rows = pending_rows
        self.scope = scope
        self.lines = []
        self.figures = []

    def add(self, *lines):
        self.lines.extend(lines)

    def degradation_section(self, heading, group, names, percent, other_name):
        """Heat maps of aged minus fresh for each table of one group, per temperature and age."""
        self.add(f"## {heading}", "")
        fresh_tables = {}
        for fresh, aged in _pairs([built.corner for built in self.builts]):
            fresh_tables[fresh.name] = _tables(self._built(fresh), group)
        keys = sorted({key for tables in fresh_tables.values() for key in tables if key[1] in names}
                      | {key for built in self.builts for key in _tables(built, group) if key[1] in names}
                      | {key for built in self.builts for key in _left_out_keys(built, names)})
        if not keys:
            self.add("The build holds no such table.", "")
            return
        for arc, name in keys:
            maps, percents, missing = [], [], []
            for fresh, aged_corners in _pairs([built.corner for built in self.builts]):
                fresh_record = fresh_tables[fresh.name].get((arc, name))
                for aged in aged_corners:
                    aged_record = _tables(self._built(aged), group).get((arc, name))
                    if fresh_record is None or aged_record is None:
                        lost = fresh if fresh_record is None else aged
                        missing.append((_label(aged), _left_out_note(self._built(lost), (arc, name),
                                                                     self.pending_rows, self.cell.name, self.scope)))
                        continue
                    where = f"{self.cell.name} {arc} {name} {aged.name}"
                    fresh_table = table_of(fresh_record, where)
                    aged_table = table_of(aged_record, where)
                    label = _label(aged)
                    maps.append((label, aged_table.index_1, aged_table.index_2,
                                 degradation(fresh_table, aged_table, where)))
                    if percent:
                        percents.append((label, aged_table.index_1, aged_table.index_2,
                                         percent_of_aged(fresh_table, aged_table)))
            self.add(f"### {arc} {name}", "")
            if maps:
                name_part = f"{arc}.{name}".replace("/", "_")
                self._draw(maps, f"{arc} {name}, aged minus fresh", "ps", other_name,
                           f"{name_part}.png", "aged minus fresh, ps")
                if percent:
                    self._draw(percents, f"{arc} {name}, aged minus fresh in % of aged",
                               "% of aged", other_name, f"{name_part}.percent.png",
                               "aged minus fresh in percent of the aged value (blank where aged is not above 0)")
                self.add(self._extremes(maps), "")
            for label, note in missing:
                self.add(f"Not drawn at {label}: {note}", "")

    def _built(self, corner):
        for built in self.builts:
            if built.corner.name == corner.name:
                return built
        raise DatasheetError(f"{self.cell.name}: no table file at {corner.name}")

    def _draw(self, maps, title, unit, other_name, file_name, caption):
        path = self.folder / file_name
        first_name = "related pin slew, ns" if other_name.startswith("constrained") else "input slew, ns"
        figure(maps, title, unit, other_name, path, first_name)
        self.figures.append(path)
        labels = "; ".join(label for label, _, _, _ in maps)
        self.add(f"![{caption}, at {labels}]({self.cell.name}/{file_name})", "")

    @staticmethod
    def _extremes(maps):
        parts = []
        for label, _, _, values in maps:
            parts.append(f"{label}: {numpy.nanmin(values):+.1f} to {numpy.nanmax(values):+.1f} ps")
        return "Range of aged minus fresh: " + "; ".join(parts) + "."


def curve_corner(ageing, temperature_c, age_name, age_years):
    """A corner of the degradation curves, named as the spec names its own corners."""
    template = ageing.corners[0]
    name = spec.corner_name(template.process, temperature_c, template.vdd, age_name)
    return spec.Corner(name=name, process=template.process, vdd=template.vdd, temperature_c=temperature_c,
                       age_name=age_name, age_years=age_years, extrapolated=temperature_c > ageing.reference_c)


def reference_points(table: Table):
    """The smallest, a middle and the largest (slew, load) of a grid."""
    middle_1, middle_2 = len(table.index_1) // 2, len(table.index_2) // 2
    return [(table.index_1[0], table.index_2[0]), (table.index_1[middle_1], table.index_2[middle_2]),
            (table.index_1[-1], table.index_2[-1])]


def curve_plan(cell, fresh_built):
    """(arc, case, delay table name, reference points) of every delay arc and edge the fresh tables hold."""
    plan = []
    for arc in cell.arcs:
        for case in arc.cases:
            name = f"cell_{case.output}"
            record = fresh_built.data["delays"].get(arc.key, {}).get(name)
            if record is not None:
                plan.append((arc, case, name, reference_points(table_of(record, f"{cell.name} {arc.key} {name}"))))
    return plan


def simulate_curves(cell, plan, ageing, build, runner):
    """Slowest delay in ns per (temperature, age name, arc key, output, slew, load), from direct runs."""
    kit_cell, header = kit.read_cell(cell.name), kit.read_header()
    source = builder.extracted_path(build, cell.name)
    jobs, settings = [], []
    for temperature in sorted({corner.temperature_c for corner in ageing.corners}):
        for age_name, years in (("fresh", 0.0),) + CURVE_AGES:
            corner = curve_corner(ageing, temperature, age_name, years)
            conditions = builder.cell_conditions(source, builder.cell_netlist_path(build, corner.name, cell.name),
                                                 cell, kit_cell, corner, ageing, header)
            points = []
            for arc, case, _, pairs in plan:
                points.extend(builder.table_points(conditions, arc, case, pairs))
            jobs.append((conditions, points))
            settings.append((temperature, age_name, conditions, points))
    results = runner.run(jobs)
    values = {}
    for temperature, age_name, conditions, points in settings:
        for (arc_key, output, slew, load), (delay, _) in builder.slowest_values(conditions, points, results).items():
            values[(temperature, age_name, arc_key, output, slew, load)] = delay[0]
    return values


def check_curves(cell, plan, values, builts):
    """Raise unless every curve point at an age the build holds equals its library table entry."""
    checked = 0
    for built in builts:
        corner = built.corner
        for arc, case, name, pairs in plan:
            record = built.data["delays"].get(arc.key, {}).get(name)
            if record is None:
                continue
            table = table_of(record, f"{cell.name} {arc.key} {name} {corner.name}")
            for slew, load in pairs:
                simulated = values[(corner.temperature_c, corner.age_name, arc.key, case.output, slew, load)]
                entry = table.values[table.index_1.index(slew)][table.index_2.index(load)]
                if abs(simulated - entry) > CURVE_MATCH_NS:
                    raise DatasheetError(
                        f"{cell.name} {arc.key} {name} at {corner.name}, slew {slew:g} ns, load {load:g} pF: "
                        f"the curve run gives {simulated * 1000:.3f} ps and the table {entry * 1000:.3f} ps")
                checked += 1
    return checked


def curve_figure(title, lines, path):
    """Degradation in ps against age in years, one line per (label, ages, values)."""
    plot, axes = plt.subplots(figsize=(4.6, 3.1), layout="constrained")
    for label, ages, degradations in lines:
        axes.plot(ages, degradations, marker="o", markersize=3, label=label)
    axes.set_xscale("log")
    axes.axhline(0.0, color="black", linewidth=0.8)
    axes.set_xlabel("age, years")
    axes.set_ylabel("aged minus fresh, ps")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6)
    path.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(path, dpi=FIGURE_DPI)
    plt.close(plot)


def study_corners(ageing, temperature_c):
    """The fresh and 10-year corners of a study temperature, which write no library."""
    return [curve_corner(ageing, temperature_c, "fresh", 0.0), curve_corner(ageing, temperature_c, "10y", 10.0)]


def grid_tables(cell, fresh_built, corners, ageing, build, runner, netlist_of):
    """Delay and transition tables at each corner on the delay grids of the fresh table file, with no
    refinement, as table data per corner name. netlist_of gives each corner's netlist path."""
    kit_cell, header = kit.read_cell(cell.name), kit.read_header()
    source = builder.extracted_path(build, cell.name)
    jobs = []
    for corner in corners:
        conditions = builder.cell_conditions(source, netlist_of(corner), cell, kit_cell, corner, ageing, header)
        points = []
        for arc in cell.arcs:
            for case in arc.cases:
                record = fresh_built.data["delays"].get(arc.key, {}).get(f"cell_{case.output}")
                if record is None:
                    continue
                grid = table_of(record, f"{cell.name} {arc.key} {case.output}")
                points.extend(builder.table_points(conditions, arc, case,
                                                   [(slew, load) for slew in grid.index_1 for load in grid.index_2]))
        jobs.append((conditions, points))
    results = runner.run(jobs)
    found = {}
    for corner, (conditions, points) in zip(corners, jobs):
        assembled, _ = builder.assemble(conditions, points, results)
        found[corner.name] = {"delays": {arc: {name: {"index_1": list(value.index_1), "index_2": list(value.index_2),
                                                      "values": [list(row) for row in value.values]}
                                               for name, value in named.items()}
                                         for arc, named in assembled.items()}}
    return found


def simulate_study(cell, fresh_built, corners, build, tables, runner, ageing):
    """Delay and transition tables at each study corner on the grids of the fresh table file, written as
    table files under TABLES/study; return their Built records."""
    found = grid_tables(cell, fresh_built, corners, ageing, build, runner,
                        lambda corner: builder.cell_netlist_path(build, corner.name, cell.name))
    builts = []
    for corner in corners:
        data = {**found[corner.name], "extrapolated": EXTRAPOLATED, "left_out": []}
        path = Path(tables) / "study" / corner.name / f"{cell.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1))
        print(f"  wrote {path} ({EXTRAPOLATED})", flush=True)
        builts.append(Built(corner, data))
    return builts


def _function_lines(cell):
    lines = []
    for kind, group in cell.groups.items():
        if isinstance(group, dict):
            settings = ", ".join(f"{key} {value}" for key, value in group.items() if key != "variables")
            lines.append(f"{kind} ({', '.join(group.get('variables', []))}): {settings}")
    for pin in cell.pins:
        if pin.direction == "output":
            lines.append(f"{pin.name} = {pin.function or pin.state_function}")
    return lines


def write_datasheet(cell_name, corner_names, build, spec_path, out, pending_path, command, runner, tables,
                    study_c=None, scope="lib"):
    """Write OUT/CELL.md and its figures from the table files of one cell, its curve runs and, with study_c,
    its delay and transition tables at that temperature; return the markdown path."""
    ageing = spec.load(spec_path)
    cell = catalogue.load_cell(cell_name)
    builts = [read_tables(tables, ageing.corner(name), cell_name) for name in corner_names]
    fresh = [built for built in builts if built.corner.age_years == 0]
    if not fresh:
        raise DatasheetError(f"{cell.name}: the datasheet needs a fresh corner among {', '.join(corner_names)}")
    library = list(builts)
    if study_c is not None:
        builts += simulate_study(cell, fresh[0], study_corners(ageing, study_c), build, tables, runner, ageing)
    pending_rows = pending.read_rows(pending_path) if pending_path else []
    out = Path(out)
    sheet = Sheet(cell, builts, out, pending_rows, scope)

    # Header
    sheet.add(f"# {cell.name}", "",
              f"Generated by `{command}` from the table files in `{Path(tables) / 'tables'}`, with the sources "
              f"of commit {source_commit()}, the last to change {', '.join(SOURCE_PATHS)}. Do not edit.", "")
    sheet.add("| Item | Value |", "|---|---|", f"| Kind | {cell.kind} |")
    for line in _function_lines(cell):
        sheet.add(f"| Function | {line} |")
    corners = ", ".join(built.corner.name + (f" ({EXTRAPOLATED})" if built.corner.extrapolated else "")
                        for built in builts)
    sheet.add(f"| Corners | {corners} |", "")

    # Pins
    sheet.add("## Pins", "", "| Pin | Direction | Related clock | " +
              " | ".join(f"Capacitance at {built.corner.name}, fF (rise, fall)" for built in library) + " |",
              "|---|---|---|" + "---|" * len(library))
    clocks = {constraint.pin: constraint.related_pin for constraint in cell.constraints}
    for pin in cell.pins:
        capacitances = []
        for built in library:
            pair = built.data.get("capacitances", {}).get(pin.name)
            capacitances.append("" if pair is None else f"{pair[0] * 1000:.2f}, {pair[1] * 1000:.2f}")
        related = "clock" if pin.clock else clocks.get(pin.name, "")
        sheet.add(f"| {pin.name} | {pin.direction} | {related} | " + " | ".join(capacitances) + " |")
    sheet.add("")

    # Arcs
    point = cell.specify
    stated = (f"every specify delay is the table value at input slew {point.slew_ns:g} ns and load "
              f"{point.load_pf * 1000:g} fF, and every timing check the constraint value with both slews at "
              f"{point.slew_ns:g} ns") if point else "the cell has no specify point"
    sheet.add("## Arcs", "", f"In the Verilog models {stated}.", "",
              "| Arc | Timing type | Sense | When |", "|---|---|---|---|")
    for arc in cell.arcs:
        sheet.add(f"| {arc.related_pin} to {arc.pin} | {arc.timing_type} | {arc.timing_sense} | {arc.when or '-'} |")
    for constraint in cell.constraints:
        sheet.add(f"| {constraint.pin} against {constraint.related_pin} | {constraint.timing_type} | - | - |")
    sheet.add("")

    # Degradation maps
    sheet.degradation_section("Delay degradation", "delays", DELAY_TABLES, True, "output load, pF")
    sheet.degradation_section("Transition degradation", "delays", TRANSITION_TABLES, False, "output load, pF")
    sheet.degradation_section("Constraint degradation", "constraints", ("rise_constraint", "fall_constraint"),
                              False, "constrained pin slew, ns")

    # Degradation against time
    plan = curve_plan(cell, fresh[0])
    values = simulate_curves(cell, plan, ageing, build, runner)
    checked = check_curves(cell, plan, values, library)
    temperatures = sorted({corner.temperature_c for corner in ageing.corners})
    sheet.add("## Degradation versus time", "",
              f"Each curve is a direct run at ages from {CURVE_AGES[0][0]} to {CURVE_AGES[-1][0]} of one grid point "
              f"of the delay table, the smallest, a middle and the largest slew and load, less the fresh run at "
              f"the same temperature. At every age that the build holds, a curve point runs the library's own "
              f"deck and netlist, so it comes from the cache, and the {checked} such points equal their table "
              f"entries within {CURVE_MATCH_NS * 1000:g} ps. A curve corner aged by another time would miss them.",
              "")
    for arc, case, name, pairs in plan:
        lines, rows = [], [["slew, ns", "load, pF", "temperature"] + [age for age, _ in CURVE_AGES]]
        for temperature in temperatures:
            for slew, load in pairs:
                base = values[(temperature, "fresh", arc.key, case.output, slew, load)]
                degradations = [(values[(temperature, age, arc.key, case.output, slew, load)] - base) * 1000
                                for age, _ in CURVE_AGES]
                label = f"{temperature:g} C, {slew:g} ns, {load:g} pF"
                label += f" ({EXTRAPOLATED})" if temperature > ageing.reference_c else ""
                lines.append((label, [years for _, years in CURVE_AGES], degradations))
                hot = f" ({EXTRAPOLATED})" if temperature > ageing.reference_c else ""
                rows.append([f"{slew:g}", f"{load:g}", f"{temperature:g} C{hot}"]
                            + [f"{value:.2f}" for value in degradations])
        file_name = f"{arc.key}.{name}.curve.png".replace("/", "_")
        curve_figure(f"{arc.key} {name}, aged minus fresh", lines, sheet.folder / file_name)
        sheet.figures.append(sheet.folder / file_name)
        shown = "; ".join(_label(curve_corner(ageing, temperature, "10y", 10.0)).replace(", 10y", "")
                          for temperature in temperatures)
        sheet.add(f"### {arc.key} {name}", "",
                  f"![aged minus fresh against age, at {shown}]({cell.name}/{file_name})", "",
                  "| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0]))
        for row in rows[1:]:
            sheet.add("| " + " | ".join(row) + " |")
        sheet.add("")

    path = out / f"{cell.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(sheet.lines).rstrip() + "\n")
    print(f"  wrote {path} with {len(sheet.figures)} figures", flush=True)
    return path


def write_datasheets(cell_names, corner_names, build="build", spec_path="ageing/bti_worst_case.toml",
                     out=None, pending_path="signoff/pending", command="lagwear datasheet", jobs=None, cache=None,
                     bench=None, tables=None, study_c=None, scope="lib"):
    """Write the datasheet of every cell; return their paths.

    The table files lie under tables, which defaults to the build folder, and the
    curve runs use the build folder's extracted netlists and cache.
    """
    tables = Path(build) if tables is None else Path(tables)
    out = tables / "datasheet" if out is None else Path(out)
    print(f"lagwear: datasheets of {len(cell_names)} cells at {len(corner_names)} corners into {out}", flush=True)
    runner = runners.Runner(build, jobs, cache, runs=Path(build) / "datasheet_runs")
    try:
        written = [write_datasheet(name, corner_names, build, spec_path, out, pending_path, command, runner, tables,
                                   study_c, scope) for name in cell_names]
    except pending.PendingError as error:
        raise DatasheetError(str(error)) from error
    finally:
        runner.close()
    print(f"lagwear: curves took {runner.transients} transients and {runner.model_loads} model loads, "
          f"{runner.cached} points from the cache", flush=True)
    if bench:
        write_bench(bench, runner)
    return written


def write_bench(path, runner, title="Datasheet curves and study corners"):
    """Add a runner's transients, model loads and CPU time per cell and corner to a bench file."""
    rows = [("cell", "corner", "transients", "model loads", "CPU s")]
    total = [0, 0, 0.0]
    for (cell_name, corner_name), usage in sorted(runner.usage.items()):
        transients, loads, cpu = usage[0], usage[1], usage[2]
        rows.append((cell_name, corner_name, str(transients), str(loads), f"{cpu:.1f}"))
        total = [total[0] + transients, total[1] + loads, total[2] + cpu]
    rows.append(("all", "", str(total[0]), str(total[1]), f"{total[2]:.1f}"))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as handle:
        handle.write(f"\n{title}\n\n" + "\n".join(aligned(rows)) + "\n")

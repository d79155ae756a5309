"""Aged-no-faster and temperature-order checks"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from lagwear import spec
from lagwear.checks.report import aligned

REPO = Path(__file__).resolve().parent.parent.parent
DEFAULT_SPEC = REPO / "ageing" / "bti_worst_case.toml"
REPORT_NAME = "ageing_order.txt"

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PS_PER_NS = 1000.0

AGED_NO_FASTER = "aged no faster"
TEMPERATURE_ORDER = "temperature order"

# Pending rows name a missed table, so one row covers every point of it
PENDING_PREFIX = "lagwear-check"
PENDING_CHECKS = {AGED_NO_FASTER: "aged_no_faster", TEMPERATURE_ORDER: "temperature_order"}


class TableError(ValueError):
    """Unreadable or garbled table file; the message names the file."""


@dataclass(frozen=True)
class Point:
    """One table point, with the margin that the check bounds."""
    arc: str
    table: str
    slew_ns: float
    load_pf: float
    values_ps: tuple
    margin_ps: float
    passed: bool

    def where(self):
        return f"{self.arc} {self.table} slew {self.slew_ns:g} ns load {self.load_pf:g} pF"

    def values(self):
        return ", ".join(f"{label} {value:.4f} ps" for label, value in self.values_ps)


@dataclass
class Comparison:
    """One check of one cell at one corner against the corner it is compared with."""
    check: str
    cell: str
    corner: str
    against: str
    points: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def misses(self):
        return [point for point in self.points if not point.passed]

    @property
    def passed(self):
        return bool(self.points) and not self.problems and not self.misses

    @property
    def worst(self):
        return worst_point(self.points)

    @property
    def verdict(self):
        if self.problems or not self.points:
            return "FAIL"
        if self.misses:
            return "MISS"
        return "pass"


def worst_point(points):
    """The point of least margin, or None; ties go to the first in arc, table, slew, load order."""
    if not points:
        return None
    return min(points, key=lambda p: (p.margin_ps, p.arc, p.table, p.slew_ns, p.load_pf))


# Table structure

def _is_number(value):
    # Refuse booleans, which Python counts as integers
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def table_problem(table):
    """What is wrong with one table dict, or None when it is a complete grid of finite numbers."""
    if not isinstance(table, dict):
        return f"is not a table ({type(table).__name__})"
    for key in ("index_1", "index_2", "values"):
        if key not in table:
            return f"has no {key}"
    for key in ("index_1", "index_2"):
        index = table[key]
        if not isinstance(index, list) or not index:
            return f"{key} is not a non-empty list"
        if not all(_is_number(value) for value in index):
            return f"{key} holds a value that is not a finite number"
    rows = table["values"]
    if not isinstance(rows, list) or len(rows) != len(table["index_1"]):
        return f"values do not have one row for each of the {len(table['index_1'])} slews"
    for row in rows:
        if not isinstance(row, list) or len(row) != len(table["index_2"]):
            return f"a row of values does not have one value for each of the {len(table['index_2'])} loads"
        if not all(_is_number(value) for value in row):
            return "values hold an entry that is not a finite number"
    return None


def load_delays(path):
    """Delay and transition tables of one cell and corner, by arc and table name."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise TableError(f"{path}: cannot read the table file ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise TableError(f"{path}: is not UTF-8 text ({error})") from error
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: is not valid JSON ({error})") from error
    if not isinstance(document, dict) or not isinstance(document.get("delays"), dict):
        raise TableError(f"{path}: has no \"delays\" object")
    delays = document["delays"]
    if not delays:
        raise TableError(f"{path}: holds no delay arc")
    for arc, tables in delays.items():
        if not isinstance(tables, dict) or not tables:
            raise TableError(f"{path}: arc {arc} holds no tables")
    return delays


def table_path(build, corner_name, cell_name):
    return Path(build) / "tables" / corner_name / f"{cell_name}.json"


# Pairing of tables

def _table_keys(*delay_sets):
    keys = set()
    for delays in delay_sets:
        for arc, tables in delays.items():
            keys.update((arc, name) for name in tables)
    return sorted(keys)


def _matched_tables(arc, name, labelled, problems):
    """The tables of one arc and name from every corner, or None after noting the problem."""
    if name not in TABLE_NAMES:
        problems.append(f"{arc} {name}: unknown table (the check judges {', '.join(TABLE_NAMES)})")
        return None
    tables = []
    for label, delays in labelled:
        table = delays.get(arc, {}).get(name)
        if table is None:
            problems.append(f"{arc} {name}: no table at {label}")
            return None
        problem = table_problem(table)
        if problem:
            problems.append(f"{arc} {name} at {label}: {problem}")
            return None
        tables.append(table)

    # Require one grid, so that every point has its twin at the same slew and load
    first_label, first = labelled[0][0], tables[0]
    for (label, _), table in zip(labelled[1:], tables[1:]):
        for key in ("index_1", "index_2"):
            if table[key] != first[key]:
                problems.append(f"{arc} {name}: {key} differs, {first[key]} at {first_label} "
                                f"and {table[key]} at {label}")
                return None
    return tables


# Check 1, aged no faster

def aged_no_faster(cell, aged_corner, fresh_corner, aged, fresh):
    """Compare every aged delay and transition point with its fresh twin."""
    comparison = Comparison(AGED_NO_FASTER, cell, aged_corner, fresh_corner)
    labelled = ((aged_corner, aged), (fresh_corner, fresh))
    for arc, name in _table_keys(aged, fresh):
        tables = _matched_tables(arc, name, labelled, comparison.problems)
        if tables is None:
            continue
        aged_table, fresh_table = tables
        for i, slew in enumerate(aged_table["index_1"]):
            for j, load in enumerate(aged_table["index_2"]):
                aged_ps = aged_table["values"][i][j] * PS_PER_NS
                fresh_ps = fresh_table["values"][i][j] * PS_PER_NS
                # Judge the difference, since a fresh delay can be negative and a ratio then
                # means nothing. Equal passes and 0.001 ps faster misses, because the JSON keeps
                # full precision where Liberty's 0.1 ps would print both values alike.
                margin_ps = aged_ps - fresh_ps
                comparison.points.append(Point(
                    arc, name, slew, load, (("fresh", fresh_ps), ("aged", aged_ps)),
                    margin_ps, margin_ps >= 0.0))
    return comparison


# Check 2, temperature order

def temperature_order(cell, hot_corner, cold_corner, hot_fresh, hot_aged, cold_fresh, cold_aged):
    """Compare the degradation of the hotter corner with that of the colder one, point by point."""
    comparison = Comparison(TEMPERATURE_ORDER, cell, hot_corner, cold_corner)
    labelled = ((f"fresh twin of {hot_corner}", hot_fresh), (hot_corner, hot_aged),
                (f"fresh twin of {cold_corner}", cold_fresh), (cold_corner, cold_aged))
    for arc, name in _table_keys(hot_fresh, hot_aged, cold_fresh, cold_aged):
        tables = _matched_tables(arc, name, labelled, comparison.problems)
        if tables is None:
            continue
        grid = tables[0]
        for i, slew in enumerate(grid["index_1"]):
            for j, load in enumerate(grid["index_2"]):
                values = [table["values"][i][j] * PS_PER_NS for table in tables]
                hot_fresh_ps, hot_aged_ps, cold_fresh_ps, cold_aged_ps = values
                hot_ps = hot_aged_ps - hot_fresh_ps
                cold_ps = cold_aged_ps - cold_fresh_ps
                # Require the hotter degradation strictly above. Equal degradation would mean the
                # temperature acceleration did nothing at that point, so equality misses.
                margin_ps = hot_ps - cold_ps
                comparison.points.append(Point(
                    arc, name, slew, load,
                    (("hot fresh", hot_fresh_ps), ("hot aged", hot_aged_ps), ("hot degradation", hot_ps),
                     ("cold fresh", cold_fresh_ps), ("cold aged", cold_aged_ps),
                     ("cold degradation", cold_ps)),
                    margin_ps, margin_ps > 0.0))
    return comparison


# Corner planning

@dataclass(frozen=True)
class Pairing:
    """Corners one comparison needs, or the reason it cannot run."""
    check: str
    corner: str
    against: str
    needs: tuple
    problem: str | None = None


def fresh_twin(ageing, corner):
    """Name of the corner at the same process, supply and temperature with age 0, or None."""
    twins = [other.name for other in ageing.corners
             if other.age_years == 0 and other.process == corner.process
             and other.vdd == corner.vdd and other.temperature_c == corner.temperature_c]
    return twins[0] if len(twins) == 1 else None


def plan_pairings(ageing, corner_names):
    """Comparisons of the corners asked for, with a problem where a twin or a temperature is missing."""
    asked = list(dict.fromkeys(corner_names))
    corners = [ageing.corner(name) for name in asked]
    aged = [corner for corner in corners if corner.age_years > 0]
    pairings = []

    # Pair each aged corner with its fresh twin
    twins = {}
    for corner in aged:
        twin = fresh_twin(ageing, corner)
        twins[corner.name] = twin
        if twin is None:
            problem = f"the spec has no single fresh corner at {corner.temperature_c:g} C"
        elif twin not in asked:
            problem = f"fresh twin {twin} is not among the corners asked for"
        else:
            problem = None
        pairings.append(Pairing(AGED_NO_FASTER, corner.name, twin or "none",
                                (corner.name, twin) if twin else (corner.name,), problem))

    # Pair each age at neighbouring temperatures, colder first
    by_age = {}
    for corner in aged:
        by_age.setdefault(corner.age_name, []).append(corner)
    for age_name, group in by_age.items():
        group.sort(key=lambda corner: corner.temperature_c)
        if len(group) < 2:
            only = group[0]
            pairings.append(Pairing(
                TEMPERATURE_ORDER, only.name, "none", (only.name,),
                f"age {age_name} is asked for only at {only.temperature_c:g} C, "
                f"and the temperature order needs it at two temperatures"))
            continue
        for cold, hot in zip(group, group[1:]):
            missing = [twins[c.name] or f"a fresh corner at {c.temperature_c:g} C"
                       for c in (hot, cold) if twins[c.name] not in asked]
            problem = None
            if missing:
                problem = f"fresh twin {' and '.join(missing)} not among the corners asked for"
            needs = (twins[hot.name], hot.name, twins[cold.name], cold.name)
            pairings.append(Pairing(TEMPERATURE_ORDER, hot.name, cold.name,
                                    tuple(name for name in needs if name), problem))
    return pairings


def compare(pairing, cell, delays):
    """Run one pairing for one cell; delays maps corner names to tables or to a TableError."""
    if pairing.problem:
        return Comparison(pairing.check, cell, pairing.corner, pairing.against,
                          problems=[pairing.problem])
    errors = [str(delays[name]) for name in pairing.needs if isinstance(delays[name], TableError)]
    if errors:
        return Comparison(pairing.check, cell, pairing.corner, pairing.against, problems=errors)
    if pairing.check == AGED_NO_FASTER:
        aged_name, fresh_name = pairing.needs
        return aged_no_faster(cell, aged_name, fresh_name, delays[aged_name], delays[fresh_name])
    hot_fresh, hot_aged, cold_fresh, cold_aged = pairing.needs
    return temperature_order(cell, hot_aged, cold_aged, delays[hot_fresh], delays[hot_aged],
                             delays[cold_fresh], delays[cold_aged])


# Report

def _signed(value_ps):
    return f"{value_ps:+.4f}"


def summary_line(comparison):
    worst = comparison.worst
    head = (f"{comparison.check}: {comparison.cell} {comparison.corner} against {comparison.against}: "
            f"{len(comparison.points)} points")
    if worst is not None:
        head += f", worst {_signed(worst.margin_ps)} ps at {worst.where()} ({worst.values()})"
    if comparison.problems:
        return f"{head}, FAIL, {_count(len(comparison.problems), 'input problem')}"
    if comparison.misses:
        return f"{head}, MISS at {len(comparison.misses)} points"
    return f"{head}, {comparison.verdict}"


def miss_lines(comparison):
    lines = []
    for problem in comparison.problems:
        lines.append(f"Fail: {comparison.check}, {comparison.cell} {comparison.corner}: {problem}")
    for point in comparison.misses:
        lines.append(f"Miss: {comparison.check}, {comparison.cell} {comparison.corner} against "
                     f"{comparison.against}, {point.where()}: {point.values()}, "
                     f"margin {_signed(point.margin_ps)} ps")
    return lines


def verdict_line(comparisons, general):
    """Pass or fail of the whole run, with the worst point of each check."""
    parts = []
    for check, label in ((AGED_NO_FASTER, "aged minus fresh"),
                         (TEMPERATURE_ORDER, "hot over cold degradation")):
        points = [(point, c) for c in comparisons if c.check == check for point in c.points]
        if points:
            point, c = min(points, key=lambda pair: (pair[0].margin_ps, pair[1].cell, pair[1].corner,
                                                     pair[0].arc, pair[0].table,
                                                     pair[0].slew_ns, pair[0].load_pf))
            parts.append(f"worst {label} {_signed(point.margin_ps)} ps "
                         f"({c.cell} {c.corner}, {point.where()})")
        else:
            parts.append(f"no {check} point compared")
    ok = not general and bool(comparisons) and all(c.passed for c in comparisons)
    if ok:
        return "Result: pass, " + "; ".join(parts)
    misses = sum(len(c.misses) for c in comparisons)
    problems = len(general) + sum(len(c.problems) for c in comparisons)
    return (f"Result: FAIL, {_count(misses, 'point')} missed, {_count(problems, 'input problem')}; "
            + "; ".join(parts))


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def report_text(comparisons, general, spec_path):
    header = ("check", "cell", "corner", "against", "points", "misses", "worst (ps)",
              "arc", "table", "slew (ns)", "load (pF)", "verdict")
    table = [header]
    for c in comparisons:
        worst = c.worst
        where = ((worst.arc, worst.table, f"{worst.slew_ns:g}", f"{worst.load_pf:g}")
                 if worst else ("-", "-", "-", "-"))
        table.append((c.check, c.cell, c.corner, c.against, str(len(c.points)), str(len(c.misses)),
                      _signed(worst.margin_ps) if worst else "-", *where, c.verdict))
    lines = [
        "Ageing order checks, generated by lagwear.checks.ageing_order",
        "",
        f"Ageing spec: {_shown(spec_path)}",
        "Aged no faster passes where aged minus fresh is at or above 0 ps.",
        "Temperature order passes where the hotter degradation is strictly above the colder one.",
        "Values are compared in ps at the full precision of the table files.",
        "",
    ]
    lines.extend(aligned(table))
    lines.append("")
    for problem in general:
        lines.append(f"Fail: {problem}")
    for c in comparisons:
        lines.extend(miss_lines(c))
    lines.append(verdict_line(comparisons, general))
    return "\n".join(lines) + "\n"


def pending_key(comparison, point):
    return (f"{PENDING_PREFIX}:{PENDING_CHECKS[comparison.check]}:"
            f"{comparison.cell}/{comparison.corner}/{point.arc}/{point.table}")


def missed_keys(comparisons):
    return {pending_key(c, point) for c in comparisons for point in c.misses}


def listed_keys(pending_path, cells, corners):
    """Rows of the pending list that name these checks for these cells and corners."""
    keys = set()
    for line in Path(pending_path).read_text().splitlines():
        key = line.split(" ", 1)[0]
        parts = key.split(":")
        if len(parts) != 3 or parts[0] != PENDING_PREFIX or parts[1] not in PENDING_CHECKS.values():
            continue
        cell, corner = (parts[2].split("/") + ["", ""])[:2]
        if cell in cells and corner in corners:
            keys.add(key)
    return keys


def judge_pending(missed, listed):
    """Split misses into listed and unlisted, and find listed rows that no longer miss."""
    return sorted(missed & listed), sorted(missed - listed), sorted(listed - missed)


def run(build: Path, cells: list, corners: list, spec_path=DEFAULT_SPEC, pending_path=None) -> bool:
    """Run both checks on the built tables, write the report, return the verdict.

    With a pending list, a missed table that the list names is reported and
    does not fail; an unlisted miss fails, and so does a row that no longer misses.
    """
    build = Path(build)
    print(f"ageing order: {_count(len(cells), 'cell')}, {_count(len(corners), 'corner')}, "
          f"tables in {build / 'tables'}", flush=True)
    general = []
    comparisons = []

    # Plan the corner pairs
    pairings = []
    try:
        ageing = spec.load(spec_path)
        pairings = plan_pairings(ageing, corners)
    except spec.SpecError as error:
        general.append(str(error))
    if not cells:
        general.append("no cell asked for")
    if not corners:
        general.append("no corner asked for")
    elif not general and not pairings:
        general.append(f"no aged corner among {', '.join(corners)}")

    # Compare the tables of each cell
    for cell in cells if not general else ():
        delays = {}
        needed = (name for pairing in pairings if pairing.problem is None for name in pairing.needs)
        for name in dict.fromkeys(needed):
            path = table_path(build, name, cell)
            try:
                delays[name] = load_delays(path)
                print(f"ageing order: read {path} ({_count(len(delays[name]), 'arc')})", flush=True)
            except TableError as error:
                delays[name] = error
                print(f"ageing order: {error}", flush=True)
        for pairing in pairings:
            comparison = compare(pairing, cell, delays)
            comparisons.append(comparison)
            print(f"ageing order: {summary_line(comparison)}", flush=True)
            for line in miss_lines(comparison):
                print(f"ageing order: {line}", flush=True)

    # Write the report
    for problem in general:
        print(f"ageing order: Fail: {problem}", flush=True)
    out_dir = build / "checks"
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / REPORT_NAME
    report.write_text(report_text(comparisons, general, spec_path))
    print(f"ageing order: {verdict_line(comparisons, general)}", flush=True)
    print(f"ageing order: report in {report}", flush=True)
    if general or not comparisons or any(c.problems or not c.points for c in comparisons):
        return False
    if pending_path is None:
        return all(c.passed for c in comparisons)

    # Hold the misses to the pending list
    try:
        listed = listed_keys(pending_path, cells, corners)
    except OSError as error:
        print(f"ageing order: Fail: cannot read the pending list: {error}", flush=True)
        return False
    known, unlisted, stale = judge_pending(missed_keys(comparisons), listed)
    for key in known:
        print(f"ageing order: listed miss {key}", flush=True)
    for key in unlisted:
        print(f"ageing order: Fail: miss not on the pending list: {key}", flush=True)
    for key in stale:
        print(f"ageing order: Fail: pending row without a miss, remove it: {key}", flush=True)
    verdict = "pass" if not unlisted and not stale else "FAIL"
    print(f"ageing order: {verdict} against {pending_path}, {len(known)} listed misses", flush=True)
    return not unlisted and not stale

"""Unseen-point accuracy gate"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from lagwear import grids
from lagwear.checks.pending import PendingError, reasons
from lagwear.checks.report import aligned
from lagwear.errors import LagwearError
from lagwear.tables import Table

REPO = Path(__file__).resolve().parent.parent.parent
DEFAULT_BUILD = REPO / "build"
REPORT_NAME = "unseen.txt"
PS_PER_NS = 1000.0
SCOPES = ("sample", "lib")

# Match gate points to the thirds of the grid within one part in a million, so that a
# build which prints its sweep values at 7 significant digits still matches.
MATCH_TOLERANCE = 1e-6


class UnseenError(LagwearError, ValueError):
    """A missing or garbled table file or pending list; the message names the file and the key."""


@dataclass(frozen=True)
class Kind:
    """Delay or constraint tables of a table file, their gate points and their bound."""
    name: str
    tables: str
    gate: str
    bound: object
    rule: str
    index_1: str
    index_2: str
    unit_2: str

    def at(self, first, second):
        return f"{self.index_1} {first:g} ns {self.index_2} {second:g} {self.unit_2}"


DELAY = Kind("delay", "delays", "gate", grids.bound_ns,
             f"{grids.BOUND_FRACTION:.0%} or {grids.BOUND_FLOOR_NS * PS_PER_NS:g} ps",
             "slew", "load", "pF")
CONSTRAINT = Kind("constraint", "constraints", "constraint_gate", grids.constraint_bound_ns,
                  f"{grids.CONSTRAINT_BOUND_NS * PS_PER_NS:g} ps",
                  "related slew", "constrained slew", "ns")


@dataclass(frozen=True)
class Judged:
    """The gate points of one table, each against the table's interpolation."""
    cell: str
    corner: str
    arc: str
    table: str
    points: tuple
    kind: Kind

    @property
    def worst(self):
        return grids.worst(self.points)

    @property
    def misses(self):
        return [point for point in self.points if point.missed]

    @property
    def passed(self):
        return bool(self.points) and not self.misses

    @property
    def verdict(self):
        return "pass" if self.passed else "MISS"


@dataclass(frozen=True)
class LeftOut:
    """A table that the build left out of the library, with its pending reason if the list names it."""
    cell: str
    corner: str
    arc: str
    part: str
    reason: str | None = None
    scope: str = "lib"

    @property
    def key(self):
        return left_out_key(self.scope, self.cell, self.corner, self.arc, self.part)

    @property
    def listed(self):
        return self.reason is not None

    @property
    def name(self):
        return f"{self.cell} {self.corner} {self.arc} {self.part}"


def left_out_prefix(scope):
    """Key prefix of the pending rows of one build, the CI sample or the full library.

    The two builds share cells and corners but not their grids, so a table may be left
    out of one and stand in the other, and each keeps its own rows.
    """
    if scope not in SCOPES:
        raise UnseenError(f"scope {scope!r} is not one of {', '.join(SCOPES)}")
    return f"lagwear-check:left_out:{scope}:"


def left_out_key(scope, cell, corner, arc, part):
    return f"{left_out_prefix(scope)}{cell}/{corner}/{arc}/{part}"


def table_path(build, corner_name, cell_name):
    return Path(build) / "tables" / corner_name / f"{cell_name}.json"


def _shown(path):
    resolved = Path(path).resolve()
    return str(resolved.relative_to(REPO)) if resolved.is_relative_to(REPO) else str(path)


def _key(top, *parts):
    """A JSON key as text, such as delays["Q.CLK.rising_edge"]["cell_rise"][3]."""
    return top + "".join(f"[{part}]" if isinstance(part, int) else f"[{json.dumps(part)}]" for part in parts)


def _is_number(value):
    # Refuse booleans, which Python counts as integers
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _fail(path, key, problem):
    return UnseenError(f"{_shown(path)}: {key}: {problem}")


# Reading

def read_document(path):
    """The JSON object of one table file."""
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError as error:
        raise UnseenError(f"{_shown(path)}: no such table file") from error
    except OSError as error:
        raise UnseenError(f"{_shown(path)}: cannot read the table file ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise UnseenError(f"{_shown(path)}: is not UTF-8 text ({error})") from error
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise UnseenError(f"{_shown(path)}: is not valid JSON ({error})") from error
    if not isinstance(document, dict):
        raise UnseenError(f"{_shown(path)}: holds no JSON object")
    return document


def _index(path, key, data, name):
    index = data[name]
    if not isinstance(index, list) or len(index) < 2:
        raise _fail(path, f"{key}[\"{name}\"]", "is not a list of at least two values")
    for position, value in enumerate(index):
        if not _is_number(value):
            raise _fail(path, f"{key}[\"{name}\"][{position}]", f"{value!r} is not a finite number")
    return tuple(index)


def read_table(path, key, data, kind):
    """One delay, transition or constraint table."""
    if not isinstance(data, dict):
        raise _fail(path, key, "is not a table object")
    for name in ("index_1", "index_2", "values"):
        if name not in data:
            raise _fail(path, key, f"has no {name}")
    index_1 = _index(path, key, data, "index_1")
    index_2 = _index(path, key, data, "index_2")

    # Read one row for each slew
    rows = data["values"]
    if not isinstance(rows, list) or len(rows) != len(index_1):
        raise _fail(path, f"{key}[\"values\"]",
                    f"does not hold one row for each of the {len(index_1)} {kind.index_1}s")
    for row_number, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(index_2):
            raise _fail(path, f"{key}[\"values\"][{row_number}]",
                        f"does not hold one value for each of the {len(index_2)} {kind.index_2}s")
        for column, value in enumerate(row):
            if not _is_number(value):
                raise _fail(path, f"{key}[\"values\"][{row_number}][{column}]",
                            f"{value!r} is not a finite number")
    try:
        return Table(index_1, index_2, tuple(tuple(row) for row in rows))
    except ValueError as error:
        raise _fail(path, key, str(error)) from error


def read_gate(path, key, entry, kind):
    """Simulated values of one table's gate points, by (index_1, index_2)."""
    if not isinstance(entry, list) or not entry:
        raise _fail(path, key, "holds no gate points")
    measured = {}
    for position, point in enumerate(entry):
        where = f"{key}[{position}]"
        if not isinstance(point, list) or len(point) != 3:
            raise _fail(path, where, f"{point!r} is not [{kind.index_1}, {kind.index_2}, simulated]")
        for value in point:
            if not _is_number(value):
                raise _fail(path, where, f"{value!r} is not a finite number")
        slew, load, simulated = point
        if (slew, load) in measured:
            raise _fail(path, where, f"repeats the point at {kind.at(slew, load)}")
        measured[(slew, load)] = simulated
    return measured


def _close(first, second):
    return all(math.isclose(a, b, rel_tol=MATCH_TOLERANCE) for a, b in zip(first, second))


def check_gate_set(path, key, table, measured, kind):
    """Refuse gate points that are not the whole gate set of the table's grid."""
    expected = grids.gate_set(table.index_1, table.index_2)
    for position, point in enumerate(measured):
        if not any(_close(point, target) for target in expected):
            raise _fail(path, f"{key}[{position}]",
                        f"{kind.at(*point)} is not a gate point, which lies one third "
                        f"or two thirds of the way across a cell of the table's grid, along its diagonal")
    missing = [target for target in expected if not any(_close(point, target) for point in measured)]
    if missing:
        raise _fail(path, key, f"lacks {len(missing)} of the {len(expected)} gate points of the table's grid, "
                               f"the first at {kind.at(*missing[0])}")


def judge_tables(path, cell, corner, document, kind, emptied=False):
    """Every table of one kind in a table file against its gate points.

    emptied allows an empty object of arcs, for a file whose tables of this kind
    were all left out.
    """
    tables = document.get(kind.tables, {})
    if not isinstance(tables, dict) or (kind.tables in document and not tables and not emptied):
        raise _fail(path, kind.tables, "is not an object of arcs or holds none")
    gate = document.get(kind.gate, {} if not tables else None)
    if not isinstance(gate, dict):
        raise _fail(path, kind.gate, "is missing or not an object")

    # Refuse a gate entry without a table
    for arc, named in gate.items():
        if not isinstance(named, dict):
            raise _fail(path, _key(kind.gate, arc), "is not an object of tables")
        for name in named:
            if not isinstance(tables.get(arc), dict) or name not in tables[arc]:
                raise _fail(path, _key(kind.gate, arc, name), f"has no table {_key(kind.tables, arc, name)}")

    # Compare each table with its gate points
    judged = []
    for arc, named in tables.items():
        if not isinstance(named, dict) or not named:
            raise _fail(path, _key(kind.tables, arc), "holds no tables")
        for name, data in named.items():
            table = read_table(path, _key(kind.tables, arc, name), data, kind)
            key = _key(kind.gate, arc, name)
            if name not in gate.get(arc, {}):
                raise _fail(path, key, "is missing, so the table has no gate points")
            measured = read_gate(path, key, gate[arc][name], kind)
            check_gate_set(path, key, table, measured, kind)
            try:
                points = grids.compare(table, measured, kind.bound)
            except ValueError as error:
                raise _fail(path, key, str(error)) from error
            judged.append(Judged(cell, corner, arc, name, tuple(points), kind))
    return judged


def read_left_out(path, document):
    """The (arc, part) pairs that a table file names as left out of the library."""
    entries = document.get("left_out", [])
    if not isinstance(entries, list):
        raise _fail(path, "left_out", "is not a list")
    pairs = []
    for position, entry in enumerate(entries):
        # Split at the first space, since an arc name holds none
        arc, _, part = entry.partition(" ") if isinstance(entry, str) else ("", "", "")
        if not isinstance(entry, str) or entry.split() != [arc, part]:
            raise _fail(path, _key("left_out", position), f"{entry!r} is not an arc and a table part "
                                                          f"parted by one space")
        if (arc, part) in pairs:
            raise _fail(path, _key("left_out", position), f"repeats {entry}")
        pairs.append((arc, part))
    return pairs


def read_file(path, cell, corner, listed=None, scope="lib"):
    """The judged tables of one table file and the tables it left out.

    A file may hold no constraints, as for a combinational cell or a cell whose
    constraints are not built. A left-out table takes its reason from listed, a
    dictionary of pending reasons by key.
    """
    document = read_document(path)
    listed = listed or {}
    left = [LeftOut(cell, corner, arc, part, listed.get(left_out_key(scope, cell, corner, arc, part)), scope)
            for arc, part in read_left_out(path, document)]
    limits_left = any(_constraint_part(item.part) for item in left)
    delays_left = any(not _constraint_part(item.part) for item in left)
    delays = document.get("delays")
    if not isinstance(delays, dict) or (not delays and not delays_left):
        raise _fail(path, "delays", "is missing or holds no arc")
    judged = (judge_tables(path, cell, corner, document, DELAY, delays_left)
              + judge_tables(path, cell, corner, document, CONSTRAINT, limits_left))

    # Refuse a left-out entry whose table the file still holds
    for item in left:
        for table in judged:
            if table.arc == item.arc and _names_part(table, item.part):
                raise _fail(path, "left_out", f"names {item.arc} {item.part}, whose table {table.table} "
                                              f"the file still holds")
    return judged, left


def judge_file(path, cell, corner):
    """Every delay, transition and constraint table of one table file against its gate points."""
    return read_file(path, cell, corner)[0]


def read_pending(path, scope="lib"):
    """Reasons of the pending rows for left-out tables of one build, by key."""
    try:
        return reasons(path, left_out_prefix(scope))
    except PendingError as error:
        raise UnseenError(f"pending list {error}") from error


def _constraint_part(part):
    return part in ("rise_constraint", "fall_constraint")


def _names_part(item, part):
    """Whether a judged table belongs to a left-out part, a constraint table or an output edge's pair."""
    return item.table in (part, f"cell_{part}", f"{part}_transition")


def stale_rows(listed, left, judged, cells, corners, scope="lib"):
    """Pending keys whose table stands in the library again at a cell and corner of this run.

    A row whose table this build did not make, such as a constraint table at a corner
    where the CI sample builds none, is not judged here.
    """
    present = {item.key for item in left}
    stale = []
    for key in listed:
        cell, corner, arc, part = (key[len(left_out_prefix(scope)):].split("/") + ["", "", "", ""])[:4]
        if cell not in cells or corner not in corners or key in present:
            continue
        if any((item.cell, item.corner, item.arc) == (cell, corner, arc) and _names_part(item, part)
               for item in judged):
            stale.append(key)
    return stale


# Report

def _ps(value_ns):
    return f"{value_ns * PS_PER_NS:.4f}"


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _worst_of(judged):
    """The table holding the worst point of all; a tie keeps the first."""
    return max(judged, key=lambda item: item.worst.ratio)


def _where(item):
    point = item.worst
    return f"{item.arc} {item.table} {item.kind.at(point.slew, point.load)}"


def progress_line(path, judged, left=()):
    points = sum(len(item.points) for item in judged)
    missed = [item for item in judged if not item.passed]
    unlisted = [item for item in left if not item.listed]
    top = _worst_of(judged)
    counts = f"{_count(len(judged), 'table')}, {_count(points, 'point')}"
    if left:
        counts += f", {len(left)} left out"
    verdicts = []
    if missed:
        verdicts.append(f"MISS in {_count(len(missed), 'table')}")
    if unlisted:
        verdicts.append(f"{_count(len(unlisted), 'left-out table')} NOT LISTED")
    return (f"{_shown(path)}: {counts}, worst {_ps(top.worst.error)} ps against {_ps(top.worst.bound)} ps "
            f"(ratio {top.worst.ratio:.4f}) at {_where(top)}, {', '.join(verdicts) or 'pass'}")


def miss_lines(judged):
    lines = []
    for item in judged:
        for point in item.misses:
            lines.append(f"Miss: {item.cell} {item.corner} {item.arc} {item.table} "
                         f"{item.kind.at(point.slew, point.load)}: simulated {_ps(point.simulated)} ps, "
                         f"interpolated {_ps(point.interpolated)} ps, error {_ps(point.error)} ps "
                         f"over bound {_ps(point.bound)} ps")
    return lines


def left_out_lines(left):
    return [f"Left out, listed: {item.name}: {item.reason}" if item.listed
            else f"Left out, not listed: {item.name}, no pending row {item.key}" for item in left]


def stale_lines(stale):
    return [f"Fail: pending row without a left-out table, remove it: {key}" for key in stale]


def passed(judged, left, stale):
    return (bool(judged) and all(item.passed for item in judged)
            and all(item.listed for item in left) and not stale)


def verdict_line(judged, left=(), stale=()):
    missed = sum(1 for item in judged if not item.passed)
    verdict = "pass" if passed(judged, left, stale) else "FAIL"
    line = f"Result: {verdict}, {missed} of {_count(len(judged), 'table')} missed"
    if judged:
        top = _worst_of(judged)
        line += f", worst ratio {top.worst.ratio:.4f} ({top.cell} {top.corner} {_where(top)})"
    if left:
        line += f", {sum(1 for item in left if item.listed)} of {_count(len(left), 'left-out table')} listed"
    if stale:
        line += f", {_count(len(stale), 'stale pending row')}"
    return line


def _worst_columns(item):
    point = item.worst
    return (_ps(point.error), _ps(point.bound), f"{point.ratio:.4f}", item.kind.name, item.arc, item.table,
            f"{point.slew:g}", f"{point.load:g}")


def report_text(build, judged, left=(), stale=(), pending=None, error=None, scope="lib"):
    tables = [("cell", "corner", "arc", "table", "kind", "bound rule", "points", "misses", "worst (ps)",
               "bound (ps)", "ratio", "index_1", "index_2", "verdict")]
    for item in judged:
        error_ps, bound_ps, ratio, _, _, _, index_1, index_2 = _worst_columns(item)
        tables.append((item.cell, item.corner, item.arc, item.table, item.kind.name, item.kind.rule,
                       str(len(item.points)), str(len(item.misses)), error_ps, bound_ps, ratio,
                       index_1, index_2, item.verdict))

    # Group the tables by cell and corner
    groups = {}
    for item in judged:
        groups.setdefault((item.cell, item.corner), []).append(item)
    corners = [("cell", "corner", "tables", "points", "missed tables", "worst (ps)", "bound (ps)", "ratio",
                "kind", "arc", "table", "index_1", "index_2", "verdict")]
    for (cell, corner), items in groups.items():
        missed = sum(1 for item in items if not item.passed)
        corners.append((cell, corner, str(len(items)), str(sum(len(item.points) for item in items)),
                        str(missed), *_worst_columns(_worst_of(items)), "MISS" if missed else "pass"))

    # List the left-out tables with their pending reasons
    dropped = [("cell", "corner", "arc", "part", "verdict", "pending reason")]
    for item in left:
        dropped.append((item.cell, item.corner, item.arc, item.part,
                        "listed" if item.listed else "NOT LISTED", item.reason or ""))

    lines = [
        "Unseen-point accuracy gate, generated by lagwear.checks.unseen",
        "",
        f"Table files: {_shown(Path(build) / 'tables')}",
        "Each delay, transition and constraint table is compared with the simulated values that the build",
        "wrote one third and two thirds of the way across every cell of its final grid, along its diagonal,",
        "so that no gate point is a grid or probe point.",
        "A delay or transition point misses where |interpolated - simulated| exceeds "
        f"{grids.BOUND_FRACTION:.0%} of |simulated| or {grids.BOUND_FLOOR_NS * PS_PER_NS:g} ps,",
        "whichever is larger. A setup, hold, recovery or removal point misses where that error exceeds "
        f"{grids.CONSTRAINT_BOUND_NS * PS_PER_NS:g} ps,",
        "whatever its value, since a constraint may lie near zero or below it.",
        "The ratio is the error over its bound, and the worst point of a table or a cell and corner is the one",
        "of largest ratio over both kinds of table.",
        "The index_1 column holds the input slew of a delay table or the related pin slew of a constraint",
        "table, in ns. The index_2 column holds the output load in pF or the constrained pin slew in ns.",
        "A table that the build left out of the library is excused only where the pending list holds the row",
        f"{left_out_prefix(scope)}CELL/CORNER/ARC/PART. An excused table is counted apart and neither passes nor fails.",
        "A left-out table without that row fails the gate, and so does a row for a cell and corner judged here",
        "whose table is not left out.",
        f"Pending list: {_shown(pending) if pending is not None else 'none read, so every left-out table fails'}",
        "",
    ]
    if judged:
        lines.extend(aligned(tables))
        lines.append("")
        lines.extend(aligned(corners))
        lines.append("")
    if left:
        lines.extend(aligned(dropped))
        lines.append("")
    lines.extend(miss_lines(judged))
    lines.extend(left_out_lines(left))
    lines.extend(stale_lines(stale))
    if error is not None:
        lines.append(f"Error: {error}")
        lines.append(f"Result: FAIL, stopped at an input error after {_count(len(judged), 'table')}")
    else:
        lines.append(verdict_line(judged, left, stale))
    return "\n".join(lines) + "\n"


def _write(out, text):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    report = out / REPORT_NAME
    report.write_text(text)
    print(f"unseen: report in {report}", flush=True)


def run(build=DEFAULT_BUILD, cells=(), corners=(), out=None, pending=None, scope="lib") -> bool:
    """Judge every table of the cells and corners, write the report, return the verdict.

    An unusable input raises UnseenError after the report records it.
    """
    build = Path(build)
    out = build / "checks" if out is None else Path(out)
    print(f"unseen: {_count(len(cells), 'cell')}, {_count(len(corners), 'corner')}, "
          f"tables in {_shown(build / 'tables')}, "
          f"pending list {_shown(pending) if pending is not None else 'not read'}", flush=True)
    judged = []
    left = []
    try:
        if not cells:
            raise UnseenError("no cell asked for")
        if not corners:
            raise UnseenError("no corner asked for")
        listed = {} if pending is None else read_pending(pending, scope)
        for cell in cells:
            for corner in corners:
                path = table_path(build, corner, cell)
                found, dropped = read_file(path, cell, corner, listed, scope)
                judged.extend(found)
                left.extend(dropped)
                print(f"unseen: {progress_line(path, found, dropped)}", flush=True)
                for line in miss_lines(found) + left_out_lines(dropped):
                    print(f"unseen: {line}", flush=True)
    except UnseenError as error:
        _write(out, report_text(build, judged, left, pending=pending, error=str(error), scope=scope))
        raise

    # Hold the pending rows to the left-out tables
    stale = stale_rows(listed, left, judged, cells, corners, scope)
    for line in stale_lines(stale):
        print(f"unseen: {line}", flush=True)
    _write(out, report_text(build, judged, left, stale, pending, scope=scope))
    print(f"unseen: {verdict_line(judged, left, stale)}", flush=True)
    return passed(judged, left, stale)


def _names(text):
    return [word for word in text.replace(",", " ").split() if word]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lagwear.checks.unseen",
        description="Compare each built delay, transition and constraint table with its gate points, "
                    "which lie off every grid and probe point.")
    parser.add_argument("--cells", required=True, help="cell names, separated by spaces or commas")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces or commas")
    parser.add_argument("--build", default=str(DEFAULT_BUILD), help="build folder")
    parser.add_argument("--out", default=None, help="folder for unseen.txt (default BUILD/checks)")
    parser.add_argument("--pending", default=None,
                        help="pending list whose lagwear-check:left_out rows excuse left-out tables "
                             "(without it every left-out table fails)")
    parser.add_argument("--scope", default="lib", choices=SCOPES,
                        help="build whose pending rows apply, the CI sample or the full library (default lib)")
    arguments = parser.parse_args(argv)
    try:
        verdict = run(arguments.build, _names(arguments.cells), _names(arguments.corners), arguments.out,
                      arguments.pending, arguments.scope)
    except UnseenError as error:
        print(f"unseen: error: {' '.join(str(error).split())}", file=sys.stderr, flush=True)
        return 2
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

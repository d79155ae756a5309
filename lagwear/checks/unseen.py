"""Unseen-point accuracy gate"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from lagwear import grids
from lagwear.checks.report import aligned
from lagwear.errors import LagwearError
from lagwear.tables import Table

REPO = Path(__file__).resolve().parent.parent.parent
DEFAULT_BUILD = REPO / "build"
REPORT_NAME = "unseen.txt"
PS_PER_NS = 1000.0

# Match gate points to the thirds of the grid within one part in a million, so that a
# build which prints its sweep values at 7 significant digits still matches.
MATCH_TOLERANCE = 1e-6


class UnseenError(LagwearError, ValueError):
    """A missing or garbled table file; the message names the file and the key."""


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


def judge_tables(path, cell, corner, document, kind):
    """Every table of one kind in a table file against its gate points."""
    tables = document.get(kind.tables, {})
    if not isinstance(tables, dict) or (kind.tables in document and not tables):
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


def judge_file(path, cell, corner):
    """Every delay, transition and constraint table of one table file against its gate points.

    A file may hold no constraints, as for a combinational cell or a cell whose
    constraints are not built.
    """
    document = read_document(path)
    delays = document.get("delays")
    if not isinstance(delays, dict) or not delays:
        raise _fail(path, "delays", "is missing or holds no arc")

    # Refuse a file whose build left a table out, which the gate would otherwise not see
    left_out = document.get("left_out", [])
    if not isinstance(left_out, list):
        raise _fail(path, "left_out", "is not a list")
    if left_out:
        raise _fail(path, "left_out", f"names {', '.join(map(str, left_out))}, tables that missed their "
                                      f"probes after the last refinement and are not in the library")
    return judge_tables(path, cell, corner, document, DELAY) + judge_tables(path, cell, corner, document, CONSTRAINT)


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


def progress_line(path, judged):
    points = sum(len(item.points) for item in judged)
    missed = [item for item in judged if not item.passed]
    top = _worst_of(judged)
    verdict = f"MISS in {_count(len(missed), 'table')}" if missed else "pass"
    return (f"{_shown(path)}: {_count(len(judged), 'table')}, {_count(points, 'point')}, "
            f"worst {_ps(top.worst.error)} ps against {_ps(top.worst.bound)} ps "
            f"(ratio {top.worst.ratio:.4f}) at {_where(top)}, {verdict}")


def miss_lines(judged):
    lines = []
    for item in judged:
        for point in item.misses:
            lines.append(f"Miss: {item.cell} {item.corner} {item.arc} {item.table} "
                         f"{item.kind.at(point.slew, point.load)}: simulated {_ps(point.simulated)} ps, "
                         f"interpolated {_ps(point.interpolated)} ps, error {_ps(point.error)} ps "
                         f"over bound {_ps(point.bound)} ps")
    return lines


def verdict_line(judged):
    missed = sum(1 for item in judged if not item.passed)
    head = f"Result: {'FAIL' if missed or not judged else 'pass'}, {missed} of {_count(len(judged), 'table')} missed"
    if not judged:
        return head
    top = _worst_of(judged)
    return f"{head}, worst ratio {top.worst.ratio:.4f} ({top.cell} {top.corner} {_where(top)})"


def _worst_columns(item):
    point = item.worst
    return (_ps(point.error), _ps(point.bound), f"{point.ratio:.4f}", item.kind.name, item.arc, item.table,
            f"{point.slew:g}", f"{point.load:g}")


def report_text(build, judged, error=None):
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
        "",
    ]
    if judged:
        lines.extend(aligned(tables))
        lines.append("")
        lines.extend(aligned(corners))
        lines.append("")
    lines.extend(miss_lines(judged))
    if error is not None:
        lines.append(f"Error: {error}")
        lines.append(f"Result: FAIL, stopped at an input error after {_count(len(judged), 'table')}")
    else:
        lines.append(verdict_line(judged))
    return "\n".join(lines) + "\n"


def _write(out, text):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    report = out / REPORT_NAME
    report.write_text(text)
    print(f"unseen: report in {report}", flush=True)


def run(build=DEFAULT_BUILD, cells=(), corners=(), out=None) -> bool:
    """Judge every table of the cells and corners, write the report, return the verdict.

    An unusable input raises UnseenError after the report records it.
    """
    build = Path(build)
    out = build / "checks" if out is None else Path(out)
    print(f"unseen: {_count(len(cells), 'cell')}, {_count(len(corners), 'corner')}, "
          f"tables in {_shown(build / 'tables')}", flush=True)
    judged = []
    try:
        if not cells:
            raise UnseenError("no cell asked for")
        if not corners:
            raise UnseenError("no corner asked for")
        for cell in cells:
            for corner in corners:
                path = table_path(build, corner, cell)
                found = judge_file(path, cell, corner)
                judged.extend(found)
                print(f"unseen: {progress_line(path, found)}", flush=True)
                for line in miss_lines(found):
                    print(f"unseen: {line}", flush=True)
    except UnseenError as error:
        _write(out, report_text(build, judged, str(error)))
        raise
    _write(out, report_text(build, judged))
    print(f"unseen: {verdict_line(judged)}", flush=True)
    return bool(judged) and all(item.passed for item in judged)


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
    arguments = parser.parse_args(argv)
    try:
        passed = run(arguments.build, _names(arguments.cells), _names(arguments.corners), arguments.out)
    except UnseenError as error:
        print(f"unseen: error: {' '.join(str(error).split())}", file=sys.stderr, flush=True)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Library size and name check"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from lagwear import spec
from lagwear.kit import KIT_LIBRARY
from lagwear.liberty import SIZE_LIMIT_BYTES
from lagwear.checks.report import aligned

REPO = Path(__file__).resolve().parent.parent.parent
DEFAULT_SPEC = REPO / "ageing" / "bti_worst_case.toml"
DEFAULT_OUT = REPO / "build" / "checks"
REPORT_NAME = "library_names.txt"

CELL_PREFIX = f"{KIT_LIBRARY}__"
MERGED = "merged"
ONE_CELL = "one cell"


def expected_name(corner_name):
    return f"lagwear_{KIT_LIBRARY}__{corner_name}"


@dataclass
class Library:
    """What one Liberty file holds, and what is wrong with it."""
    path: Path
    kind: str
    corner: str
    size: int | None = None
    name: str | None = None
    temperature_c: float | None = None
    cells: tuple = ()
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def fail(self, problem):
        self.problems.append(f"{_shown(self.path)}: {problem}")


def _shown(path):
    path = Path(path)
    resolved = path.resolve()
    return str(resolved.relative_to(REPO)) if resolved.is_relative_to(REPO) else str(path)


def _plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    return float(value)


def classify(path):
    """Kind of file and the corner it was written for, from its place in the build."""
    path = Path(path)
    if path.stem.startswith(CELL_PREFIX):
        return ONE_CELL, path.parent.name
    return MERGED, path.stem


def judge_corner(library, ageing):
    """The spec corner of the file, or None with a problem recorded."""
    corner_name = library.corner
    ages = [corner.age_name for corner in ageing.corners]
    if not any(corner_name.endswith(f"_{age}") for age in ages):
        library.fail(f"corner {corner_name!r} carries no age of the spec "
                     f"({', '.join(dict.fromkeys(ages))})")
        return None
    for corner in ageing.corners:
        if corner.name == corner_name:
            return corner
    library.fail(f"corner {corner_name!r} is not a corner of {_shown(ageing.path)}")
    return None


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _libraries(number):
    return "1 library" if number == 1 else f"{number} libraries"


def _temperature(library, group, attribute, where, corner):
    """One temperature attribute of a group, compared with the corner's."""
    values = group.get_attributes(attribute)
    if len(values) != 1:
        library.fail(f"{where} has {_count(len(values), attribute + ' value')}, expected one")
        return None
    value = _number(values[0])
    if value is None:
        library.fail(f"{where} {attribute} {_plain(values[0])!r} is not a number")
        return None
    if corner is not None and value != corner.temperature_c:
        library.fail(f"{where} {attribute} is {value:g} C, but corner {corner.name} is at "
                     f"{corner.temperature_c:g} C")
    return value


def inspect(path, ageing):
    """Read one Liberty file and judge its size, name, temperature and cells."""
    path = Path(path)
    kind, corner_name = classify(path)
    library = Library(path, kind, corner_name)
    corner = judge_corner(library, ageing)

    # Check the size of a one-cell file, since a merged library holds many cells
    if not path.is_file():
        library.fail("no such file")
        return library
    library.size = path.stat().st_size
    if kind == ONE_CELL and library.size > SIZE_LIMIT_BYTES:
        library.fail(f"{library.size} bytes, over the {SIZE_LIMIT_BYTES} byte limit")

    # Parse the whole file
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        library.fail(f"cannot be read ({error.strerror or error})")
        return library
    except UnicodeDecodeError as error:
        library.fail(f"is not UTF-8 text ({error})")
        return library
    try:
        top = parse_liberty(text)
    except Exception as error:
        library.fail(f"does not parse with liberty-parser: {error}")
        return library
    if top.group_name != "library":
        library.fail(f"its top group is {top.group_name}, not library")
        return library

    # Check the library name
    if len(top.args) != 1 or not _plain(top.args[0]).strip():
        library.fail("has no library name")
    else:
        library.name = _plain(top.args[0])
        if corner is not None and library.name != expected_name(corner.name):
            library.fail(f"library {library.name} is not the name of corner {corner.name} "
                         f"({expected_name(corner.name)})")

    # Check the operating temperature
    library.temperature_c = _temperature(library, top, "nom_temperature", "library", corner)
    conditions = top.get_groups("operating_conditions")
    if not conditions:
        library.fail("has no operating_conditions group")
    for group in conditions:
        name = _plain(group.args[0]) if group.args else ""
        _temperature(library, group, "temperature", f"operating_conditions {name}".rstrip(), corner)

    # Check the cell names
    library.cells = tuple(_plain(cell.args[0]) if cell.args else "" for cell in top.get_groups("cell"))
    if not library.cells:
        library.fail("holds no cell")
    for cell in library.cells:
        if not cell.startswith(CELL_PREFIX):
            library.fail(f"cell {cell!r} is not a kit name ({CELL_PREFIX}...)")
    if kind == ONE_CELL and library.cells != (path.stem,):
        library.fail(f"holds cells {', '.join(library.cells) or 'none'}, expected {path.stem} alone")
    return library


def shared_names(libraries):
    """Problems for merged libraries that share a library name."""
    holders = {}
    for library in libraries:
        if library.kind == MERGED and library.name is not None:
            holders.setdefault(library.name, []).append(library)
    problems = []
    for name, group in holders.items():
        if len(group) > 1:
            paths = " and ".join(_shown(library.path) for library in group)
            problems.append(f"library name {name} is shared by {paths}")
    return problems


def summary_line(library):
    size = f"{library.size} bytes" if library.size is not None else "no size"
    temperature = f"{library.temperature_c:g} C" if library.temperature_c is not None else "no temperature"
    return (f"{_shown(library.path)}: {library.kind}, {size}, library {library.name or 'unnamed'}, "
            f"{temperature}, {_count(len(library.cells), 'cell')}, {'pass' if library.passed else 'FAIL'}")


def verdict_line(libraries, general):
    failed = sum(not library.passed for library in libraries)
    if libraries and not general and not failed:
        largest = max(libraries, key=lambda library: library.size)
        return (f"Result: pass, {_libraries(len(libraries))}, largest {largest.size} bytes "
                f"({_shown(largest.path)})")
    return (f"Result: FAIL, {failed} of {_libraries(len(libraries))} failed, "
            f"{_count(len(general), 'problem')} across libraries")


def report_text(libraries, general, spec_path):
    header = ("file", "kind", "bytes", "library", "temperature (C)", "cells", "verdict")
    table = [header]
    for library in libraries:
        table.append((
            _shown(library.path), library.kind,
            str(library.size) if library.size is not None else "-",
            library.name or "-",
            f"{library.temperature_c:g}" if library.temperature_c is not None else "-",
            str(len(library.cells)), "pass" if library.passed else "FAIL"))
    lines = [
        "Library size and name check, generated by lagwear.checks.library_names",
        "",
        f"Ageing spec: {_shown(spec_path)}",
        f"Each one-cell file holds at most {SIZE_LIMIT_BYTES} bytes, and each file parses with liberty-parser.",
        f"Its library is named {expected_name('CORNER')} after the corner it was written for,",
        "and its nom_temperature and operating_conditions temperature are that corner's.",
        f"Cell names start with {CELL_PREFIX}, and no two merged libraries share a name.",
        "",
    ]
    lines.extend(aligned(table))
    lines.append("")
    for library in libraries:
        lines.extend(f"Fail: {problem}" for problem in library.problems)
    lines.extend(f"Fail: {problem}" for problem in general)
    lines.append(verdict_line(libraries, general))
    return "\n".join(lines) + "\n"


def run(paths, spec_path=DEFAULT_SPEC, out_dir=DEFAULT_OUT) -> bool:
    """Judge every Liberty file, write the report, return the verdict."""
    unique = list(dict.fromkeys(Path(path) for path in paths))
    print(f"library names: {len(unique)} Liberty files, spec {_shown(spec_path)}", flush=True)
    libraries = []
    general = []

    # Judge each file
    try:
        ageing = spec.load(spec_path)
    except spec.SpecError as error:
        ageing = None
        general.append(str(error))
    if not unique:
        general.append("no Liberty file given")
    for path in unique if ageing is not None else ():
        library = inspect(path, ageing)
        libraries.append(library)
        print(f"library names: {summary_line(library)}", flush=True)
        for problem in library.problems:
            print(f"library names: Fail: {problem}", flush=True)

    # Compare the merged libraries
    general.extend(shared_names(libraries))
    for problem in general:
        print(f"library names: Fail: {problem}", flush=True)

    # Write the report
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / REPORT_NAME
    report.write_text(report_text(libraries, general, spec_path))
    verdict = verdict_line(libraries, general)
    print(f"library names: {verdict}", flush=True)
    print(f"library names: report in {report}", flush=True)
    return bool(libraries) and not general and all(library.passed for library in libraries)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lagwear.checks.library_names",
        description="Check the size, name and temperature of built Liberty files.")
    parser.add_argument("paths", nargs="*", help="Liberty files, per cell (CORNER/CELL.lib) and merged (CORNER.lib)")
    parser.add_argument("--spec", default=str(DEFAULT_SPEC), help="ageing specification TOML")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder for library_names.txt")
    arguments = parser.parse_args(argv)
    return 0 if run(arguments.paths, arguments.spec, arguments.out) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

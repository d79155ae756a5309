"""Numerical error of constraint values"""

import argparse
import math
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import joblib

from lagwear import build, cells, constraints, kit, ngspice, spec
from lagwear.errors import LagwearError
from lagwear.runner import usable_cores

REPO = Path(__file__).resolve().parent.parent.parent
DEFAULT_POINTS = Path(__file__).resolve().parent / "constraint_numerics.toml"
DEFAULT_SPEC = REPO / "ageing" / "bti_worst_case.toml"

# Error of a production value against the reference that the settings may reach
LIMIT_NS = 0.0005

# Bisect every value of the study to 0.01 ps from a bracket 2 ps either side of a first
# production value, so that the bisection's own resolution stays out of the error.
STUDY_RESOLUTION_NS = 0.00001
STUDY_STEP_NS = 0.002
STUDY_HALVINGS = 40

# Settings compared with the reference. The earlier engine ran every step from time
# zero at a 20 ps bound.
SETTINGS = {
    "production": (constraints.PRODUCTION, True),
    "20 ps, reltol 1e-5": (constraints.Settings(0.1, 0.02, 1e-5, 1.0), True),
    "20 ps, reltol 1e-6": (constraints.Settings(0.1, 0.02, 1e-6, 1.0), True),
    "no bound, reltol 1e-6": (constraints.Settings(0.1, None, 1e-6, 1.0), True),
    "earlier engine": (constraints.Settings(0.001, 0.02, 1e-3, 7.0), False),
    "reference": (constraints.REFERENCE, False),
}

POINT_KEYS = {"cell", "corner", "arc", "table", "related_slew_ns", "constrained_slew_ns", "why"}


class NumericsError(LagwearError):
    pass


@dataclass(frozen=True)
class StudyPoint:
    cell: str
    corner: str
    arc: str
    table: str
    related_slew_ns: float
    constrained_slew_ns: float
    why: str

    @property
    def name(self):
        return (f"{self.cell.removeprefix('sky130_fd_sc_hd__')} {self.corner} {self.arc} {self.table} "
                f"{self.related_slew_ns:g} {self.constrained_slew_ns:g}")


def load_points(path):
    """The listed points, each checked for its keys and values."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise NumericsError(f"{path}: cannot be read ({error})") from error
    if set(data) != {"point"} or not isinstance(data["point"], list) or not data["point"]:
        raise NumericsError(f"{path}: expected a list of [[point]] tables and nothing else")
    points = []
    for number, entry in enumerate(data["point"], start=1):
        where = f"{path}: point {number}"
        if not isinstance(entry, dict) or set(entry) != POINT_KEYS:
            raise NumericsError(f"{where}: keys must be {', '.join(sorted(POINT_KEYS))}")
        for key in ("related_slew_ns", "constrained_slew_ns"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= 1.5:
                raise NumericsError(f"{where}: {key} must be a slew from 0 to 1.5 ns, not {value!r}")
        if not all(isinstance(entry[key], str) and entry[key] for key in ("cell", "corner", "arc", "table", "why")):
            raise NumericsError(f"{where}: cell, corner, arc, table and why must be words")
        points.append(StudyPoint(entry["cell"], entry["corner"], entry["arc"], entry["table"],
                                 float(entry["related_slew_ns"]), float(entry["constrained_slew_ns"]), entry["why"]))
    return points


def table_cases(cell, point):
    """(constraint, case number, case, side) of every case and side that writes the point's table."""
    found = []
    for constraint in cell.constraints:
        if constraint.key != point.arc:
            continue
        for number, case in enumerate(constraint.cases):
            if case.table == point.table:
                found.extend((constraint, number, case, side) for side in range(len(case.sides)))
    if not found:
        raise NumericsError(f"{point.name}: {point.cell} has no such constraint table")
    return found


def study_point(conditions, constraint, case, side, point, settings, settled, centre_ns):
    """A constraint point bisected to the study's resolution around centre_ns, or from the wide bracket."""
    predicted = None if centre_ns is None else constraints.prediction((), centre_ns, STUDY_STEP_NS)
    made = constraints.constraint_point(conditions, constraint, case, side, point.related_slew_ns,
                                        point.constrained_slew_ns, predicted, settled, settings)
    if centre_ns is not None:
        made["bracket"]["resolution"] = f"{STUDY_RESOLUTION_NS * 1e-9:.6e}"
        made["bracket"]["halvings"] = STUDY_HALVINGS
    return made


def run_group(conditions, runs, settings_name, centres, folder):
    """Run one cell and corner at one setting; return {run: (value_ns, transients)} and the CPU seconds."""
    settings, settled = SETTINGS[settings_name]
    made = [study_point(conditions, constraint, case, side, point, settings, settled,
                        centres.get((point, number, side)))
            for point, constraint, number, case, side in runs]
    title = f"numerics {conditions.cell.name} {conditions.corner.name} {settings_name}"
    text = constraints.deck_text(conditions, made, title)
    names = {item["name"]: constraints.describe(item) for item in made}
    _, values, cpu = ngspice.run_points(0, text, folder, title, names)
    found = {}
    for (point, _, number, _, side), item in zip(runs, made):
        found[(point, number, side)] = read_value(values, item)
    return found, cpu


def read_value(values, item):
    """(value_ns, transients) of one deck point; a missing or unusable value fails."""
    where = constraints.describe(item)
    figures = []
    for name in ("value", "transients"):
        label = f"{item['name']}.{name}"
        if label not in values or not math.isfinite(values[label]):
            raise NumericsError(f"{where}: no usable {name}")
        figures.append(values[label])
    return figures[0], int(figures[1])


@dataclass(frozen=True)
class Row:
    point: StudyPoint
    case: int
    side: int
    values: dict

    def error(self, settings_name):
        return abs(self.values[settings_name] - self.values["reference"])


def worst(rows, settings_name):
    """The row of the largest error of one setting; a tie keeps the first."""
    if not rows:
        raise NumericsError("no row to pick the worst from")
    return max(rows, key=lambda row: row.error(settings_name))


def passed(rows):
    return worst(rows, "production").error("production") <= LIMIT_NS


def report_text(rows, costs, command, commit):
    """Markdown report of every row, the worst of each setting and its cost."""
    names = [name for name in SETTINGS if name != "reference"]
    lines = [
        "# Numerical error of constraint values",
        "",
        f"Generated by `{command}` (lagwear.checks.constraint_numerics) at commit {commit}. Each value is "
        f"bisected to {STUDY_RESOLUTION_NS * 1e6:g} fs from a bracket of {STUDY_STEP_NS * 1000:g} ps either side "
        "of a first production value. The reference runs every step from time zero through the set-up "
        f"sequence at a {constraints.REFERENCE.max_step_ns * 1000:g} ps step bound and reltol "
        f"{constraints.REFERENCE.reltol:g}. The error is the distance from the reference, and the "
        f"production settings may reach {LIMIT_NS * 1000:g} ps.",
        "",
        "| Settings | Route | Worst error (ps) | Worst point | CPU s a transient, model loads included |",
        "|---|---|---|---|---|",
    ]
    for name in [*names, "reference"]:
        settings, settled = SETTINGS[name]
        route = "settled state" if settled else "from time zero"
        bound = "no bound" if settings.max_step_ns is None else f"{settings.max_step_ns * 1000:g} ps bound"
        described = f"{name}: {bound}, reltol {settings.reltol:g}, trtol {settings.trtol:g}"
        cpu, transients = costs[name]
        if name == "reference":
            lines.append(f"| {described} | {route} | 0 | | {cpu / transients:.3f} |")
            continue
        row = worst(rows, name)
        lines.append(f"| {described} | {route} | {row.error(name) * 1000:.3f} | {row.point.name} case {row.case} "
                     f"side {row.side} | {cpu / transients:.3f} |")
    lines += ["", f"Result: {'pass' if passed(rows) else 'FAIL'}, the production worst is "
              f"{worst(rows, 'production').error('production') * 1000:.3f} ps.", "",
              "| Point | Case | Side | Why listed | Reference (ps) | "
              + " | ".join(f"{name} (ps)" for name in names) + " |",
              "|---|---|---|---|---|" + "---|" * len(names)]
    for row in rows:
        lines.append(f"| {row.point.name} | {row.case} | {row.side} | {row.point.why} | "
                     f"{row.values['reference'] * 1000:.3f} | "
                     + " | ".join(f"{row.values[name] * 1000:.3f} ({row.error(name) * 1000:+.3f})"
                                  .replace("(+", "(") for name in names) + " |")
    return "\n".join(lines) + "\n"


def conditions_of(cell_name, corner_name, ageing, header, folder):
    cell, kit_cell = cells.load_cell(cell_name), kit.read_cell(cell_name)
    source = build.extracted_path(REPO / "build", cell_name)
    target = Path(folder) / corner_name / f"{cell_name}.sp"
    return build.cell_conditions(source, target, cell, kit_cell, ageing.corner(corner_name), ageing, header)


def commit_name():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                               text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise NumericsError(f"cannot name the commit ({error})") from error
    return found.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run(points_path, out_path, jobs=None, spec_path=DEFAULT_SPEC, command="make numerics"):
    began = time.monotonic()
    points = load_points(points_path)
    ageing = spec.load(spec_path)
    header = kit.read_header()
    folder = REPO / "build" / "checks" / "numerics"
    jobs = jobs or usable_cores()

    # Gather the cases and sides of each cell and corner
    groups = {}
    for point in points:
        key = (point.cell, point.corner)
        if key not in groups:
            groups[key] = (conditions_of(point.cell, point.corner, ageing, header, folder / "netlists"), [])
        setting, runs = groups[key]
        for constraint, number, case, side in table_cases(setting.cell, point):
            runs.append((point, constraint, number, case, side))
    print(f"numerics: {len(points)} points, {sum(len(runs) for _, runs in groups.values())} cases and sides "
          f"in {len(groups)} cells and corners, {jobs} parallel runs", flush=True)

    # Find a first production value of each run, then bisect every setting around it
    def stage(names, centres):
        work = [(setting, runs, name) for setting, runs in groups.values() for name in names]
        calls = [joblib.delayed(run_group)(setting, runs, name, centres,
                                           folder / "runs" / f"{setting.cell.name}.{setting.corner.name}.{name}")
                 for setting, runs, name in work]
        found, costs = {}, {}
        for (setting, runs, name), (values, cpu) in zip(work, joblib.Parallel(n_jobs=jobs, prefer="threads")(calls)):
            for run_key, value in values.items():
                found[(name, *run_key)] = value
            spent = costs.setdefault(name, [0.0, 0])
            spent[0] += cpu
            spent[1] += sum(transients for _, transients in values.values())
            print(f"  {setting.cell.name} {setting.corner.name} {name}: {len(values)} runs, {cpu:.1f} CPU s",
                  flush=True)
        return found, costs
    first, _ = stage(["production"], {})
    centres = {tuple(run_key): value for (_, *run_key), (value, _) in first.items()}
    found, costs = stage(list(SETTINGS), centres)

    # Compare every setting with the reference
    rows = [Row(point, number, side, {name: found[(name, point, number, side)][0] for name in SETTINGS})
            for _, runs in groups.values() for point, _, number, _, side in runs]
    text = report_text(rows, costs, command, commit_name())
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    for row in rows:
        print(f"numerics: {row.point.name} case {row.case} side {row.side}: reference "
              f"{row.values['reference'] * 1000:.3f} ps, production error {row.error('production') * 1000:.3f} ps",
              flush=True)
    print(f"numerics: worst production error {worst(rows, 'production').error('production') * 1000:.3f} ps "
          f"against {LIMIT_NS * 1000:g} ps, {'pass' if passed(rows) else 'FAIL'}; report in {out_path}; "
          f"{time.monotonic() - began:.0f} s", flush=True)
    return passed(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagwear.checks.constraint_numerics",
                                     description="Numerical error of constraint values against a reference run.")
    parser.add_argument("--points", default=str(DEFAULT_POINTS), help="TOML list of study points")
    parser.add_argument("--out", default="build/checks/constraint_numerics.md", help="report file")
    parser.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: usable cores)")
    arguments = parser.parse_args(argv)
    try:
        return 0 if run(arguments.points, arguments.out, arguments.jobs) else 1
    except (LagwearError, ValueError, OSError) as error:
        print(f"numerics: error: {' '.join(str(error).split())}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

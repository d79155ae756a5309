"""Flat-derate study"""

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from lagwear import cells as catalogue  # noqa: E402
from lagwear import counter, datasheet, kit, spec  # noqa: E402
from lagwear import runner as runners  # noqa: E402
from lagwear.errors import LagwearError  # noqa: E402

PROFILES = {
    "pmos_only": Path("ageing/profile_pmos_only.toml"),
    "nmos_only": Path("ageing/profile_nmos_only.toml"),
    "inputs_nmos_only": Path("ageing/profile_inputs_nmos_only.toml"),
}
STATED = "stated"
STUDY_C = 130.0

# Floors on the fresh delay below which a per-point ratio is left out of a histogram and a fit, in ns
FLOORS_NS = (0.005, 0.020)

# Golden-section steps of the minimax search, enough for 1e-12 in the derate
SEARCH_STEPS = 200
HISTOGRAM_BINS = 20


class StudyError(LagwearError, RuntimeError):
    pass


@dataclass
class Fit:
    """The best flat derate of a set of (fresh, aged) delays in ns, scored as d x fresh - aged."""
    points: int
    minimax: float = math.nan
    worst_ns: float = math.nan
    worst_percent: float = math.nan
    safe: float = math.nan
    safe_over_ns: float = math.nan
    uncovered: list = field(default_factory=list)


def _worst(derate, fresh, aged):
    return float(numpy.max(numpy.abs(derate * fresh - aged)))


def minimax_derate(pairs):
    """The derate d that minimises the largest |d x fresh - aged| over the pairs, and that error.

    The largest error is convex in d, so a golden-section search between the
    least and greatest ratio of aged over fresh finds its least value.
    """
    if not pairs:
        raise StudyError("no delay point to fit a derate to")
    fresh = numpy.array([pair[0] for pair in pairs], dtype=float)
    aged = numpy.array([pair[1] for pair in pairs], dtype=float)
    if not (numpy.all(numpy.isfinite(fresh)) and numpy.all(numpy.isfinite(aged))):
        raise StudyError("a delay point is not a finite number")

    # Search between the least and greatest ratio, since every error grows beyond the roots of all points
    ratios = aged[fresh != 0] / fresh[fresh != 0]
    if not ratios.size:
        raise StudyError("every delay point has a fresh delay of zero, so no derate scales it")
    low, high = float(ratios.min()), float(ratios.max())
    high = max(high, low + 1e-9)
    golden = (math.sqrt(5) - 1) / 2
    left, right = high - golden * (high - low), low + golden * (high - low)
    for _ in range(SEARCH_STEPS):
        if _worst(left, fresh, aged) <= _worst(right, fresh, aged):
            high, right = right, left
            left = high - golden * (high - low)
        else:
            low, left = left, right
            right = low + golden * (high - low)
    derate = (low + high) / 2
    return derate, _worst(derate, fresh, aged)


def safe_derate(pairs):
    """The least derate that leaves no pair short, its largest overestimate in ns, and the pairs that no
    derate covers (fresh at or below zero with aged above zero)."""
    uncovered = [(fresh, aged) for fresh, aged in pairs if fresh <= 0 < aged]
    covered = [(fresh, aged) for fresh, aged in pairs if fresh > 0]
    if not covered:
        return math.nan, math.nan, uncovered
    derate = max(aged / fresh for fresh, aged in covered)
    over = max(derate * fresh - aged for fresh, aged in covered)
    return derate, over, uncovered


def fit(pairs, floor_ns=None):
    """Fit the minimax and safe derates to the pairs whose fresh delay reaches the floor."""
    chosen = [(fresh, aged) for fresh, aged in pairs if floor_ns is None or fresh >= floor_ns]
    result = Fit(points=len(chosen))
    if not chosen:
        return result
    result.minimax, result.worst_ns = minimax_derate(chosen)

    # Give the worst error in percent of its point's aged delay, the larger where points tie
    tied = [(abs(result.minimax * fresh - aged), aged) for fresh, aged in chosen
            if abs(result.minimax * fresh - aged) >= result.worst_ns - 1e-12 and aged > 0]
    result.worst_percent = max((error / aged * 100 for error, aged in tied), default=math.nan)
    result.safe, result.safe_over_ns, result.uncovered = safe_derate(chosen)
    return result


def histogram(values, bins=HISTOGRAM_BINS):
    """Counts and edges of values over equal bins from the least to the greatest."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise StudyError("no value to count")
    low, high = float(values.min()), float(values.max())
    if high == low:
        high = low + 1e-12
    return numpy.histogram(values, bins=bins, range=(low, high))


@dataclass(frozen=True)
class Points:
    """Every delay table point of one cell at one corner pair: (arc, table, slew, load) to (fresh, aged) ns."""
    values: dict

    def pairs(self):
        return list(self.values.values())


def delay_points(fresh_data, aged_data, names=datasheet.DELAY_TABLES):
    """Points of every delay table that both table files hold, on grids that must agree."""
    found = {}
    for arc, named in fresh_data["delays"].items():
        for name in names:
            if name not in named or name not in aged_data["delays"].get(arc, {}):
                continue
            fresh = datasheet.table_of(named[name], f"{arc} {name}")
            aged = datasheet.table_of(aged_data["delays"][arc][name], f"{arc} {name}")
            datasheet.degradation(fresh, aged, f"{arc} {name}")
            for i, slew in enumerate(fresh.index_1):
                for j, load in enumerate(fresh.index_2):
                    found[(arc, name, slew, load)] = (fresh.values[i][j], aged.values[i][j])
    return Points(found)


def simulate_profile(cell, fresh_built, profile, profile_path, build, out, runner):
    """Delay and transition tables of a profile at its aged corners on the fresh grids; return table data
    per corner name."""
    ageing = spec.load(profile_path)
    corners = [corner for corner in ageing.corners if corner.age_years > 0]
    folder = Path(out) / "profiles" / profile
    found = datasheet.grid_tables(cell, fresh_built, corners, ageing, build, runner,
                                  lambda corner: folder / corner.name / f"{cell.name}.sp")
    for name, data in found.items():
        data["profile"] = profile
        (folder / name / f"{cell.name}.json").write_text(json.dumps(data, indent=1))
    return found


def path_consequence(libraries, build, ageing, derates, out, temperature_c=125.0):
    """Arrivals in ns of the counter's named paths at 10 years, on one netlist mapped on the fresh library.

    Return {run: {"setup": ns, "hold": ns}} for OpenSTA with the aged library, with
    the fresh library alone, and with the fresh library and each flat derate of
    derates ({label: {cell: d}}), and for ngspice on the aged transistor netlist.
    """
    process, vdd = ageing.corners[0].process, ageing.corners[0].vdd
    fresh = ageing.corner(spec.corner_name(process, temperature_c, vdd, "fresh"))
    aged = ageing.corner(spec.corner_name(process, temperature_c, vdd, "10y"))
    fresh_library, aged_library = Path(libraries) / f"{fresh.name}.lib", Path(libraries) / f"{aged.name}.lib"
    for library in (fresh_library, aged_library):
        if not library.is_file():
            raise StudyError(f"{library}: no merged library")
    folder = Path(out) / "paths"
    mapped = counter.map_design(fresh_library, folder / "mapped")
    runs = {}

    # Time the one netlist with each library and derate
    timings = [("OpenSTA, aged library", aged_library, None), ("OpenSTA, fresh library", fresh_library, None)]
    timings += [(f"OpenSTA, fresh library x {label} derates", fresh_library, cell_derates)
                for label, cell_derates in derates.items()]
    for number, (label, library, cell_derates) in enumerate(timings):
        place = folder / f"sta{number}"
        place.mkdir(parents=True, exist_ok=True)
        runs[label], _ = counter.run_sta(mapped, library, place, False, cell_derates)
    (folder / "ngspice").mkdir(parents=True, exist_ok=True)
    runs["ngspice, aged transistors"], _ = counter.simulate(mapped, build, aged, kit.read_header(), folder / "ngspice")
    return mapped, runs


def histogram_figure(title, sets, unit, path):
    """Overlaid histograms, one per (label, values)."""
    plot, axes = plt.subplots(figsize=(4.6, 2.8), layout="constrained")
    for label, values in sets:
        if len(values):
            counts, edges = histogram(values)
            axes.stairs(counts, edges, label=label)
    axes.set_xlabel(unit)
    axes.set_ylabel("table points")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6)
    path.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(path, dpi=datasheet.FIGURE_DPI)
    plt.close(plot)


def _ps(value_ns):
    return f"{value_ns * 1000:.1f}" if math.isfinite(value_ns) else "-"


def _ratio(value):
    return f"{value:.3f}" if math.isfinite(value) else "-"


def run_study(cell_names, corner_names, build="build", spec_path="ageing/bti_worst_case.toml", out=None,
              report=Path("doc/study.md"), figures=Path("doc/study"), jobs=None, cache=None, bench=None,
              command="lagwear study", tables=None, libraries=None):
    """Fit flat derates to every cell's delay tables for the stated profile, the 130 C pair and the study
    profiles, and write the report; return its path.

    The table files lie under tables and the merged libraries in libraries, which
    default to the build folder and its liberty/ folder.
    """
    ageing = spec.load(spec_path)
    build = Path(build)
    tables = build if tables is None else Path(tables)
    libraries = build / "liberty" if libraries is None else Path(libraries)
    out = tables / "study" if out is None else Path(out)
    report, figures = Path(report), Path(figures)
    runner = runners.Runner(build, jobs, cache, runs=build / "study_runs")
    rows, profile_rows, floor_rows, uncovered_lines = [], [], [], []
    try:
        for cell_name in cell_names:
            cell = catalogue.load_cell(cell_name)
            builts = {name: datasheet.read_tables(tables, ageing.corner(name), cell_name) for name in corner_names}
            pairs = [(fresh, aged) for fresh, aged_list in datasheet._pairs([b.corner for b in builts.values()])
                     for aged in aged_list]
            fresh_25 = builts[pairs[0][0].name]
            print(f"lagwear: study of {cell_name}", flush=True)

            # Stated profile at every aged corner, and the 130 C pair
            stated = {(aged.temperature_c, aged.age_name): delay_points(builts[fresh.name].data,
                                                                         builts[aged.name].data)
                      for fresh, aged in pairs}
            hot = datasheet.simulate_study(cell, fresh_25, datasheet.study_corners(ageing, STUDY_C), build, tables,
                                           runner, ageing)
            stated[(STUDY_C, "10y")] = delay_points(hot[0].data, hot[1].data)
            for (temperature, age), points in sorted(stated.items()):
                result = fit(points.pairs())
                flag = f" ({datasheet.EXTRAPOLATED})" if temperature > ageing.reference_c else ""
                rows.append((cell_name, f"{temperature:g} C{flag}", age, points, result))
                for floor in FLOORS_NS:
                    floor_rows.append((cell_name, f"{temperature:g} C{flag}", age, floor, fit(points.pairs(), floor)))
                for fresh_ns, aged_ns in result.uncovered:
                    uncovered_lines.append(f"{cell_name} at {temperature:g} C{flag}, {age}: fresh "
                                           f"{fresh_ns * 1000:.1f} ps, aged {aged_ns * 1000:.1f} ps")

            # Study profiles at 10 years against the stated profile
            for profile, path in PROFILES.items():
                profile_tables = simulate_profile(cell, fresh_25, profile, path, build, out, runner)
                for temperature in sorted({corner.temperature_c for corner in ageing.corners}):
                    name = spec.corner_name(ageing.corners[0].process, temperature, ageing.corners[0].vdd, "10y")
                    fresh_name = spec.corner_name(ageing.corners[0].process, temperature, ageing.corners[0].vdd,
                                                  "fresh")
                    points = delay_points(builts[fresh_name].data, profile_tables[name])
                    reference = stated[(temperature, "10y")].values
                    shared = [key for key in points.values if key in reference]
                    for arc, table in sorted({key[:2] for key in points.values if key not in reference}):
                        uncovered_lines.append(f"{cell_name} {profile} at {temperature:g} C: {arc} {table} is not "
                                               f"compared, since the stated library left it out")
                    differences = [points.values[key][1] - reference[key][1] for key in shared]
                    faster = sum(1 for fresh, aged in points.values.values() if aged < fresh)
                    profile_rows.append((cell_name, profile, temperature, points, fit(points.pairs()),
                                         min(differences), max(differences), faster))

            # Histograms at 125 C after 10 years
            hot_points = stated[(125.0, "10y")]
            result = fit(hot_points.pairs())
            sets = [(f"fresh at or above {floor * 1000:g} ps",
                     [aged / fresh for fresh, aged in hot_points.pairs() if fresh >= floor]) for floor in FLOORS_NS]
            histogram_figure(f"{cell_name}, 125 C, 10y: aged over fresh per point", sets, "aged over fresh",
                             figures / f"{cell_name}.ratio.png")
            errors = [(result.minimax * fresh - aged) * 1000 for fresh, aged in hot_points.pairs()]
            histogram_figure(f"{cell_name}, 125 C, 10y: error of the best flat derate {result.minimax:.3f}",
                             [("all points", errors)], "d x fresh - aged, ps", figures / f"{cell_name}.error.png")
        # Path-level consequence on the counter's cells at 125 C after 10 years
        headline = {row[0]: row[4] for row in rows if row[1] == "125 C" and row[2] == "10y"}
        missing = [name for name in counter.CELLS if name not in headline]
        if missing:
            raise StudyError(f"the path study needs the counter's cells, and {', '.join(missing)} is not studied")
        derates = {"minimax": {name: headline[name].minimax for name in counter.CELLS},
                   "safe": {name: headline[name].safe for name in counter.CELLS}}
        _, paths = path_consequence(libraries, build, ageing, derates, out)
    finally:
        runner.close()

    text = render_report(rows, profile_rows, floor_rows, uncovered_lines, tables, figures, report, command, paths)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(f"lagwear: wrote {report} and {len(list(figures.glob('*.png')))} figures; {runner.transients} "
          f"transients and {runner.model_loads} model loads run", flush=True)
    if bench:
        datasheet.write_bench(bench, runner, "Study profiles and the 130 C pair")
    return report


def path_lines(paths):
    """The path table: each run's arrivals and their errors against ngspice."""
    reference = paths["ngspice, aged transistors"]
    lines = ["| Run | Setup path, ns | Error | Hold path, ns | Error |", "|---|---|---|---|---|"]
    for label, arrivals in paths.items():
        errors = [(arrivals[path] - reference[path]) / reference[path] * 100 for path in ("setup", "hold")]
        lines.append(f"| {label} | {arrivals['setup']:.4f} | {errors[0]:+.1f}% | {arrivals['hold']:.4f} | "
                     f"{errors[1]:+.1f}% |")
    return lines


def render_report(rows, profile_rows, floor_rows, uncovered_lines, build, figures, report, command, paths):
    """The text of doc/study.md."""
    relative = Path(os.path.relpath(figures, report.parent))
    lines = ["# Flat-derate study", "",
             f"Generated by `{command}` from the table files of `{build}`, with the sources of commit "
             f"{datasheet.source_commit()}. Do not edit.", ""]

    # Answer at 125 C after 10 years
    headline = [row for row in rows if row[1] == "125 C" and row[2] == "10y"]
    lines += ["## Answer", ""]
    for cell_name, _, _, points, result in headline:
        ratios = [aged / fresh for fresh, aged in points.pairs() if fresh >= FLOORS_NS[0]]
        spread = f"{min(ratios):.3f} to {max(ratios):.3f}" if ratios else "-"
        lines.append(f"At 125 C after 10 years the per-point derate of {cell_name} spreads from {spread} over the "
                     f"points whose fresh delay reaches {FLOORS_NS[0] * 1000:g} ps, and its best flat derate "
                     f"{_ratio(result.minimax)} is still {_ps(result.worst_ns)} ps "
                     f"({result.worst_percent:.1f}% of the aged delay) off at its worst point.")
    lines += ["", "The aged-library study (Exploring BTI aging effects on spatial power density and temperature "
                  "profiles of VLSI chips, sections 1 and 2.A) holds that degradation depends on input slew and "
                  "output load. The HotAging study (Temperature-accelerated BTI aging and guard-banding, section III "
                  "and Table I) reports path delay increases of 12% on average over ten years without temperature, "
                  "and up to 26% with it.", ""]

    # Derates of the stated profile
    lines += ["## Best flat derate of the stated profile", "",
              "A derate d is scored at every delay point as d x fresh - aged. The minimax value has the least worst "
              "error, and the safe value is the least that leaves no point short.", "",
              "| Cell | Temperature | Age | Points | Minimax d | Worst error, ps | Worst error, % of aged | "
              "Safe d | Largest overestimate, ps | Not covered |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell_name, temperature, age, points, result in rows:
        lines.append(f"| {cell_name} | {temperature} | {age} | {result.points} | {_ratio(result.minimax)} | "
                     f"{_ps(result.worst_ns)} | {result.worst_percent:.1f} | {_ratio(result.safe)} | "
                     f"{_ps(result.safe_over_ns)} | {len(result.uncovered)} |")
    lines += ["", "### Points that no multiplicative derate covers, and tables not compared", ""]
    lines += [f"- {line}" for line in uncovered_lines] or ["None."]

    # Floors
    lines += ["", "## The answer at two floors on the fresh delay", "",
              "| Cell | Temperature | Age | Floor, ps | Points | Minimax d | Worst error, ps |", "|---|---|---|---|---|---|---|"]
    for cell_name, temperature, age, floor, result in floor_rows:
        lines.append(f"| {cell_name} | {temperature} | {age} | {floor * 1000:g} | {result.points} | "
                     f"{_ratio(result.minimax)} | {_ps(result.worst_ns)} |")

    # Profiles
    lines += ["", "## Study profiles at 10 years against the stated profile", "",
              "| Cell | Profile | Temperature | Minimax d | Worst error, ps | Profile minus stated, ps | "
              "Points faster than fresh |", "|---|---|---|---|---|---|---|"]
    for cell_name, profile, temperature, points, result, low, high, faster in profile_rows:
        lines.append(f"| {cell_name} | {profile} | {temperature:g} C | {_ratio(result.minimax)} | "
                     f"{_ps(result.worst_ns)} | {low * 1000:+.1f} to {high * 1000:+.1f} | {faster} |")

    # Paths
    lines += ["", "## The counter's named paths at 125 C after 10 years", "",
              f"The counter is mapped once on the fresh 125 C library, and its setup path (count 0110 to 0111 into "
              f"bit 3's D) and hold path (bit 0) are timed on that one netlist. Each flat derate scales the cell "
              f"delays of every instance by its cell's derate.", ""] + path_lines(paths)

    # Figures
    lines += ["", "## Histograms at 125 C after 10 years", ""]
    for cell_name in dict.fromkeys(row[0] for row in rows):
        lines += [f"![{cell_name}, aged over fresh per point at 125 C, 10y]({relative / f'{cell_name}.ratio.png'})",
                  f"![{cell_name}, error of the best flat derate at 125 C, 10y]"
                  f"({relative / f'{cell_name}.error.png'})", ""]
    return "\n".join(lines).rstrip() + "\n"

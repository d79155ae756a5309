"""Constraint values by a skew sweep"""

import argparse
import json
import math
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import jinja2
import joblib

from lagwear import cells, constraints, deck, kit, ngspice, spec
from lagwear.checks import pending
from lagwear.runner import usable_cores
from lagwear.deck import subckt_ports
from lagwear.errors import LagwearError

REPO = Path(__file__).resolve().parent.parent.parent
DEFAULT_SPEC = REPO / "ageing" / "bti_worst_case.toml"
DEFAULT_BUILD = REPO / "build"
REPORT_NAME = "constraint_sweep.txt"
TEMPLATE = "constraint_sweep.sp.j2"

TABLE = "rise_constraint"

# Corners of the CI sample's constraint tables
CI_CORNERS = ("tt_025C_1v80_fresh", "tt_025C_1v80_10y", "tt_125C_1v80_fresh", "tt_125C_1v80_10y")

# Sweep one (cell, arc) pair a pass rule, and the flip-flop's data hold, whose skew is
# negative and whose output falls. Name only tables that the build keeps at every corner
# swept, since it leaves out a table whose gate points miss.
PAIRS = (
    ("sky130_fd_sc_hd__dfrtp_4", "D.CLK.setup_rising"),
    ("sky130_fd_sc_hd__dfrtp_4", "D.CLK.hold_rising"),
    ("sky130_fd_sc_hd__dlclkp_4", "GATE.CLK.hold_rising"),
)

RELATED_SLEW_NS = 0.01
CONSTRAINED_SLEW_NS = 0.01

# Bound the time step at 2 ps, well under the bisection deck's own bound, so that a
# value moved by the deck's step shows here as a crossing off the table value
MAX_STEP_NS = 0.002
PRINT_STEP_NS = 0.001

# Skews from 8 ps below to 8 ps above the table value, in 1 ps steps
STEP_NS = 0.001
STEPS_EACH_SIDE = 8

# The far skew lies well clear of either constraint, so it must pass. Its delay is
# the push-out reference.
FAR_NS = 1.5

# The bisection reports the passing end of a bracket of 0.5 ps or less, and the sweep
# places the threshold within one step. The table value may therefore lie from 0.5 ps
# below the last failing skew to 0.5 ps above the first passing skew.
RESOLUTION_NS = constraints.RESOLUTION_NS

# Widen the window by 1 fs so that rounding of a value on its edge does not decide
WINDOW_GUARD_NS = 1e-6

# Round skews to 1 fs, below the 10 fs that the deck's PWL times resolve
SKEW_DIGITS = 6

SENTINEL = -1e30
PS_PER_NS = 1000.0
PS_PER_S = 1e12
SLEW_MATCH_NS = 1e-9
REPORT_WIDTH = 100
PENDING_PREFIX = "lagwear-check:constraint_sweep:"


class SweepError(ValueError):
    """A missing or unusable input; the message names it."""


@dataclass(frozen=True)
class Skew:
    """One transient's figures and its verdict under the rule."""
    skew_ns: float
    passed: bool
    figures: str

    def line(self):
        return f"skew {self.skew_ns * PS_PER_NS:+9.3f} ps: {self.figures}, {'pass' if self.passed else 'fail'}"


@dataclass(frozen=True)
class Judgement:
    """One table value at one corner against the crossing of its sweep."""
    cell: str
    corner: str
    arc: str
    rule: str | None
    table_ns: float | None
    skews: tuple = ()
    last_fail_ns: float | None = None
    first_pass_ns: float | None = None
    problem: str | None = None

    @property
    def name(self):
        return f"{self.cell} {self.corner} {self.arc}"

    @property
    def key(self):
        return pending_key(self.cell, self.corner, self.arc)

    @property
    def window_ns(self):
        if self.problem:
            return None
        return self.last_fail_ns - RESOLUTION_NS, self.first_pass_ns + RESOLUTION_NS

    @property
    def status(self):
        if self.problem:
            return "unusable"
        low, high = self.window_ns
        return "pass" if low - WINDOW_GUARD_NS <= self.table_ns <= high + WINDOW_GUARD_NS else "miss"

    def line(self):
        name = f"{self.name} {TABLE}"
        if self.problem:
            return f"{name}: FAIL, unusable, {self.problem}"
        low, high = self.window_ns
        verdict = "pass" if self.status == "pass" else "MISS, outside the window"
        return (f"{name}: fails at {_ps(self.last_fail_ns)}, passes at {_ps(self.first_pass_ns)}, "
                f"table {_ps(self.table_ns)}, window {_ps(low)} to {_ps(high)}, {verdict}")


def _ps(ns):
    return f"{ns * PS_PER_NS:+.3f} ps"


def pending_key(cell, corner, arc):
    return f"{PENDING_PREFIX}{cell}/{corner}/{arc}/{TABLE}"


def read_pending(path):
    """Keys of the pending rows that name a sweep miss; a missing or garbled list raises SweepError."""
    try:
        return set(pending.reasons(path, PENDING_PREFIX))
    except pending.PendingError as error:
        raise SweepError(f"pending list {error}") from error


def stale_keys(judgements, listed):
    """Listed keys of judged pairs whose value now lies within its window."""
    return sorted(judgement.key for judgement in judgements
                  if judgement.status == "pass" and judgement.key in listed)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# Table

def _slew_position(axis, slew_ns, name, where):
    if not isinstance(axis, list) or not axis or not all(_is_number(value) for value in axis):
        raise SweepError(f"{where}: {name} is not a list of slews")
    found = [number for number, value in enumerate(axis) if abs(value - slew_ns) <= SLEW_MATCH_NS]
    if len(found) != 1:
        raise SweepError(f"{where}: {name} holds {len(found)} slews of {slew_ns} ns, expected one")
    return found[0]


def table_value(path, arc, table=TABLE, related_slew_ns=RELATED_SLEW_NS, constrained_slew_ns=CONSTRAINED_SLEW_NS):
    """One constraint value in ns from the build's table file."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SweepError(f"{_shown(path)}: no such table file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SweepError(f"{_shown(path)}: cannot read the tables ({error})") from error

    # Find the table
    where = f"{_shown(path)} {arc} {table}"
    if not isinstance(data, dict) or not isinstance(data.get("constraints"), dict):
        raise SweepError(f"{_shown(path)}: no constraints entry")
    entry = data["constraints"].get(arc)
    if not isinstance(entry, dict) or not isinstance(entry.get(table), dict):
        raise SweepError(f"{where}: no such constraint table")
    grid = entry[table]

    # Read the value at the two slews
    row = _slew_position(grid.get("index_1"), related_slew_ns, "index_1", where)
    column = _slew_position(grid.get("index_2"), constrained_slew_ns, "index_2", where)
    values = grid.get("values")
    if (not isinstance(values, list) or len(values) != len(grid["index_1"])
            or not all(isinstance(line, list) and len(line) == len(grid["index_2"]) for line in values)):
        raise SweepError(f"{where}: values do not match index_1 by index_2")
    value = values[row][column]
    if not _is_number(value):
        raise SweepError(f"{where}: value {value!r} is not a number")
    return float(value)


def skews_around(table_ns):
    """The fine skews in ns, ascending, then the far skew."""
    if not _is_number(table_ns):
        raise SweepError(f"table value {table_ns!r} is not a number")
    fine = [round(table_ns + step * STEP_NS, SKEW_DIGITS) for step in range(-STEPS_EACH_SIDE, STEPS_EACH_SIDE + 1)]
    if abs(fine[0]) >= FAR_NS or abs(fine[-1]) >= FAR_NS:
        raise SweepError(f"table value {_ps(table_ns)} puts the sweep beyond the far skew of {FAR_NS} ns")
    return fine + [FAR_NS]


# Judging

def _figure(values, name, skew_ns, optional=False):
    where = f"skew {_ps(skew_ns)}"
    if name not in values:
        raise SweepError(f"{where}: no {name}")
    value = values[name]
    if not _is_number(value):
        raise SweepError(f"{where}: {name} is {value!r}, not a number")
    if value == SENTINEL:
        if optional:
            return None
        raise SweepError(f"{where}: the {name} measure found nothing")
    return float(value)


def reference_delay(values, rail, margin):
    """Delay in s at the far skew, where the output must end at its rail."""
    after = _figure(values, "after", FAR_NS)
    if abs(after - rail) > margin:
        raise SweepError(f"the far skew of {FAR_NS} ns ends at {after:.4f} V, off the {rail:g} V rail, "
                         f"so there is no reference delay")
    delay = _figure(values, "delay", FAR_NS)
    if delay <= 0.0:
        raise SweepError(f"the reference delay {delay * PS_PER_S:.2f} ps is not positive")
    return delay


def judge_push_out(skew_ns, values, rail, margin, factor, reference_s):
    """Pass where the output ends at its rail within the push-out limit of the reference delay."""
    after = _figure(values, "after", skew_ns)
    delay = _figure(values, "delay", skew_ns, optional=True)
    shown = "no delay" if delay is None else f"delay {delay * PS_PER_S:.2f} ps"
    if abs(after - rail) > margin:
        return Skew(skew_ns, False, f"{shown}, final {after:.4f} V, off the {rail:g} V rail")

    # Require a delay wherever the output reaches its rail
    if delay is None:
        raise SweepError(f"skew {_ps(skew_ns)}: the output ends at {after:.4f} V but the delay measure found nothing")
    ratio = delay / reference_s
    return Skew(skew_ns, delay <= factor * reference_s,
                f"{shown}, {ratio:.4f} of the reference, limit {factor:.4f}, final {after:.4f} V")


def judge_hold_level(skew_ns, values, rail, margin):
    """Pass where the output stays near its rail from the related edge to the end of the run."""
    maximum = _figure(values, "maximum", skew_ns)
    minimum = _figure(values, "minimum", skew_ns)
    after = _figure(values, "after", skew_ns)
    excursion = max(abs(maximum - rail), abs(minimum - rail))
    return Skew(skew_ns, excursion <= margin,
                f"largest excursion {excursion:.4f} V from the {rail:g} V rail, limit {margin:.4f} V, "
                f"range {minimum:.4f} to {maximum:.4f} V, final {after:.4f} V")


def judge_skews(rule, measured, rail, margin, factor):
    """Each skew's verdict, ascending, from {skew_ns: {measure: value}}."""
    if FAR_NS not in measured:
        raise SweepError(f"no run at the far skew of {FAR_NS} ns")
    if rule == "push_out":
        reference_s = reference_delay(measured[FAR_NS], rail, margin)
        return [judge_push_out(skew, measured[skew], rail, margin, factor, reference_s) for skew in sorted(measured)]
    if rule == "hold_level":
        return [judge_hold_level(skew, measured[skew], rail, margin) for skew in sorted(measured)]
    raise SweepError(f"unknown rule {rule!r}")


def crossing(skews):
    """Last failing and first passing fine skew of the one change from fail to pass."""
    far = [skew for skew in skews if skew.skew_ns == FAR_NS]
    fine = sorted((skew for skew in skews if skew.skew_ns != FAR_NS), key=lambda skew: skew.skew_ns)
    if len(far) != 1 or len(fine) < 2:
        raise SweepError(f"the sweep holds {len(fine)} fine skews and {len(far)} far skews")
    if not far[0].passed:
        raise SweepError(f"the far skew of {FAR_NS} ns fails, so the rule never passes")

    # Count the changes between neighbouring skews
    span = f"from {_ps(fine[0].skew_ns)} to {_ps(fine[-1].skew_ns)}"
    changes = [(before, after) for before, after in zip(fine, fine[1:]) if before.passed != after.passed]
    if not changes:
        verdict, side = ("passes", "below") if fine[0].passed else ("fails", "above")
        raise SweepError(f"no crossing in the sweep, every skew {span} {verdict}, "
                         f"so the threshold lies {side} it")
    if len(changes) > 1:
        places = ", ".join(f"{_ps(before.skew_ns)} to {_ps(after.skew_ns)}" for before, after in changes)
        raise SweepError(f"{len(changes)} changes between fail and pass {span} ({places}), not one crossing")
    before, after = changes[0]
    if before.passed:
        raise SweepError(f"the rule changes from pass to fail between {_ps(before.skew_ns)} and {_ps(after.skew_ns)}")
    return before.skew_ns, after.skew_ns


def judge(cell, corner, arc, rule, table_ns, measured, rail, margin, factor):
    """A table value against the sweep's crossing; an unusable sweep carries its problem."""
    skews = ()
    try:
        skews = tuple(judge_skews(rule, measured, rail, margin, factor))
        last_fail_ns, first_pass_ns = crossing(skews)
    except SweepError as error:
        return Judgement(cell, corner, arc, rule, table_ns, skews, problem=str(error))
    return Judgement(cell, corner, arc, rule, table_ns, skews, last_fail_ns, first_pass_ns)


# Corners

def corner_names(text):
    """Corner names from text separated by spaces or commas."""
    return text.replace(",", " ").split()


def spec_corners(spec_path, names):
    """The spec's corners of names, in order; none, a repeat or an unknown name raises SweepError."""
    names = list(names)
    if not names:
        raise SweepError("no corner named")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SweepError(f"corner {', '.join(repeated)} named more than once")
    try:
        ageing = spec.load(spec_path)
        return [ageing.corner(name) for name in names]
    except (LagwearError, ValueError, OSError) as error:
        raise SweepError(str(error)) from error


# Deck

def netlist_path(build, corner, cell):
    return Path(build) / corner / f"{cell}.sp"


def tables_path(build, corner, cell):
    return Path(build) / "tables" / corner / f"{cell}.json"


def load_conditions(build, corner, cell):
    """The build's conditions of one cell at one of the spec's corners."""
    netlist = netlist_path(build, corner.name, cell)
    if not netlist.is_file():
        raise SweepError(f"{_shown(netlist)}: no such netlist")
    return deck.Conditions(cells.load_cell(cell), corner, netlist, subckt_ports(netlist, cell),
                                   kit.read_header(), kit.read_cell(cell).max_capacitance)


def sweep_case(cell, arc):
    """The catalogue constraint and case of one arc's table."""
    for constraint in cell.constraints:
        if constraint.key != arc:
            continue
        for case in constraint.cases:
            if case.table != TABLE:
                continue
            if len(case.sides) != 1:
                raise SweepError(f"{cell.name} {arc} {TABLE}: {len(case.sides)} side states, the sweep covers one")
            return constraint, case
    raise SweepError(f"{cell.name} has no {arc} {TABLE}")


def sweep_point(conditions, arc):
    """The catalogue case and the build's point of one arc's table at the two slews."""
    constraint, case = sweep_case(conditions.cell, arc)
    return case, constraints.constraint_point(conditions, constraint, case, 0, RELATED_SLEW_NS,
                                              CONSTRAINED_SLEW_NS, settled=False)


def edge_pwl(edge, skew_ns):
    """Corners of the constrained pin with its edge placed at one skew."""
    words = edge["wave"].split()
    index = edge["index"]
    if len(words) != index + 4:
        raise SweepError(f"edge wave of {edge['pin']} has {len(words)} fields, expected {index + 4}")
    start = float(edge["base"]) + edge["sign"] * skew_ns * 1e-9
    if index and start <= float(words[index - 2]):
        raise SweepError(f"skew {_ps(skew_ns)} puts the edge of {edge['pin']} before its last set-up corner")
    words[index] = f"{start:.9e}"
    words[index + 2] = f"{start + float(edge['ramp']):.9e}"
    return " ".join(words)


def run_name(number):
    return f"s{number}"


def probes(point):
    # Let the push-out delay find no crossing, since a failing skew may never reach the threshold
    return [dict(probe, required=not (point["rule"] == "push_out" and probe["name"] == "delay"))
            for probe in point["probes"]]


def render(conditions, point, skews_ns, title):
    """Deck text with one plain transient a skew."""
    edge = point["edge"]
    runs = [{"name": run_name(number), "skew_ps": f"{skew * PS_PER_NS:+.3f}", "edge_pwl": edge_pwl(edge, skew)}
            for number, skew in enumerate(skews_ns)]
    pwl = dict(point["pwl"], **{edge["pin"]: runs[0]["edge_pwl"]})
    return deck.environment().get_template(TEMPLATE).render(
        title=title, models=ngspice.model_text(), netlist=str(Path(conditions.netlist).resolve()),
        temperature=conditions.corner.temperature_c, vdd=conditions.vdd,
        inputs=conditions.cell.inputs, outputs=conditions.cell.outputs, pwl=pwl, loads=point["loads"],
        ports=conditions.ports, cell=conditions.cell.name, saved=point["saved"], edge_pin=edge["pin"],
        runs=runs, probes=probes(point), step=deck.seconds(PRINT_STEP_NS), stop=point["stop"],
        max_step=deck.seconds(MAX_STEP_NS))


def measured_runs(values, point, skews_ns):
    """{skew_ns: {measure: value}} from the deck's printed values."""
    names = [probe["name"] for probe in point["probes"]]
    measured = {}
    expected = set()
    for number, skew in enumerate(skews_ns):
        measured[skew] = {}
        for name in names:
            label = f"{run_name(number)}.{name}"
            expected.add(label)
            if label not in values:
                raise SweepError(f"no value for {label} (skew {_ps(skew)})")
            measured[skew][name] = values[label]
    unexpected = sorted(set(values) - expected)
    if unexpected:
        raise SweepError(f"unexpected values {', '.join(unexpected[:4])}")
    return measured


def judging_limits(conditions, case):
    """Rail, rail margin and push-out factor of the case at the corner."""
    vdd = conditions.vdd
    return (case.level * vdd, deck.RAIL_FRACTION * vdd,
            1.0 + conditions.header.violation_delay_degrade_pct / 100.0)


def check_arc(conditions, case, point, table_ns, run_dir):
    """Sweep one arc's table value and judge it."""
    cell = conditions.cell.name
    corner = conditions.corner.name
    arc = point["arc"]
    skews_ns = skews_around(table_ns)
    title = f"constraint_sweep {cell} {corner} {arc} {TABLE}"
    print(f"constraint sweep: {cell} {corner} {arc} {TABLE} ({case.rule}), table {_ps(table_ns)}, "
          f"{len(skews_ns)} transients", flush=True)
    values = ngspice.run_deck(render(conditions, point, skews_ns, title), run_dir, "deck", label=title)
    rail, margin, factor = judging_limits(conditions, case)
    return judge(cell, corner, arc, case.rule, table_ns, measured_runs(values, point, skews_ns),
                 rail, margin, factor)


def sweep_pair(build, results, corner, cell, arc):
    """Sweep one pair at one corner in its own cell's conditions; a failure is a judgement with its problem."""
    table_ns, rule = None, None
    try:
        table_ns = table_value(tables_path(results, corner.name, cell), arc)
        conditions = load_conditions(build, corner, cell)
        case, point = sweep_point(conditions, arc)
        rule = case.rule
        run_dir = build / "runs" / "constraint_sweep" / corner.name / cell / arc
        return check_arc(conditions, case, point, table_ns, run_dir)
    except (LagwearError, ValueError, OSError, jinja2.TemplateError) as error:
        return Judgement(cell, corner.name, arc, rule, table_ns, problem=str(error))


# Report

def _shown(path):
    resolved = Path(path).resolve()
    return str(resolved.relative_to(REPO)) if resolved.is_relative_to(REPO) else str(path)


def exit_status(judgements, listed=frozenset()):
    """0 pass, 1 a miss that the pending list does not name or a stale row, 2 unusable."""
    if not judgements or any(judgement.status == "unusable" for judgement in judgements):
        return 2
    if any(judgement.status == "miss" and judgement.key not in listed for judgement in judgements):
        return 1
    if stale_keys(judgements, listed):
        return 1
    return 0


def verdict_line(judgements, listed=frozenset()):
    status = exit_status(judgements, listed)
    known = [judgement.name for judgement in judgements
             if judgement.status == "miss" and judgement.key in listed]
    if status == 0:
        within = len(judgements) - len(known)
        line = f"Result: pass, {within} table value{'' if within == 1 else 's'} within {'its window' if within == 1 else 'their windows'}"
        if known:
            line += f", {' and '.join(known)} outside the window and listed as pending"
        return line
    unusable = [judgement.name for judgement in judgements if judgement.status == "unusable"]
    missed = [judgement.name for judgement in judgements
              if judgement.status == "miss" and judgement.key not in listed]
    parts = []
    if missed:
        parts.append(f"{' and '.join(missed)} outside the window")
    for key in stale_keys(judgements, listed):
        parts.append(f"pending row {key} names a value within its window, remove it")
    if unusable:
        parts.append(f"{' and '.join(unusable)} not judged")
    if not judgements:
        parts.append("no table value judged")
    return "Result: FAIL, " + "; ".join(parts)


def heading(judgement):
    shown = "no value" if judgement.table_ns is None else _ps(judgement.table_ns)
    return f"{judgement.name} {TABLE} ({judgement.rule or 'rule not read'}), table {shown}"


def report_text(lines, judgements, listed=frozenset()):
    rail = f"{deck.RAIL_FRACTION:.0%} of VDD of its rail"
    resolution = f"{RESOLUTION_NS * PS_PER_NS:g} ps"
    pairs = " and ".join(f"{arc} of {cell}" for cell, arc in PAIRS)
    description = (
        "The build finds each constraint value by a bisection inside an ngspice control loop. "
        f"This check takes one {TABLE} value a pass rule, {pairs}, and runs plain transients at each corner "
        f"below instead, with both slews at {RELATED_SLEW_NS} ns and "
        f"the constrained edge at fixed skews from {STEPS_EACH_SIDE} ps below to {STEPS_EACH_SIDE} ps above "
        f"the table value in {STEP_NS * PS_PER_NS:g} ps steps, plus a far skew of {FAR_NS} ns that must pass. "
        "The stimulus, load, thresholds and measures come from the build's constraint_point, so a fault "
        "that the layout shares with the build does not show here. Each transient keeps the point's fixed "
        f"window, which reaches {constraints.REACH_NS:g} ns either side of the related edge, and does not "
        "use the bisection deck's placement of both edges per skew. "
        f"A push_out skew passes where the output ends within {rail} and its delay exceeds the delay at "
        "the far skew by no more than the kit's violation_delay_degrade_pct. "
        f"A hold_level skew passes where the output stays within {rail} from the related edge to the end "
        "of the run. The sweep must change from fail to pass exactly once, and the table value must lie "
        f"from {resolution} below the last failing skew to {resolution} above the first passing skew. "
        "Each value takes one line below, and the skews follow for each value outside its window or not judged.")
    body = [
        "Constraint values by a skew sweep, generated by lagwear.checks.constraint_sweep",
        "",
        *textwrap.wrap(description, REPORT_WIDTH),
        "",
        *lines,
        "",
        *(judgement.line() for judgement in judgements),
    ]

    # List the skews of each value that does not pass
    for judgement in judgements:
        if judgement.status != "pass":
            body.extend(["", heading(judgement), *(f"  {skew.line()}" for skew in judgement.skews)])
    body.extend(["", verdict_line(judgements, listed)])
    return "\n".join(body) + "\n"


def run(build=DEFAULT_BUILD, spec_path=DEFAULT_SPEC, pending_path=None, results=None, corners=CI_CORNERS) -> int:
    """Sweep each arc at each corner, write the report and return the exit status: 0 pass, 1 miss, 2 unusable.

    With a pending list, a miss that the list names is reported and passes, and a
    row whose value now lies within its window fails. results is the folder
    holding the build's tables folder, by default the build folder.
    """
    build = Path(build)
    results = build if results is None else Path(results)
    try:
        listed = read_pending(pending_path) if pending_path else set()
        swept = spec_corners(spec_path, corners)
    except SweepError as error:
        print(f"constraint sweep: Result: FAIL, {error}", flush=True)
        return 2
    names = [corner.name for corner in swept]
    runs = [(corner, cell, arc) for corner in swept for cell, arc in PAIRS]
    jobs = min(len(runs), usable_cores())
    print(f"constraint sweep: {len(PAIRS)} arcs at {len(swept)} corner{'' if len(swept) == 1 else 's'} "
          f"({', '.join(names)}), slews {RELATED_SLEW_NS} and {CONSTRAINED_SLEW_NS} ns, "
          f"{len(runs)} runs on {jobs} core{'' if jobs == 1 else 's'}", flush=True)
    lines = [f"Corners: {', '.join(names)}",
             f"Netlists: {_shown(netlist_path(build, 'CORNER', 'CELL'))}",
             f"Tables: {_shown(tables_path(results, 'CORNER', 'CELL'))}"]

    # Sweep every pair at every corner side by side, one ngspice run a core
    judgements = joblib.Parallel(n_jobs=jobs, prefer="threads")(
        joblib.delayed(sweep_pair)(build, results, corner, cell, arc) for corner, cell, arc in runs)
    for judgement in judgements:
        print(f"constraint sweep: {heading(judgement)}", flush=True)
        for skew in judgement.skews:
            print(f"constraint sweep:   {skew.line()}", flush=True)
        print(f"constraint sweep: {judgement.line()}", flush=True)

    # Write the report
    out_dir = results / "checks"
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / REPORT_NAME
    report.write_text(report_text(lines, judgements, listed))
    print(f"constraint sweep: {verdict_line(judgements, listed)}", flush=True)
    print(f"constraint sweep: report in {report}", flush=True)
    return exit_status(judgements, listed)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lagwear.checks.constraint_sweep",
        description="Sweep the skew of one constraint value a pass rule by plain transients at each corner.")
    parser.add_argument("--build", default=str(DEFAULT_BUILD), help="build folder")
    parser.add_argument("--spec", default=str(DEFAULT_SPEC), help="ageing specification TOML")
    parser.add_argument("--pending", default=None, help="pending list whose rows excuse named misses")
    parser.add_argument("--results", default=None, help="folder holding the tables folder (default: BUILD)")
    parser.add_argument("--corners", default=" ".join(CI_CORNERS),
                        help="corner names, separated by spaces or commas (default: the four CI corners)")
    arguments = parser.parse_args(argv)
    return run(arguments.build, arguments.spec, arguments.pending, arguments.results,
               corner_names(arguments.corners))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

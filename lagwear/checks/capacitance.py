"""Input capacitance by an RC step"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from lagwear import cells, deck, ngspice, spec
from lagwear.deck import END_MARGIN_NS, seconds, subckt_ports

REPO = Path(__file__).resolve().parent.parent.parent
DEFAULT_SPEC = REPO / "ageing" / "bti_worst_case.toml"
DEFAULT_BUILD = REPO / "build"
REPORT_NAME = "capacitance_rc.txt"
TEMPLATE = "capacitance_rc.sp.j2"

CELL = "sky130_fd_sc_hd__dfrtp_4"
PIN = "D"
CORNER = "tt_025C_1v80_fresh"
EDGES = ("rise", "fall")

# Each edge's charge over swing lies within 5% of the table value of the same edge.
# Pin D's rise and fall capacitances differ by less than this bound, so the check
# does not catch a swap of rise and fall on this cell.
BOUND = 0.05

# A 25 kohm series resistor gives R*C near 50 ps for the 2 fF of a small input
RESISTANCE_OHM = 25e3

# Count current into the pin as positive, so the falling edge's charge comes out negative
CHARGE_SIGN = {"rise": 1.0, "fall": -1.0}

# The step is 1 ps long, so that it is ideal next to the 50 ps time constant
STEP_RAMP_NS = 0.001
START_NS = 0.5
WINDOW_NS = 2.0
MAX_STEP_NS = 0.0005
PRINT_STEP_NS = 0.001

# Before each step the pin sits within 1% of VDD of its rail
RAIL_FRACTION = 0.01

FARADS_PER_UNIT = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6, "f": 1.0}
FF_PER_F = 1e15
FC_PER_C = 1e15


class CapacitanceError(ValueError):
    """A missing or unusable input; the message names it."""


@dataclass(frozen=True)
class Edge:
    """One edge's charge over swing against the table's capacitance."""
    edge: str
    measured_f: float | None
    table_f: float | None
    problem: str | None = None

    @property
    def error(self):
        if self.problem:
            return None
        return (self.measured_f - self.table_f) / self.table_f

    @property
    def passed(self):
        return self.problem is None and abs(self.error) <= BOUND

    def line(self):
        if self.problem:
            return f"{self.edge}: FAIL, {self.problem}"
        verdict = "pass" if self.passed else f"MISS, outside {BOUND:.0%}"
        return (f"{self.edge}: charge over VDD {self.measured_f * FF_PER_F:.4f} fF, "
                f"table {self.table_f * FF_PER_F:.4f} fF, {self.error:+.2%}, {verdict}")


def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _usable(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0.0)


def capacitance_from_charge(edge, charge_c, vdd):
    """Charge through the resistor over one whole edge, divided by the swing."""
    if edge not in CHARGE_SIGN:
        raise CapacitanceError(f"{edge!r} is not an edge; expected rise or fall")
    if not _usable(vdd):
        raise CapacitanceError(f"VDD is {vdd!r}, not a positive voltage")
    if isinstance(charge_c, bool) or not isinstance(charge_c, (int, float)) or not math.isfinite(charge_c):
        raise CapacitanceError(f"{edge} charge is {charge_c!r}, not a number")
    capacitance_f = CHARGE_SIGN[edge] * charge_c / vdd
    if capacitance_f <= 0.0:
        raise CapacitanceError(f"{edge} charge {charge_c:.4e} C flows the wrong way for a {edge} edge")
    return capacitance_f


def table_capacitances(text, cell_name, pin_name):
    """Rise and fall capacitance of one pin in a Liberty text, in farads."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CapacitanceError(f"the Liberty text does not parse: {error}") from error

    # Read the capacitance unit
    units = library.get_attributes("capacitive_load_unit")
    if len(units) != 1 or len(units[0]) != 2:
        raise CapacitanceError("the library has no single capacitive_load_unit (value, unit)")
    scale, unit = _plain(units[0][0]), str(_plain(units[0][1])).lower()
    if not _usable(scale) or unit not in FARADS_PER_UNIT:
        raise CapacitanceError(f"capacitive_load_unit ({scale}, {unit}) is not understood")
    farads = scale * FARADS_PER_UNIT[unit]

    # Find the cell and the pin
    found = [cell for cell in library.get_groups("cell") if cell.args and _plain(cell.args[0]) == cell_name]
    if len(found) != 1:
        raise CapacitanceError(f"the library holds {len(found)} cells named {cell_name}, expected one")
    pins = [pin for pin in found[0].get_groups("pin") if pin_name in [_plain(arg) for arg in pin.args]]
    if len(pins) != 1:
        raise CapacitanceError(f"cell {cell_name} holds {len(pins)} pins named {pin_name}, expected one")

    # Read one value for each edge
    values = {}
    for edge in EDGES:
        entries = pins[0].get_attributes(f"{edge}_capacitance")
        if len(entries) != 1 or not _usable(entries[0]):
            raise CapacitanceError(f"pin {pin_name} of {cell_name} has no single positive "
                                   f"{edge}_capacitance")
        values[edge] = entries[0] * farads
    return values


def compare(measured, table):
    """Compare each edge's measured capacitance with the table value of the same edge."""
    edges = []
    for edge in EDGES:
        measured_f, table_f = measured.get(edge), table.get(edge)
        if not _usable(measured_f):
            edges.append(Edge(edge, None, table_f, f"no measured {edge} capacitance ({measured_f!r})"))
        elif not _usable(table_f):
            edges.append(Edge(edge, measured_f, None, f"no table {edge} capacitance ({table_f!r})"))
        else:
            edges.append(Edge(edge, measured_f, table_f))
    return edges


def judge(liberty_text, measured, cell_name=CELL, pin_name=PIN):
    """Edges compared with the Liberty text; a missing pin or value fails both edges."""
    try:
        table = table_capacitances(liberty_text, cell_name, pin_name)
    except CapacitanceError as error:
        return [Edge(edge, measured.get(edge), None, str(error)) for edge in EDGES]
    return compare(measured, table)


# Deck

def timeline():
    """Times in ns of the rising step, the falling step and the end of the run."""
    rise_at = START_NS
    fall_at = rise_at + STEP_RAMP_NS + WINDOW_NS
    stop = fall_at + STEP_RAMP_NS + WINDOW_NS
    return rise_at, fall_at, stop


def measures(pin_name):
    rise_at, fall_at, stop = timeline()
    texts = [
        ("low_before_rise", f"find v({pin_name}) at={seconds(rise_at)}"),
        ("high_before_fall", f"find v({pin_name}) at={seconds(fall_at)}"),
        ("low_at_end", f"find v({pin_name}) at={seconds(stop - END_MARGIN_NS)}"),
        ("rise_charge", f"integ resistor_current from={seconds(rise_at)} to={seconds(fall_at)}"),
        ("fall_charge", f"integ resistor_current from={seconds(fall_at)} to={seconds(stop)}"),
    ]
    return [{"name": name, "vector": f"m{index}", "text": text} for index, (name, text) in enumerate(texts)]


def render(cell, corner, netlist_path, pin_name, resistance_ohm):
    """Deck text with one transient through the series resistor."""
    vdd = corner.vdd
    held = {name: f"{level * vdd:.4f}" for name, level in cell.pin(pin_name).capacitance_state.items()}
    rise_at, fall_at, stop = timeline()
    wave = [(0.0, 0.0), (rise_at, 0.0), (rise_at + STEP_RAMP_NS, vdd),
            (fall_at, vdd), (fall_at + STEP_RAMP_NS, 0.0)]
    return deck.environment().get_template(TEMPLATE).render(
        title=f"RC step capacitance of {cell.name} pin {pin_name} at {corner.name}",
        models=ngspice.model_text(), netlist=str(Path(netlist_path).resolve()),
        temperature=corner.temperature_c, vdd=vdd, held=held,
        step_pwl=" ".join(f"{seconds(t)} {v:.4f}" for t, v in wave),
        pin=pin_name, ports=subckt_ports(netlist_path, cell.name), cell=cell.name,
        runs=[{"name": "r0", "ohms": f"{resistance_ohm:.6g}"}],
        step=seconds(PRINT_STEP_NS), stop=seconds(stop), max_step=seconds(MAX_STEP_NS),
        measures=measures(pin_name))


def level_problems(values, vdd):
    """Problems where the pin does not start an edge at its rail."""
    problems = []
    limit = RAIL_FRACTION * vdd
    for name, rail in (("low_before_rise", 0.0), ("high_before_fall", vdd), ("low_at_end", 0.0)):
        if abs(values[name] - rail) > limit:
            problems.append(f"pin at {values[name]:.4f} V ({name}), more than {limit * 1000:.0f} mV "
                            f"from the {rail:g} V rail")
    return problems


def simulate(cell, corner, netlist_path, pin_name, resistance_ohm, run_dir):
    """Measured values, each edge's charge over swing, and any level problems."""
    text = render(cell, corner, netlist_path, pin_name, resistance_ohm)
    values = ngspice.run_deck(text, run_dir, "deck", label=f"capacitance_rc {cell.name} {pin_name}")
    run = {measure["name"]: values.get(f"r0.{measure['name']}") for measure in measures(pin_name)}
    missing = [name for name, value in run.items() if value is None]
    if missing:
        raise ngspice.NgspiceError(
            f"capacitance_rc: no value for {', '.join(f'r0.{name}' for name in missing)}")
    measured = {edge: capacitance_from_charge(edge, run[f"{edge}_charge"], corner.vdd) for edge in EDGES}
    return run, measured, level_problems(run, corner.vdd)


# Report

def _shown(path):
    resolved = Path(path).resolve()
    return str(resolved.relative_to(REPO)) if resolved.is_relative_to(REPO) else str(path)


def swap_note(edges):
    """Whether a swap of rise and fall would show, from the two table values."""
    tables = [edge.table_f for edge in edges if edge.table_f is not None]
    if len(tables) != 2:
        return "A swap of rise and fall is not judged, as the table lacks an edge."
    spread = abs(tables[0] - tables[1]) / min(tables)
    if spread > BOUND:
        return (f"The table's rise and fall values differ by {spread:.2%}, more than the "
                f"{BOUND:.0%} bound, so a swap of rise and fall fails this check.")
    return (f"The table's rise and fall values differ by {spread:.2%}, less than the "
            f"{BOUND:.0%} bound, so this check does not catch a swap of rise and fall on this cell.")


def report_text(lines, edges, problems):
    verdict = verdict_line(edges, problems)
    body = [
        "Input capacitance by an RC step, generated by lagwear.checks.capacitance",
        "",
        f"An ideal step drives pin {PIN} of {CELL} at {CORNER} through a series resistor.",
        "The capacitance of each edge is the charge through the resistor over the whole edge,",
        "divided by VDD. The rise counts the charge delivered into the pin from the rising step",
        "to the falling step, and the fall counts the charge drawn out from the falling step to",
        f"the end of the run. Each must lie within {BOUND:.0%} of the Liberty value of the same edge.",
        "The resistive drive and the integration window differ from the library's ideal ramp,",
        "so the check catches a factor of 2, a unit slip or a window that cuts off charge.",
        swap_note(edges),
        "",
        *lines,
        "",
        *(edge.line() for edge in edges),
        *(f"Fail: {problem}" for problem in problems),
        verdict,
    ]
    return "\n".join(body) + "\n"


def verdict_line(edges, problems):
    if edges and not problems and all(edge.passed for edge in edges):
        worst = max(edges, key=lambda edge: abs(edge.error))
        return f"Result: pass, worst {worst.edge} {worst.error:+.2%}"
    failed = [edge.edge for edge in edges if not edge.passed]
    parts = []
    if failed:
        parts.append(f"{' and '.join(failed)} outside {BOUND:.0%} or not compared")
    if not edges:
        parts.append("no edge compared")
    parts.extend(problems)
    return "Result: FAIL, " + "; ".join(parts)


def run(build=DEFAULT_BUILD, spec_path=DEFAULT_SPEC, results=None) -> bool:
    """Simulate the pin, compare it with the one-cell library, write the report, return the verdict.

    results is the folder holding the build's liberty folder, by default the build folder.
    """
    build = Path(build)
    results = build if results is None else Path(results)
    liberty_path = results / "liberty" / CORNER / f"{CELL}.lib"
    netlist_path = build / CORNER / f"{CELL}.sp"
    run_dir = build / "runs" / "capacitance_rc"
    print(f"capacitance rc: {CELL} pin {PIN} at {CORNER}, R {RESISTANCE_OHM / 1e3:g} kohm", flush=True)
    lines = [f"Netlist: {_shown(netlist_path)}", f"Liberty: {_shown(liberty_path)}",
             f"Series resistance: {RESISTANCE_OHM / 1e3:g} kohm"]
    edges = []
    problems = []

    # Simulate the RC step
    measured = {}
    try:
        corner = spec.load(spec_path).corner(CORNER)
        cell = cells.load_cell(CELL)
        if not netlist_path.is_file():
            raise CapacitanceError(f"{_shown(netlist_path)}: no such netlist")
        values, measured, level = simulate(cell, corner, netlist_path, PIN, RESISTANCE_OHM, run_dir)
        problems.extend(level)
        rise_at, fall_at, stop = timeline()
        windows = {"rise": (rise_at, fall_at), "fall": (fall_at, stop)}
        for edge in EDGES:
            start, end = windows[edge]
            line = (f"{edge}: charge {values[f'{edge}_charge'] * FC_PER_C:+.4f} fC through R "
                    f"from {start:g} ns to {end:g} ns, over {corner.vdd:g} V "
                    f"{measured[edge] * FF_PER_F:.4f} fF")
            lines.append(line)
            print(f"capacitance rc: {line}", flush=True)
    except (spec.SpecError, cells.CatalogueError, CapacitanceError, ngspice.NgspiceError,
            jinja2.TemplateError, OSError) as error:
        problems.append(str(error))

    # Compare with the library
    try:
        edges = judge(liberty_path.read_text(), measured)
    except (OSError, UnicodeDecodeError) as error:
        problems.append(f"{_shown(liberty_path)}: cannot read the library ({error})")
    for edge in edges:
        print(f"capacitance rc: {edge.line()}", flush=True)
    for problem in problems:
        print(f"capacitance rc: Fail: {problem}", flush=True)

    # Write the report
    out_dir = results / "checks"
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / REPORT_NAME
    report.write_text(report_text(lines, edges, problems))
    print(f"capacitance rc: {verdict_line(edges, problems)}", flush=True)
    print(f"capacitance rc: report in {report}", flush=True)
    return bool(edges) and not problems and all(edge.passed for edge in edges)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lagwear.checks.capacitance",
        description=f"Measure pin {PIN} of {CELL} by an RC step and compare it with the library.")
    parser.add_argument("--build", default=str(DEFAULT_BUILD), help="build folder")
    parser.add_argument("--spec", default=str(DEFAULT_SPEC), help="ageing specification TOML")
    parser.add_argument("--results", default=None, help="folder holding the liberty folder (default: BUILD)")
    arguments = parser.parse_args(argv)
    return 0 if run(arguments.build, arguments.spec, arguments.results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Specify playback against ngspice"""

import argparse
import bisect
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import joblib

from lagwear import build as builds
from lagwear import cells as catalogue
from lagwear import deck, kit, ngspice, spec, verilog
from lagwear.characterise import max_step_ns
from lagwear.checks.report import aligned, append_bench
from lagwear.errors import LagwearError
from lagwear.runner import usable_cores

DEFAULT_SPEC = "ageing/bti_worst_case.toml"
REPORT_NAME = "playback.txt"
BOUND_FRACTION = 0.05
BOUND_PS = 2.0
RAIL_FRACTION = deck.RAIL_FRACTION

# Sample each level this long before the next vector moves an input
SAMPLE_MARGIN_NS = 0.05

# Icarus Verilog 13 prints this for every timing check, and simulates none of them
TIMING_CHECK_WARNING = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.\s*$")
_EVENT = re.compile(r"^LAGWEAR_EVENT (\w+) (\w+) ([-+0-9.eE]+) ([01xzXZ])$")


class PlaybackError(LagwearError, RuntimeError):
    pass


@dataclass
class Instance:
    """One side state of one arc case, played back on its own copy of the cell."""
    name: str
    cell: object
    arc: object
    case: object
    side: int
    vectors: list
    moves: list
    load_pf: float
    netlist: Path
    ports: tuple

    @property
    def label(self):
        return f"{self.cell.name} {self.arc.key} {self.case.output} side {self.side + 1}"


@dataclass
class Plan:
    """Every instance of one corner, with the common vector period."""
    corner: object
    header: object
    instances: list
    period_ns: float
    ramp_ns: float
    skipped: list = field(default_factory=list)

    @property
    def stop_ns(self):
        return max(len(instance.vectors) for instance in self.instances) * self.period_ns

    def start_ns(self, index):
        return index * self.period_ns

    def crossing_ns(self, instance, index):
        """Time at which the inputs that vector index moves cross their input threshold."""
        times = []
        for pin, level in instance.moves[index].items():
            name = "input_threshold_pct_rise" if level else "input_threshold_pct_fall"
            times.append(self.start_ns(index) + self.ramp_ns * self.header.threshold(name))
        return max(times) if times else None


@dataclass
class Edge:
    instance: str
    output: str
    direction: str
    vector: int
    icarus_ps: float
    ngspice_ps: float
    trigger_ps: float
    faster_side: bool = False

    @property
    def delay_ps(self):
        return self.ngspice_ps - self.trigger_ps

    @property
    def error_ps(self):
        return self.icarus_ps - self.ngspice_ps

    @property
    def bound_ps(self):
        return max(BOUND_FRACTION * abs(self.delay_ps), BOUND_PS)

    @property
    def passed(self):
        if self.faster_side:
            return self.error_ps >= -self.bound_ps
        return abs(self.error_ps) <= self.bound_ps


@dataclass
class Verdict:
    corner: str
    edges: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    levels: int = 0
    unknown: int = 0

    @property
    def passed(self):
        return not self.problems and all(edge.passed for edge in self.edges)


def plan_corner(cell_names, corner, header, build):
    """Instances of every delay arc case and side of the cells at one corner."""
    instances = []
    periods = []
    ramp = header.driver_waveform.full_swing_ns(_common_slew(cell_names))
    for cell_name in cell_names:
        cell = catalogue.load_cell(cell_name)
        kit_cell = kit.read_cell(cell_name)
        netlist = builds.cell_netlist_path(build, corner.name, cell_name)
        if not netlist.is_file():
            raise PlaybackError(f"{netlist}: no netlist of {cell_name} at {corner.name}")
        ports = deck.subckt_ports(netlist, cell_name)
        conditions = deck.Conditions(cell, corner, netlist, ports, header, kit_cell.max_capacitance)
        for arc in cell.arcs:
            for case in arc.cases:
                periods.append(conditions.settle_ns(arc.pin, cell.specify.load_pf) + ramp)
                for side, sequence in enumerate(case.sequences()):
                    vectors, moves = _vectors(sequence + ({case.edge_pin: case.edge_level},))
                    instances.append(Instance(f"u{len(instances)}", cell, arc, case, side, vectors, moves,
                                              cell.specify.load_pf, netlist, ports))
    if not instances:
        raise PlaybackError(f"no delay arc to play back at {corner.name}")
    return Plan(corner, header, instances, max(periods), ramp)


def _common_slew(cell_names):
    slews = set()
    for name in cell_names:
        cell = catalogue.load_cell(name)
        if cell.specify is None:
            raise PlaybackError(f"{cell.path}: no [specify] point")
        slews.add(cell.specify.slew_ns)
    if len(slews) != 1:
        raise PlaybackError(f"the cells state {len(slews)} specify slews; one playback takes one")
    return slews.pop()


def _vectors(sequence):
    """Full input levels after each vector, and the pins that each vector moves."""
    levels = dict(sequence[0])
    vectors = [dict(levels)]
    moves = [dict(levels)]
    for vector in sequence[1:]:
        moved = {pin: level for pin, level in vector.items() if levels[pin] != level}
        levels.update(vector)
        vectors.append(dict(levels))
        moves.append(moved)
    return vectors, moves


def deck_text(plan, waves_name):
    """One ngspice deck that holds every instance of the corner."""
    corner = plan.corner
    vdd = corner.vdd
    entries = []
    saved = []
    for instance in plan.instances:
        stimulus = deck.Stimulus(instance.vectors[0], vdd)
        for index in range(1, len(instance.vectors)):
            for pin, level in instance.moves[index].items():
                stimulus.move(pin, level, plan.start_ns(index), plan.ramp_ns)
        nets = []
        for port in instance.ports:
            if port in instance.cell.inputs or port in instance.cell.outputs:
                nets.append(f"{instance.name}_{port}")
            else:
                nets.append(port)
        loads = {pin: f"{instance.load_pf * 1e-12:.6e}" if pin == instance.arc.pin else "1e-18"
                 for pin in instance.cell.outputs}
        entries.append({"name": instance.name, "label": instance.label, "pwl": stimulus.pwl(),
                        "loads": loads, "nets": nets, "cell": instance.cell.name})
        saved += [f"v({instance.name}_{pin})" for pin in instance.cell.outputs]
    netlists = sorted({str(Path(instance.netlist).resolve()) for instance in plan.instances})
    step = min(max_step_ns(instance.load_pf) for instance in plan.instances)
    template = deck.environment().get_template("playback.sp.j2")
    return template.render(
        title=f"specify playback at {corner.name}", models=ngspice.model_text(), netlists=netlists,
        temperature=corner.temperature_c, vdd=vdd, instances=entries, saved=saved,
        step=deck.seconds(0.001), stop=deck.seconds(plan.stop_ns), max_step=deck.seconds(step),
        waves=waves_name)


def bench_text(plan, title):
    """Icarus testbench that drives every instance with the deck's input crossings."""
    entries = []
    for instance in plan.instances:
        events = []
        last = 0.0
        for index, moves in enumerate(instance.moves):
            if not moves:
                continue
            at = 0.0 if index == 0 else plan.crossing_ns(instance, index) * 1000.0
            events.append((f"{at - last:.4f}", sorted(moves.items())))
            last = at
        entries.append({"name": instance.name, "label": instance.label, "cell": instance.cell.name,
                        "inputs": instance.cell.inputs, "outputs": instance.cell.outputs,
                        "ports": [port for port in instance.ports
                                  if port in instance.cell.inputs or port in instance.cell.outputs],
                        "events": events})
    template = verilog.jinja_environment().get_template("playback.v.j2")
    return template.render(title=title, instances=entries, stop=f"{plan.stop_ns * 1000.0:.4f}")


def run_icarus(bench, models, folder):
    """Compile and run the testbench; return each output's events as (ps, value) lists."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench_path = folder / "playback.v"
    bench_path.write_text(bench)
    compiled = folder / "playback.vvp"
    command = ["iverilog", "-gspecify", "-s", "playback", "-o", str(compiled), str(bench_path),
               *[str(Path(model).resolve()) for model in models]]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise PlaybackError("iverilog is not installed") from error
    lines = (result.stdout + result.stderr).splitlines()
    others = [line for line in lines if line.strip() and not TIMING_CHECK_WARNING.match(line)]
    if result.returncode != 0 or others:
        shown = others[0] if others else f"exit {result.returncode}"
        raise PlaybackError(f"iverilog: {shown}")
    try:
        result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise PlaybackError("vvp is not installed") from error
    (folder / "playback.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlaybackError(f"vvp exit {result.returncode}, output in {folder / 'playback.out'}")
    return parse_events(result.stdout)


def parse_events(text):
    """Events of the testbench output; a garbled event line or a missing end fails."""
    events = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line == "LAGWEAR_DONE":
            done = True
            continue
        if line.startswith("LAGWEAR_EVENT"):
            match = _EVENT.match(line)
            if not match:
                raise PlaybackError(f"Icarus: unparsed event line {line!r}")
            name, pin, at, value = match.groups()
            try:
                at_ps = float(at)
            except ValueError as error:
                raise PlaybackError(f"Icarus: unparsed event line {line!r}") from error
            events.setdefault((name, pin), []).append((at_ps, value.lower()))
    if not done:
        raise PlaybackError("Icarus: the testbench stopped before LAGWEAR_DONE")
    return events


def run_ngspice(plan, folder):
    """Run the corner's deck in one ngspice process; return the time and each saved output."""
    folder = Path(folder)
    waves_name = "playback.txt"
    text = deck_text(plan, waves_name)
    waves_path = folder / waves_name
    if waves_path.exists():
        waves_path.unlink()
    _, seconds = ngspice.run_deck_timed(text, folder, "playback", label=f"playback {plan.corner.name}")
    return read_waves(waves_path), seconds


def read_waves(path):
    """Columns of a wrdata file with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlaybackError(f"{path}: empty waveform file")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise PlaybackError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError as error:
            raise PlaybackError(f"{path}:{number}: {error}") from error
    if "time" not in columns or len(columns["time"]) < 2:
        raise PlaybackError(f"{path}: no time scale")
    return columns


def wave(columns, instance_name, pin):
    name = f"v({instance_name}_{pin})".lower()
    for key, values in columns.items():
        if key.lower() == name:
            return values
    raise PlaybackError(f"ngspice saved no {name}")


def value_at(times, values, at):
    index = bisect.bisect_left(times, at)
    if index <= 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def ngspice_edges(times, values, vdd, rise_level, fall_level):
    """Output edges that go from one rail band to the other, each at its threshold crossing."""
    low, high = RAIL_FRACTION * vdd, (1.0 - RAIL_FRACTION) * vdd
    edges = []
    state = None
    crossing = None
    for index, value in enumerate(values):
        if index:
            before = values[index - 1]
            for level, direction in ((rise_level, "rise"), (fall_level, "fall")):
                upward = before < level <= value
                downward = before > level >= value
                if (direction == "rise" and upward) or (direction == "fall" and downward):
                    t0, t1 = times[index - 1], times[index]
                    crossing = (direction, t0 + (t1 - t0) * (level - before) / (value - before))
        if value <= low:
            if state == "high" and crossing and crossing[0] == "fall":
                edges.append(("fall", crossing[1]))
            state = "low"
        elif value >= high:
            if state == "low" and crossing and crossing[0] == "rise":
                edges.append(("rise", crossing[1]))
            state = "high"
    return edges


def icarus_edges(events):
    """Edges between known levels; a change from x or z sets a level and is no edge."""
    edges = []
    previous = None
    for at, value in events:
        if previous in ("0", "1") and value in ("0", "1") and value != previous:
            edges.append(("rise" if value == "1" else "fall", at))
        previous = value
    return edges


def icarus_level(events, at_ps):
    level = "x"
    for when, value in events:
        if when > at_ps:
            break
        level = value
    return level


def judge(plan, events, columns):
    """Compare every output edge and level of every instance."""
    verdict = Verdict(plan.corner.name)
    vdd = plan.corner.vdd
    header = plan.header
    rise_level = header.threshold("output_threshold_pct_rise") * vdd
    fall_level = header.threshold("output_threshold_pct_fall") * vdd
    times = [value * 1e9 for value in columns["time"]]
    for instance in plan.instances:
        for pin in instance.cell.outputs:
            values = wave(columns, instance.name, pin)
            changes = events.get((instance.name, pin), [])

            # Hold every sampled level
            for index in range(len(instance.vectors)):
                at = plan.start_ns(index + 1) - SAMPLE_MARGIN_NS
                expected = icarus_level(changes, at * 1000.0)
                voltage = value_at(times, values, at)
                if expected not in ("0", "1"):
                    verdict.unknown += 1
                    continue
                verdict.levels += 1
                level = "1" if voltage >= (1 - RAIL_FRACTION) * vdd else "0" if voltage <= RAIL_FRACTION * vdd else "-"
                if level != expected:
                    verdict.problems.append(
                        f"{instance.label}: {pin} is {voltage:.3f} V at {at:.3f} ns, where the model holds {expected}")

            # Time the loaded output's edges
            if pin != instance.arc.pin:
                continue
            ours = [edge for edge in ngspice_edges(times, values, vdd, rise_level, fall_level)
                    if _known_before(plan, instance, changes, edge[1])]
            theirs = icarus_edges(changes)
            if [edge[0] for edge in ours] != [edge[0] for edge in theirs]:
                verdict.problems.append(
                    f"{instance.label}: {pin} edges {_shown_edges(ours)} in ngspice, "
                    f"{_shown_edges(theirs)} in the model")
                continue
            last_vector = len(instance.vectors) - 1
            if not ours or ours[-1][0] != instance.case.output or \
                    _vector_of(plan, ours[-1][1]) != last_vector:
                verdict.problems.append(f"{instance.label}: no {instance.case.output} edge of {pin} "
                                        f"after the measured input edge")
                continue
            for (direction, at_ns), (_, at_ps) in zip(ours, theirs):
                index = _vector_of(plan, at_ns)
                trigger = plan.crossing_ns(instance, index)
                if trigger is None:
                    verdict.problems.append(f"{instance.label}: {pin} {direction} at {at_ns:.3f} ns "
                                            f"follows no input edge of its vector")
                    continue
                verdict.edges.append(Edge(instance.name, pin, direction, index, at_ps, at_ns * 1000.0,
                                          trigger * 1000.0))
    mark_faster_sides(plan, verdict.edges)
    return verdict


def _known_before(plan, instance, changes, at_ns):
    """True where the model held a known level when the input edge of this output edge came.

    A cell without reset powers up in ngspice at whatever level the operating point
    gives, and its first clock edge may move it, while the model holds x until then.
    """
    trigger = plan.crossing_ns(instance, _vector_of(plan, at_ns))
    if trigger is None:
        return True
    return icarus_level(changes, trigger * 1000.0) in ("0", "1")


def mark_faster_sides(plan, edges):
    """Mark the measured edge of every side state faster than the slowest of its case.

    The table holds the slowest side state, and so does the model's one path. The
    slowest side's edge is held to the bound both ways, and a faster side's only in
    that the model's edge must not come early.
    """
    names = {instance.name: instance for instance in plan.instances}
    measured = {}
    for edge in edges:
        instance = names[edge.instance]
        if edge.vector == len(instance.vectors) - 1 and edge.direction == instance.case.output:
            group = (instance.cell.name, instance.arc.key, instance.case.output)
            measured.setdefault(group, []).append(edge)
    for group in measured.values():
        slowest = max(group, key=lambda edge: edge.delay_ps)
        for edge in group:
            edge.faster_side = edge is not slowest


def _vector_of(plan, at_ns):
    return int(at_ns // plan.period_ns)


def _shown_edges(edges):
    return "(" + ", ".join(direction for direction, _ in edges) + ")" if edges else "(none)"


def report_lines(plan, verdict):
    names = {instance.name: instance for instance in plan.instances}
    rows = [("instance", "cell", "arc", "edge", "vector", "ngspice delay ps", "model error ps", "bound ps",
             "verdict")]
    for edge in verdict.edges:
        instance = names[edge.instance]
        rows.append((edge.instance, instance.cell.name, f"{instance.arc.key} side {instance.side + 1}",
                     f"{edge.output} {edge.direction}", str(edge.vector), f"{edge.delay_ps:.1f}",
                     f"{edge.error_ps:+.2f}", f"{edge.bound_ps:.2f}",
                     ("pass" if edge.passed else "FAIL") + (" (faster side)" if edge.faster_side else "")))
    lines = [f"Corner {plan.corner.name}", ""] + aligned(rows) + [""]
    lines += [f"Problem: {problem}" for problem in verdict.problems]
    return lines


def worst_lines(plans, verdicts):
    """Worst edge error of each cell and corner."""
    rows = [("corner", "cell", "edges", "worst error ps", "at delay ps", "verdict")]
    for plan, verdict in zip(plans, verdicts):
        names = {instance.name: instance for instance in plan.instances}
        for cell_name in dict.fromkeys(instance.cell.name for instance in plan.instances):
            edges = [edge for edge in verdict.edges if names[edge.instance].cell.name == cell_name]
            if not edges:
                rows.append((plan.corner.name, cell_name, "0", "-", "-", "FAIL"))
                continue
            held = [edge for edge in edges if not edge.faster_side] or edges
            worst = max(held, key=lambda edge: abs(edge.error_ps) / edge.bound_ps)
            rows.append((plan.corner.name, cell_name, str(len(edges)), f"{worst.error_ps:+.2f}",
                         f"{worst.delay_ps:.1f}", "pass" if all(edge.passed for edge in edges) else "FAIL"))
    return aligned(rows)


def play_corner(cell_names, corner, header, build, out, work, models=None):
    """Play back the cells' models at one corner, in one Icarus and one ngspice run."""
    plan = plan_corner(cell_names, corner, header, build)
    folder = Path(work) / corner.name
    models = models or [verilog.model_path(out, corner.name, name) for name in cell_names]
    for model in models:
        if not Path(model).is_file():
            raise PlaybackError(f"{model}: no model")
    events = run_icarus(bench_text(plan, f"specify playback at {corner.name}"), models, folder)
    columns, seconds = run_ngspice(plan, folder)
    return plan, judge(plan, events, columns), seconds


def run(cell_names, corner_names, build="build", out=None, spec_path=DEFAULT_SPEC, report=None, bench=None):
    """Play back every cell's model at every corner, write the report, return the verdict."""
    out = Path(build) if out is None else Path(out)
    report = Path(report) if report else out / "checks" / REPORT_NAME
    work = out / "runs" / "playback"
    ageing = spec.load(spec_path)
    header = kit.read_header()
    plans, verdicts = [], []
    lines = ["Specify playback: Icarus Verilog runs each model, ngspice the cell's netlist, with the same "
             "input edges",
             f"at the stated slew and load. An output edge passes within {BOUND_FRACTION:.0%} of the ngspice "
             f"delay or {BOUND_PS:g} ps, whichever is larger. Where a case has several side states, the slowest",
             "side's measured edge is held to the bound both ways, and a faster side's only in that the model's",
             "edge must not come early, since the table and the model's one path hold the slowest side.",
             "Each level is sampled before every vector, and a level that the model holds as x is not judged,",
             "nor is an output edge whose input edge came while the model held x.",
             ""]
    began = time.monotonic()

    # Play the corners side by side, one ngspice process each
    corners = [ageing.corner(name) for name in corner_names]
    print(f"playback: {len(cell_names)} cells at {len(corners)} corners", flush=True)
    jobs = max(1, min(usable_cores(), len(corners)))
    played = joblib.Parallel(n_jobs=jobs, prefer="threads")(
        joblib.delayed(play_corner)(cell_names, corner, header, build, out, work) for corner in corners)
    costs = []
    for plan, verdict, seconds in played:
        costs.append((plan.corner.name, len(plan.instances), seconds))
        plans.append(plan)
        verdicts.append(verdict)
        print(f"playback: {plan.corner.name}: {len(plan.instances)} instances, {len(verdict.edges)} edges, "
              f"{verdict.levels} levels, ngspice {seconds:.1f} CPU s, "
              f"{'pass' if verdict.passed else 'FAIL'}", flush=True)
        for problem in verdict.problems:
            print(f"playback: {problem}", flush=True)
        lines += report_lines(plan, verdict) + [""]
    lines += worst_lines(plans, verdicts) + [""]
    passed = all(verdict.passed for verdict in verdicts)
    failed = sum(not edge.passed for verdict in verdicts for edge in verdict.edges)
    problems = sum(len(verdict.problems) for verdict in verdicts)
    result = (f"Result: {'PASS' if passed else 'FAIL'}, {sum(len(v.edges) for v in verdicts)} edges, "
              f"{failed} missed, {problems} other problems, {time.monotonic() - began:.0f} s")
    lines.append(result)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    for line in worst_lines(plans, verdicts):
        print(f"playback: {line}", flush=True)
    print(f"playback: report in {report}", flush=True)
    print(f"playback: {result}", flush=True)
    if bench:
        append_bench(bench, "Specify playback", costs)
    return passed


def _names(text):
    return [word for word in text.replace(",", " ").split() if word]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lagwear.checks.playback",
        description="Play back each Verilog model's path delays in Icarus Verilog against ngspice.")
    parser.add_argument("--cells", required=True, help="cell names, separated by spaces or commas")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces or commas")
    parser.add_argument("--build", default="build", help="build folder that holds the netlists")
    parser.add_argument("--out", default=None, help="folder that holds verilog/ (default BUILD)")
    parser.add_argument("--spec", default=DEFAULT_SPEC, help="ageing specification")
    parser.add_argument("--report", default=None, help="report file (default OUT/checks/playback.txt)")
    parser.add_argument("--bench", default=None, help="add the ngspice cost of each corner to this bench file")
    arguments = parser.parse_args(argv)
    try:
        verdict = run(_names(arguments.cells), _names(arguments.corners), arguments.build, arguments.out,
                      arguments.spec, arguments.report, arguments.bench)
    except LagwearError as error:
        print(f"playback: error: {' '.join(str(error).split())}", file=sys.stderr, flush=True)
        return 2
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

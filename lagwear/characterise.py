"""Delay, slew and capacitance runs"""

import math
import os
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import joblib

from lagwear import ngspice

DECKS = Path(__file__).resolve().parent / "decks"

# Edges of the set-up sequence are sharp, and each step settles for a fixed time
# plus a time in proportion to the load's share of the output's max_capacitance.
# At max_capacitance the output slew nears the kit's 1.5 ns max_transition, so
# 7 ns lets the slowest output come within 10% of its rail.
STEP_RAMP_NS = 0.02
SETTLE_NS = 1.5
SETTLE_NS_AT_MAX_LOAD = 7.0
RAIL_FRACTION = 0.1
CAPACITANCE_SLEW_NS = 0.05
MIN_POINTS_PER_DECK = 30

# Read the final level a little before the end, where ngspice may not land exactly.
END_MARGIN_NS = 0.001


@dataclass
class Conditions:
    """What a deck needs from the corner and the kit header."""
    cell: object
    corner: object
    netlist: Path
    ports: tuple
    header: object
    max_loads: dict

    def settle_ns(self, output, load_pf):
        if output not in self.max_loads:
            raise ValueError(f"{self.cell.name}: no max_capacitance for {output}")
        return SETTLE_NS + SETTLE_NS_AT_MAX_LOAD * load_pf / self.max_loads[output]

    @property
    def vdd(self):
        return self.corner.vdd

    def level(self, name):
        return self.header.threshold(name) * self.vdd


def subckt_ports(netlist_path, cell_name):
    for line in Path(netlist_path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return tuple(words[2:])
    raise ngspice.NgspiceError(f"{netlist_path}: no .subckt {cell_name}")


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True)


def template_text(name):
    return (DECKS / name).read_text()


def _seconds(ns):
    return f"{ns * 1e-9:.6e}"


class Stimulus:
    """Piecewise-linear sources for every input, built step by step."""

    def __init__(self, start, vdd):
        self.vdd = vdd
        self.levels = dict(start)
        self.waves = {pin: [(0.0, level * vdd)] for pin, level in start.items()}

    def move(self, pin, level, at_ns, ramp_ns):
        if self.levels[pin] == level:
            return False
        self.waves[pin].append((at_ns, self.levels[pin] * self.vdd))
        self.waves[pin].append((at_ns + ramp_ns, level * self.vdd))
        self.levels[pin] = level
        return True

    def pwl(self):
        text = {}
        for pin, wave in self.waves.items():
            text[pin] = " ".join(f"{_seconds(t)} {v:.4f}" for t, v in wave)
        return text


def max_step_ns(load_pf):
    # Resolve the fastest output edge that the load allows. The input ramp needs no
    # bound of its own, since its corners are breakpoints and it is linear between them.
    fastest = 0.03 + 2.0 * load_pf
    return min(max(fastest / 10.0, 0.002), 0.02)


def delay_point(conditions, arc, case, side_index, slew_ns, load_pf):
    """One transient: the case's sequence, then the measured edge of the related pin."""
    cell = conditions.cell
    vdd = conditions.vdd
    sequence = (case.start,) + case.steps + case.sides[side_index]
    settle = conditions.settle_ns(arc.pin, load_pf)
    stimulus = Stimulus(case.start, vdd)

    # Apply the set-up sequence
    at = 0.0
    for vector in sequence[1:]:
        at += settle
        for pin, level in vector.items():
            stimulus.move(pin, level, at, STEP_RAMP_NS)

    # Apply the measured edge
    at += settle
    ramp = conditions.header.driver_waveform.full_swing_ns(slew_ns)
    edge_start = at
    if not stimulus.move(case.edge_pin, case.edge_level, edge_start, ramp):
        raise ValueError(f"{cell.name} {arc.key}: the edge does not move {case.edge_pin}")
    stop = edge_start + ramp + settle

    # Measure the output edge
    output = arc.pin
    edge_word = "rise" if case.edge_level else "fall"
    out_word = case.output
    in_threshold = f"input_threshold_pct_{edge_word}"
    out_threshold = f"output_threshold_pct_{out_word}"
    if out_word == "rise":
        slew_from, slew_to = "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"
    else:
        slew_from, slew_to = "slew_upper_threshold_pct_fall", "slew_lower_threshold_pct_fall"
    td = _seconds(edge_start)
    measures = [
        ("before", f"find v({output}) at={_seconds(edge_start)}"),
        ("delay", f"trig v({case.edge_pin}) val={conditions.level(in_threshold):.6f} td={td} {edge_word}=1 "
                  f"targ v({output}) val={conditions.level(out_threshold):.6f} td={td} {out_word}=1"),
        ("transition", f"trig v({output}) val={conditions.level(slew_from):.6f} td={td} {out_word}=1 "
                       f"targ v({output}) val={conditions.level(slew_to):.6f} td={td} {out_word}=1"),
        ("after", f"find v({output}) at={_seconds(stop - END_MARGIN_NS)}"),
    ]
    loads = {pin: "0" for pin in cell.outputs}
    loads[output] = f"{load_pf * 1e-12:.6e}"
    return {
        "kind": "delay",
        "arc": arc.key,
        "output": out_word,
        "side": side_index,
        "slew_ns": slew_ns,
        "load_pf": load_pf,
        "pwl": stimulus.pwl(),
        "loads": loads,
        "saved": [f"v({pin})" for pin in cell.inputs] + [f"v({output})"],
        "step": _seconds(0.001),
        "stop": _seconds(stop),
        "max_step": _seconds(max_step_ns(load_pf)),
        "window_ns": stop - edge_start,
        "measures": [{"name": name, "vector": f"m{index}", "text": text}
                     for index, (name, text) in enumerate(measures)],
    }


def capacitance_point(conditions, pin_name, slew_ns):
    """Charge drawn from the pin's source over a rising and a falling edge."""
    cell = conditions.cell
    pin = cell.pin(pin_name)
    vdd = conditions.vdd
    start = dict(pin.capacitance_state)
    start[pin_name] = 0
    stimulus = Stimulus(start, vdd)
    ramp = conditions.header.driver_waveform.full_swing_ns(slew_ns)
    rise_at = SETTLE_NS
    fall_at = rise_at + ramp + SETTLE_NS
    stop = fall_at + ramp + SETTLE_NS
    stimulus.move(pin_name, 1, rise_at, ramp)
    stimulus.move(pin_name, 0, fall_at, ramp)
    measures = [
        ("rise_charge", f"integ i(V{pin_name}) from={_seconds(rise_at)} to={_seconds(fall_at)}"),
        ("fall_charge", f"integ i(V{pin_name}) from={_seconds(fall_at)} to={_seconds(stop)}"),
    ]
    return {
        "kind": "capacitance",
        "pin": pin_name,
        "slew_ns": slew_ns,
        "pwl": stimulus.pwl(),
        "loads": {name: "0" for name in cell.outputs},
        "saved": [f"v({name})" for name in cell.inputs] + [f"i(V{pin_name})"],
        "step": _seconds(0.001),
        "stop": _seconds(stop),
        "max_step": _seconds(max_step_ns(0.0)),
        "measures": [{"name": name, "vector": f"m{index}", "text": text}
                     for index, (name, text) in enumerate(measures)],
    }


def render(conditions, points, title):
    template = _environment().get_template("delay.sp.j2")
    return template.render(
        title=title, models=str(ngspice.model_library()), netlist=str(Path(conditions.netlist).resolve()),
        temperature=conditions.corner.temperature_c, vdd=conditions.vdd,
        inputs=conditions.cell.inputs, outputs=conditions.cell.outputs,
        ports=conditions.ports, cell=conditions.cell.name, points=points)


class Runner:
    """Runs the points that the cache lacks, in decks shared out over the cores."""

    def __init__(self, build, jobs=None, cache=None):
        self.build = Path(build)
        self.store = ngspice.PointStore(cache or self.build / "cache")
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.transients = 0
        self.model_loads = 0
        self.cached = 0
        self.usage = {}
        self._base = {}

    def point_key(self, conditions, point, template_name):
        memo = (str(conditions.netlist), template_name)
        if memo not in self._base:
            self._base[memo] = ngspice.base_key(
                Path(conditions.netlist).read_text(), template_text(template_name))

        # Leave out the deck name and the key itself, which a run adds to the point.
        body = {key: value for key, value in point.items() if key not in ("name", "key")}
        return joblib.hash({"base": self._base[memo], "temperature": conditions.corner.temperature_c,
                            "point": body})

    def run(self, jobs_list):
        """Run a list of (conditions, points); return values per point key.

        A constraint point whose start is "previous" follows the point before it in
        the list, and its key holds that point's key.
        """
        results = {}
        uncached = []
        for conditions, points in jobs_list:
            pending = {"delay": [], "constraint": []}
            before = None
            for point in points:
                kind = "constraint" if point["kind"] == "constraint" else "delay"
                if point.get("start") == "previous" and "after" not in point:
                    if before is None or _chain(before) != _chain(point):
                        raise ValueError(f"{conditions.cell.name}: a point starts from a point of another walk")
                    point["after"] = before["key"]
                point["key"] = self.point_key(conditions, point, TEMPLATES[kind])
                stored = self.store.get(point["key"], [measure["name"] for measure in point["measures"]])
                if stored is None:
                    pending[kind].append(point)
                else:
                    results[point["key"]] = stored
                    self.cached += 1
                before = point
            uncached.append((conditions, pending))

        # Split each cell and corner into equal decks, so that every core is busy
        # and a model load serves as many points as it can. A constraint walk stays
        # whole and in order.
        total = sum(len(chunk) for _, pending in uncached for chunk in pending.values())
        size = max(MIN_POINTS_PER_DECK, math.ceil(total / self.jobs))
        decks = []
        for conditions, pending in uncached:
            count = math.ceil(len(pending["delay"]) / size)
            for index in range(count):
                decks.append((conditions, pending["delay"][index::count], f"{index + 1}/{count}"))
            walks = _walks(pending["constraint"], results)
            count = min(math.ceil(len(pending["constraint"]) / size), len(walks))
            shares = [[] for _ in range(count)]
            for walk in sorted(walks, key=len, reverse=True):
                min(shares, key=len).extend(walk)
            for index, share in enumerate(shares):
                decks.append((conditions, share, f"c{index + 1}/{count}"))

        # Run the decks, one ngspice thread each, and store each point as its deck ends
        began = time.monotonic()
        done = 0
        parallel = joblib.Parallel(n_jobs=self.jobs, prefer="threads", return_as="generator_unordered")
        for conditions, chunk, part, measured_list, seconds, cpu in parallel(
                joblib.delayed(self._run_deck)(*deck) for deck in decks):
            transients = 0
            for point, measured in zip(chunk, measured_list):
                self.store.put(point["key"], measured)
                results[point["key"]] = measured
                transients += int(measured.get("transients", 1))
            done += len(chunk)
            self.model_loads += 1
            self.transients += transients
            usage = self.usage.setdefault((conditions.cell.name, conditions.corner.name), [0, 0, 0.0])
            usage[0] += transients
            usage[1] += 1
            usage[2] += cpu
            print(f"  {conditions.cell.name} {conditions.corner.name} deck {part}: {len(chunk)} points "
                  f"in {seconds:.1f} s, {done} of {total} run, {self.transients} transients, "
                  f"{time.monotonic() - began:.1f} s", flush=True)
        return results

    def _run_deck(self, conditions, chunk, part):
        from lagwear import constraints
        number = part.split("/")[0]
        name = f"{conditions.cell.name}.{conditions.corner.name}.{number}"
        run_dir = self.build / "runs" / conditions.corner.name / f"{conditions.cell.name}.{number}"
        began = time.monotonic()

        # Run constraint walks through their own deck, which names the point of any failure
        if chunk and chunk[0]["kind"] == "constraint":
            found, cpu = constraints.run(conditions, chunk, run_dir, name)
            measured_list = []
            for point, (value, transients, reference) in zip(chunk, found):
                measured = {"value": value, "transients": float(transients)}
                if reference is not None:
                    measured["reference"] = reference
                measured_list.append(measured)
            return conditions, chunk, part, measured_list, time.monotonic() - began, cpu

        for index, point in enumerate(chunk):
            point["name"] = f"p{index}"
        values, cpu = ngspice.run_deck_timed(render(conditions, chunk, name), run_dir, "deck", label=name)

        # Refuse a deck that left out a measure, before anything is stored
        for point in chunk:
            for measure in point["measures"]:
                label = f"{point['name']}.{measure['name']}"
                if label not in values:
                    raise ngspice.NgspiceError(f"{name}: no value for {label}")
        measured_list = [{measure["name"]: values[f"{point['name']}.{measure['name']}"]
                          for measure in point["measures"]} for point in chunk]
        return conditions, chunk, part, measured_list, time.monotonic() - began, cpu


TEMPLATES = {"delay": "delay.sp.j2", "constraint": "constraint.sp.j2"}


def _chain(point):
    return (point["arc"], point["table"], point.get("case"), point["side"])


def _walks(points, results):
    """Split pending constraint points into walks that must run in order in one deck.

    A point that follows a cached point runs as a copy that starts from that point's
    stored value, so that its key stays that of the walk.
    """
    walks = []
    for point in points:
        if point.get("start") == "previous":
            if walks and walks[-1][-1]["key"] == point["after"]:
                walks[-1].append(point)
                continue
            if point["after"] not in results:
                raise ValueError(f"{point['cell']} {point['arc']}: the point before a walk's point is missing")
            point = dict(point, start=results[point["after"]]["value"])
        walks.append([point])
    return walks

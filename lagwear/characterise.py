"""Delay, slew and capacitance runs"""

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from lagwear import ngspice

DECKS = Path(__file__).resolve().parent / "decks"

# Edges of the set-up sequence are sharp, and each step settles for a fixed
# time plus a time per unit of load.
STEP_RAMP_NS = 0.02
SETTLE_NS = 1.5
SETTLE_NS_PER_PF = 12.0
WINDOW_NS = 1.5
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


def settle_ns(load_pf):
    return SETTLE_NS + SETTLE_NS_PER_PF * load_pf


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
    settle = settle_ns(load_pf)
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
    stop = edge_start + ramp + WINDOW_NS + SETTLE_NS_PER_PF * load_pf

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
    """Runs the uncached points of cells and corners in parallel decks."""

    def __init__(self, build, jobs=None):
        self.build = Path(build)
        self.cache = ngspice.PointCache(self.build / "cache")
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.transients = 0
        self.model_loads = 0
        self.cached = 0
        self._base_parts = {}

    def point_key(self, conditions, point, template_name):
        memo = (str(conditions.netlist), template_name)
        if memo not in self._base_parts:
            self._base_parts[memo] = ngspice.base_key_parts(
                Path(conditions.netlist).read_text(), template_text(template_name))
        base = self._base_parts[memo]
        # Leave out the deck name and the key itself, which a run adds to the point.
        body = json.dumps({key: value for key, value in point.items() if key not in ("name", "key")},
                          sort_keys=True)
        return self.cache.key(*base, str(conditions.corner.temperature_c), body)

    def run(self, jobs_list):
        """Run a list of (conditions, points); return values per point, in order."""
        results = {}
        uncached = []
        for conditions, points in jobs_list:
            pending = []
            for point in points:
                key = self.point_key(conditions, point, "delay.sp.j2")
                point["key"] = key
                cached = self.cache.get(key)
                if cached is not None:
                    results[key] = cached
                    self.cached += 1
                else:
                    pending.append(point)
            uncached.append((conditions, pending))

        # Split each cell and corner into equal decks, so that every core is busy
        # and a model load serves as many points as it can
        total = sum(len(pending) for _, pending in uncached)
        size = max(MIN_POINTS_PER_DECK, math.ceil(total / self.jobs))
        decks = []
        for conditions, pending in uncached:
            count = math.ceil(len(pending) / size)
            for index in range(count):
                decks.append((conditions, pending[index::count]))

        # Run the decks in parallel, one thread per ngspice process
        def run_one(index_and_deck):
            index, (conditions, chunk) = index_and_deck
            for number, point in enumerate(chunk):
                point["name"] = f"p{number}"
            name = f"{conditions.cell.name}.{conditions.corner.name}.{index}"
            text = render(conditions, chunk, name)
            run_dir = self.build / "runs" / conditions.corner.name / f"{conditions.cell.name}.{index}"
            began = time.monotonic()
            values = ngspice.run_deck(text, run_dir, "deck", label=name)
            elapsed = time.monotonic() - began
            print(f"  deck {name}: {len(chunk)} transients in {elapsed:.1f} s", flush=True)
            found = {}
            for point in chunk:
                measured = {}
                for measure in point["measures"]:
                    label = f"{point['name']}.{measure['name']}"
                    if label not in values:
                        raise ngspice.NgspiceError(f"{name}: no value for {label}")
                    measured[measure["name"]] = values[label]
                self.cache.put(point["key"], measured)
                found[point["key"]] = measured
            return found

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for found in pool.map(run_one, enumerate(decks)):
                results.update(found)
        self.model_loads += len(decks)
        self.transients += sum(len(chunk) for _, chunk in decks)
        return results

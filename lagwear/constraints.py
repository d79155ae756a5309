"""Setup, hold, recovery and removal runs"""

import math

from lagwear import deck, ngspice
from lagwear.deck import seconds

TEMPLATE = "constraint.sp.j2"

# Constraint tables have no load axis, so every output drives the same small load.
LOAD_PF = 0.0005

# Bound the time step at 20 ps. The step, not the edges, sets the count of time points,
# so a transient costs in proportion to its window over this bound. Against a 2 ps
# bound, 20 ps moved no value of 40 dfrtp_4 and dlclkp_4 points by more than 2 ps,
# and 30 ps moved one by 5.4 ps.
MAX_STEP_NS = 0.02

# Keep every skew within the reach either side of the related edge. The sweep's
# fixed window places the related edge so that the constrained edge at either end
# of the reach starts after the set-up sequence has settled. The bisection deck
# places both edges again for each skew, so its window holds only that skew.
REACH_NS = 2.0

# Bracket and bisection
HALF_WIDTH_NS = 0.032
PUSHES = 6
RESOLUTION_NS = 0.0005
HALVINGS = 16

# Stop at a bracket under the resolution. A 64 ps bracket halves to 0.5 ps, where
# rounding would otherwise decide, so the deck's limit is 1 fs narrower.
RESOLUTION_GUARD_NS = 1e-6

# The reference run, the two bracket ends, each push and each halving.
MAX_TRANSIENTS = 1 + 2 + PUSHES + HALVINGS

VALUE_NAMES = {"push_out": ("value", "transients", "reference"), "hold_level": ("value", "transients")}


def _crossing_fraction(conditions, level):
    """Share of a full-swing ramp that comes before the input threshold."""
    if level:
        return conditions.header.threshold("input_threshold_pct_rise")
    return 1.0 - conditions.header.threshold("input_threshold_pct_fall")


def _check_start(start, where):
    if start is None or start == "previous":
        return start
    if isinstance(start, bool) or not isinstance(start, (int, float)) or not math.isfinite(start):
        raise ValueError(f"{where}: start must be None, 'previous' or a skew in ns, not {start!r}")
    if abs(start) > REACH_NS:
        raise ValueError(f"{where}: start {start} ns is beyond the reach of {REACH_NS} ns")
    return float(start)


def constraint_point(conditions, constraint, case, side, related_slew_ns, constrained_slew_ns, start=None):
    """One point of a constraint table: the case's sequence, the related edge and a placed constrained edge."""
    cell = conditions.cell
    vdd = conditions.vdd
    header = conditions.header
    where = f"{cell.name} {constraint.key} {case.table}"
    start = _check_start(start, where)
    sequence = (case.start,) + case.steps + case.sides[side]
    settle = conditions.settle_ns(case.output, LOAD_PF)
    stimulus = deck.Stimulus(case.start, vdd)

    # Apply the set-up sequence
    at = 0.0
    for vector in sequence[1:]:
        at += settle
        for pin, level in vector.items():
            stimulus.move(pin, level, at, deck.STEP_RAMP_NS)
    settled = at + settle
    for pin, level in ((case.edge_pin, case.edge_level), (case.related_pin, case.related_level)):
        if stimulus.levels[pin] == level:
            raise ValueError(f"{where}: side {side} leaves {pin} at {level}, so its edge does not move it")

    # Place the related edge so that the constrained edge fits at either end of the reach
    related_ramp = header.driver_waveform.full_swing_ns(related_slew_ns)
    constrained_ramp = header.driver_waveform.full_swing_ns(constrained_slew_ns)
    related_lead = related_ramp * _crossing_fraction(conditions, case.related_level)
    constrained_lead = constrained_ramp * _crossing_fraction(conditions, case.edge_level)
    related_crossing = settled + max(REACH_NS + constrained_lead, related_lead)
    related_start = related_crossing - related_lead
    related_corners = len(stimulus.waves[case.related_pin])
    stimulus.move(case.related_pin, case.related_level, related_start, related_ramp)
    latest = max(related_crossing + related_ramp - related_lead,
                 related_crossing + REACH_NS + constrained_ramp - constrained_lead)
    stop = latest + settle

    # Leave two placeholder corners for the constrained edge, which the deck sets per skew
    edge_wave = stimulus.waves[case.edge_pin]
    before_level = stimulus.levels[case.edge_pin] * vdd
    corners = " ".join(f"{seconds(t)} {v:.4f}" for t, v in edge_wave)
    edge = {
        "pin": case.edge_pin,
        "wave": f"{corners} 0 {before_level:.4f} 0 {case.edge_level * vdd:.4f}",
        "index": 2 * len(edge_wave),
        "base": seconds(related_crossing - constrained_lead),
        "sign": -1 if constraint.before else 1,
        "ramp": seconds(constrained_ramp),
    }
    pwl = {pin: text for pin, text in stimulus.pwl().items() if pin != case.edge_pin}

    # Give the deck what it needs to place both edges for each skew
    related_wave = stimulus.pwl()[case.related_pin]
    place = {
        "related_pin": case.related_pin,
        "related_wave": related_wave,
        "related_index": 2 * related_corners,
        "related_lead": seconds(related_lead),
        "related_ramp": seconds(related_ramp),
        "edge_lead": seconds(constrained_lead),
        "settled": seconds(settled),
        "settle": seconds(settle),
        "end_margin": seconds(deck.END_MARGIN_NS),
    }

    # Measure the output
    output = case.output
    out_word = "rise" if case.level else "fall"
    end = seconds(stop - deck.END_MARGIN_NS)
    if case.rule == "push_out":
        trigger_level = case.related_level if case.trigger == case.related_pin else case.edge_level
        trigger_word = "rise" if trigger_level else "fall"
        td = seconds(settled)
        measures = [
            ("after", "find v({output}) at={end}"),
            ("delay", f"trig v({case.trigger}) val={conditions.level(f'input_threshold_pct_{trigger_word}'):.6f} "
                      f"td={td} {trigger_word}=1 "
                      f"targ v({output}) val={conditions.level(f'output_threshold_pct_{out_word}'):.6f} "
                      f"td={td} {out_word}=LAST"),
        ]
    elif case.rule == "hold_level":
        measures = [
            ("maximum", "max v({output}) from={start} to={end}"),
            ("minimum", "min v({output}) from={start} to={end}"),
            ("after", "find v({output}) at={end}"),
        ]
    else:
        raise ValueError(f"{where}: unknown rule {case.rule!r}")

    return {
        "kind": "constraint",
        "cell": cell.name,
        "corner": conditions.corner.name,
        "arc": constraint.key,
        "table": case.table,
        "rule": case.rule,
        "side": side,
        "related_slew_ns": related_slew_ns,
        "constrained_slew_ns": constrained_slew_ns,
        "start": start,
        "pwl": pwl,
        "edge": edge,
        "loads": {pin: f"{LOAD_PF * 1e-12:.6e}" for pin in cell.outputs},
        "saved": [f"v({pin})" for pin in cell.inputs] + [f"v({output})"],
        "step": seconds(0.001),
        "stop": seconds(stop),
        "max_step": seconds(MAX_STEP_NS),
        "window_ns": stop - settled,
        "bracket": {
            "reach": seconds(REACH_NS),
            "half_width": seconds(HALF_WIDTH_NS),
            "pushes": PUSHES,
            "resolution": seconds(RESOLUTION_NS - RESOLUTION_GUARD_NS),
            "halvings": HALVINGS,
        },
        "judge": {
            "rail": f"{case.level * vdd:.6f}",
            "margin": f"{deck.RAIL_FRACTION * vdd:.6f}",
            "factor": f"{1.0 + header.violation_delay_degrade_pct / 100.0:.6f}",
        },
        "place": place,
        "probes": [{"name": name, "vector": f"m{index}",
                    "text": text.format(output=output, start=seconds(related_start), end=end),
                    "deck_text": text.format(output=output, start="$&from_time", end="$&end_time")}
                   for index, (name, text) in enumerate(measures)],
        "measures": [{"name": name} for name in VALUE_NAMES[case.rule]],
    }


def render(conditions, points, title):
    """Deck text of the points in order; each point needs its name."""
    for index, point in enumerate(points):
        if point["start"] != "previous":
            continue
        if index == 0:
            raise ValueError(f"{describe(point)}: starts from the previous point, but it comes first")
        before = points[index - 1]
        if (before["arc"], before["table"]) != (point["arc"], point["table"]):
            raise ValueError(f"{describe(point)}: starts from the previous point, "
                             f"which is {before['arc']} {before['table']}")
    return deck.render(TEMPLATE, conditions, points, title)


def describe(point):
    return (f"{point['cell']} {point['corner']} {point['arc']} {point['table']} side {point['side']} "
            f"related slew {point['related_slew_ns']} ns constrained slew {point['constrained_slew_ns']} ns")


def read_point(point, values):
    """(value_ns, transients, reference_ns) of one point; reference_ns is None for hold_level."""
    where = describe(point)
    for name in VALUE_NAMES[point["rule"]]:
        if name not in values:
            raise ngspice.NgspiceError(f"{where}: no {name}")
        if not isinstance(values[name], float) or not math.isfinite(values[name]):
            raise ngspice.NgspiceError(f"{where}: {name} is {values[name]!r}")
    value = values["value"]
    if abs(value) > REACH_NS:
        raise ngspice.NgspiceError(f"{where}: value {value} ns is beyond the reach of {REACH_NS} ns")
    transients = values["transients"]
    if transients != int(transients) or not 1 <= transients <= MAX_TRANSIENTS:
        raise ngspice.NgspiceError(f"{where}: {transients} transients, not a count from 1 to {MAX_TRANSIENTS}")
    reference = None
    if point["rule"] == "push_out":
        reference = values["reference"]
        if reference <= 0:
            raise ngspice.NgspiceError(f"{where}: reference delay {reference} ns is not positive")
    return value, int(transients), reference


def deck_text(conditions, points, title):
    """Deck text of the points in order, each named by its place in the deck."""
    for number, point in enumerate(points):
        point["name"] = f"p{number}"
    return render(conditions, points, title)


def read_results(points, values):
    """(value_ns, transients, reference_ns) of each point of a deck."""
    results = []
    for point in points:
        measured = {}
        for measure in point["measures"]:
            label = f"{point['name']}.{measure['name']}"
            if label in values:
                measured[measure["name"]] = values[label]
        results.append(read_point(point, measured))
    return results


def run(conditions, points, run_dir, title):
    """Run the points in one deck; return their (value_ns, transients, reference_ns) and the CPU seconds."""
    names = {}
    text = deck_text(conditions, points, title)
    for point in points:
        names[point["name"]] = describe(point)
    _, values, seconds_used = ngspice.run_points(0, text, run_dir, title, names)
    return read_results(points, values), seconds_used

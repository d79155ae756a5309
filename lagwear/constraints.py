"""Setup, hold, recovery and removal runs"""

import math
from dataclasses import asdict, dataclass

import joblib

from lagwear import deck, ngspice
from lagwear.deck import seconds

TEMPLATE = "constraint.sp.j2"

# Constraint tables have no load axis, so every output drives the small load of a settled state.
LOAD_PF = deck.STATE_LOAD_PF
LEAD_NS = deck.LEAD_NS

# Keep every skew within the reach either side of the related edge. The sweep's
# fixed window places the related edge so that the constrained edge at either end
# of the reach starts after the set-up sequence has settled.
REACH_NS = 2.0

# First step from a prediction towards the other side of the boundary. One halving
# of a bracket of 0.98 ps leaves it under the 0.5 ps resolution. An extrapolated
# first-round point, or one known from a single neighbour, is less certain.
NARROW_STEP_NS = 0.00098
EXTRAPOLATED_STEP_NS = 0.004
ONE_POINT_STEP_NS = 0.016

# Bisection
PUSHES = 6
RESOLUTION_NS = 0.0005
HALVINGS = 16

# Stop at a bracket under the resolution. A bracket of a power of two times 0.5 ps
# would otherwise halve to exactly 0.5 ps, where rounding decides, so the deck's
# limit is 1 fs narrower.
RESOLUTION_GUARD_NS = 1e-6

# The settled run, the push-out reference, the predicted skew, the first step away
# from it, each push, the end of the reach and each halving.
MAX_TRANSIENTS = 1 + 1 + 1 + 1 + PUSHES + 1 + HALVINGS

VALUE_NAMES = {"push_out": ("value", "transients", "reference"), "hold_level": ("value", "transients")}


@dataclass(frozen=True)
class Settings:
    """Time-step control of a constraint transient.

    ngspice bounds the step by the print step when no bound is given, so a print
    step of 100 ps with no bound leaves the step to the local truncation error.
    """
    print_step_ns: float
    max_step_ns: float | None
    reltol: float
    trtol: float

    def tran(self):
        bound = "" if self.max_step_ns is None else f" 0 {seconds(self.max_step_ns)}"
        return {"step": seconds(self.print_step_ns), "bound": bound}

    def options(self):
        return f"reltol={self.reltol:g} trtol={self.trtol:g}"


# Hold every run to a 20 ps bound, so that no glitch falls between two long steps,
# and let reltol 3e-6 place the steps at the edges. Over the list of
# doc/constraint_numerics.md no value lay more than 0.23 ps from the reference,
# where reltol 1e-5 missed by 0.63 ps and the earlier 20 ps bound at reltol 1e-3
# by 8.49 ps.
PRODUCTION = Settings(print_step_ns=0.1, max_step_ns=0.02, reltol=3e-6, trtol=1.0)
REFERENCE = Settings(print_step_ns=0.001, max_step_ns=0.001, reltol=1e-7, trtol=1.0)


def _crossing_fraction(conditions, level):
    """Share of a full-swing ramp that comes before the input threshold."""
    if level:
        return conditions.header.threshold("input_threshold_pct_rise")
    return 1.0 - conditions.header.threshold("input_threshold_pct_fall")


def prediction(terms=(), offset_ns=0.0, step_ns=REACH_NS):
    """A predicted value: offset_ns plus each weight times the value of a point named by its id.

    The bracket opens at the predicted value and takes its first step of step_ns
    towards the other side. No prediction opens at 0 with a step of the reach.
    """
    for term in terms:
        if len(term) != 2 or not isinstance(term[0], str) or not math.isfinite(term[1]):
            raise ValueError(f"a prediction term must be a point id and a finite weight, not {term!r}")
    if not math.isfinite(offset_ns) or not 0 < step_ns <= REACH_NS:
        raise ValueError(f"a prediction needs a finite offset and a step from 0 to {REACH_NS} ns, "
                         f"not {offset_ns!r} and {step_ns!r}")
    return {"terms": [[name, float(weight)] for name, weight in terms], "offset": float(offset_ns),
            "step": float(step_ns)}


def constraint_point(conditions, constraint, case, side, related_slew_ns, constrained_slew_ns,
                     predicted=None, settled=True, settings=PRODUCTION):
    """One point of a constraint table: the case's sequence, the related edge and a placed constrained edge.

    With settled, each run starts from the state that the case's set-up sequence
    leaves, which the deck settles once; without, each run simulates the sequence
    from time zero.
    """
    cell = conditions.cell
    vdd = conditions.vdd
    header = conditions.header
    where = f"{cell.name} {constraint.key} {case.table}"
    sequence = (case.start,) + case.steps + case.sides[side]
    settle = conditions.settle_ns(case.output, LOAD_PF)
    loads = {pin: f"{LOAD_PF * 1e-12:.6e}" for pin in cell.outputs}
    stimulus = deck.Stimulus(case.start, vdd)

    # Apply the set-up sequence
    at = 0.0
    for vector in sequence[1:]:
        at += settle
        for pin, level in vector.items():
            stimulus.move(pin, level, at, deck.STEP_RAMP_NS)
    at += settle
    for pin, level in ((case.edge_pin, case.edge_level), (case.related_pin, case.related_level)):
        if stimulus.levels[pin] == level:
            raise ValueError(f"{where}: side {side} leaves {pin} at {level}, so its edge does not move it")

    # Start a settled run from flat inputs at the settled levels. A run from time zero
    # waits the same lead after the set-up sequence, so that both routes time the
    # same step.
    state = None
    origin = at + LEAD_NS
    if settled:
        state = {"arc": constraint.key, "table": case.table, "side": side,
                 "sequence": [" ".join(f"{pin}={level}" for pin, level in vector.items()) for vector in sequence],
                 "waves": stimulus.pwl(), "levels": dict(stimulus.levels), "settled": seconds(at), "loads": loads}
        state["id"] = "s" + joblib.hash(state)[:12]
        stimulus = deck.Stimulus(stimulus.levels, vdd)
        origin = LEAD_NS

    # Place the related edge so that the constrained edge fits at either end of the reach
    related_ramp = header.driver_waveform.full_swing_ns(related_slew_ns)
    constrained_ramp = header.driver_waveform.full_swing_ns(constrained_slew_ns)
    related_lead = related_ramp * _crossing_fraction(conditions, case.related_level)
    constrained_lead = constrained_ramp * _crossing_fraction(conditions, case.edge_level)
    related_crossing = origin + max(REACH_NS + constrained_lead, related_lead)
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
        "settled": seconds(origin),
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
        td = seconds(origin)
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

    # Name the push-out reference by everything that its run depends on. The deck
    # places both edges again for each skew, so the corners that it overwrites stay
    # out. A delay timed from the constrained edge depends on that edge's ramp, so
    # such a reference keeps the point's own ramp, and others take the set-up ramp.
    reference = None
    if case.rule == "push_out":
        ramp = constrained_ramp if case.trigger == case.edge_pin else deck.STEP_RAMP_NS
        reference = {"ramp": seconds(ramp), "lead": seconds(ramp * _crossing_fraction(conditions, case.edge_level))}
        steady = {key: value for key, value in place.items() if key not in ("related_wave", "edge_lead")}
        reference["id"] = "r" + joblib.hash([
            state, pwl if state is None else None, steady, related_wave.split()[:-4],
            edge["wave"].split()[:edge["index"]], edge["pin"], edge["sign"], [text for _, text in measures],
            case.level, reference, asdict(settings)])[:12]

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
        "state": state,
        "prediction": prediction() if predicted is None else predicted,
        "reference": reference,
        "pwl": pwl,
        "edge": edge,
        "loads": loads,
        "saved": [f"v({pin})" for pin in cell.inputs] + [f"v({output})"],
        "tran": settings.tran(),
        "options": settings.options(),
        "stop": seconds(stop),
        "window_ns": stop - origin,
        "bracket": {
            "reach": seconds(REACH_NS),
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


def _deck_plan(conditions, points):
    """Per point: the state to settle before it, the state to apply, and the deck vectors of its prediction.

    Refuse a point whose inputs do not start where its state left them, a state that
    two points settle differently, and a prediction that names a point not run
    earlier in the deck.
    """
    order = deck.StateOrder(conditions)
    names = {}
    plan = []
    for name in ("options", "tran"):
        if len({str(point[name]) for point in points}) > 1:
            raise ValueError(f"{conditions.cell.name}: one deck cannot hold points of different {name}")
    if len({point["state"] is None for point in points}) > 1:
        raise ValueError(f"{conditions.cell.name}: one deck cannot hold settled points beside points run from time zero")
    for point in points:
        where = describe(point)
        state = point["state"]
        settle = apply = None
        if state is not None:
            settle, apply = order.step(where, state, ("arc", "table", "side"), point, point["pwl"])
            order.check_start(where, state, point["edge"]["pin"], point["edge"]["wave"])
        vectors = []
        for (term, weight), key in zip(point["prediction"]["terms"], point["prediction"].get("keys", [])):
            if key not in names:
                raise ValueError(f"{where}: its prediction names point {term}, which the deck does not run before it")
            vectors.append((names[key], weight))
        if len(vectors) != len(point["prediction"]["terms"]):
            raise ValueError(f"{where}: its prediction terms have no keys")
        names[point.get("key")] = point["name"]
        plan.append({"settle": settle, "apply": apply, "terms": vectors})
    return plan, order.states


def render(conditions, points, title):
    """Deck text of the points in order; each point needs its name."""
    plan, states = _deck_plan(conditions, points)
    references = sorted({point["reference"]["id"] for point in points if point["reference"]})
    return deck.environment().get_template(TEMPLATE).render(
        title=title, models=ngspice.model_text(), netlist=str(conditions.netlist.resolve()),
        temperature=conditions.corner.temperature_c, vdd=conditions.vdd,
        inputs=conditions.cell.inputs, outputs=conditions.cell.outputs,
        ports=conditions.ports, cell=conditions.cell.name, points=list(zip(points, plan)),
        nets=deck.state_nets(conditions) if states else [], states=states, references=references,
        options=points[0]["options"] if points else PRODUCTION.options())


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

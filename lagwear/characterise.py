"""Delay, slew and capacitance points"""

import joblib

from lagwear import deck, ngspice
from lagwear.deck import END_MARGIN_NS, LEAD_NS, SETTLE_NS, STEP_RAMP_NS, Stimulus, seconds

TEMPLATE = "delay.sp.j2"
CAPACITANCE_SLEW_NS = 0.05


def max_step_ns(load_pf):
    # Resolve the fastest output edge that the load allows. The input ramp needs no
    # bound of its own, since its corners are breakpoints and it is linear between them.
    fastest = 0.03 + 2.0 * load_pf
    return min(max(fastest / 10.0, 0.002), 0.02)


def delay_point(conditions, arc, case, side_index, slew_ns, load_pf, settled=True):
    """One transient: the case's sequence, then the measured edge of the related pin.

    With settled, the run starts from the state that the case's set-up sequence
    leaves at a small load, which the deck settles once; without, it simulates the
    sequence from time zero at the point's load.
    """
    cell = conditions.cell
    vdd = conditions.vdd
    sequence = (case.start,) + case.steps + case.sides[side_index]
    settle = conditions.settle_ns(arc.pin, load_pf)
    where = f"{cell.name} {arc.key}"

    # Apply the set-up sequence
    hold = SETTLE_NS
    stimulus = Stimulus(case.start, vdd)
    at = 0.0
    for vector in sequence[1:]:
        at += hold
        for pin, level in vector.items():
            stimulus.move(pin, level, at, STEP_RAMP_NS)
    at += hold
    if stimulus.levels[case.edge_pin] == case.edge_level:
        raise ValueError(f"{where}: the edge does not move {case.edge_pin}")
    loads = {pin: "0" for pin in cell.outputs}
    loads[arc.pin] = f"{load_pf * 1e-12:.6e}"

    # Start a settled run from flat inputs at the settled levels. Every load shares
    # the state, which holds each vector for the same time, since some cells leave a
    # node floating, such as dfrtp_4 with the clock high under reset, and a hold
    # that grew with the load would move its delay by up to 1.8 ps.
    state = None
    edge_start = at
    if settled:
        state = {"arc": arc.key, "output": case.output, "side": side_index,
                 "sequence": [" ".join(f"{pin}={level}" for pin, level in vector.items()) for vector in sequence],
                 "waves": stimulus.pwl(), "levels": dict(stimulus.levels), "settled": seconds(at),
                 "loads": {pin: f"{deck.STATE_LOAD_PF * 1e-12:.6e}" for pin in cell.outputs},
                 "max_step": seconds(max_step_ns(deck.STATE_LOAD_PF))}
        state["id"] = "s" + joblib.hash(state)[:12]
        stimulus = Stimulus(stimulus.levels, vdd)
        edge_start = LEAD_NS

    # Apply the measured edge
    ramp = conditions.header.driver_waveform.full_swing_ns(slew_ns)
    stimulus.move(case.edge_pin, case.edge_level, edge_start, ramp)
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
    td = seconds(edge_start)
    measures = [
        ("before", f"find v({output}) at={seconds(edge_start)}"),
        ("delay", f"trig v({case.edge_pin}) val={conditions.level(in_threshold):.6f} td={td} {edge_word}=1 "
                  f"targ v({output}) val={conditions.level(out_threshold):.6f} td={td} {out_word}=1"),
        ("transition", f"trig v({output}) val={conditions.level(slew_from):.6f} td={td} {out_word}=1 "
                       f"targ v({output}) val={conditions.level(slew_to):.6f} td={td} {out_word}=1"),
        ("after", f"find v({output}) at={seconds(stop - END_MARGIN_NS)}"),
    ]
    return {
        "kind": "delay",
        "arc": arc.key,
        "output": out_word,
        "side": side_index,
        "slew_ns": slew_ns,
        "load_pf": load_pf,
        "state": state,
        "pwl": stimulus.pwl(),
        "loads": loads,
        "saved": [f"v({pin})" for pin in cell.inputs] + [f"v({output})"],
        "step": seconds(0.001),
        "stop": seconds(stop),
        "max_step": seconds(max_step_ns(load_pf)),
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
        ("rise_charge", f"integ i(V{pin_name}) from={seconds(rise_at)} to={seconds(fall_at)}"),
        ("fall_charge", f"integ i(V{pin_name}) from={seconds(fall_at)} to={seconds(stop)}"),
    ]
    return {
        "kind": "capacitance",
        "pin": pin_name,
        "slew_ns": slew_ns,
        "state": None,
        "pwl": stimulus.pwl(),
        "loads": {name: "0" for name in cell.outputs},
        "saved": [f"v({name})" for name in cell.inputs] + [f"i(V{pin_name})"],
        "step": seconds(0.001),
        "stop": seconds(stop),
        "max_step": seconds(max_step_ns(0.0)),
        "measures": [{"name": name, "vector": f"m{index}", "text": text}
                     for index, (name, text) in enumerate(measures)],
    }


def _deck_plan(conditions, points):
    """Per point: the state to settle before it and the state to apply.

    Refuse a deck that mixes settled points with points run from time zero, a state
    that belongs to another arc, edge or side, a state that two points settle
    differently, and a point whose inputs do not start where its state left them.
    """
    if len({point.get("state") is None for point in points}) > 1:
        raise ValueError(f"{conditions.cell.name}: one deck cannot hold settled points beside points run from time zero")
    order = deck.StateOrder(conditions)
    plan = []
    for point in points:
        settle = apply = None
        if point.get("state") is not None:
            where = (f"{conditions.cell.name} {point['arc']} {point['output']} side {point['side']} "
                     f"slew {point['slew_ns']} load {point['load_pf']}")
            settle, apply = order.step(where, point["state"], ("arc", "output", "side"), point, point["pwl"])
        plan.append({"settle": settle, "apply": apply})
    return plan, order.states


def render(conditions, points, title):
    plan, states = _deck_plan(conditions, points)
    template = deck.environment().get_template(TEMPLATE)
    return template.render(
        title=title, models=ngspice.model_text(), netlist=str(conditions.netlist.resolve()),
        temperature=conditions.corner.temperature_c, vdd=conditions.vdd,
        inputs=conditions.cell.inputs, outputs=conditions.cell.outputs,
        ports=conditions.ports, cell=conditions.cell.name, points=list(zip(points, plan)),
        nets=deck.state_nets(conditions) if states else [], states=states)


def deck_text(conditions, points, title):
    """Deck text of the points, each named by its place in the deck."""
    for index, point in enumerate(points):
        point["name"] = f"p{index}"
    return render(conditions, points, title)

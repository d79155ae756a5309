"""Delay, slew and capacitance points"""

from lagwear import deck
from lagwear.deck import END_MARGIN_NS, SETTLE_NS, STEP_RAMP_NS, Stimulus, seconds

TEMPLATE = "delay.sp.j2"
CAPACITANCE_SLEW_NS = 0.05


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
    td = seconds(edge_start)
    measures = [
        ("before", f"find v({output}) at={seconds(edge_start)}"),
        ("delay", f"trig v({case.edge_pin}) val={conditions.level(in_threshold):.6f} td={td} {edge_word}=1 "
                  f"targ v({output}) val={conditions.level(out_threshold):.6f} td={td} {out_word}=1"),
        ("transition", f"trig v({output}) val={conditions.level(slew_from):.6f} td={td} {out_word}=1 "
                       f"targ v({output}) val={conditions.level(slew_to):.6f} td={td} {out_word}=1"),
        ("after", f"find v({output}) at={seconds(stop - END_MARGIN_NS)}"),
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
        "pwl": stimulus.pwl(),
        "loads": {name: "0" for name in cell.outputs},
        "saved": [f"v({name})" for name in cell.inputs] + [f"i(V{pin_name})"],
        "step": seconds(0.001),
        "stop": seconds(stop),
        "max_step": seconds(max_step_ns(0.0)),
        "measures": [{"name": name, "vector": f"m{index}", "text": text}
                     for index, (name, text) in enumerate(measures)],
    }


def render(conditions, points, title):
    return deck.render(TEMPLATE, conditions, points, title)


def deck_text(conditions, points, title):
    """Deck text of the points, each named by its place in the deck."""
    for index, point in enumerate(points):
        point["name"] = f"p{index}"
    return render(conditions, points, title)

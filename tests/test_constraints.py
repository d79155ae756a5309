"""Constraint points, the bisection deck and its judging"""

import dataclasses
import json
import math
from pathlib import Path
from types import SimpleNamespace

import joblib
import numpy
import pytest

from lagwear import build, cells, constraints, deck, kit, ngspice, spec
from lagwear.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "constraints"
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
DFBBN = "sky130_fd_sc_hd__dfbbn_2"
CORNER = "tt_025C_1v80_fresh"
THRESHOLDS = {
    "input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5,
    "output_threshold_pct_rise": 0.5, "output_threshold_pct_fall": 0.5,
}
RAMP_NS = 0.01 / 0.6
PS = 0.001
CASE_STEP_NS = 0.01
PLACED_NS = 2e-5

# Hold the RC cases at a 10 ps step, where the integration error stays under 0.02 ps,
# so that these limits judge the bisection alone
CASE_SETTINGS = constraints.Settings(print_step_ns=0.001, max_step_ns=CASE_STEP_NS, reltol=1e-3, trtol=7.0)


def header():
    return SimpleNamespace(
        threshold=THRESHOLDS.__getitem__, violation_delay_degrade_pct=10.0,
        driver_waveform=SimpleNamespace(full_swing_ns=lambda slew: slew / 0.6))


def conditions(cell_name=DFRTP, netlist_path=Path("unused.sp"), ports=()):
    corner = SimpleNamespace(name=CORNER, vdd=1.8, temperature_c=25)
    return deck.Conditions(cells.load_cell(cell_name), corner, netlist_path, ports, header(),
                                   {"Q": 0.551157})


def gate_conditions(netlist_name):
    path = CASES / netlist_name
    setting = conditions(netlist_path=path, ports=deck.subckt_ports(path, "gate"))
    return dataclasses.replace(setting, cell=cells.load(CASES / "gate.toml"), max_loads={"Q": 0.5, "W": 0.5, "N": 0.5})


def arc(setting, key, table):
    for constraint in setting.cell.constraints:
        if constraint.key == key:
            for case in constraint.cases:
                if case.table == table:
                    return constraint, case
    raise KeyError((key, table))


def gate_point(setting, key, offset_ns=None, step_ns=constraints.NARROW_STEP_NS):
    constraint, case = arc(setting, key, "rise_constraint")
    predicted = None if offset_ns is None else constraints.prediction((), offset_ns, step_ns)
    return constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01, predicted,
                                        settings=CASE_SETTINGS)


def corners(text):
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[::2], numbers[1::2]))


# Point layout

@pytest.mark.parametrize("key, table, sign", [
    ("D.CLK.setup_rising", "fall_constraint", -1),
    ("D.CLK.hold_rising", "rise_constraint", 1),
    ("RESET_B.CLK.removal_rising", "rise_constraint", 1),
])
@pytest.mark.parametrize("related, constrained", [(0.01, 1.5), (1.5, 0.01)])
@pytest.mark.parametrize("settled", [True, False])
def test_edges_fit_the_window_at_either_end_of_the_reach(key, table, sign, related, constrained, settled):
    setting = conditions()
    constraint, case = arc(setting, key, table)
    point = constraints.constraint_point(setting, constraint, case, 0, related, constrained, settled=settled)
    print(f"{key} {table} slews {related} {constrained}: stop {float(point['stop']) * 1e9:.3f} ns")
    settle = setting.settle_ns("Q", constraints.LOAD_PF)
    origin = constraints.LEAD_NS + (0.0 if settled else (1 + len(case.steps)) * settle)
    stop = float(point["stop"]) * 1e9
    assert float(point["place"]["settled"]) * 1e9 == pytest.approx(origin, abs=1e-6)
    assert point["edge"]["sign"] == sign
    assert point["edge"]["pin"] == case.edge_pin and case.edge_pin not in point["pwl"]

    # Check the related edge, its 50% crossing and its ramp
    (start, low), (end, high) = corners(point["pwl"]["CLK"])[-2:]
    assert (low, high) == (0.0, 1.8)
    assert (end - start) * 1e9 == pytest.approx(related / 0.6, abs=1e-5)
    related_crossing = (start + end) / 2 * 1e9

    # Check the constrained edge at both ends of the reach
    ramp = float(point["edge"]["ramp"]) * 1e9
    assert ramp == pytest.approx(constrained / 0.6, abs=1e-5)
    for skew in (-constraints.REACH_NS, constraints.REACH_NS):
        edge_start = float(point["edge"]["base"]) * 1e9 + sign * skew
        crossing = edge_start + ramp / 2
        expected = related_crossing - skew if constraint.before else related_crossing + skew
        assert crossing == pytest.approx(expected, abs=1e-5)
        assert edge_start >= origin - 1e-5
        assert edge_start + ramp <= stop - settle + 1e-5

    # Check the placeholders that the deck fills in
    values = [float(word) for word in point["edge"]["wave"].split()]
    index = point["edge"]["index"]
    assert len(values) == index + 4
    assert values[index + 1] == 1.8 * (1 - case.edge_level) and values[index + 3] == 1.8 * case.edge_level
    assert json.loads(json.dumps(point)) == point


def test_settled_point_starts_its_inputs_where_the_state_left_them():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "fall_constraint")
    point = constraints.constraint_point(setting, constraint, case, 0, 0.5, 0.01)
    state = point["state"]
    print(f"state {state['id']}: levels {state['levels']}, settled at {state['settled']} s")
    assert state["levels"] == {"RESET_B": 1, "CLK": 0, "D": 1}
    assert float(state["settled"]) * 1e9 == pytest.approx(4 * setting.settle_ns("Q", constraints.LOAD_PF))
    assert state["sequence"] == ["RESET_B=0 CLK=0 D=1", "RESET_B=1", "CLK=1", "CLK=0"]
    for pin, text in point["pwl"].items():
        assert corners(text)[0] == (0.0, 1.8 * state["levels"][pin])
    assert float(point["edge"]["wave"].split()[1]) == 1.8 * state["levels"]["D"]


def placed_by_deck(setting, point, skews, folder):
    """(related start, constrained start, stop, end, from) in ns per skew, as the deck's own lines place them."""
    text = constraints.render(setting, [dict(point, name="p0")], "placement")
    block = text.split("  * Start the earlier edge")[1].split("  let transients")[0]
    composes = [line for line in text.splitlines() if line.startswith("compose ")]
    place, edge = point["place"], point["edge"]
    lines = ["* placement", f"V{place['related_pin']} {place['related_pin']} 0 PWL(0 0 1e-9 0)",
             f"V{edge['pin']} {edge['pin']} 0 PWL(0 0 1e-9 0)",
             f"R1 {place['related_pin']} 0 1k", f"R2 {edge['pin']} 0 1k", ".control", "op", *composes,
             f"let edge_lead = {place['edge_lead']}", f"let edge_ramp = {edge['ramp']}"]
    names = {"related": f"related_wave[{place['related_index']}]", "edge": f"edge_wave[{edge['index']}]",
             "stop": "stop_time", "end": "end_time", "from": "from_time"}
    for number, skew in enumerate(skews):
        lines += [f"let skew = {skew * 1e-9:.9e}", "  * Start the earlier edge" + block]

        # Print each time in ps after the origin, since echo keeps six digits
        for name, vector in names.items():
            lines += [f"let shown = ({vector} - {place['settled']}) * 1e12",
                      f"echo LAGWEAR_VALUE s{number}.{name} $&shown"]
    lines += ["echo LAGWEAR_DONE", ".endc", ".end", ""]
    values = ngspice.run_deck("\n".join(lines), folder, "placement")
    origin = float(place["settled"]) * 1e9
    return [tuple(origin + values[f"s{number}.{name}"] / 1000 for name in names) for number in range(len(skews))]


@pytest.mark.parametrize("key, table", [
    ("D.CLK.setup_rising", "fall_constraint"),
    ("D.CLK.hold_rising", "rise_constraint"),
])
@pytest.mark.parametrize("related, constrained", [(0.01, 1.5), (1.5, 0.01)])
def test_deck_places_both_edges_for_each_skew(tmp_path, key, table, related, constrained):
    setting = conditions()
    constraint, case = arc(setting, key, table)
    point = constraints.constraint_point(setting, constraint, case, 0, related, constrained, settled=False)
    sign = point["edge"]["sign"]
    origin = (1 + len(case.steps)) * setting.settle_ns("Q", constraints.LOAD_PF) + constraints.LEAD_NS
    settle = setting.settle_ns("Q", constraints.LOAD_PF)
    related_ramp, constrained_ramp = related / 0.6, constrained / 0.6

    # Take both ends of the reach, the skew where both edges start together, and one either side of it
    tie = sign * (constrained_ramp / 2 - related_ramp / 2)
    skews = [-constraints.REACH_NS, constraints.REACH_NS, tie, tie + 0.1, tie - 0.1, 0.0]
    placed = placed_by_deck(setting, point, skews, tmp_path)
    for skew, (related_start, edge_start, stop, end, start) in zip(skews, placed):
        print(f"{key} {table} slews {related} {constrained} skew {skew * 1000:+.1f} ps: related edge "
              f"{related_start:.4f} ns, constrained edge {edge_start:.4f} ns, stop {stop:.4f} ns")
        related_crossing = related_start + related_ramp / 2
        crossing = edge_start + constrained_ramp / 2
        assert crossing - related_crossing == pytest.approx(sign * skew, abs=PLACED_NS)
        assert min(related_start, edge_start) == pytest.approx(origin, abs=PLACED_NS)
        assert stop == pytest.approx(max(related_start + related_ramp, edge_start + constrained_ramp) + settle,
                                     abs=PLACED_NS)
        assert stop - end == pytest.approx(deck.END_MARGIN_NS, abs=PLACED_NS)
        assert start == pytest.approx(related_start, abs=PLACED_NS)


def test_push_out_point_measures_from_the_trigger():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "fall_constraint")
    predicted = constraints.prediction((), 0.1, constraints.NARROW_STEP_NS)
    point = constraints.constraint_point(setting, constraint, case, 0, 0.5, 0.01, predicted)
    probes = {probe["name"]: probe["text"] for probe in point["probes"]}
    assert list(probes) == ["after", "delay"]
    assert probes["delay"].startswith("trig v(CLK) val=0.900000")
    assert f"td={constraints.LEAD_NS * 1e-9:.6e}" in probes["delay"]
    assert " rise=1 targ v(Q) val=0.900000" in probes["delay"] and probes["delay"].endswith("fall=LAST")
    assert point["judge"] == {"rail": "0.000000", "margin": "0.180000", "factor": "1.100000"}
    assert [measure["name"] for measure in point["measures"]] == ["value", "transients", "reference"]
    assert point["prediction"] == {"terms": [], "offset": 0.1, "step": constraints.NARROW_STEP_NS}
    assert point["loads"] == {"Q": "5.000000e-16"} and point["reference"]["id"].startswith("r")


def test_hold_level_point_reads_the_output_from_the_related_edge():
    setting = conditions()
    constraint, case = arc(setting, "RESET_B.CLK.removal_rising", "rise_constraint")
    point = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01)
    related_start = corners(point["pwl"]["CLK"])[-2][0]
    probes = {probe["name"]: probe["text"] for probe in point["probes"]}
    assert list(probes) == ["maximum", "minimum", "after"]
    assert probes["maximum"].startswith(f"max v(Q) from={related_start:.6e}")
    assert probes["minimum"].startswith(f"min v(Q) from={related_start:.6e}")
    assert [measure["name"] for measure in point["measures"]] == ["value", "transients"]
    assert point["reference"] is None


def test_reference_is_shared_by_points_that_differ_in_constrained_slew_only():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    first = constraints.constraint_point(setting, constraint, case, 0, 0.5, 0.01)
    second = constraints.constraint_point(setting, constraint, case, 0, 0.5, 1.5)
    other = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01)
    print(f"references {first['reference']['id']}, {second['reference']['id']}, {other['reference']['id']}")
    assert first["reference"] == second["reference"]
    assert other["reference"]["id"] != first["reference"]["id"]
    assert first["state"] == other["state"]


def test_reference_timed_from_the_constrained_pin_keeps_its_ramp():
    setting = conditions("sky130_fd_sc_hd__dlxtn_2")
    constraint, case = arc(setting, "D.GATE_N.setup_rising", "rise_constraint")
    assert case.trigger == case.edge_pin == "D"
    slow = constraints.constraint_point(setting, constraint, case, 0, 0.01, 1.5)
    fast = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01)
    print(f"references {slow['reference']}, {fast['reference']}")
    assert slow["reference"]["ramp"] == slow["edge"]["ramp"] and fast["reference"]["ramp"] == fast["edge"]["ramp"]
    assert slow["reference"]["id"] != fast["reference"]["id"]


@pytest.mark.parametrize("terms, offset, step", [
    ([("a", math.nan)], 0.0, 0.001), ([("a",)], 0.0, 0.001), ([(1, 1.0)], 0.0, 0.001),
    ([], math.inf, 0.001), ([], 0.0, 0.0), ([], 0.0, 2.001),
])
def test_bad_prediction_raises(terms, offset, step):
    with pytest.raises(ValueError, match="prediction"):
        constraints.prediction(terms, offset, step)


# Deck plan

def named(point, name, key=None):
    return dict(point, name=name, key=key or name)


def test_prediction_naming_a_point_not_run_before_it_is_refused():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    first = named(constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01), "p0")
    later = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.5,
                                         constraints.prediction([("walk 0", 1.0)], 0.0, 0.004))
    later["prediction"]["keys"] = ["p0"]
    assert constraints._deck_plan(setting, [first, named(later, "p1")])[0][1]["terms"] == [("p0", 1.0)]
    with pytest.raises(ValueError, match="does not run before it"):
        constraints._deck_plan(setting, [named(later, "p1"), first])


def test_state_of_another_case_or_side_is_refused():
    setting = conditions()
    rise_constraint, rise = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    fall_constraint, fall = arc(setting, "D.CLK.setup_rising", "fall_constraint")
    point = constraints.constraint_point(setting, rise_constraint, rise, 0, 0.01, 0.01)
    other = constraints.constraint_point(setting, fall_constraint, fall, 0, 0.01, 0.01)
    with pytest.raises(ValueError, match="belongs to D.CLK.setup_rising fall_constraint side 0"):
        constraints._deck_plan(setting, [named(dict(point, state=other["state"]), "p0")])

    # Check a state of another side, and one whose levels differ from the point's inputs
    with pytest.raises(ValueError, match="belongs to D.CLK.setup_rising rise_constraint side 1"):
        constraints._deck_plan(setting, [named(dict(point, state=dict(point["state"], side=1)), "p0")])
    moved = dict(point["state"], levels=dict(point["state"]["levels"], RESET_B=0))
    with pytest.raises(ValueError, match="RESET_B starts at 1.8000 V, not where state"):
        constraints._deck_plan(setting, [named(dict(point, state=moved), "p0")])


def test_constrained_edge_that_starts_away_from_its_state_is_refused():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    point = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01)
    words = point["edge"]["wave"].split()
    words[1] = "1.8000" if float(words[1]) < 0.9 else "0.0000"
    moved = dict(point, edge=dict(point["edge"], wave=" ".join(words)))
    with pytest.raises(ValueError, match=f"{point['edge']['pin']} starts at {words[1]} V, not where state"):
        constraints._deck_plan(setting, [named(moved, "p0")])


def test_state_settled_with_other_waves_is_refused():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    point = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01)
    changed = dict(point["state"], settled="9.999999e-09")
    with pytest.raises(ValueError, match="settled with other waves"):
        constraints._deck_plan(setting, [named(point, "p0"), named(dict(point, state=changed), "p1")])


def test_deck_cannot_mix_routes_or_settings():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    settled = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01)
    plain = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01, settled=False)
    fine = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01,
                                        settings=constraints.REFERENCE)
    with pytest.raises(ValueError, match="time zero"):
        constraints._deck_plan(setting, [named(settled, "p0"), named(plain, "p1")])
    with pytest.raises(ValueError, match="different"):
        constraints._deck_plan(setting, [named(settled, "p0"), named(fine, "p1")])


def test_one_settle_and_one_apply_per_state():
    setting = conditions()
    rise_constraint, rise = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    fall_constraint, fall = arc(setting, "D.CLK.setup_rising", "fall_constraint")
    points = [named(constraints.constraint_point(setting, rise_constraint, rise, 0, 0.01, slew), f"p{number}")
              for number, slew in enumerate((0.01, 0.5))]
    points.append(named(constraints.constraint_point(setting, fall_constraint, fall, 0, 0.01, 0.01), "p2"))
    points.append(named(constraints.constraint_point(setting, rise_constraint, rise, 0, 0.01, 1.5), "p3"))
    plan, states = constraints._deck_plan(setting, points)
    print([(bool(step["settle"]), step["apply"]) for step in plan])
    assert len(states) == 2
    assert [bool(step["settle"]) for step in plan] == [True, False, True, False]
    assert [step["apply"] for step in plan] == [points[0]["state"]["id"], None, points[2]["state"]["id"],
                                                points[0]["state"]["id"]]


# Reading results

def push_out_point():
    # Run from time zero, which needs no netlist to name the nets of a state
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    return constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.5, settled=False)


def test_read_point():
    assert constraints.read_point(push_out_point(), {"value": 0.07, "transients": 15.0, "reference": 0.37}) \
        == (0.07, 15, 0.37)


@pytest.mark.parametrize("values, message", [
    ({"value": 0.07, "reference": 0.37}, "no transients"),
    ({"value": 0.07, "transients": 15.0}, "no reference"),
    ({"value": math.nan, "transients": 15.0, "reference": 0.37}, "value is nan"),
    ({"value": 0.07, "transients": 14.5, "reference": 0.37}, "14.5 transients"),
    ({"value": 0.07, "transients": 0.0, "reference": 0.37}, "0.0 transients"),
    ({"value": 0.07, "transients": 28.0, "reference": 0.37}, "28.0 transients"),
    ({"value": 2.5, "transients": 15.0, "reference": 0.37}, "beyond the reach"),
    ({"value": 0.07, "transients": 15.0, "reference": -0.1}, "not positive"),
    ({"value": "0.07", "transients": 15.0, "reference": 0.37}, "value is '0.07'"),
])
def test_garbled_values_raise_naming_the_point(values, message):
    with pytest.raises(NgspiceError, match=message) as error:
        constraints.read_point(push_out_point(), values)
    assert (f"{DFRTP} {CORNER} D.CLK.setup_rising rise_constraint side 0 "
            f"related slew 0.01 ns constrained slew 0.5 ns") in str(error.value)


@pytest.mark.parametrize("output, message", [
    ("LAGWEAR_VALUE p0.value 0.0717773\nLAGWEAR_VALUE p0.transients 15\n", "stopped before LAGWEAR_DONE"),
    ("LAGWEAR_VALUE p0.value 0.07.17\nLAGWEAR_DONE\n", "unparsed value line"),
    ("LAGWEAR_VALUE p0.value 0.0717773\nLAGWEAR_VALUE p0.transients 15\nLAGWEAR_DONE\n", "no reference"),
    ("LAGWEAR_FAIL p0.delay\nLAGWEAR_DONE\n", r"rise_constraint side 0 .*\(delay\)"),
])
def test_truncated_or_garbled_output_raises(tmp_path, monkeypatch, output, message):
    def canned(text, run_dir, deck_name="deck", label=None):
        return ngspice.parse_output(output, label), 1.0
    monkeypatch.setattr(ngspice, "run_deck_timed", canned)
    with pytest.raises(NgspiceError, match=message):
        constraints.run(conditions(), [push_out_point()], tmp_path, "deck")


# Judging in ngspice, on the test gates

def window_peak(skew, ramp, tau, vdd=1.8):
    """Peak of W where D rises skew after CLK, from the exact response of the RC to each linear piece."""
    def drive(t):
        return vdd * min(min(max((t - skew) / ramp, 0.0), 1.0), 1.0 - min(max(t / ramp, 0.0), 1.0))
    times = sorted({min(0.0, skew) - ramp, 0.0, ramp, skew, skew + ramp, (ramp + skew) / 2,
                    max(ramp, skew + ramp) + 10 * tau})
    level, peak = 0.0, 0.0
    for begin, end in zip(times, times[1:]):
        if end <= begin:
            continue
        start, slope = drive(begin), (drive(end) - drive(begin)) / (end - begin)
        t = numpy.linspace(0.0, end - begin, 4001)
        response = start + slope * (t - tau) + (level - start + slope * tau) * numpy.exp(-t / tau)
        peak, level = max(peak, response.max()), response[-1]
    return peak


def window_limit(ramp, tau):
    """Least skew that keeps W within 10% of VDD of ground."""
    low, high = -ramp - 2 * tau, ramp
    while high - low > 1e-7:
        middle = (low + high) / 2
        low, high = (low, middle) if window_peak(middle, ramp, tau) <= 0.18 else (middle, high)
    return high


def bracket(limit, origin, step, reach=constraints.REACH_NS):
    """Value and transients of the deck's search where every skew from limit up passes, in ns."""
    def passes(skew):
        return skew >= limit
    skew = min(max(origin, -reach), reach)
    high, low = (skew, None) if passes(skew) else (None, skew)
    transients, distance, pushes, first = 1, step, 0, True

    # Step away from the prediction, push by doubling, then try the end of the reach
    while high is None or low is None:
        if not first:
            pushes += 1
            distance *= 2
            if pushes > constraints.PUSHES:
                distance = 2 * reach
        first = False
        if skew == (-reach if low is None else reach):
            raise AssertionError("the bracket never straddles")
        skew = max(origin - distance, -reach) if low is None else min(origin + distance, reach)
        transients += 1
        if passes(skew):
            high = skew
        else:
            low = skew

    # Halve until the bracket is under the resolution
    halvings = 0
    while high - low >= constraints.RESOLUTION_NS - constraints.RESOLUTION_GUARD_NS \
            and halvings < constraints.HALVINGS:
        middle = (low + high) / 2
        transients += 1
        halvings += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, transients


@pytest.mark.parametrize("limit, origin, step, expected", [
    (0.0123, 0.0125, 0.00098, 3), (0.0123, 0.0123 + 0.02, 0.00098, 12), (0.0, 0.0, 2.0, 14),
])
def test_bracket_model_counts(limit, origin, step, expected):
    value, transients = bracket(limit, origin, step)
    print(f"limit {limit} ns from {origin} ns: value {value:.6f} ns after {transients} transients")
    assert transients == expected and limit <= value < limit + constraints.RESOLUTION_NS


@pytest.fixture(scope="module")
def gate_results(tmp_path_factory):
    setting = gate_conditions("gates.sp")
    limit = -0.1 * 0.0698
    points = [gate_point(setting, "D.CLK.setup_rising"),
              gate_point(setting, "D.CLK.setup_rising", limit + 0.0002),
              gate_point(setting, "D.CLK.setup_rising", limit + 0.02),
              gate_point(setting, "D.CLK.setup_rising", limit - 0.5),
              gate_point(setting, "D.CLK.hold_rising"),
              gate_point(setting, "D.CLK.recovery_rising")]
    results, seconds = constraints.run(setting, points, tmp_path_factory.mktemp("gates"), "gates")
    print(f"gates: {sum(result[1] for result in results)} transients in {seconds:.1f} CPU s")
    for point, result in zip(points, results):
        print(f"  {point['arc']} from {point['prediction']['offset']} ns: {result}")
    return points, results


@pytest.mark.parametrize("index", [0, 1, 2, 3])
def test_push_out_limit_lies_inside_the_last_bracket(gate_results, index):
    # D late by 10% of the reference delay moves the edge of Q by exactly that much
    points, results = gate_results
    value, transients, reference = results[index]
    limit = -0.1 * reference
    print(f"from {points[index]['prediction']['offset']} ns: value {value * 1000:.3f} ps, "
          f"limit {limit * 1000:.3f} ps, {transients} transients")
    assert reference == pytest.approx(0.0698, abs=0.002)
    assert limit - 0.02 * PS <= value <= limit + constraints.RESOLUTION_NS + 0.02 * PS


def test_predictions_pushes_and_shared_runs_use_their_counts(gate_results):
    # The first point settles the state and runs the reference, which the later ones share
    points, results = gate_results
    limit = -0.1 * results[0][2]
    expected = [bracket(limit, point["prediction"]["offset"], point["prediction"]["step"])[1]
                for point in points[:4]]
    expected[0] += 2
    counts = [result[1] for result in results[:4]]
    print(f"transients: wide {counts[0]}, within the step {counts[1]}, 20 ps high {counts[2]}, "
          f"500 ps low {counts[3]}; the bracket model gives {expected}")
    assert counts == expected
    assert counts[1] == 3 and counts[3] > 1 + 1 + constraints.PUSHES + 1


def test_hold_level_limit_lies_inside_the_last_bracket(gate_results):
    points, results = gate_results
    value, transients, reference = results[4]
    limit = window_limit(RAMP_NS, 1e3 * (0.1e-12 + constraints.LOAD_PF * 1e-12) * 1e9)
    print(f"hold: value {value * 1000:.3f} ps, limit {limit * 1000:.3f} ps, {transients} transients")

    # The hold point settles its own state, and a hold rule has no reference
    assert reference is None and transients == 1 + bracket(limit, 0.0, constraints.REACH_NS)[1]
    assert limit - 0.1 * PS <= value <= limit + constraints.RESOLUTION_NS + 0.1 * PS


def test_output_just_inside_the_rail_passes(gate_results):
    points, results = gate_results
    value, transients, reference = results[5]
    limit = -0.1 * reference
    print(f"N at 179 mV below VDD: value {value * 1000:.3f} ps, limit {limit * 1000:.3f} ps")
    assert limit - 0.02 * PS <= value <= limit + constraints.RESOLUTION_NS + 0.02 * PS


@pytest.fixture(scope="module")
def fault_error(tmp_path_factory):
    setting = gate_conditions("faulty.sp")
    points = [gate_point(setting, "D.CLK.setup_rising"),
              gate_point(setting, "D.CLK.hold_rising"),
              gate_point(setting, "D.CLK.hold_rising", 0.5),
              gate_point(setting, "D.CLK.recovery_rising")]
    with pytest.raises(NgspiceError) as error:
        constraints.run(setting, points, tmp_path_factory.mktemp("faulty"), "faulty")
    print(f"faulty: {error.value}")
    return str(error.value)


def test_output_that_never_switches_fails(fault_error):
    assert ("gate tt_025C_1v80_fresh D.CLK.setup_rising rise_constraint side 0 related slew 0.01 ns "
            "constrained slew 0.01 ns (reference)") in fault_error


def test_output_just_past_the_rail_fails(fault_error):
    assert ("gate tt_025C_1v80_fresh D.CLK.recovery_rising rise_constraint side 0 related slew 0.01 ns "
            "constrained slew 0.01 ns (reference)") in fault_error


def test_bracket_that_never_straddles_fails(fault_error):
    # W never leaves ground, so even the least skew of the reach passes, from the wide
    # bracket and from a prediction whose pushes end at the reach
    assert fault_error.count("D.CLK.hold_rising rise_constraint side 0 related slew 0.01 ns "
                             "constrained slew 0.01 ns (bracket)") == 2


def test_point_whose_state_was_not_settled_fails(tmp_path, monkeypatch):
    setting = gate_conditions("gates.sp")
    original = constraints._deck_plan

    def unsettled(conditions, points):
        plan, states = original(conditions, points)
        return [dict(step, settle=None) for step in plan], states
    monkeypatch.setattr(constraints, "_deck_plan", unsettled)
    with pytest.raises(NgspiceError, match=r"D.CLK.setup_rising rise_constraint .*\(state\)"):
        constraints.run(setting, [gate_point(setting, "D.CLK.setup_rising")], tmp_path, "unsettled")


# Extracted flip-flop

def extracted_conditions(folder, name):
    ageing = spec.load(SPEC)
    return build.cell_conditions(build.extracted_path(ROOT / "build", name), folder / f"{name}.sp",
                                 cells.load_cell(name), kit.read_cell(name), ageing.corner(CORNER),
                                 ageing, kit.read_header())


def dfrtp_conditions(folder):
    return extracted_conditions(folder, DFRTP)


ROUTE_CASES = [("D.CLK.setup_rising", "rise_constraint"), ("RESET_B.CLK.removal_rising", "rise_constraint")]
ROUTE_RESOLUTION_NS = 0.00002
ROUTE_STEP_NS = 0.0005
ROUTE_BOUND_NS = 0.0001


@pytest.fixture(scope="module")
def route_values(tmp_path_factory):
    """Per case: the value run from time zero and from the settled state at the reference settings,
    and from the settled state at the production settings, each bisected to 0.02 ps."""
    folder = tmp_path_factory.mktemp("route")
    setting = dfrtp_conditions(folder)
    cases = [arc(setting, key, table) for key, table in ROUTE_CASES]
    first, _ = constraints.run(setting, [constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01)
                                         for constraint, case in cases], folder / "first", "first")

    def fine(settled, settings):
        made = []
        for (constraint, case), (centre, _, _) in zip(cases, first):
            point = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01,
                                                 constraints.prediction((), centre, ROUTE_STEP_NS), settled, settings)
            point["bracket"]["resolution"] = f"{ROUTE_RESOLUTION_NS * 1e-9:.6e}"
            made.append(point)
        return made
    runs = {"zero": fine(False, constraints.REFERENCE), "settled": fine(True, constraints.REFERENCE),
            "production": fine(True, constraints.PRODUCTION)}
    found = joblib.Parallel(n_jobs=2, prefer="threads")(
        joblib.delayed(constraints.run)(setting, points, folder / name, name) for name, points in runs.items())
    values = {name: [result[0] for result in results] for name, (results, _) in zip(runs, found)}
    for number, (key, table) in enumerate(ROUTE_CASES):
        print(f"dfrtp_4 {key} {table} at 0.01 and 0.01 ns: from time zero {values['zero'][number] * 1000:.3f} ps, "
              f"settled {values['settled'][number] * 1000:.3f} ps, production {values['production'][number] * 1000:.3f} ps")
    return values


@pytest.mark.parametrize("number", [0, 1])
def test_settled_route_gives_the_value_from_time_zero(route_values, number):
    assert abs(route_values["settled"][number] - route_values["zero"][number]) <= ROUTE_BOUND_NS


@pytest.mark.parametrize("number", [0, 1])
def test_production_settings_stay_within_half_a_picosecond(route_values, number):
    assert abs(route_values["production"][number] - route_values["zero"][number]) <= constraints.RESOLUTION_NS


# Reset history

def values_by_history(folder, name, key, slew_ns):
    """One removal point of each of the cell's five histories at equal slews, in ns."""
    setting = extracted_conditions(folder, name)
    constraint, case = arc(setting, key, "rise_constraint")
    assert len(case.sides) == 5
    points = [constraints.constraint_point(setting, constraint, case, side, slew_ns, slew_ns)
              for side in range(len(case.sides))]
    results, _ = constraints.run(setting, points, folder / "history", "history")
    values = [value for value, _, _ in results]
    print(f"{name} {key} at {slew_ns} and {slew_ns} ns by history: "
          + ", ".join(f"side {side} {value * 1000:.2f} ps" for side, value in enumerate(values)))
    return values


def test_removal_takes_the_largest_reset_history(tmp_path):
    values = values_by_history(tmp_path, DFRTP, "RESET_B.CLK.removal_rising", 0.01)

    # Expect a history other than power-up to raise the removal by 5 ps or more
    assert max(values[1:]) >= values[0] + 0.005


def test_set_removal_rises_in_every_later_set_history(tmp_path):
    values = values_by_history(tmp_path, DFBBN, "SET_B.CLK_N.removal_falling", 1.5)

    # Expect each history after the first release to raise the removal by 6 to 12 ps,
    # and the one that lowers D in set from Q high by 4 to 8 ps
    assert all(0.006 <= value - values[0] <= 0.012 for value in values[1:4])
    assert 0.004 <= values[4] - values[0] <= 0.008

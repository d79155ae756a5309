"""Constraint points, the bisection deck and its judging"""

import dataclasses
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from lagwear import build, cells, constraints, deck, kit, ngspice, spec
from lagwear.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "constraints"
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80_fresh"
THRESHOLDS = {
    "input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5,
    "output_threshold_pct_rise": 0.5, "output_threshold_pct_fall": 0.5,
}
RAMP_NS = 0.01 / 0.6
PS = 0.001
CASE_STEP_NS = 0.01
FINE_STEP_NS = 0.002
STEP_ERROR_NS = 0.002
PLACED_NS = 2e-5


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


def gate_point(setting, key, start=None):
    constraint, case = arc(setting, key, "rise_constraint")
    point = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01, start)

    # Hold the RC cases at a 10 ps step, where the integration error stays under 0.02 ps,
    # so that these limits judge the bisection alone. The build's own step is judged on
    # the flip-flop below.
    point["max_step"] = f"{CASE_STEP_NS * 1e-9:.6e}"
    return point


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
def test_edges_fit_the_window_at_either_end_of_the_reach(key, table, sign, related, constrained):
    setting = conditions()
    constraint, case = arc(setting, key, table)
    point = constraints.constraint_point(setting, constraint, case, 0, related, constrained)
    print(f"{key} {table} slews {related} {constrained}: stop {float(point['stop']) * 1e9:.3f} ns")
    settle = setting.settle_ns("Q", constraints.LOAD_PF)
    settled = (1 + len(case.steps)) * settle
    stop = float(point["stop"]) * 1e9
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
        assert edge_start >= settled - 1e-5
        assert edge_start + ramp <= stop - settle + 1e-5

    # Check the placeholders that the deck fills in
    values = [float(word) for word in point["edge"]["wave"].split()]
    index = point["edge"]["index"]
    assert len(values) == index + 4
    assert values[index + 1] == 1.8 * (1 - case.edge_level) and values[index + 3] == 1.8 * case.edge_level
    assert json.loads(json.dumps(point)) == point


def placed_by_deck(point, skews, folder):
    """(related start, constrained start, stop, end, from) in ns per skew, as the deck's own lines place them."""
    deck = constraints.render(conditions(), [dict(point, name="p0")], "placement")
    block = deck.split("  * Start the earlier edge")[1].split("  let transients")[0]
    composes = [line for line in deck.splitlines() if line.startswith("compose ")]
    place, edge = point["place"], point["edge"]
    lines = ["* placement", f"V{place['related_pin']} {place['related_pin']} 0 PWL(0 0 1e-9 0)",
             f"V{edge['pin']} {edge['pin']} 0 PWL(0 0 1e-9 0)",
             f"R1 {place['related_pin']} 0 1k", f"R2 {edge['pin']} 0 1k", ".control", "op", *composes]
    names = {"related": f"related_wave[{place['related_index']}]", "edge": f"edge_wave[{edge['index']}]",
             "stop": "stop_time", "end": "end_time", "from": "from_time"}
    for number, skew in enumerate(skews):
        lines += [f"let skew = {skew * 1e-9:.9e}", "  * Start the earlier edge" + block]

        # Print each time in ps after the set-up sequence, since echo keeps six digits
        for name, vector in names.items():
            lines += [f"let shown = ({vector} - {place['settled']}) * 1e12",
                      f"echo LAGWEAR_VALUE s{number}.{name} $&shown"]
    lines += ["echo LAGWEAR_DONE", ".endc", ".end", ""]
    values = ngspice.run_deck("\n".join(lines), folder, "placement")
    settled = float(place["settled"]) * 1e9
    return [tuple(settled + values[f"s{number}.{name}"] / 1000 for name in names) for number in range(len(skews))]


@pytest.mark.parametrize("key, table", [
    ("D.CLK.setup_rising", "fall_constraint"),
    ("D.CLK.hold_rising", "rise_constraint"),
])
@pytest.mark.parametrize("related, constrained", [(0.01, 1.5), (1.5, 0.01)])
def test_deck_places_both_edges_for_each_skew(tmp_path, key, table, related, constrained):
    setting = conditions()
    constraint, case = arc(setting, key, table)
    point = constraints.constraint_point(setting, constraint, case, 0, related, constrained)
    sign = point["edge"]["sign"]
    settled = (1 + len(case.steps)) * setting.settle_ns("Q", constraints.LOAD_PF)
    settle = setting.settle_ns("Q", constraints.LOAD_PF)
    related_ramp, constrained_ramp = related / 0.6, constrained / 0.6

    # Take both ends of the reach, the skew where both edges start together, and one either side of it
    tie = sign * (constrained_ramp / 2 - related_ramp / 2)
    skews = [-constraints.REACH_NS, constraints.REACH_NS, tie, tie + 0.1, tie - 0.1, 0.0]
    placed = placed_by_deck(point, skews, tmp_path)
    for skew, (related_start, edge_start, stop, end, start) in zip(skews, placed):
        print(f"{key} {table} slews {related} {constrained} skew {skew * 1000:+.1f} ps: related edge "
              f"{related_start:.4f} ns, constrained edge {edge_start:.4f} ns, stop {stop:.4f} ns")
        related_crossing = related_start + related_ramp / 2
        crossing = edge_start + constrained_ramp / 2
        assert crossing - related_crossing == pytest.approx(sign * skew, abs=PLACED_NS)
        assert min(related_start, edge_start) == pytest.approx(settled, abs=PLACED_NS)
        assert stop == pytest.approx(max(related_start + related_ramp, edge_start + constrained_ramp) + settle,
                                     abs=PLACED_NS)
        assert stop - end == pytest.approx(deck.END_MARGIN_NS, abs=PLACED_NS)
        assert start == pytest.approx(related_start, abs=PLACED_NS)


def test_push_out_point_measures_from_the_trigger():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "fall_constraint")
    point = constraints.constraint_point(setting, constraint, case, 0, 0.5, 0.01, start=0.1)
    probes = {probe["name"]: probe["text"] for probe in point["probes"]}
    assert list(probes) == ["after", "delay"]
    assert probes["delay"].startswith("trig v(CLK) val=0.900000")
    assert " rise=1 targ v(Q) val=0.900000" in probes["delay"] and probes["delay"].endswith("fall=LAST")
    assert point["judge"] == {"rail": "0.000000", "margin": "0.180000", "factor": "1.100000"}
    assert [measure["name"] for measure in point["measures"]] == ["value", "transients", "reference"]
    assert point["start"] == 0.1 and point["loads"] == {"Q": "5.000000e-16"}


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


@pytest.mark.parametrize("start", [True, "next", float("nan"), 2.001, -2.001])
def test_bad_start_raises(start):
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    with pytest.raises(ValueError, match="start"):
        constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01, start)


def test_previous_needs_a_point_of_the_same_table_before_it():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    other, other_case = arc(setting, "D.CLK.setup_rising", "fall_constraint")
    walk = constraints.constraint_point(setting, constraint, case, 0, 0.5, 0.01, "previous")
    with pytest.raises(ValueError, match="comes first"):
        constraints.render(setting, [walk], "deck")
    before = constraints.constraint_point(setting, other, other_case, 0, 0.01, 0.01)
    with pytest.raises(ValueError, match="fall_constraint"):
        constraints.render(setting, [before, walk], "deck")


# Reading results

def push_out_point():
    setting = conditions()
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    return constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.5)


def test_read_point():
    assert constraints.read_point(push_out_point(), {"value": 0.07, "transients": 15.0, "reference": 0.37}) \
        == (0.07, 15, 0.37)


@pytest.mark.parametrize("values, message", [
    ({"value": 0.07, "reference": 0.37}, "no transients"),
    ({"value": 0.07, "transients": 15.0}, "no reference"),
    ({"value": math.nan, "transients": 15.0, "reference": 0.37}, "value is nan"),
    ({"value": 0.07, "transients": 14.5, "reference": 0.37}, "14.5 transients"),
    ({"value": 0.07, "transients": 0.0, "reference": 0.37}, "0.0 transients"),
    ({"value": 0.07, "transients": 26.0, "reference": 0.37}, "26.0 transients"),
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


@pytest.fixture(scope="module")
def gate_results(tmp_path_factory):
    setting = gate_conditions("gates.sp")
    points = [gate_point(setting, "D.CLK.setup_rising"),
              gate_point(setting, "D.CLK.setup_rising", "previous"),
              gate_point(setting, "D.CLK.setup_rising", 0.3),
              gate_point(setting, "D.CLK.setup_rising", -0.5),
              gate_point(setting, "D.CLK.hold_rising"),
              gate_point(setting, "D.CLK.recovery_rising")]
    results, seconds = constraints.run(setting, points, tmp_path_factory.mktemp("gates"), "gates")
    print(f"gates: {sum(result[1] for result in results)} transients in {seconds:.1f} CPU s")
    for point, result in zip(points, results):
        print(f"  {point['arc']} start {point['start']}: {result}")
    return results


@pytest.mark.parametrize("index, start", [(0, None), (1, "previous"), (2, 0.3), (3, -0.5)])
def test_push_out_limit_lies_inside_the_last_bracket(gate_results, index, start):
    # D late by 10% of the reference delay moves the edge of Q by exactly that much
    value, transients, reference = gate_results[index]
    limit = -0.1 * reference
    print(f"start {start}: value {value * 1000:.3f} ps, limit {limit * 1000:.3f} ps, {transients} transients")
    assert reference == pytest.approx(0.0698, abs=0.002)
    assert limit - 0.02 * PS <= value <= limit + constraints.RESOLUTION_NS + 0.02 * PS


def test_walk_and_pushes_use_their_counts(gate_results):
    counts = [result[1] for result in gate_results[:4]]
    print(f"transients: wide {counts[0]}, previous {counts[1]}, low end pushed {counts[2]}, "
          f"high end pushed {counts[3]}")
    # A 64 ps bracket needs an eighth halving to get under 0.5 ps; the wide bracket's
    # thirteenth halving already gives 0.49 ps
    assert counts == [15, 11, 16, 17]


def test_hold_level_limit_lies_inside_the_last_bracket(gate_results):
    value, transients, reference = gate_results[4]
    limit = window_limit(RAMP_NS, 1e3 * (0.1e-12 + constraints.LOAD_PF * 1e-12) * 1e9)
    print(f"hold: value {value * 1000:.3f} ps, limit {limit * 1000:.3f} ps, {transients} transients")
    assert reference is None and transients == 15
    assert limit - 0.1 * PS <= value <= limit + constraints.RESOLUTION_NS + 0.1 * PS


def test_output_just_inside_the_rail_passes(gate_results):
    value, transients, reference = gate_results[5]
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
    # W never leaves ground, so even the least skew of the reach passes
    assert fault_error.count("D.CLK.hold_rising rise_constraint side 0 related slew 0.01 ns "
                             "constrained slew 0.01 ns (bracket)") == 2


# Extracted flip-flop

def test_dfrtp_setup_rise_point(tmp_path):
    ageing = spec.load(SPEC)
    setting = build.cell_conditions(build.extracted_path(ROOT / "build", DFRTP), tmp_path / f"{DFRTP}.sp",
                                    cells.load_cell(DFRTP), kit.read_cell(DFRTP), ageing.corner(CORNER),
                                    ageing, kit.read_header())
    constraint, case = arc(setting, "D.CLK.setup_rising", "rise_constraint")
    point = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01)

    # Run the point again at a 2 ps step, which the build's step may not move by more than 2 ps
    fine = dict(point, max_step=f"{FINE_STEP_NS * 1e-9:.6e}")
    [(value, transients, reference), (fine_value, _, fine_reference)], seconds = constraints.run(
        setting, [point, fine], tmp_path / "run", "dfrtp")
    print(f"dfrtp_4 setup rise at 0.01 ns and 0.01 ns: {value:.6f} ns from {transients} transients, "
          f"reference {reference:.6f} ns, {seconds:.1f} CPU s; at a 2 ps step {fine_value:.6f} ns, "
          f"reference {fine_reference:.6f} ns")
    assert 0.0 < value < 0.3 and 0.2 < reference < 0.6 and transients == 15
    assert abs(value - fine_value) <= STEP_ERROR_NS
    assert abs(reference - fine_reference) <= STEP_ERROR_NS

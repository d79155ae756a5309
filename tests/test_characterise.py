"""Delay points, level judgement and table assembly"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from lagwear import build, cells, characterise, deck
from lagwear.ngspice import NgspiceError

DFRTP = "sky130_fd_sc_hd__dfrtp_4"
THRESHOLDS = {
    "input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5,
    "output_threshold_pct_rise": 0.5, "output_threshold_pct_fall": 0.5,
    "slew_lower_threshold_pct_rise": 0.2, "slew_lower_threshold_pct_fall": 0.2,
    "slew_upper_threshold_pct_rise": 0.8, "slew_upper_threshold_pct_fall": 0.8,
}


def conditions(netlist=Path("unused.sp")):
    header = SimpleNamespace(
        threshold=THRESHOLDS.__getitem__,
        driver_waveform=SimpleNamespace(full_swing_ns=lambda slew: slew / 0.6))
    corner = SimpleNamespace(name="tt_025C_1v80_fresh", vdd=1.8, temperature_c=25)
    return deck.Conditions(cells.load_cell(DFRTP), corner, netlist, (), header, {"Q": 0.5})


# Stimulus

def test_stimulus_pwl():
    stimulus = deck.Stimulus({"A": 0, "B": 1}, 1.8)
    assert stimulus.move("A", 1, 1.5, 0.02)
    assert not stimulus.move("A", 1, 3.0, 0.02)
    assert stimulus.move("A", 0, 3.0, 0.5)
    assert stimulus.pwl() == {
        "A": "0.000000e+00 0.0000 1.500000e-09 0.0000 1.520000e-09 1.8000 "
             "3.000000e-09 1.8000 3.500000e-09 0.0000",
        "B": "0.000000e+00 1.8000",
    }


# Delay point

def test_clock_to_q_rise_point():
    setting = conditions()
    arc = setting.cell.arcs[0]
    case = arc.cases[0]
    assert (arc.key, case.output) == ("Q.CLK.rising_edge", "rise")
    point = characterise.delay_point(setting, arc, case, 0, 0.5, 0.01, settled=False)
    assert point["state"] is None

    # Check that RESET_B rises after one hold of 1.5 ns and CLK after two, whatever the load
    settle = deck.SETTLE_NS + deck.SETTLE_NS_AT_MAX_LOAD * 0.01 / 0.5
    assert settle == pytest.approx(1.64)
    hold = deck.SETTLE_NS
    assert hold == pytest.approx(1.5)
    ramp = 0.5 / 0.6
    edge = 2 * hold
    reset_end = hold + deck.STEP_RAMP_NS
    assert edge > reset_end
    assert point["pwl"]["RESET_B"] == (
        f"0.000000e+00 0.0000 {hold * 1e-9:.6e} 0.0000 {reset_end * 1e-9:.6e} 1.8000")
    assert point["pwl"]["CLK"] == (
        f"0.000000e+00 0.0000 {edge * 1e-9:.6e} 0.0000 {(edge + ramp) * 1e-9:.6e} 1.8000")
    assert point["pwl"]["D"] == "0.000000e+00 1.8000"

    # Check the window and the stop time
    window = ramp + settle
    assert point["window_ns"] == pytest.approx(window, rel=1e-12)
    assert float(point["stop"]) == pytest.approx((edge + window) * 1e-9, rel=1e-6)
    assert point["loads"] == {"Q": "1.000000e-14"}

    # Check the measures and their levels at 1.8 V
    measures = {m["name"]: m["text"] for m in point["measures"]}
    assert list(measures) == ["before", "delay", "transition", "after"]
    td = f"td={edge * 1e-9:.6e}"
    assert measures["before"] == f"find v(Q) at={edge * 1e-9:.6e}"
    assert measures["delay"] == (f"trig v(CLK) val=0.900000 {td} rise=1 "
                                 f"targ v(Q) val=0.900000 {td} rise=1")
    assert measures["transition"] == (f"trig v(Q) val=0.360000 {td} rise=1 "
                                      f"targ v(Q) val=1.440000 {td} rise=1")
    after = float(measures["after"].split("at=")[1])
    assert after == pytest.approx((edge + window - deck.END_MARGIN_NS) * 1e-9, rel=1e-6)
    assert len({m["vector"] for m in point["measures"]}) == len(measures)


def test_clock_to_q_fall_point_measures_downwards():
    setting = conditions()
    arc = setting.cell.arcs[0]
    point = characterise.delay_point(setting, arc, arc.cases[1], 0, 0.5, 0.01, settled=False)
    measures = {m["name"]: m["text"] for m in point["measures"]}
    assert "trig v(CLK) val=0.900000" in measures["delay"]
    assert measures["delay"].endswith("fall=1") and " rise=1 targ" in measures["delay"]
    assert measures["transition"].startswith("trig v(Q) val=1.440000")
    assert "targ v(Q) val=0.360000" in measures["transition"]

    # Check that the edge comes after all three set-up steps
    hold = deck.SETTLE_NS
    assert point["pwl"]["CLK"].split()[-4] == f"{4 * hold * 1e-9:.6e}"


def test_settled_point_starts_flat_and_its_state_holds_the_sequence():
    setting = conditions()
    arc = setting.cell.arcs[0]
    point = characterise.delay_point(setting, arc, arc.cases[1], 0, 0.5, 0.01)
    state = point["state"]
    print(f"state {state['id']}: {state['sequence']}, settled at {state['settled']} s")

    # Check that the state holds each of the four vectors for 1.5 ns, at a load of 0.5 fF
    hold = deck.SETTLE_NS
    assert float(state["settled"]) * 1e9 == pytest.approx(4 * hold)
    assert state["waves"]["CLK"].split()[-4] == f"{3 * hold * 1e-9:.6e}"
    assert state["levels"] == {"RESET_B": 1, "CLK": 0, "D": 0}
    assert state["loads"] == {"Q": f"{deck.STATE_LOAD_PF * 1e-12:.6e}"}
    assert state["max_step"] == f"{characterise.max_step_ns(deck.STATE_LOAD_PF) * 1e-9:.6e}"

    # Check that the point holds its inputs flat and starts the edge after the lead
    ramp = 0.5 / 0.6
    assert point["pwl"]["RESET_B"] == "0.000000e+00 1.8000"
    assert point["pwl"]["D"] == "0.000000e+00 0.0000"
    assert point["pwl"]["CLK"] == (f"0.000000e+00 0.0000 {deck.LEAD_NS * 1e-9:.6e} 0.0000 "
                                   f"{(deck.LEAD_NS + ramp) * 1e-9:.6e} 1.8000")
    window = ramp + setting.settle_ns("Q", 0.01)
    assert point["window_ns"] == pytest.approx(window, rel=1e-12)
    assert float(point["stop"]) == pytest.approx((deck.LEAD_NS + window) * 1e-9, rel=1e-6)
    assert point["loads"] == {"Q": "1.000000e-14"}


def test_points_of_one_case_and_side_share_a_state_at_every_load_and_others_do_not():
    setting = conditions()
    arc = setting.cell.arcs[0]
    first = characterise.delay_point(setting, arc, arc.cases[0], 0, 0.01, 0.001)
    loaded = characterise.delay_point(setting, arc, arc.cases[0], 0, 1.5, 0.4)
    other = characterise.delay_point(setting, arc, arc.cases[1], 0, 0.01, 0.001)
    assert first["state"] == loaded["state"]
    assert other["state"]["id"] != first["state"]["id"]


def test_deck_plan_settles_each_state_once_and_applies_it_when_it_changes():
    setting = conditions()
    arc = setting.cell.arcs[0]
    rise = [characterise.delay_point(setting, arc, arc.cases[0], 0, slew, 0.01) for slew in (0.01, 0.5)]
    fall = characterise.delay_point(setting, arc, arc.cases[1], 0, 0.01, 0.01)
    plan, states = characterise._deck_plan(setting, rise + [fall, rise[0]])
    assert [step["settle"] is not None for step in plan] == [True, False, True, False]
    assert [step["apply"] for step in plan] == [rise[0]["state"]["id"], None, fall["state"]["id"],
                                               rise[0]["state"]["id"]]
    assert states == sorted({rise[0]["state"]["id"], fall["state"]["id"]})


def test_deck_plan_refuses_a_state_of_another_edge():
    setting = conditions()
    arc = setting.cell.arcs[0]
    point = characterise.delay_point(setting, arc, arc.cases[0], 0, 0.01, 0.01)
    fall = characterise.delay_point(setting, arc, arc.cases[1], 0, 0.01, 0.01)
    point["state"] = fall["state"]
    with pytest.raises(ValueError, match="belongs to Q.CLK.rising_edge fall side 0"):
        characterise._deck_plan(setting, [point])


def test_deck_plan_refuses_a_state_settled_with_other_waves():
    setting = conditions()
    arc = setting.cell.arcs[0]
    first = characterise.delay_point(setting, arc, arc.cases[0], 0, 0.01, 0.01)
    second = characterise.delay_point(setting, arc, arc.cases[0], 0, 0.5, 0.01)
    second["state"] = dict(second["state"], settled="9.999999e-09")
    with pytest.raises(ValueError, match="settled with other waves"):
        characterise._deck_plan(setting, [first, second])


def test_deck_plan_refuses_an_input_that_starts_away_from_its_state():
    setting = conditions()
    arc = setting.cell.arcs[0]
    point = characterise.delay_point(setting, arc, arc.cases[0], 0, 0.01, 0.01)
    point["pwl"] = dict(point["pwl"], D="0.000000e+00 0.0000")
    with pytest.raises(ValueError, match="D starts at 0.0000 V, not where state"):
        characterise._deck_plan(setting, [point])


def test_deck_plan_refuses_settled_points_beside_points_from_time_zero():
    setting = conditions()
    arc = setting.cell.arcs[0]
    settled = characterise.delay_point(setting, arc, arc.cases[0], 0, 0.01, 0.01)
    plain = characterise.delay_point(setting, arc, arc.cases[0], 0, 0.01, 0.01, settled=False)
    with pytest.raises(ValueError, match="time zero"):
        characterise._deck_plan(setting, [settled, plain])


def test_edge_that_does_not_move_raises():
    setting = conditions()
    arc = setting.cell.arcs[0]
    still = cells.Case(output="rise", start={"RESET_B": 1, "CLK": 1, "D": 1}, steps=(),
                       sides=((),), edge_pin="CLK", edge_level=1)
    with pytest.raises(ValueError, match="does not move CLK"):
        characterise.delay_point(setting, arc, still, 0, 0.5, 0.01)


# Level judgement

def level_point(output):
    return {"kind": "delay", "arc": "Q.CLK.rising_edge", "output": output, "side": 0,
            "slew_ns": 0.5, "load_pf": 0.01}


@pytest.mark.parametrize("output, before, after", [
    ("rise", 0.179, 1.8 - 0.179),
    ("rise", -0.179, 1.8 + 0.179),
    ("fall", 1.8 - 0.179, 0.179),
])
def test_levels_just_inside_pass(output, before, after):
    build._judge_levels(conditions(), level_point(output), {"before": before, "after": after})


@pytest.mark.parametrize("output, before, after, message", [
    ("rise", 0.181, 1.8, "before the edge"),
    ("rise", -0.181, 1.8, "before the edge"),
    ("rise", 0.0, 1.8 - 0.181, "end of the window"),
    ("fall", 1.8 - 0.181, 0.0, "before the edge"),
    ("fall", 1.8, 0.181, "end of the window"),
    ("fall", 0.0, 1.8, "before the edge"),
])
def test_levels_just_outside_raise(output, before, after, message):
    with pytest.raises(NgspiceError, match=message):
        build._judge_levels(conditions(), level_point(output), {"before": before, "after": after})


# Assembly

SLEWS = (0.01, 0.5)
LOADS = (0.001, 0.01)


def fake_run(order):
    """Two side states per point, one slower in delay and the other in transition."""
    points, results = [], {}
    for slew in SLEWS:
        for load in LOADS:
            for side in (0, 1):
                key = f"{slew}-{load}-{side}"
                point = dict(level_point("fall"), arc="Q.RESET_B.clear", side=side,
                             slew_ns=slew, load_pf=load, key=key)
                base = slew + 10 * load
                if side == 0:
                    delay, transition = base + 0.030, base / 2 + 0.001
                else:
                    delay, transition = base + 0.010, base / 2 + 0.004
                results[key] = {"before": 1.8, "after": 0.0,
                                "delay": delay * 1e-9, "transition": transition * 1e-9}
                points.append(point)
    for pin, (rise, fall) in {"CLK": (2.0, 2.1), "D": (2.15, 2.16), "RESET_B": (3.8, 3.7)}.items():
        points.append({"kind": "capacitance", "pin": pin, "key": pin})
        results[pin] = {"rise_charge": -rise * 1e-15 * 1.8, "fall_charge": fall * 1e-15 * 1.8}
    return (points if order == "forward" else points[::-1]), results


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_assemble_keeps_the_slowest_side(order):
    points, results = fake_run(order)
    tables, capacitances = build.assemble(conditions(), points, results)
    assert set(tables) == {"Q.RESET_B.clear"}
    delay = tables["Q.RESET_B.clear"]["cell_fall"]
    transition = tables["Q.RESET_B.clear"]["fall_transition"]
    assert set(tables["Q.RESET_B.clear"]) == {"cell_fall", "fall_transition"}
    assert delay.index_1 == SLEWS and delay.index_2 == LOADS
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            base = slew + 10 * load
            assert delay.values[i][j] == pytest.approx(base + 0.030, rel=1e-9)
            assert transition.values[i][j] == pytest.approx(base / 2 + 0.004, rel=1e-9)
    assert capacitances["CLK"] == pytest.approx((0.002, 0.0021), rel=1e-9)
    assert capacitances["RESET_B"] == pytest.approx((0.0038, 0.0037), rel=1e-9)


def test_assemble_judges_every_side():
    points, results = fake_run("forward")
    results[points[3]["key"]]["after"] = 0.5
    with pytest.raises(NgspiceError, match="side 1 .* end of the window"):
        build.assemble(conditions(), points, results)


def test_settle_needs_the_output_max_capacitance():
    setting = conditions()
    assert setting.settle_ns("Q", 0.5) == pytest.approx(deck.SETTLE_NS + deck.SETTLE_NS_AT_MAX_LOAD)
    with pytest.raises(ValueError, match="no max_capacitance for Q_N"):
        setting.settle_ns("Q_N", 0.1)

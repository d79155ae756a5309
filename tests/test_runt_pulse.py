"""Runt pulses of the clock gate"""

from pathlib import Path

import pytest

from lagwear import build, cells, constraints, deck, kit, ngspice, spec
from lagwear.checks import constraint_sweep

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
CELL = "sky130_fd_sc_hd__dlclkp_4"
CORNER = "tt_025C_1v80_fresh"
ARC = "GATE.CLK.hold_rising"
TABLE = "fall_constraint"
OUTPUT = "GCLK"

# Both slews at 0.01 ns already show runt pulses, so the slower GATE slews are not run
RELATED_SLEW_NS = 0.01
CONSTRAINED_SLEW_NS = 0.01

# Sweep down from 3 ps above the value in 1 ps steps, ten skews a deck, and stop after
# the deck in which GCLK first stays within 10% of VDD of ground
STEP_NS = 0.001
STEPS_ABOVE = 3
SKEWS_PER_DECK = 10
MAX_DECKS = 8
SKEW_DIGITS = 6


def clock_gate_conditions(folder):
    ageing = spec.load(SPEC)
    return build.cell_conditions(build.extracted_path(ROOT / "build", CELL), folder / f"{CELL}.sp",
                                 cells.load_cell(CELL), kit.read_cell(CELL), ageing.corner(CORNER),
                                 ageing, kit.read_header())


def hold_fall_point(setting, settled=True):
    for constraint in setting.cell.constraints:
        if constraint.key != ARC:
            continue
        for case in constraint.cases:
            if case.table == TABLE:
                assert (case.rule, case.output, case.level) == ("push_out", OUTPUT, 1)
                return constraints.constraint_point(setting, constraint, case, 0, RELATED_SLEW_NS,
                                                    CONSTRAINED_SLEW_NS, settled=settled)
    raise KeyError(f"{CELL} has no {ARC} {TABLE}")


def pulse_point(point):
    """The point with GCLK's peak from the start of the CLK edge and its level at the end as measures."""
    clock_start = point["pwl"]["CLK"].split()[-4]
    end = point["probes"][0]["text"].split("at=")[1]
    assert point["probes"][0]["text"] == f"find v({OUTPUT}) at={end}"
    probes = [
        {"name": "peak", "vector": "m0", "text": f"max v({OUTPUT}) from={clock_start} to={end}"},
        {"name": "after", "vector": "m1", "text": f"find v({OUTPUT}) at={end}"},
    ]
    return dict(point, probes=probes)


def sweep(setting, point, value_ns, folder):
    """{skew_ns: (peak, after)} from above the value down to the first deck where GCLK does not rise."""
    quiet = deck.RAIL_FRACTION * setting.vdd
    measured = {}
    for number in range(MAX_DECKS):
        first = STEPS_ABOVE - number * SKEWS_PER_DECK
        skews = [round(value_ns + (first - step) * STEP_NS, SKEW_DIGITS) for step in range(SKEWS_PER_DECK)]
        print(f"runt sweep: deck {number}, skews {skews[0] * 1000:+.3f} to {skews[-1] * 1000:+.3f} ps", flush=True)
        title = f"runt sweep {CELL} {ARC} {TABLE} deck {number}"
        values = ngspice.run_deck(constraint_sweep.render(setting, point, skews, title),
                                  folder / f"deck{number}", "deck", label=title)
        for skew, figures in constraint_sweep.measured_runs(values, point, skews).items():
            measured[skew] = (figures["peak"], figures["after"])
            print(f"runt sweep:   skew {skew * 1000:+9.3f} ps: peak {figures['peak']:.4f} V, "
                  f"end {figures['after']:.4f} V", flush=True)
        if any(peak <= quiet for peak, _ in measured.values()):
            return measured
    raise AssertionError(f"GCLK still rises above {quiet:.3f} V after {MAX_DECKS} decks")


def is_runt(peak, after, vdd):
    # A pulse that reaches 90% of VDD and falls back also ends below 90%, so one test covers both
    margin = deck.RAIL_FRACTION * vdd
    return peak > margin and after < vdd - margin


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runt")
    setting = clock_gate_conditions(folder)
    point = hold_fall_point(setting)

    # Find the value by bisection
    print(f"runt pulse: bisection of {CELL} {ARC} {TABLE} at {CORNER}, "
          f"slews {RELATED_SLEW_NS} and {CONSTRAINED_SLEW_NS} ns", flush=True)
    [(value_ns, transients, reference_ns)], seconds = constraints.run(setting, [point], folder / "bisection",
                                                                      "runt bisection")
    print(f"runt pulse: value {value_ns * 1000:+.3f} ps from {transients} transients, "
          f"reference {reference_ns * 1000:.3f} ps, {seconds:.1f} CPU s", flush=True)

    # Sweep fixed skews from above the value down, each run from time zero
    skews = sweep(setting, pulse_point(hold_fall_point(setting, settled=False)), value_ns, folder)
    return setting.vdd, value_ns, skews


def test_sweep_reaches_a_skew_where_gclk_does_not_rise(measured):
    vdd, value_ns, skews = measured
    lowest = min(skews)
    assert skews[lowest][0] <= deck.RAIL_FRACTION * vdd
    assert max(skews) >= value_ns + STEPS_ABOVE * STEP_NS - 1e-9


def test_sweep_finds_a_runt_pulse(measured):
    vdd, value_ns, skews = measured
    runts = {skew: figures for skew, figures in skews.items() if is_runt(*figures, vdd)}
    print("runt pulse: runt skews " + ", ".join(f"{skew * 1000:+.3f} ps (peak {peak:.4f} V, end {after:.4f} V)"
                                                for skew, (peak, after) in sorted(runts.items())))
    assert runts


def test_every_runt_skew_lies_below_the_value(measured):
    vdd, value_ns, skews = measured
    runts = [skew for skew, figures in skews.items() if is_runt(*figures, vdd)]
    above = [skew for skew in runts if skew >= value_ns]
    print(f"runt pulse: value {value_ns * 1000:+.3f} ps, runts from {min(runts) * 1000:+.3f} "
          f"to {max(runts) * 1000:+.3f} ps")
    assert runts and not above


def test_gclk_ends_at_the_rail_at_the_value(measured):
    vdd, value_ns, skews = measured
    peak, after = skews[round(value_ns, SKEW_DIGITS)]
    print(f"runt pulse: at the value {value_ns * 1000:+.3f} ps GCLK peaks at {peak:.4f} V and ends at {after:.4f} V")
    assert abs(after - vdd) <= deck.RAIL_FRACTION * vdd

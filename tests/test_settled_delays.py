"""Delay points from a settled state against runs from time zero"""

from pathlib import Path
from unittest import mock

import joblib
import pytest

from lagwear import build, cells, characterise, kit, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
CORNER = "tt_125C_1v80_10y"
BOUND_NS = 0.0001

# Cell, arc, output edge, side, slew in ns and load in pF
CASES = [
    ("sky130_fd_sc_hd__dfrtp_4", "Q.CLK.rising_edge", "rise", 0, 0.01, 0.0005),
    ("sky130_fd_sc_hd__dfrtp_4", "Q.CLK.rising_edge", "fall", 0, 1.5, 0.1),
    ("sky130_fd_sc_hd__dfrtp_4", "Q.RESET_B.clear", "fall", 0, 0.5, 0.01),
    ("sky130_fd_sc_hd__dfrtp_4", "Q.RESET_B.clear", "fall", 2, 0.5, 0.01),
    ("sky130_fd_sc_hd__dlclkp_4", "GCLK.CLK.combinational", "rise", 0, 0.1, 0.02),
]

# Some nodes float and drift by leakage, such as one of dfrtp_4 with the clock high
# under reset, so these arcs at max_capacitance move with the hold of each vector.
DRIFT_CASES = [
    ("sky130_fd_sc_hd__dfrtp_4", "Q.RESET_B.clear", "fall", 2, 1.5, 0.551157),
    ("sky130_fd_sc_hd__dfrtp_4", "Q.RESET_B.clear", "fall", 3, 1.5, 0.551157),
    ("sky130_fd_sc_hd__dfbbn_2", "Q.SET_B.preset", "rise", 3, 1.5, 0.3),
    ("sky130_fd_sc_hd__dlxtn_2", "Q.GATE_N.falling_edge", "fall", 0, 1.5, 0.3),
]
DRIFT_BOUND_NS = 0.002


def conditions(folder, name):
    ageing = spec.load(SPEC)
    return build.cell_conditions(build.extracted_path(ROOT / "build", name), folder / f"{name}.sp",
                                 cells.load_cell(name), kit.read_cell(name), ageing.corner(CORNER),
                                 ageing, kit.read_header())


def case_of(setting, key, output):
    for arc in setting.cell.arcs:
        if arc.key == key:
            for case in arc.cases:
                if case.output == output:
                    return arc, case
    raise KeyError((key, output))


def run_both(folder, cell, key, output, side, slew, load, old_holds=False):
    """Values of one point settled and from time zero.

    With old_holds the run from time zero holds each vector for the point's own
    settle time at its load, as the time-zero route did before states were shared.
    The patch of the hold is not safe beside another thread, so such runs go one
    at a time.
    """
    setting = conditions(folder, cell)
    arc, case = case_of(setting, key, output)
    found = {}
    for route, settled in (("settled", True), ("zero", False)):
        hold = setting.settle_ns(arc.pin, load) if route == "zero" and old_holds else characterise.SETTLE_NS
        with mock.patch.object(characterise, "SETTLE_NS", hold):
            point = characterise.delay_point(setting, arc, case, side, slew, load, settled=settled)
        text = characterise.deck_text(setting, [point], f"{cell} {route}")
        found[route] = ngspice.run_deck(text, folder / route, "deck", label=f"{cell} {route}")
    return found


def show(case, values):
    settled, zero = values["settled"], values["zero"]
    print(f"{case[0]} {case[1]} {case[2]} side {case[3]} slew {case[4]} load {case[5]}: delay "
          f"{settled['p0.delay'] * 1e12:.4f} ps settled, {zero['p0.delay'] * 1e12:.4f} ps from time zero; "
          f"transition {settled['p0.transition'] * 1e12:.4f} and {zero['p0.transition'] * 1e12:.4f} ps")


@pytest.fixture(scope="module")
def routes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("routes")
    jobs = [joblib.delayed(run_both)(folder / str(number), *case) for number, case in enumerate(CASES)]
    found = joblib.Parallel(n_jobs=2, prefer="threads")(jobs)
    found += [run_both(folder / f"drift{number}", *case, old_holds=True) for number, case in enumerate(DRIFT_CASES)]
    for case, values in zip(CASES + DRIFT_CASES, found):
        show(case, values)
    return found


@pytest.mark.parametrize("number", range(len(CASES)))
def test_run_from_time_zero_starts_and_ends_at_its_rails(routes, number):
    zero = routes[number]["zero"]
    start, end = (0.0, 1.8) if CASES[number][2] == "rise" else (1.8, 0.0)
    assert abs(zero["p0.before"] - start) <= 0.18 and abs(zero["p0.after"] - end) <= 0.18


@pytest.mark.parametrize("number", range(len(CASES)))
@pytest.mark.parametrize("name", ["delay", "transition"])
def test_settled_point_gives_the_value_from_time_zero(routes, number, name):
    settled, zero = routes[number]["settled"], routes[number]["zero"]
    assert abs(settled[f"p0.{name}"] - zero[f"p0.{name}"]) * 1e9 <= BOUND_NS


@pytest.mark.parametrize("number", range(len(DRIFT_CASES)))
def test_floating_node_moves_an_arc_by_at_most_its_drift(routes, number):
    settled, zero = routes[len(CASES) + number]["settled"], routes[len(CASES) + number]["zero"]
    assert abs(settled["p0.delay"] - zero["p0.delay"]) * 1e9 <= DRIFT_BOUND_NS


@pytest.mark.parametrize("number", range(len(CASES)))
def test_settled_run_counts_its_settle(routes, number):
    assert routes[number]["settled"]["p0.transients"] == 2
    assert routes[number]["zero"]["p0.transients"] == 1


def test_point_whose_state_was_not_settled_fails(tmp_path, monkeypatch):
    setting = conditions(tmp_path, "sky130_fd_sc_hd__inv_1")
    arc, case = case_of(setting, "Y.A.combinational", "rise")
    original = characterise._deck_plan

    def unsettled(conditions, points):
        plan, states = original(conditions, points)
        return [dict(step, settle=None) for step in plan], states
    monkeypatch.setattr(characterise, "_deck_plan", unsettled)
    point = characterise.delay_point(setting, arc, case, 0, 0.1, 0.002)
    text = characterise.deck_text(setting, [point], "unsettled")
    with pytest.raises(ngspice.NgspiceError, match=r"failed measures p0\.state"):
        ngspice.run_deck(text, tmp_path / "unsettled", "deck", label="unsettled")


def test_settled_run_that_ends_early_fails(tmp_path):
    setting = conditions(tmp_path, "sky130_fd_sc_hd__inv_1")
    arc, case = case_of(setting, "Y.A.combinational", "rise")
    point = characterise.delay_point(setting, arc, case, 0, 0.1, 0.002)
    text = characterise.deck_text(setting, [point], "early")
    settled = point["state"]["settled"]
    text = text.replace(f"tran {point['step']} {settled} 0", f"tran {point['step']} {float(settled) / 2:.6e} 0", 1)
    with pytest.raises(ngspice.NgspiceError, match=r"failed measures p0\.settle"):
        ngspice.run_deck(text, tmp_path / "early", "deck", label="early")

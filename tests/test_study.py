"""Flat-derate study"""

import json
import math
from pathlib import Path

import numpy
import pytest

from lagwear import study

ROOT = Path(__file__).resolve().parent.parent


def test_flat_derate_of_four_table_values_against_a_hand_fit():
    # Fresh 100, 200, 300 and 400 ps aged by 10%, 12%, 11% and 15%
    pairs = [(0.100, 0.110), (0.200, 0.224), (0.300, 0.333), (0.400, 0.460)]
    result = study.fit(pairs)
    print(f"minimax {result.minimax:.6f}, worst {result.worst_ns * 1000:.4f} ps, safe {result.safe:.6f}")

    # Expect the worst errors to balance between 300 and 400 ps: d x 0.3 - 0.333 = -(d x 0.4 - 0.46)
    hand = (0.333 + 0.46) / (0.3 + 0.4)
    assert result.minimax == pytest.approx(hand, abs=1e-9)
    assert result.worst_ns == pytest.approx(hand * 0.3 - 0.333, abs=1e-12)
    assert result.worst_percent == pytest.approx((hand * 0.3 - 0.333) / 0.333 * 100, rel=1e-6)
    assert result.safe == pytest.approx(1.15)
    assert result.safe_over_ns == pytest.approx(1.15 * 0.3 - 0.333)
    assert result.uncovered == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_safe_derate_takes_the_largest_ratio_in_either_order(order):
    pairs = [(0.1, 0.12), (0.2, 0.21)][::order]
    derate, over, uncovered = study.safe_derate(pairs)
    assert derate == pytest.approx(1.2) and over == pytest.approx(1.2 * 0.2 - 0.21) and uncovered == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_minimax_worst_error_is_the_largest_in_either_order(order):
    pairs = [(0.1, 0.11), (0.1, 0.13)][::order]
    derate, worst = study.minimax_derate(pairs)
    assert derate == pytest.approx(1.2, abs=1e-9) and worst == pytest.approx(0.01, abs=1e-12)


def test_a_point_that_starts_at_or_below_zero_and_ends_above_is_named():
    result = study.fit([(-0.002, 0.003), (0.0, 0.001), (0.1, 0.11)])
    assert result.uncovered == [(-0.002, 0.003), (0.0, 0.001)]
    assert result.safe == pytest.approx(1.1)


@pytest.mark.parametrize("floor, points", [(0.005, 2), (0.020, 1)])
def test_floors_keep_the_points_whose_fresh_delay_reaches_them(floor, points):
    pairs = [(0.004, 0.006), (0.005, 0.0055), (0.030, 0.033)]
    assert study.fit(pairs, floor).points == points


def test_histogram_counts_every_value_once():
    counts, edges = study.histogram([1.0, 1.1, 1.1, 1.9, 2.0], bins=2)
    assert list(counts) == [3, 2] and edges[0] == 1.0 and edges[-1] == 2.0


@pytest.mark.parametrize("pairs, message", [([], "no delay point"), ([(0.1, math.nan)], "not a finite number")])
def test_a_fit_without_finite_points_fails(pairs, message):
    with pytest.raises(study.StudyError, match=message):
        study.minimax_derate(pairs)


def record(values):
    return {"index_1": [0.01, 1.5], "index_2": [0.001, 0.01], "values": values}


def test_delay_points_pair_fresh_and_aged_on_one_grid():
    fresh = {"delays": {"Y.A.combinational": {"cell_rise": record([[0.1, 0.2], [0.3, 0.4]])}}}
    aged = {"delays": {"Y.A.combinational": {"cell_rise": record([[0.11, 0.22], [0.33, 0.44]])}}}
    points = study.delay_points(fresh, aged)
    assert points.values[("Y.A.combinational", "cell_rise", 1.5, 0.01)] == (0.4, 0.44)
    aged["delays"]["Y.A.combinational"]["cell_rise"]["index_1"] = [0.01, 1.0]
    with pytest.raises(study.datasheet.DatasheetError, match="grids differ"):
        study.delay_points(fresh, aged)


# End to end on made-up tables

CORNERS = ("tt_025C_1v80_fresh", "tt_025C_1v80_10y", "tt_125C_1v80_fresh", "tt_125C_1v80_10y")
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
INV = "sky130_fd_sc_hd__inv_1"


def inverter_record(corner):
    aged = 0.002 if corner.endswith("10y") else 0.0
    slews, loads = (0.01, 0.5, 1.5), (0.0005, 0.01, 0.1)
    return {"index_1": list(slews), "index_2": list(loads),
            "values": [[0.02 + 0.1 * slew + load + aged for load in loads] for slew in slews]}


def test_study_of_made_up_tables_writes_its_report(tmp_path, monkeypatch):
    from test_build import INVERTER
    from test_datasheet import DelayRunner, write_build
    monkeypatch.setattr(study.runners, "Runner", lambda *arguments, **options: DelayRunner())
    monkeypatch.setattr(study, "path_consequence", lambda *arguments: (None, {
        "OpenSTA, aged library": {"setup": 1.1, "hold": 0.55}, "ngspice, aged transistors": {"setup": 1.0, "hold": 0.5}}))
    monkeypatch.setattr(study.counter, "CELLS", (DFRTP, INV))
    build = tmp_path / "build"
    for fresh, aged, offset in ((CORNERS[0], CORNERS[1], 0.01), (CORNERS[2], CORNERS[3], 0.02)):
        monkeypatch.setattr("test_datasheet.FRESH", fresh)
        monkeypatch.setattr("test_datasheet.AGED", aged)
        write_build(build, aged_offset=offset)
    (build / "extracted").mkdir()
    (build / "extracted" / f"{DFRTP}.spice").write_text(
        (ROOT / "tests" / "fixtures" / "dfrtp_4_extracted_piece.spice").read_text())

    # Add a second cell, since each cell's pass must leave the next its own tables
    (build / "extracted" / f"{INV}.spice").write_text(INVERTER)
    for corner in CORNERS:
        data = {"delays": {"Y.A.combinational": {"cell_rise": inverter_record(corner), "cell_fall": inverter_record(corner)}},
                "left_out": []}
        (build / "tables" / corner / f"{INV}.json").write_text(json.dumps(data))
    report = study.run_study([DFRTP, INV], CORNERS, build, ROOT / "ageing" / "bti_worst_case.toml",
                             report=tmp_path / "doc" / "study.md", figures=tmp_path / "doc" / "study")
    text = report.read_text()
    print(text[:1500])
    assert "## Answer" in text and "| sky130_fd_sc_hd__dfrtp_4 | 125 C | 10y |" in text
    assert f"130 C ({study.datasheet.EXTRAPOLATED})" in text
    assert "| sky130_fd_sc_hd__dfrtp_4 | pmos_only | 125 C |" in text
    assert "| sky130_fd_sc_hd__inv_1 | pmos_only | 125 C |" in text
    assert (tmp_path / "doc" / "study" / f"{DFRTP}.ratio.png").is_file()
    assert "| OpenSTA, aged library | 1.1000 | +10.0% |" in text
    assert "(study/sky130_fd_sc_hd__dfrtp_4.ratio.png)" in text
    from lagwear.checks import extrapolation
    assert extrapolation.main([str(tmp_path / "doc")]) == 0


def test_a_missing_table_file_fails_in_one_line(tmp_path, capsys):
    from lagwear import cli
    assert cli.main(["study", "--cells", DFRTP, "--corners", " ".join(CORNERS), "--build", str(tmp_path),
                     "--report", str(tmp_path / "study.md"), "--figures", str(tmp_path / "study")]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and "no table file" in lines[0]


# Path-level consequence

FRESH_SAMPLE = ROOT / "lib" / "sample" / "tt_125C_1v80_fresh.lib"


def stage_delays(path):
    """(cell, delay ns) of each step of the one path of an OpenSTA JSON report, the launch first."""
    steps = json.loads(path.read_text())["checks"][0]["source_path"]
    found = [(steps[0]["cell"], steps[0]["arrival"] * 1e9)]
    for before, step in zip(steps, steps[1:]):
        found.append((step["cell"], (step["arrival"] - before["arrival"]) * 1e9))
    return found


def test_a_derated_arrival_is_the_stage_delays_times_their_derates(tmp_path):
    from lagwear import counter
    mapped = counter.map_design(FRESH_SAMPLE, tmp_path / "mapped")
    for name in ("plain", "derated"):
        (tmp_path / name).mkdir()
    plain, _ = counter.run_sta(mapped, FRESH_SAMPLE, tmp_path / "plain", False)

    # Give the launch cells one derate, since the report sums their delays in its first step. The report
    # rounds each arrival to 0.1 ps, and the 2.4 derate, above OpenSTA's warning level of 2, magnifies it.
    derates = {counter.CLOCK_GATE: 1.3, counter.FLIP_FLOP: 1.3, "sky130_fd_sc_hd__inv_1": 1.2,
               "sky130_fd_sc_hd__nand2_1": 1.1, "sky130_fd_sc_hd__xor2_1": 2.4}
    derated, _ = counter.run_sta(mapped, FRESH_SAMPLE, tmp_path / "derated", False, derates)
    for path in ("setup", "hold"):
        expected = sum(delay * derates[cell] for cell, delay in stage_delays(tmp_path / "plain" / f"{path}_path.json"))
        print(f"{path}: plain {plain[path]:.4f} ns, derated {derated[path]:.4f} ns, "
              f"from the stage delays {expected:.4f} ns")
        assert derated[path] == pytest.approx(expected, abs=5e-4)
        assert derated[path] > plain[path] * 1.1


def test_a_derate_for_every_instance_is_needed():
    from lagwear import counter
    mapped = counter.Mapped(Path("x"), Path("counter.v"), {"_1_": {"type": "sky130_fd_sc_hd__inv_1"}}, {}, {})
    with pytest.raises(counter.CounterError, match="no derate for _1_"):
        counter.derate_text(mapped, {})
    with pytest.raises(counter.CounterError, match="not a positive number"):
        counter.derate_text(mapped, {"sky130_fd_sc_hd__inv_1": math.nan})
    assert counter.derate_text(mapped, {"sky130_fd_sc_hd__inv_1": 1.25}).count("1.250000 [get_cells {_1_}]") == 2


def test_path_table_gives_each_run_against_ngspice():
    paths = {"OpenSTA, aged library": {"setup": 1.1, "hold": 0.55},
             "ngspice, aged transistors": {"setup": 1.0, "hold": 0.5}}
    lines = study.path_lines(paths)
    assert lines[2] == "| OpenSTA, aged library | 1.1000 | +10.0% | 0.5500 | +10.0% |"
    assert lines[3] == "| ngspice, aged transistors | 1.0000 | +0.0% | 0.5000 | +0.0% |"



@pytest.mark.parametrize("pairs, derate, worst", [
    ([(1.0, 1.1), (-1.0, -1.5)], 1.3, 0.2),
    ([(1.0, 1.0), (-1.0, 5.0)], -2.0, 3.0),
])
def test_the_minimax_search_covers_negative_fresh_delays(pairs, derate, worst):
    found, error = study.minimax_derate(pairs)
    assert found == pytest.approx(derate, abs=1e-9) and error == pytest.approx(worst, abs=1e-9)


def test_a_fit_of_fresh_delays_of_zero_fails():
    with pytest.raises(study.StudyError, match="fresh delay of zero"):
        study.minimax_derate([(0.0, 0.1)])

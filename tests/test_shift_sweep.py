"""Id-Vg sweep check of the shift mechanism"""

import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from lagwear import spec
from lagwear.checks import shift_sweep
from lagwear.checks.shift_sweep import DEVICES, Row

REPO = Path(__file__).resolve().parent.parent
SHIPPED = REPO / "ageing" / "bti_worst_case.toml"
FAULT = REPO / "tests" / "faults" / "pmos_shift_sign.patch"
NFET, SPECIAL_NFET, PFET = DEVICES


def row(error_mv, passed=True, device="nfet_01v8", vds_v=0.05):
    specified_v = 0.110
    measured_v = None if error_mv is None else specified_v + error_mv / 1000
    return Row(device, "nmos", 125.0, vds_v, specified_v, 0.6, 0.71, measured_v, passed, "test row")


def synthetic_output(plan, skip=(), extra=()):
    """ngspice output as the deck prints it, with thresholds shifted by the source values."""
    fresh_vth = {"nmos": 0.6, "pmos": -0.7}
    lines = ["Note: Compatibility modes selected: hs a"]
    for probe in plan.probes:
        if probe.vector in skip:
            continue
        device_type = probe.device.device_type
        shift = round(plan.specified_v[probe.device.short], 4) if probe.state == "aged" else 0.0
        vth = fresh_vth[device_type] + (shift if device_type == "nmos" else -shift)
        lines.append(f"LAGWEAR_VALUE {probe.vector} {vth:.6f}")
    lines.extend(extra)
    lines.append("LAGWEAR_DONE")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def plan_125c():
    return shift_sweep.plan_temperature(spec.load(SHIPPED), 125.0)


# Judge against the specified shift

def test_judge_passes_4p9_mv_off_either_way():
    for measured_v in (0.1149, 0.1051):
        ok, reason = shift_sweep.judge(measured_v, 0.110)
        print(f"{measured_v} against 0.110: {reason}")
        assert ok


def test_judge_fails_5p1_mv_off_either_way():
    for measured_v in (0.1151, 0.1049):
        ok, reason = shift_sweep.judge(measured_v, 0.110)
        print(f"{measured_v} against 0.110: {reason}")
        assert not ok and "off by" in reason


def test_judge_fails_wrong_sign_inside_the_bound():
    ok, reason = shift_sweep.judge(-0.001, 0.003)
    assert not ok and "wrong sign" in reason
    ok, reason = shift_sweep.judge(0.0, 0.003)
    assert not ok and "wrong sign" in reason


def test_measured_shift_is_growth_of_magnitude():
    assert shift_sweep.measured_shift("nmos", 0.70, 0.74) == pytest.approx(0.04)
    assert shift_sweep.measured_shift("pmos", -0.80, -0.86) == pytest.approx(0.06)
    assert shift_sweep.measured_shift("pmos", -0.80, -0.74) == pytest.approx(-0.06)


def test_pmos_threshold_moving_towards_zero_fails():
    result = shift_sweep.judge_point(PFET, 125.0, 0.05, 0.160, -0.70, -0.54)
    print(result.reason)
    assert not result.passed and "wrong sign" in result.reason


def test_threshold_of_wrong_polarity_fails():
    result = shift_sweep.judge_point(PFET, 125.0, 0.05, 0.160, 0.70, 0.86)
    assert not result.passed and "polarity" in result.reason


def test_missing_threshold_fails():
    result = shift_sweep.judge_point(NFET, 125.0, 0.05, 0.110, 0.60, None)
    assert not result.passed and "no aged Vth" in result.reason
    assert result.error_v is None


# Pick the worst row in either order

def test_worst_row_takes_the_larger_error_in_both_orders():
    small, large = row(1.0), row(-3.0, vds_v=1.8)
    assert shift_sweep.worst_row([small, large]) is large
    assert shift_sweep.worst_row([large, small]) is large


def test_worst_row_takes_a_miss_over_a_larger_passing_error():
    miss, passing = row(0.5, passed=False), row(4.0)
    assert shift_sweep.worst_row([miss, passing]) is miss
    assert shift_sweep.worst_row([passing, miss]) is miss


def test_worst_row_takes_a_missing_value_over_a_measured_miss():
    missing, measured = row(None, passed=False), row(6.0, passed=False)
    assert shift_sweep.worst_row([missing, measured]) is missing
    assert shift_sweep.worst_row([measured, missing]) is missing


def test_no_rows_is_not_a_pass():
    assert not shift_sweep.passed([])


# Judge ngspice output

def test_complete_output_passes(plan_125c):
    rows = shift_sweep.rows_from_output(plan_125c, synthetic_output(plan_125c), "idvg_125C")
    assert len(rows) == 2 * len(DEVICES)
    assert shift_sweep.passed(rows)


def test_missing_value_fails_its_row(plan_125c):
    text = synthetic_output(plan_125c, skip={"vth_pfet_01v8_hvt_aged_sat"})
    rows = shift_sweep.rows_from_output(plan_125c, text, "idvg_125C")
    misses = [(r.device, r.vds_v) for r in rows if not r.passed]
    print("misses:", misses)
    assert misses == [("pfet_01v8_hvt", 1.8)]
    assert not shift_sweep.passed(rows)


def test_garbled_value_fails_every_row(plan_125c):
    text = synthetic_output(plan_125c, extra=["LAGWEAR_VALUE vth_extra 0.6x1"])
    rows = shift_sweep.rows_from_output(plan_125c, text, "idvg_125C")
    print(rows[0].reason)
    assert not any(r.passed for r in rows) and "unparsed value line" in rows[0].reason


def test_failed_measure_fails_every_row(plan_125c):
    text = synthetic_output(plan_125c, skip={"vth_nfet_01v8_fresh_lin"},
                            extra=["LAGWEAR_FAIL vth_nfet_01v8_fresh_lin"])
    rows = shift_sweep.rows_from_output(plan_125c, text, "idvg_125C")
    assert not any(r.passed for r in rows) and "failed measures" in rows[0].reason


def test_output_without_end_fails_every_row(plan_125c):
    text = synthetic_output(plan_125c).replace("LAGWEAR_DONE\n", "")
    rows = shift_sweep.rows_from_output(plan_125c, text, "idvg_125C")
    assert not any(r.passed for r in rows) and "LAGWEAR_DONE" in rows[0].reason


# Deck and sources

def test_deck_loads_models_once_and_guards_every_measure(plan_125c):
    deck = shift_sweep.render_deck(plan_125c, 125.0, '.include "/models/fet.spice"')
    lines = deck.splitlines()
    assert lines[0] == "* Id-Vg sweeps of the BTI shift mechanism at 125 C"
    assert [line for line in lines if line.startswith((".lib", ".include"))] == ['.include "/models/fet.spice"']
    assert ".option scale=1e-6" in lines and ".temp 125" in lines
    measures = [index for index, line in enumerate(lines) if line.startswith("meas dc")]
    assert len(measures) == len(plan_125c.probes)
    for index in measures:
        vector = lines[index].split()[2]
        assert lines[index - 1] == f"let {vector} = {shift_sweep.SENTINEL}"
        assert lines[index + 1] == f"if {vector} eq {shift_sweep.SENTINEL}"
        assert lines[index + 2].strip() == f"echo LAGWEAR_FAIL {vector}"
    assert lines[-3] == "echo LAGWEAR_DONE"


def test_sources_come_from_the_cell_transform(plan_125c):
    _, aged_pfet = plan_125c.subckts[("pfet_01v8_hvt", "aged")]
    _, aged_nfet = plan_125c.subckts[("special_nfet_01v8", "aged")]
    _, fresh_nfet = plan_125c.subckts[("nfet_01v8", "fresh")]
    assert "VX0 g__X0 g DC 0.1600" in aged_pfet
    assert "VX0 g__X0 g DC -0.1100" in aged_nfet and "w=0.36 l=0.15" in aged_nfet
    assert "VX0 g__X0 g DC 0.0000" in fresh_nfet


def test_temperature_outside_the_spec_raises(tmp_path):
    with pytest.raises(spec.SpecError, match="no corner at 85 C"):
        shift_sweep.run(SHIPPED, tmp_path, temperatures=[85.0], runs_dir=tmp_path / "runs")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code = shift_sweep.main(["--spec", str(SHIPPED), "--out", str(tmp_path / "checks"),
                             "--runs", str(tmp_path / "runs"), "--temperature", "25"])
    report = (tmp_path / "checks" / "shift_sweep.txt").read_text()
    print(report)
    assert code == 1
    assert "ngspice is not installed" in report and "Result: FAIL" in report


# Fault patch

def test_fault_patch_inverts_the_pmos_source(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(REPO / "lagwear", copy / "lagwear", ignore=shutil.ignore_patterns("__pycache__"))
    print(f"applying {FAULT.name} in {copy}")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    probe = ("from lagwear.checks import shift_sweep; from lagwear import spec; "
             f"plan = shift_sweep.plan_temperature(spec.load({str(SHIPPED)!r}), 125.0); "
             "print(plan.subckts[('pfet_01v8_hvt', 'aged')][1])")
    result = subprocess.run([sys.executable, "-c", probe], cwd=copy, check=True,
                            capture_output=True, text=True, env={"PYTHONPATH": str(copy)})
    print(result.stdout)
    assert "VX0 g__X0 g DC -0.1600" in result.stdout


# One real ngspice run

def test_sweep_at_125c_meets_the_bound(tmp_path):
    ok = shift_sweep.run(SHIPPED, tmp_path / "checks", temperatures=[125.0],
                         runs_dir=tmp_path / "runs")
    report = (tmp_path / "checks" / "shift_sweep.txt").read_text()
    print(report)
    assert ok
    rows = [line for line in report.splitlines() if line.endswith(" pass")]
    assert len(rows) == 2 * len(DEVICES)
    assert "Result: pass" in report
    assert (tmp_path / "runs" / "125C" / "idvg_125C.out").is_file()


# Ages and inputs of the spec

def test_oldest_age_in_both_orders():
    ageing = spec.load(SHIPPED)
    reordered = replace(ageing, corners=tuple(reversed(ageing.corners)))
    assert shift_sweep.oldest_age(ageing) == ("10y", 10.0)
    assert shift_sweep.oldest_age(reordered) == ("10y", 10.0)


def test_spec_without_an_age_above_zero_raises():
    ageing = spec.load(SHIPPED)
    fresh_only = replace(ageing, corners=tuple(c for c in ageing.corners if c.age_years == 0))
    with pytest.raises(spec.SpecError, match="no age above zero"):
        shift_sweep.oldest_age(fresh_only)


def test_missing_spec_file_fails(tmp_path):
    code = shift_sweep.main(["--spec", str(tmp_path / "absent.toml"), "--out", str(tmp_path)])
    assert code == 1
    assert not (tmp_path / "shift_sweep.txt").exists()

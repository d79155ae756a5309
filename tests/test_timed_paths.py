"""Timed-path gate on the counter"""

import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from lagwear import build, cells, counter, kit, ngspice, spec
from lagwear.checks import timed_paths
from lagwear.checks.timed_paths import Corner, TimedPathError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
SAMPLE = ROOT / "lib" / "sample"
CORNER = "tt_025C_1v80_fresh"


# Bound of 10 % on either side of ngspice

@pytest.mark.parametrize("sta_ns, passed", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
def test_judge_bound_is_ten_percent_of_ngspice_either_way(sta_ns, passed):
    assert timed_paths.judge(sta_ns, 1.0) is passed
    assert timed_paths.judge(sta_ns * 0.6, 0.6) is passed


@pytest.mark.parametrize("value", [0.0, -0.5, math.nan, math.inf, None])
@pytest.mark.parametrize("side", ["OpenSTA", "ngspice"])
def test_judge_fails_an_arrival_that_is_not_a_positive_time(value, side):
    arrivals = {"OpenSTA": 0.8, "ngspice": 0.8, side: value}
    with pytest.raises(TimedPathError, match=f"the {side} arrival .* is not a positive time"):
        timed_paths.judge(arrivals["OpenSTA"], arrivals["ngspice"])


def test_report_lines_give_each_path_its_verdict_and_error():
    result = Corner(CORNER, {counter.FLIP_FLOP: 4, counter.CLOCK_GATE: 1}, {"setup": 0.89, "hold": 0.545},
                    {"setup": 1.0, "hold": 0.5}, {"setup": 1.2, "hold": 0.3}, 30.0, Path("counter.sdf"))
    lines = timed_paths.report_lines([result])
    setup = next(line for line in lines if re.match(rf"^{CORNER}\s+setup\s", line))
    hold = next(line for line in lines if re.match(rf"^{CORNER}\s+hold\s", line))
    assert setup.split()[-2:] == ["-11.0%", "FAIL"]
    assert hold.split()[-2:] == ["+9.0%", "pass"]
    assert any("4 dfrtp_4, 1 dlclkp_4" in line and "1.2000, 0.3000" in line for line in lines)


def test_has_checks_finds_setup_and_hold_tables(tmp_path):
    assert timed_paths.has_checks(SAMPLE / f"{CORNER}.lib")
    library = tmp_path / "delays.lib"
    library.write_text('library (delays) {\n  cell (a) {\n    pin (Y) {\n      timing () {\n'
                       '        related_pin : "A";\n        timing_type : combinational;\n      }\n    }\n  }\n}\n')
    assert not timed_paths.has_checks(library)


def test_missing_library_fails(tmp_path):
    with pytest.raises(TimedPathError, match=f"no merged library of {CORNER}"):
        timed_paths.run([CORNER], build=tmp_path / "build", libraries=tmp_path, out=tmp_path / "out",
                        spec_path=SPEC)
    assert timed_paths.main(["--corners", CORNER, "--libraries", str(tmp_path), "--out", str(tmp_path / "out"),
                             "--spec", str(SPEC)]) == 2


# Whole gate at one corner, sharing one ngspice run

@pytest.fixture(scope="module")
def gate(tmp_path_factory):
    """Verdict, report and run folder of the gate on the sample library at tt_025C_1v80_fresh."""
    folder = tmp_path_factory.mktemp("timed_paths")
    ageing = spec.load(SPEC)
    corner = ageing.corner(CORNER)
    header = kit.read_header()
    for name in counter.CELLS:
        build.cell_conditions(build.extracted_path(ROOT / "build", name),
                              build.cell_netlist_path(folder / "build", CORNER, name),
                              cells.load_cell(name), kit.read_cell(name), corner, ageing, header)
    print(f"timed paths test: {len(counter.CELLS)} cell netlists written, running the gate")
    report = folder / "out" / "checks" / timed_paths.REPORT_NAME
    passed = timed_paths.run([CORNER], build=folder / "build", libraries=SAMPLE, out=folder / "out", spec_path=SPEC)
    return SimpleNamespace(passed=passed, report=report.read_text(), run=counter.folder_of(folder / "out", CORNER))


def test_gate_passes_on_the_sample_library(gate):
    assert gate.passed, gate.report
    assert re.search(r"^Result: PASS, 2 paths, 0 missed, \d+ s$", gate.report, re.MULTILINE)


def test_report_names_the_mapped_cells_and_both_paths(gate):
    counts = json.loads((gate.run / "stat.json").read_text())["design"]["num_cells_by_type"]
    assert counts[counter.CLOCK_GATE] == 1 and counts[counter.FLIP_FLOP] == counter.BITS
    shown = ", ".join(f"{count} {name.replace('sky130_fd_sc_hd__', '')}" for name, count in sorted(counts.items()))
    cells_line = next(line for line in gate.report.splitlines() if line.startswith(CORNER) and "dfrtp_4" in line)
    assert shown in cells_line and f"{gate.run / 'counter.sdf'} read back" in cells_line
    for path in timed_paths.PATHS:
        line = next(line for line in gate.report.splitlines() if re.match(rf"^{CORNER}\s+{path}\s", line))
        sta_ns, ngspice_ns, error, verdict = line.split()[2:]
        assert float(sta_ns) > 0 and float(ngspice_ns) > 0 and verdict == "pass", line
        print(f"timed paths test: {path} OpenSTA {sta_ns} ns, ngspice {ngspice_ns} ns, {error}")


def test_failed_measure_of_the_gate_run_fails(gate):
    text = (gate.run / "ngspice" / "counter.out").read_text()
    assert re.search(r"^LAGWEAR_VALUE hold_arrival \S+$", text, re.MULTILINE)
    failed = re.sub(r"^LAGWEAR_VALUE hold_arrival \S+$", "LAGWEAR_FAIL hold_arrival", text, flags=re.MULTILINE)
    with pytest.raises(ngspice.NgspiceError, match="failed measures hold_arrival"):
        ngspice.parse_output(failed, "counter")

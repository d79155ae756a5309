"""Timing checks in the Verilog simulators on the machine"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "lib" / "sample" / "verilog" / "tt_025C_1v80_fresh" / "sky130_fd_sc_hd__dfrtp_4.v"
BENCH = ROOT / "tests" / "cases" / "verilog" / "late_data_tb.v"
TOP = "late_data_tb"

# Words that a simulator running the check would print for the violation
VIOLATION = re.compile(r"violation|\$setuphold|setup", re.IGNORECASE)


def reports_violation(output):
    return bool(VIOLATION.search(output))


def q_values(output):
    return re.findall(r"^LAGWEAR_Q (\S+)$", output, re.MULTILINE)


def test_the_reading_catches_a_violation_message_and_a_missing_q():
    assert reports_violation('Warning! Timing violation $setuphold<setup>( posedge CLK:2010, posedge D:2000 )')
    assert not reports_violation("LAGWEAR_Q 1\nlate_data_tb.v:17: $finish called at 3010 (1ps)")
    assert q_values("late_data_tb.v:17: $finish called") == []


def run(command, folder):
    print(f"running {' '.join(str(word) for word in command)}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    return output


def icarus(folder):
    compiled = run(["iverilog", "-gspecify", "-o", "sim", str(BENCH), str(MODEL)], folder)
    return compiled, run(["vvp", "-n", "sim"], folder)


def verilator(folder):
    compiled = run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", TOP, "-Mdir", "obj",
                    str(BENCH), str(MODEL)], folder)
    return compiled, run([str(folder / "obj" / f"V{TOP}")], folder)


@pytest.mark.parametrize("simulator, tool", [(icarus, "iverilog"), (verilator, "verilator")])
def test_simulator_ignores_the_setup_check_of_a_model(tmp_path, simulator, tool):
    assert shutil.which(tool), f"{tool} is not on PATH"
    assert "$setuphold(posedge CLK, posedge D, 71," in MODEL.read_text()
    compiled, output = simulator(tmp_path)
    print(f"{tool} compile messages:\n{compiled}\n{tool} run:\n{output}")

    # Expect the flop to take the new D unreported, as the pending row states
    assert q_values(output) == ["1"]
    assert not reports_violation(output), (
        f"{tool} reports the setup violation, so lagwear-check:timing_checks:simulation no longer holds")

"""Pending list check"""

import pytest

from lagwear.checks import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_plan_and_present_rows_pass(tmp_path, capsys):
    path = write(tmp_path, "plan:constraints:setup not built yet\n"
                           "lagwear:liberty:sky130_fd_sc_hd__dlxtn_2/*/present not built yet\n")
    assert pending.main([str(path)]) == 0
    assert "2 rows" in capsys.readouterr().out


@pytest.mark.parametrize("key", [
    "sample:reference",
    "sample:reference:tt_025C_1v80_fresh",
    "lagwear:arcs:sky130_fd_sc_hd__dfrtp_4",
    "sample:goals:kit_median_error_tt_025C_1v80_fresh_pct",
    "lagwear-check:unseen_points",
    "lagwear-check:timed_paths",
])
def test_accuracy_rows_fail(tmp_path, key):
    path = write(tmp_path, f"plan:study:histograms not built yet\n{key} 11% over\n")
    assert pending.main([str(path)]) == 1


def test_similar_names_pass(tmp_path):
    path = write(tmp_path, "sample:liberty:reference_cell/present not built\n"
                           "plan:study:arcs_per_cell not built yet\n")
    assert pending.main([str(path)]) == 0


def test_row_without_reason_fails(tmp_path):
    assert pending.main([str(write(tmp_path, "plan:study:histograms\n"))]) == 1


def test_garbled_key_fails(tmp_path):
    assert pending.main([str(write(tmp_path, "no-colon-here some reason\n"))]) == 1


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1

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
    "lagwear-check:playback:sky130_fd_sc_hd__dfrtp_4/tt_025C_1v80_fresh",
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


def test_reasons_keep_the_rows_of_one_prefix(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lagwear-check:a:x first\nlagwear-check:b:y second\nlagwear-check:a:z third\n")
    found = pending.reasons(path, "lagwear-check:a:")
    print(f"rows of lagwear-check:a: {found}")
    assert found == {"lagwear-check:a:x": "first", "lagwear-check:a:z": "third"}


def test_unreadable_list_raises(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"lagwear-check:a:x \xff\xfe\n")
    with pytest.raises(pending.PendingError, match="cannot be read"):
        pending.read_rows(path)

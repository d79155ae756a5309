"""Extrapolation flag in every output"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from lagwear import cells, liberty
from lagwear.checks import extrapolation
from test_liberty import CAPACITANCES, corner, delays, stub_header

ROOT = Path(__file__).resolve().parent.parent
FLAG = extrapolation.FLAG


@pytest.mark.parametrize("line, flagged, passes", [
    ("| 125 C, 10y | 3.2 |", False, True),
    ("| 125.5 C, 10y | 3.2 |", False, False),
    ("| 130 C, 10y | 3.2 |", True, True),
    ("| 130 C, 10y | 3.2 |", False, False),
    ("corner tt_130C_1v80_10y", False, False),
    ("corner tt_125C_1v80_10y", False, True),
    ("nom_temperature : 126.0;", False, False),
    ("a 130 CLK edge", False, True),
])
def test_a_datasheet_line_above_125_c_needs_the_flag(tmp_path, line, flagged, passes):
    path = tmp_path / "cell.md"
    path.write_text(f"# cell\n\n{line}{' (' + FLAG + ')' if flagged else ''}\n")
    problems = extrapolation.check_file(path)
    print(f"{line!r}, flagged {flagged}: {problems}")
    assert (problems == []) is passes


def test_a_table_file_of_a_hot_corner_needs_the_flag_in_its_text(tmp_path):
    path = tmp_path / "tables" / "tt_130C_1v80_10y" / "cell.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"delays": {}}))
    assert "names 130 C" in extrapolation.check_file(path)[0]
    path.write_text(json.dumps({"delays": {}, "extrapolated": FLAG}))
    assert extrapolation.check_file(path) == []


def test_an_unreadable_output_fails(tmp_path):
    path = tmp_path / "cell.md"
    path.write_bytes(b"\xff\xfe 130 C\n")
    assert "cannot be read" in extrapolation.check_file(path)[0]


def test_the_command_fails_on_a_problem_an_empty_folder_or_an_unshown_figure(tmp_path, capsys):
    good = tmp_path / "good"
    good.mkdir()
    (good / "cell.md").write_text(f"![map at 25 C, 10y; 130 C, 10y ({FLAG})](cell/map.png)\n")
    (good / "cell").mkdir()
    (good / "cell" / "map.png").write_bytes(b"\x89PNG")
    assert extrapolation.main([str(good)]) == 0
    (good / "cell" / "other.png").write_bytes(b"\x89PNG")
    assert extrapolation.main([str(good)]) == 1
    assert "other.png: shown by no datasheet line" in capsys.readouterr().out
    empty = tmp_path / "empty"
    empty.mkdir()
    assert extrapolation.main([str(empty)]) == 1
    assert extrapolation.main([str(tmp_path / "missing")]) == 1


def test_the_command_runs_as_a_module(tmp_path):
    (tmp_path / "cell.lib").write_text("library (x) {\n    nom_temperature : 130.0;\n}\n")
    done = subprocess.run([sys.executable, "-m", "lagwear.checks.extrapolation", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout)
    assert done.returncode == 1 and "names 130 C" in done.stdout


def test_liberty_refuses_a_corner_above_125_c_without_the_flag():
    hot = corner("tt_130C_1v80_10y", temperature=130.0, extrapolated=False)
    with pytest.raises(liberty.LibertyError, match="above 125 C without the extrapolation flag"):
        liberty.render(cells.load_cell("sky130_fd_sc_hd__dfrtp_4"), hot, stub_header(), 25.0, delays(), CAPACITANCES)
    flagged = corner("tt_130C_1v80_10y", temperature=130.0, extrapolated=True)
    text = liberty.render(cells.load_cell("sky130_fd_sc_hd__dfrtp_4"), flagged, stub_header(), 25.0, delays(),
                          CAPACITANCES)
    assert FLAG in text.splitlines()[0]


def test_a_figure_must_be_linked_from_its_own_folder_by_a_line_that_names_its_temperature(tmp_path, capsys):
    for cell in ("a", "b"):
        (tmp_path / cell).mkdir()
        (tmp_path / cell / "X.png").write_bytes(b"\x89PNG")
    (tmp_path / "a.md").write_text("![map](a/X.png)\n")
    assert extrapolation.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "shows a/X.png without naming its temperature" in out
    assert f"{tmp_path / 'b' / 'X.png'}: shown by no datasheet line" in out

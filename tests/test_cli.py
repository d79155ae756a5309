"""Command errors"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lagwear import build, cli, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
SPEC = str(ROOT / "ageing" / "bti_worst_case.toml")


def lib(tmp_path, cells=DFRTP, corners="tt_025C_1v80_fresh", spec=SPEC):
    return cli.main(["lib", "--cells", cells, "--corners", corners, "--spec", spec,
                     "--build", str(tmp_path / "build"), "--jobs", "1"])


def one_error_line(capsys):
    lines = capsys.readouterr().err.splitlines()
    print(f"stderr: {lines}")
    assert len(lines) == 1
    assert lines[0].startswith("lagwear: error: ")
    return lines[0]


def extracted_copy(tmp_path, source):
    target = tmp_path / "build" / "extracted" / f"{DFRTP}.spice"
    target.parent.mkdir(parents=True)
    shutil.copy(source, target)
    return target


def test_unknown_corner_is_judged_first(tmp_path, capsys):
    assert lib(tmp_path, cells="nokit__dfrtp_4", corners="foo") == 2
    assert "corner 'foo'" in one_error_line(capsys)


def test_unknown_cell_is_judged_before_extraction(tmp_path, capsys):
    assert lib(tmp_path, cells="nokit__dfrtp_4") == 2
    line = one_error_line(capsys)
    assert "nokit__dfrtp_4.toml" in line and "extract" not in line


def test_missing_extracted_netlist(tmp_path, capsys):
    assert lib(tmp_path) == 2
    assert f"extracted/{DFRTP}.spice" in one_error_line(capsys)


@pytest.mark.parametrize("name", ["garbled.toml", "not_utf8.toml", "missing_process.toml"])
def test_bad_spec(tmp_path, capsys, name):
    assert lib(tmp_path, spec=str(CASES / "ageing" / name)) == 2
    assert name in one_error_line(capsys)


def test_bad_catalogue(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / "cells" / "garbled.toml", folder / f"{DFRTP}.toml")
    monkeypatch.setattr("lagwear.cells.CATALOGUE", folder)
    monkeypatch.setattr("lagwear.cells.load_cell.__defaults__", (folder,))
    assert lib(tmp_path) == 2
    assert f"{DFRTP}.toml" in one_error_line(capsys)


def test_kit_error(tmp_path, capsys, monkeypatch):
    def missing(name, path=None):
        raise build.kit.KitError(f"kit.lib: no cell {name}")
    monkeypatch.setattr(build.kit, "read_cell", missing)
    assert lib(tmp_path) == 2
    assert f"no cell {DFRTP}" in one_error_line(capsys)


def test_garbled_netlist(tmp_path, capsys):
    extracted_copy(tmp_path, CASES / "netlist" / "garbled_x_line.spice")
    assert lib(tmp_path) == 2
    one_error_line(capsys)


def test_ngspice_error(tmp_path, capsys, monkeypatch):
    extracted_copy(tmp_path, ROOT / "tests" / "fixtures" / "dfrtp_4_extracted_piece.spice")

    def failing(text, run_dir, deck_name="deck", label=None):
        raise ngspice.NgspiceError(f"{label}: ngspice exit 1 (Error: no such vector), output in deck.out")
    monkeypatch.setattr(ngspice, "run_deck_timed", failing)
    monkeypatch.setattr(ngspice, "base_key", lambda netlist, template: "base")
    assert lib(tmp_path) == 2
    assert "ngspice exit 1" in one_error_line(capsys)


def test_ngspice_exit_is_one_line(tmp_path):
    deck = "* stops at once\n.control\nquit 3\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError) as error:
        ngspice.run_deck(deck, tmp_path / "run", "deck")
    assert "\n" not in str(error.value) and "exit 3" in str(error.value)


def test_unexpected_exception_keeps_its_traceback(tmp_path, monkeypatch):
    def broken(*arguments):
        raise ZeroDivisionError("unexpected")
    monkeypatch.setattr(build, "build_libraries", broken)
    with pytest.raises(ZeroDivisionError):
        lib(tmp_path)


def test_status_and_line_from_the_command(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "lagwear.cli", "lib", "--cells", DFRTP, "--corners", "foo",
         "--build", str(tmp_path / "build")],
        cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "Traceback" not in result.stderr
    assert result.stderr.startswith("lagwear: error: ")


# Empty names and missing inputs

@pytest.mark.parametrize("cells, corners, option", [
    ("", "tt_025C_1v80_fresh", "--cells"),
    (" , ", "tt_025C_1v80_fresh", "--cells"),
    (DFRTP, "", "--corners"),
])
def test_lib_that_names_nothing_fails_before_writing(tmp_path, capsys, cells, corners, option):
    assert lib(tmp_path, cells=cells, corners=corners) == 2
    assert f"{option} names nothing" in one_error_line(capsys)
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("option", ["--constraints", "--constraint-corners"])
def test_constraint_option_that_names_nothing_fails_before_writing(tmp_path, capsys, option):
    arguments = ["lib", "--cells", DFRTP, "--corners", "tt_025C_1v80_fresh", "--spec", SPEC,
                 "--build", str(tmp_path / "build"), "--jobs", "1", option, " "]
    assert cli.main(arguments) == 2
    assert f"{option} names nothing" in one_error_line(capsys)
    assert not (tmp_path / "build").exists()


def test_lib_with_a_missing_specification_fails_before_writing(tmp_path, capsys):
    assert lib(tmp_path, spec=str(tmp_path / "missing.toml")) == 2
    assert "missing.toml" in one_error_line(capsys)
    assert not (tmp_path / "build").exists()


def test_lib_without_an_extracted_netlist_fails_before_writing(tmp_path, capsys):
    assert lib(tmp_path) == 2
    assert "no extracted netlist" in one_error_line(capsys)
    assert sorted(path.name for path in tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments", [["verilog", "--cells", "", "--corners", "tt_025C_1v80_fresh"],
                                       ["check", "--cells", DFRTP, "--corners", ""]])
def test_other_commands_that_name_nothing_fail(tmp_path, capsys, arguments):
    assert cli.main(arguments + ["--build" if arguments[0] == "check" else "--out", str(tmp_path / "out")]) == 2
    one_error_line(capsys)
    assert not (tmp_path / "out").exists()


def test_merge_of_a_missing_library_fails_before_writing(tmp_path, capsys):
    output = tmp_path / "merged" / "tt_025C_1v80_fresh.lib"
    assert cli.main(["merge", str(output), str(tmp_path / "missing.lib")]) == 2
    line = one_error_line(capsys)
    assert "missing.lib: cannot read it" in line
    assert not output.parent.exists()


def test_merge_command_exits_two_in_a_new_process(tmp_path):
    done = subprocess.run([sys.executable, "-m", "lagwear.cli", "merge", str(tmp_path / "out.lib"),
                           str(tmp_path / "missing.lib")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"exit {done.returncode}, stderr {done.stderr!r}")
    assert done.returncode == 2
    assert done.stderr.startswith("lagwear: error: ") and done.stderr.count("\n") == 1
    assert not (tmp_path / "out.lib").exists()

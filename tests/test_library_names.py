"""Library size and name check"""

from pathlib import Path

from lagwear.checks import library_names

REPO = Path(__file__).resolve().parent.parent
SPEC = REPO / "ageing" / "bti_worst_case.toml"
CELL = "sky130_fd_sc_hd__dfrtp_4"
OTHER_CELL = "sky130_fd_sc_hd__dlxtn_2"
FRESH, AGED, HOT_AGED = "tt_025C_1v80_fresh", "tt_025C_1v80_10y", "tt_125C_1v80_10y"
TEMPERATURES = {FRESH: 25.0, AGED: 25.0, HOT_AGED: 125.0}


def library_text(name, temperature, cells=(CELL,), conditions_temperature=None):
    if conditions_temperature is None:
        conditions_temperature = temperature
    cell_text = "".join(f'    cell ("{cell}") {{\n        area : 25.0;\n    }}\n' for cell in cells)
    return (f"/* Test library for lagwear.checks.library_names */\n"
            f'library ("{name}") {{\n'
            f'    delay_model : "table_lookup";\n'
            f"    nom_temperature : {temperature};\n"
            f'    operating_conditions ("tt") {{\n'
            f"        temperature : {conditions_temperature};\n"
            f"    }}\n"
            f"{cell_text}}}\n")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def good_set(root):
    """A merged and a one-cell library for each of three corners."""
    paths = []
    for corner, temperature in TEMPERATURES.items():
        name = f"lagwear_sky130_fd_sc_hd__{corner}"
        paths.append(write(root / "liberty" / f"{corner}.lib", library_text(name, temperature)))
        paths.append(write(root / "liberty" / corner / f"{CELL}.lib", library_text(name, temperature)))
    return paths


def run(paths, out):
    return library_names.run(paths, SPEC, out)


def report(out):
    return (out / library_names.REPORT_NAME).read_text()


def padded(text, size):
    """The text with a comment added so that it is exactly size bytes long."""
    filler = size - len(text.encode()) - len("/*  */\n")
    assert filler >= 0
    return text + "/* " + "x" * filler + " */\n"


def test_good_set_passes(tmp_path):
    paths = good_set(tmp_path)
    assert run(paths, tmp_path / "checks")
    assert "Result: pass, 6 libraries" in report(tmp_path / "checks")


def test_one_cell_libraries_of_one_corner_share_its_name(tmp_path):
    paths = good_set(tmp_path)
    name = f"lagwear_sky130_fd_sc_hd__{AGED}"
    paths.append(write(tmp_path / "liberty" / AGED / f"{OTHER_CELL}.lib",
                       library_text(name, 25.0, cells=(OTHER_CELL,))))
    assert run(paths, tmp_path / "checks")


def test_aged_one_cell_file_named_as_fresh_fails(tmp_path):
    paths = good_set(tmp_path)
    write(tmp_path / "liberty" / AGED / f"{CELL}.lib",
          library_text(f"lagwear_sky130_fd_sc_hd__{FRESH}", 25.0))
    assert not run(paths, tmp_path / "checks")
    text = report(tmp_path / "checks")
    assert f"is not the name of corner {AGED}" in text
    assert "Result: FAIL, 1 of 6 libraries failed" in text


def test_aged_merged_file_named_as_fresh_fails_twice(tmp_path):
    paths = good_set(tmp_path)
    write(tmp_path / "liberty" / f"{AGED}.lib", library_text(f"lagwear_sky130_fd_sc_hd__{FRESH}", 25.0))
    assert not run(paths, tmp_path / "checks")
    text = report(tmp_path / "checks")
    assert f"is not the name of corner {AGED}" in text
    assert f"library name lagwear_sky130_fd_sc_hd__{FRESH} is shared by" in text


def test_two_merged_files_with_one_name_fail(tmp_path):
    # Each file alone is right for its corner, so only the shared name can fail them
    name = f"lagwear_sky130_fd_sc_hd__{HOT_AGED}"
    first = write(tmp_path / "liberty" / f"{HOT_AGED}.lib", library_text(name, 125.0))
    second = write(tmp_path / "other" / f"{HOT_AGED}.lib", library_text(name, 125.0))
    assert run([first], tmp_path / "one")
    assert run([second], tmp_path / "two")
    assert not run([first, second], tmp_path / "both")
    text = report(tmp_path / "both")
    assert f"library name {name} is shared by" in text
    assert "Result: FAIL, 0 of 2 libraries failed, 1 problem across libraries" in text


def test_same_file_listed_twice_is_judged_once(tmp_path):
    paths = good_set(tmp_path)
    assert run(paths + paths[:1], tmp_path / "checks")


def test_size_limit_passes_at_51200_and_fails_at_51201(tmp_path):
    name = f"lagwear_sky130_fd_sc_hd__{FRESH}"
    text = library_text(name, 25.0)
    at_limit = write(tmp_path / "at" / FRESH / f"{CELL}.lib", padded(text, 51200))
    over = write(tmp_path / "over" / FRESH / f"{CELL}.lib", padded(text, 51201))
    assert at_limit.stat().st_size == 51200
    assert over.stat().st_size == 51201
    assert run([at_limit], tmp_path / "at_checks")
    assert not run([over], tmp_path / "over_checks")
    assert "51201 bytes, over the 51200 byte limit" in report(tmp_path / "over_checks")


def test_merged_library_has_no_size_limit(tmp_path):
    name = f"lagwear_sky130_fd_sc_hd__{FRESH}"
    merged = write(tmp_path / "liberty" / f"{FRESH}.lib", padded(library_text(name, 25.0), 80000))
    assert run([merged], tmp_path / "checks")


def test_wrong_nom_temperature_fails(tmp_path):
    paths = good_set(tmp_path)
    write(tmp_path / "liberty" / f"{HOT_AGED}.lib", library_text(f"lagwear_sky130_fd_sc_hd__{HOT_AGED}", 25.0,
                                                                 conditions_temperature=125.0))
    assert not run(paths, tmp_path / "checks")
    assert (f"library nom_temperature is 25 C, but corner {HOT_AGED} is at 125 C"
            in report(tmp_path / "checks"))


def test_wrong_operating_conditions_temperature_fails(tmp_path):
    paths = good_set(tmp_path)
    write(tmp_path / "liberty" / AGED / f"{CELL}.lib", library_text(f"lagwear_sky130_fd_sc_hd__{AGED}", 25.0,
                                                                   conditions_temperature=125.0))
    assert not run(paths, tmp_path / "checks")
    assert (f"operating_conditions tt temperature is 125 C, but corner {AGED} is at 25 C"
            in report(tmp_path / "checks"))


def test_missing_nom_temperature_fails(tmp_path):
    text = library_text(f"lagwear_sky130_fd_sc_hd__{FRESH}", 25.0).replace("    nom_temperature : 25.0;\n", "")
    path = write(tmp_path / "liberty" / f"{FRESH}.lib", text)
    assert not run([path], tmp_path / "checks")
    assert "library has 0 nom_temperature values, expected one" in report(tmp_path / "checks")


def test_text_temperature_fails(tmp_path):
    text = library_text(f"lagwear_sky130_fd_sc_hd__{FRESH}", '"warm"', conditions_temperature=25.0)
    path = write(tmp_path / "liberty" / f"{FRESH}.lib", text)
    assert not run([path], tmp_path / "checks")
    assert "nom_temperature 'warm' is not a number" in report(tmp_path / "checks")


def test_missing_operating_conditions_fails(tmp_path):
    text = library_text(f"lagwear_sky130_fd_sc_hd__{FRESH}", 25.0)
    text = text.replace('    operating_conditions ("tt") {\n        temperature : 25.0;\n    }\n', "")
    path = write(tmp_path / "liberty" / f"{FRESH}.lib", text)
    assert not run([path], tmp_path / "checks")
    assert "has no operating_conditions group" in report(tmp_path / "checks")


def test_missing_library_name_fails(tmp_path):
    text = library_text(f"lagwear_sky130_fd_sc_hd__{FRESH}", 25.0).replace(
        f'library ("lagwear_sky130_fd_sc_hd__{FRESH}")', "library ()")
    path = write(tmp_path / "liberty" / f"{FRESH}.lib", text)
    assert not run([path], tmp_path / "checks")
    assert "has no library name" in report(tmp_path / "checks")


def test_garbled_text_fails(tmp_path):
    text = library_text(f"lagwear_sky130_fd_sc_hd__{FRESH}", 25.0)
    path = write(tmp_path / "liberty" / f"{FRESH}.lib", text[:len(text) // 2])
    assert not run([path], tmp_path / "checks")
    assert "does not parse with liberty-parser" in report(tmp_path / "checks")


def test_cell_group_at_top_fails(tmp_path):
    path = write(tmp_path / "liberty" / f"{FRESH}.lib", f'cell ("{CELL}") {{\n    area : 25.0;\n}}\n')
    assert not run([path], tmp_path / "checks")
    assert "its top group is cell, not library" in report(tmp_path / "checks")


def test_missing_file_fails(tmp_path):
    paths = good_set(tmp_path)
    missing = tmp_path / "liberty" / f"{HOT_AGED}" / f"{OTHER_CELL}.lib"
    assert not run(paths + [missing], tmp_path / "checks")
    assert "no such file" in report(tmp_path / "checks")


def test_no_file_fails(tmp_path):
    assert not run([], tmp_path / "checks")
    assert "no Liberty file given" in report(tmp_path / "checks")


def test_corner_without_age_fails(tmp_path):
    name = "lagwear_sky130_fd_sc_hd__tt_025C_1v80"
    path = write(tmp_path / "liberty" / "tt_025C_1v80" / f"{CELL}.lib", library_text(name, 25.0))
    assert not run([path], tmp_path / "checks")
    assert "corner 'tt_025C_1v80' carries no age of the spec (fresh, 1y, 10y)" in report(tmp_path / "checks")


def test_corner_outside_the_spec_fails(tmp_path):
    name = "lagwear_sky130_fd_sc_hd__tt_085C_1v80_10y"
    path = write(tmp_path / "liberty" / "tt_085C_1v80_10y.lib", library_text(name, 85.0))
    assert not run([path], tmp_path / "checks")
    assert "corner 'tt_085C_1v80_10y' is not a corner of" in report(tmp_path / "checks")


def test_cell_without_kit_name_fails(tmp_path):
    name = f"lagwear_sky130_fd_sc_hd__{FRESH}"
    path = write(tmp_path / "liberty" / f"{FRESH}.lib", library_text(name, 25.0, cells=(CELL, "dfrtp_4")))
    assert not run([path], tmp_path / "checks")
    assert "cell 'dfrtp_4' is not a kit name" in report(tmp_path / "checks")


def test_one_cell_file_holding_another_cell_fails(tmp_path):
    name = f"lagwear_sky130_fd_sc_hd__{FRESH}"
    path = write(tmp_path / "liberty" / FRESH / f"{CELL}.lib", library_text(name, 25.0, cells=(OTHER_CELL,)))
    assert not run([path], tmp_path / "checks")
    assert f"holds cells {OTHER_CELL}, expected {CELL} alone" in report(tmp_path / "checks")


def test_library_without_cells_fails(tmp_path):
    name = f"lagwear_sky130_fd_sc_hd__{FRESH}"
    path = write(tmp_path / "liberty" / f"{FRESH}.lib", library_text(name, 25.0, cells=()))
    assert not run([path], tmp_path / "checks")
    assert "holds no cell" in report(tmp_path / "checks")


def test_unreadable_spec_fails(tmp_path):
    paths = good_set(tmp_path)
    assert not library_names.run(paths, tmp_path / "no_spec.toml", tmp_path / "checks")
    assert "cannot read the ageing spec" in report(tmp_path / "checks")


def test_main_returns_one_on_a_failure(tmp_path):
    paths = good_set(tmp_path)
    arguments = ["--spec", str(SPEC), "--out", str(tmp_path / "checks")]
    assert library_names.main(arguments + [str(path) for path in paths]) == 0
    assert library_names.main(arguments + [str(tmp_path / "liberty" / "tt_025C_1v80_1y.lib")]) == 1


def test_text_that_is_not_utf8_fails(tmp_path):
    text = library_text(f"lagwear_sky130_fd_sc_hd__{FRESH}", 25.0).encode() + b"/* \xff */\n"
    path = tmp_path / "liberty" / f"{FRESH}.lib"
    path.parent.mkdir(parents=True)
    path.write_bytes(text)
    assert not run([path], tmp_path / "checks")
    assert "is not UTF-8 text" in report(tmp_path / "checks")

"""Kit header, grid and area reader"""

import re
from pathlib import Path

import pytest

from lagwear import kit
from lagwear.kit import DriverWaveform, KitError, TableGrid

CASES = Path(__file__).parent / "cases" / "kit"
SMALL_LIB = CASES / "small.lib"
SMALL_LEF = CASES / "small.lef"

DFRTP_4 = "sky130_fd_sc_hd__dfrtp_4"
KIT_SLEWS = (0.01, 0.5, 1.5)


def variant(tmp_path, replacements, source=SMALL_LIB):
    """Copy a case file with each (old, new) made exactly once, or (old, new, count) times."""
    text = source.read_text()
    for replacement in replacements:
        old, new, count = replacement if len(replacement) == 3 else (*replacement, 1)
        assert text.count(old) == count, f"{old!r} found {text.count(old)} times in {source.name}"
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def ramp(slews, swings, voltages=(0.0, 0.5, 1.0)):
    times = tuple(tuple(swing * voltage for voltage in voltages) for swing in swings)
    return DriverWaveform("ramp", tuple(slews), tuple(voltages), times)


# Header of the small library

def test_header_attributes_keep_kit_order_and_text():
    header = kit.read_header(SMALL_LIB)
    assert header.library == "tiny_lib"
    names = list(header.attributes)
    assert names[:6] == ["delay_model", "time_unit", "voltage_unit", "leakage_power_unit",
                         "current_unit", "pulling_resistance_unit"]
    assert header.attributes["time_unit"] == '"1ns"'
    assert header.attributes["default_max_transition"] == "1.2"
    assert header.attributes["in_place_swap_mode"] == '"match_footprint"'
    assert header.attributes["nom_temperature"] == "30.0"
    assert header.attributes["slew_derate_from_library"] == "0.9"
    assert names.index("nom_voltage") < names.index("slew_upper_threshold_pct_rise")


def test_header_leaves_out_defined_and_group_attributes():
    header = kit.read_header(SMALL_LIB)
    assert "driver_model" not in header.attributes
    assert "default_operating_conditions" not in header.attributes
    assert "capacitive_load_unit" not in header.attributes
    assert "voltage_map" not in header.attributes


def test_header_units_supplies_and_degrade():
    header = kit.read_header(SMALL_LIB)
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.voltage_map == (("VPWR", 1.7), ("VGND", 0.0))
    assert header.violation_delay_degrade_pct == 12.5


def test_header_thresholds_as_fractions():
    header = kit.read_header(SMALL_LIB)
    expected = {
        "input_threshold_pct_rise": 0.48,
        "input_threshold_pct_fall": 0.52,
        "output_threshold_pct_rise": 0.47,
        "output_threshold_pct_fall": 0.53,
        "slew_lower_threshold_pct_rise": 0.10,
        "slew_lower_threshold_pct_fall": 0.30,
        "slew_upper_threshold_pct_rise": 0.90,
        "slew_upper_threshold_pct_fall": 0.70,
    }
    assert set(header.thresholds) == set(expected)
    for name, fraction in expected.items():
        assert header.threshold(name) == pytest.approx(fraction, abs=1e-12), name
    with pytest.raises(KitError, match="no threshold"):
        header.threshold("input_threshold_pct")


def test_changing_a_returned_header_leaves_later_reads_alone():
    first = kit.read_header(SMALL_LIB)
    first.attributes["time_unit"] = '"1ps"'
    assert kit.read_header(SMALL_LIB).attributes["time_unit"] == '"1ns"'


# Driver waveform

def test_ramp_full_swing_at_listed_slews():
    waveform = kit.read_header(SMALL_LIB).driver_waveform
    assert waveform.name == "ramp"
    assert waveform.slews == (0.02, 0.1, 0.4, 1.2)
    for slew in waveform.slews:
        assert waveform.full_swing_ns(slew) == pytest.approx(slew / 0.6, rel=1e-8), slew


@pytest.mark.parametrize("slew", [0.05, 0.25, 0.9, 1.19])
def test_ramp_full_swing_between_rows(slew):
    waveform = kit.read_header(SMALL_LIB).driver_waveform
    assert waveform.full_swing_ns(slew) == pytest.approx(slew / 0.6, rel=1e-8)


def test_full_swing_interpolates_unequal_rows():
    waveform = ramp((0.1, 0.3, 1.0), (0.2, 0.5, 1.8))
    assert waveform.full_swing_ns(0.1) == pytest.approx(0.2)
    assert waveform.full_swing_ns(0.2) == pytest.approx(0.35)
    assert waveform.full_swing_ns(0.3) == pytest.approx(0.5)
    assert waveform.full_swing_ns(0.65) == pytest.approx(1.15)
    assert waveform.full_swing_ns(1.0) == pytest.approx(1.8)


def test_full_swing_uses_the_chord_of_a_partial_ramp():
    waveform = ramp((0.1, 1.0), (0.2, 2.0), voltages=(0.2, 0.5, 0.8))
    assert waveform.full_swing_ns(0.55) == pytest.approx(1.1)


@pytest.mark.parametrize("slew", [0.0999999, 1.0000001])
def test_full_swing_outside_the_rows_raises(slew):
    waveform = ramp((0.1, 0.3, 1.0), (0.2, 0.5, 1.8))
    with pytest.raises(KitError, match="outside"):
        waveform.full_swing_ns(slew)


def test_bend_within_tolerance_passes():
    waveform = DriverWaveform("ramp", (0.1, 1.0), (0.0, 0.5, 1.0),
                              ((0.0, 0.1 + 0.5e-6 * 0.2, 0.2), (0.0, 1.0, 2.0)))
    assert waveform.full_swing_ns(0.1) == pytest.approx(0.2)


@pytest.mark.parametrize("row", [0, 1])
def test_bend_past_tolerance_raises(row):
    times = [[0.0, 0.1, 0.2], [0.0, 1.0, 2.0]]
    times[row][1] += 2e-6 * times[row][2]
    waveform = DriverWaveform("ramp", (0.1, 1.0), (0.0, 0.5, 1.0), tuple(map(tuple, times)))
    with pytest.raises(KitError, match="not a straight ramp"):
        waveform.full_swing_ns(0.1)


def test_bent_waveform_from_file_raises(tmp_path):
    path = variant(tmp_path, [('"0.0000000000, 0.5000000000, 1.0000000000, 2.0000000000"',
                               '"0.0000000000, 0.6000000000, 1.0000000000, 2.0000000000"')])
    waveform = kit.read_header(path).driver_waveform
    with pytest.raises(KitError, match="row 4 .* not a straight ramp"):
        waveform.full_swing_ns(0.1)


def test_falling_row_raises():
    waveform = ramp((0.1, 1.0), (0.2, -2.0))
    with pytest.raises(KitError, match="does not rise"):
        waveform.full_swing_ns(0.5)


@pytest.mark.parametrize("slews, voltages, times, message", [
    ((0.1, 0.1), (0.0, 1.0), ((0.0, 0.2), (0.0, 0.2)), "slews not strictly increasing"),
    ((0.1,), (0.0,), ((0.0,),), "voltages not strictly increasing"),
    ((0.1, 1.0), (0.0, 1.0), ((0.0, 0.2),), "values are not 2 x 2"),
    ((0.1, 1.0), (0.0, 1.0), ((0.0, 0.2), (0.0,)), "values are not 2 x 2"),
])
def test_malformed_waveform_raises(slews, voltages, times, message):
    with pytest.raises(KitError, match=message):
        DriverWaveform("ramp", slews, voltages, times)


# Header failures

@pytest.mark.parametrize("line, message", [
    ('    time_unit : "1ns";\n', "no time_unit"),
    ('    delay_model : "table_lookup";\n', "no delay_model"),
    ("    nom_voltage : 1.7000000000;\n", "no nom_voltage"),
    ("    slew_derate_from_library : 0.9000000000;\n", "no slew_derate_from_library"),
    ("    slew_upper_threshold_pct_fall : 70.000000000;\n", "no slew_upper_threshold_pct_fall"),
    ("    input_threshold_pct_rise : 48.000000000;\n", "no input_threshold_pct_rise"),
    ('    capacitive_load_unit(1.0000000000, "pf");\n', "no capacitive_load_unit"),
    ('        driver_waveform_name : "ramp";\n', "no driver_waveform_name"),
])
def test_missing_header_attribute_raises(tmp_path, line, message):
    path = variant(tmp_path, [(line, "")])
    with pytest.raises(KitError, match=message) as error:
        kit.read_header(path)
    assert str(path) in str(error.value)


def test_missing_voltage_map_raises(tmp_path):
    path = variant(tmp_path, [('    voltage_map("VPWR", 1.7000000000);\n', ""),
                              ('    voltage_map("VGND", 0.0000000000);\n', "")])
    with pytest.raises(KitError, match="no voltage_map"):
        kit.read_header(path)


def test_missing_degrade_raises(tmp_path):
    path = variant(tmp_path, [("                violation_delay_degrade_pct : 12.500000000;\n", "", 4)])
    with pytest.raises(KitError, match="no timing group sets violation_delay_degrade_pct"):
        kit.read_header(path)


@pytest.mark.parametrize("group", ["min_pulse_width", "recovery_rising"])
def test_disagreeing_degrade_raises(tmp_path, group):
    text = SMALL_LIB.read_text()
    changed, count = re.subn(
        rf'(timing_type : "{group}";\n\s*violation_delay_degrade_pct : )12\.500000000',
        r"\g<1>10.000000000", text)
    assert count == 1
    path = tmp_path / "small.lib"
    path.write_text(changed)
    with pytest.raises(KitError, match="disagree on violation_delay_degrade_pct: 10.000000000, 12.500000000"):
        kit.read_header(path)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit is 1ps"),
    ('voltage_unit : "1V";', 'voltage_unit : "1mV";', "voltage_unit is 1mv"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "ff");',
     "capacitive_load_unit"),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(10.000000000, "pf");',
     "capacitive_load_unit"),
])
def test_unexpected_units_raise(tmp_path, old, new, message):
    path = variant(tmp_path, [(old, new)])
    with pytest.raises(KitError, match=message):
        kit.read_header(path)


@pytest.mark.parametrize("old, new, message", [
    ("nom_voltage : 1.7000000000;", "nom_voltage 1.7000000000;", "small.lib:64: unparsed library header"),
    ("input_threshold_pct_rise : 48.000000000;", 'input_threshold_pct_rise : "high";',
     "input_threshold_pct_rise is not a number"),
    ("input_threshold_pct_rise : 48.000000000;", "input_threshold_pct_rise : 100.00000000;",
     "outside 0 to 100"),
    ("slew_lower_threshold_pct_fall : 30.000000000;", "slew_lower_threshold_pct_fall : 70.000000000;",
     "slew thresholds for fall"),
    ('index_2("0.0000000000, 0.2500000000, 0.5000000000, 1.0000000000");',
     'index_2("0.0000000000, 0.25x, 0.5000000000, 1.0000000000");', "not a list of numbers"),
    ('"0.0000000000, 0.5000000000, 1.0000000000, 2.0000000000"', '"0.0000000000, 0.5000000000"',
     "values are not 4 x 4"),
])
def test_garbled_header_raises(tmp_path, old, new, message):
    path = variant(tmp_path, [(old, new)])
    with pytest.raises(KitError, match=message):
        kit.read_header(path)


def test_library_without_cells_raises(tmp_path):
    text = SMALL_LIB.read_text()
    path = tmp_path / "small.lib"
    path.write_text(text[:text.index('    cell ("tiny_dff")')] + "}\n")
    with pytest.raises(KitError, match="no cell group"):
        kit.read_header(path)


def test_missing_liberty_file_raises(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(KitError, match=f"{missing}: no such file"):
        kit.read_header(missing)
    with pytest.raises(KitError, match=f"{missing}: no such file"):
        kit.read_cell("tiny_dff", missing)


# Cells of the small library

def test_cell_delay_grids():
    cell = kit.read_cell("tiny_dff", SMALL_LIB)
    assert cell.name == "tiny_dff"
    assert set(cell.delay_grids) == {("Q", "CLK", "rising_edge"), ("Q", "RN", "clear")}
    grid = TableGrid((0.02, 0.3, 1.2), (0.001, 0.02, 0.25))
    assert cell.delay_grids[("Q", "CLK", "rising_edge")] == {
        "cell_rise": grid, "cell_fall": grid, "rise_transition": grid, "fall_transition": grid}
    assert cell.delay_grids[("Q", "RN", "clear")] == {"cell_fall": grid, "fall_transition": grid}


def test_cell_constraint_grids():
    cell = kit.read_cell("tiny_dff", SMALL_LIB)
    grid = TableGrid((0.02, 0.6), (0.03, 0.7))
    pulse = TableGrid((0.02, 0.6), ())
    assert cell.constraint_grids == {
        ("CLK", "CLK", "min_pulse_width"): {"rise_constraint": pulse, "fall_constraint": pulse},
        ("D", "CLK", "setup_rising"): {"rise_constraint": grid, "fall_constraint": grid},
        ("D", "CLK", "hold_rising"): {"rise_constraint": grid, "fall_constraint": grid},
        ("RN", "CLK", "recovery_rising"): {"rise_constraint": grid},
    }


def test_cell_power_grids_take_template_and_scalar():
    cell = kit.read_cell("tiny_dff", SMALL_LIB)
    from_template = TableGrid((0.05, 0.25, 0.9), ())
    grid = TableGrid((0.02, 0.3, 1.2), (0.001, 0.02, 0.25))
    assert cell.power_grids == {
        ("CLK", ""): {"rise_power": from_template, "fall_power": from_template},
        ("Q", "CLK"): {"rise_power": grid, "fall_power": grid},
        ("Q", "RN"): {"rise_power": TableGrid((), ()), "fall_power": grid},
    }


def test_cell_limits():
    cell = kit.read_cell("tiny_dff", SMALL_LIB)
    assert cell.max_capacitance == {"Q": 0.25}
    assert cell.max_transition == {"CLK": 1.2, "D": 1.2, "Q": 1.3, "RN": 1.2}


def test_repeated_timing_group_with_equal_grids_merges():
    cell = kit.read_cell("tiny_xor2", SMALL_LIB)
    grid = TableGrid((0.02, 0.4), (0.001, 0.18))
    assert cell.delay_grids == {("X", "A", "combinational"): {"cell_rise": grid, "cell_fall": grid}}
    assert cell.constraint_grids == {}
    assert cell.power_grids == {}
    assert cell.max_capacitance == {"X": 0.18}


def test_repeated_timing_group_with_other_grids_raises(tmp_path):
    text = SMALL_LIB.read_text()
    old = 'index_1("0.0200000000, 0.4000000000");'
    last = text.rindex(old)
    path = tmp_path / "small.lib"
    path.write_text(text[:last] + 'index_1("0.0200000000, 0.5000000000");' + text[last + len(old):])
    with pytest.raises(KitError, match="repeats .*'X', 'A', 'combinational'.* with other grids"):
        kit.read_cell("tiny_xor2", path)


def test_table_values_are_never_parsed(tmp_path):
    path = variant(tmp_path, [('values("0.2700000000, 0.3500000000, 0.9100000000", \\',
                               'values(unread table, \\')])
    cell = kit.read_cell("tiny_dff", path)
    assert cell.delay_grids[("Q", "CLK", "rising_edge")]["cell_rise"].index_1 == (0.02, 0.3, 1.2)


def test_changing_a_returned_cell_leaves_later_reads_alone():
    first = kit.read_cell("tiny_dff", SMALL_LIB)
    first.max_capacitance["Q"] = 9.0
    assert kit.read_cell("tiny_dff", SMALL_LIB).max_capacitance == {"Q": 0.25}


@pytest.mark.parametrize("name", ["tiny_dfff", "tiny_df", "tiny", "nokit_dff"])
def test_missing_cell_raises(name):
    with pytest.raises(KitError, match=f"{SMALL_LIB}: no cell {name}$"):
        kit.read_cell(name, SMALL_LIB)


def test_repeated_cell_raises(tmp_path):
    path = variant(tmp_path, [('cell ("tiny_xor2")', 'cell ("tiny_dff")')])
    with pytest.raises(KitError, match="cell tiny_dff appears 2 times"):
        kit.read_cell("tiny_dff", path)


def test_truncated_cell_raises(tmp_path):
    text = SMALL_LIB.read_text()
    path = tmp_path / "small.lib"
    path.write_text(text[:text.index('pin ("X")')])
    with pytest.raises(KitError, match="cell tiny_xor2 never closes"):
        kit.read_cell("tiny_xor2", path)


@pytest.mark.parametrize("old, new, message", [
    ('            direction : "output";\n            function : "IQ";',
     '            direction "output";\n            function : "IQ";', "small.lib:147: unparsed cell tiny_dff"),
    ('                cell_rise ("delay_template") {\n                    index_1("0.0200000000, 0.3000000000',
     '                cell_rise ("delay_template") {\n                    index_1("0.0200000000, 0.3.000000000',
     "cell_rise index_1 is not a list of numbers"),
    ('index_2("0.0300000000, 0.7000000000");\n                    values("0.1500000000',
     'index_2("0.7000000000, 0.0300000000");\n                    values("0.1500000000',
     "not strictly increasing"),
    ('                cell_fall ("delay_template") {\n                    index_1("0.0200000000, 0.3000000000, '
     '1.2000000000");\n                    index_2("0.0010000000, 0.0200000000, 0.2500000000");\n'
     '                    values("0.3100000000',
     '                ocv_sigma_cell_fall ("delay_template") {\n                    index_1("0.0200000000, '
     '0.3000000000, 1.2000000000");\n                    index_2("0.0010000000, 0.0200000000, 0.2500000000");\n'
     '                    values("0.3100000000',
     "unparsed group ocv_sigma_cell_fall"),
    ('fall_power ("power_template") {\n                    values("0.0031',
     'power ("power_template") {\n                    values("0.0031', "unparsed group power"),
    ('                timing_type : "setup_rising";\n', "", "has 0 timing_type attributes"),
    ('                related_pin : "RN";\n                timing_sense',
     "                timing_sense", "has 0 related_pin attributes"),
    ("            max_capacitance : 0.2500000000;\n", "", "output without max_capacitance"),
    ('rise_power ("scalar")', 'rise_power ("power_table")', "uses template power_table"),
    ('fall_power ("power_template") {\n                    values("0.0031',
     'fall_power () {\n                    values("0.0031', "names no template"),
    ('related_pin : "RN";\n                rise_power',
     'related_pin : "RN";\n                rise_constraint ("setup_template") {\n                }\n'
     '                rise_power', "unparsed group rise_constraint"),
])
def test_garbled_cell_raises(tmp_path, old, new, message):
    path = variant(tmp_path, [(old, new)])
    with pytest.raises(KitError, match=message) as error:
        kit.read_cell("tiny_dff", path)
    assert str(path) in str(error.value)


def test_timing_group_mixing_delay_and_constraint_raises(tmp_path):
    path = variant(tmp_path, [('                related_pin : "RN";\n                timing_sense',
                               '                related_pin : "RN";\n'
                               '                rise_constraint ("setup_template") {\n'
                               '                }\n'
                               '                timing_sense')])
    with pytest.raises(KitError, match="mixes delay and constraint tables"):
        kit.read_cell("tiny_dff", path)


def test_three_dimensional_table_raises(tmp_path):
    path = variant(tmp_path, [('index_2("0.0300000000, 0.7000000000");\n                    values("0.1500000000',
                               'index_2("0.0300000000, 0.7000000000");\n'
                               '                    index_3("0.1000000000, 0.2000000000");\n'
                               '                    values("0.1500000000')])
    with pytest.raises(KitError, match="three-dimensional"):
        kit.read_cell("tiny_dff", path)


# Areas from the small LEF

def test_areas_from_lef():
    areas = kit.read_areas(SMALL_LEF)
    assert areas == {"tiny_dff": pytest.approx(6.5 * 3.0), "tiny_xor2": pytest.approx(2.5 * 2.9)}
    assert "tinysite" not in areas


@pytest.mark.parametrize("old, new", [
    ("  SIZE 6.500 BY 3.000 ;", "  SIZE 6.500 3.000 ;"),
    ("  SIZE 6.500 BY 3.000 ;", "  SIZE 6.500 BY 3.0x0 ;"),
    ("  SIZE 6.500 BY 3.000 ;", "  SIZE 6.500 BY 3.000"),
    ("  SIZE 6.500 BY 3.000 ;", "  SIZE 6.500 BY 3.000 BY 1.000 ;"),
])
def test_garbled_size_raises(tmp_path, old, new):
    path = variant(tmp_path, [(old, new)], source=SMALL_LEF)
    with pytest.raises(KitError, match=r"small.lef:13: garbled SIZE line"):
        kit.read_areas(path)


@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 2.500 BY 2.900 ;\n", "", "MACRO tiny_xor2 has no SIZE"),
    ("  SIZE 2.500 BY 2.900 ;", "  SIZE 0.000 BY 2.900 ;", "bad SIZE in MACRO tiny_xor2"),
    ("  SITE tinysite ;\n  PIN X", "  SIZE 2.500 BY 2.900 ;\n  PIN X", "bad SIZE in MACRO tiny_xor2"),
    ("END tiny_xor2\n", "", "MACRO tiny_xor2 never ends"),
    ("END tiny_dff\n", "", "MACRO inside MACRO tiny_dff"),
    ("MACRO tiny_xor2\n", "MACRO tiny_dff\n", "MACRO tiny_dff appears twice"),
])
def test_broken_macro_raises(tmp_path, old, new, message):
    path = variant(tmp_path, [(old, new)], source=SMALL_LEF)
    with pytest.raises(KitError, match=message):
        kit.read_areas(path)


def test_missing_lef_file_raises(tmp_path):
    missing = tmp_path / "absent.lef"
    with pytest.raises(KitError, match=f"{missing}: no such file"):
        kit.read_areas(missing)


def test_kit_paths_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_liberty_path()
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_lef_path()


def test_kit_paths_follow_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    base = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd"
    assert kit.kit_liberty_path() == base / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kit.kit_liberty_path("tt_100C_1v80") == base / "lib/sky130_fd_sc_hd__tt_100C_1v80.lib"
    assert kit.kit_lef_path() == base / "lef/sky130_fd_sc_hd.lef"


# The kit on this machine

def test_kit_header():
    header = kit.read_header()
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    for edge in ("rise", "fall"):
        assert header.threshold(f"input_threshold_pct_{edge}") == 0.5
        assert header.threshold(f"output_threshold_pct_{edge}") == 0.5
        assert header.threshold(f"slew_lower_threshold_pct_{edge}") == 0.2
        assert header.threshold(f"slew_upper_threshold_pct_{edge}") == 0.8
    assert header.attributes["time_unit"] == '"1ns"'
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.violation_delay_degrade_pct == 10.0
    assert header.driver_waveform.name == "ramp"


def test_kit_ramp_full_swing():
    waveform = kit.read_header().driver_waveform
    assert waveform.full_swing_ns(0.01) == pytest.approx(0.016667, abs=1e-6)
    assert waveform.full_swing_ns(1.5) == pytest.approx(1.5 / 0.6, rel=1e-6)
    assert waveform.full_swing_ns(1.0) == pytest.approx(1.0 / 0.6, rel=1e-6)


def test_kit_dfrtp_4_delay_grids():
    cell = kit.read_cell(DFRTP_4)
    tables = cell.delay_grids[("Q", "CLK", "rising_edge")]
    assert set(tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for name, grid in tables.items():
        assert (len(grid.index_1), len(grid.index_2)) == (7, 7), name
        assert (grid.index_1[0], grid.index_1[-1]) == (0.01, 1.5), name
        assert (grid.index_2[0], grid.index_2[-1]) == (0.0005, 0.551157), name
    assert cell.max_capacitance == {"Q": 0.551157}
    assert set(cell.delay_grids[("Q", "RESET_B", "clear")]) == {"cell_fall", "fall_transition"}


def test_kit_dfrtp_4_constraint_grids():
    cell = kit.read_cell(DFRTP_4)
    grid = TableGrid(KIT_SLEWS, KIT_SLEWS)
    for timing_type in ("setup_rising", "hold_rising"):
        assert cell.constraint_grids[("D", "CLK", timing_type)] == {
            "rise_constraint": grid, "fall_constraint": grid}, timing_type
    for timing_type in ("recovery_rising", "removal_rising"):
        assert cell.constraint_grids[("RESET_B", "CLK", timing_type)] == {"rise_constraint": grid}
    assert cell.constraint_grids[("CLK", "CLK", "min_pulse_width")]["rise_constraint"] == TableGrid(
        KIT_SLEWS, ())


def test_kit_dfrtp_4_area():
    areas = kit.read_areas()
    assert areas[DFRTP_4] == pytest.approx(10.58 * 2.72, rel=1e-12)
    assert len(areas) > 400

"""Liberty writer, read back with liberty-parser"""

from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from lagwear import build, cells, grids, kit, liberty, spec
from lagwear.liberty import LibertyError
from lagwear.tables import Table

DFRTP = "sky130_fd_sc_hd__dfrtp_4"
SLEWS = (0.01, 0.0230506, 0.5, 1.5)
LOADS = (0.0005, 0.00123456789, 0.0123, 0.1)
CLEAR_LOADS = (0.0005, 0.002, 0.01, 0.08)


def stub_header():
    waveform = SimpleNamespace(
        name="ramp", slews=(0.01, 1.5), voltages=(0.0, 0.5, 1.0),
        times=((0.0, 0.0083333, 0.0166667), (0.0, 1.25, 2.5)),
        full_swing_ns=lambda slew: slew / 0.6)
    return SimpleNamespace(
        attributes={"time_unit": '"1ns"', "voltage_unit": '"1V"',
                    "slew_derate_from_library": "1.0", "nom_temperature": "99.0"},
        capacitive_load_unit=(1.0, "pf"),
        voltage_map=(("VPWR", 1.8), ("VGND", 0.0)),
        driver_waveform=waveform)


def corner(name="tt_025C_1v80_fresh", temperature=25.0, extrapolated=False):
    return spec.Corner(name=name, process="tt", vdd=1.8, temperature_c=temperature,
                       age_name=name.rsplit("_", 1)[1], age_years=0.0, extrapolated=extrapolated)


def table(offset, loads=LOADS):
    # Give every entry its own value, with digits past the fourth decimal
    rows = tuple(tuple(offset + 0.1 * i + 0.01 * j + 0.000037 * (i + 1) * (j + 2)
                       for j in range(len(loads))) for i in range(len(SLEWS)))
    return Table(SLEWS, loads, rows)


def delays():
    return {
        "Q.CLK.rising_edge": {"cell_rise": table(0.3), "rise_transition": table(0.05),
                              "cell_fall": table(0.35), "fall_transition": table(0.04)},
        "Q.RESET_B.clear": {"cell_fall": table(0.25, CLEAR_LOADS),
                            "fall_transition": table(0.03, CLEAR_LOADS)},
    }


CAPACITANCES = {"CLK": (0.0021, 0.0023), "D": (0.00215, 0.00216), "RESET_B": (0.0038, 0.0037)}


def render(corner_value=None, delay_tables=None, capacitances=CAPACITANCES):
    return liberty.render(cells.load_cell(DFRTP), corner_value or corner(), stub_header(), 25.0,
                          delay_tables if delay_tables is not None else delays(), capacitances)


def plain(value):
    return getattr(value, "value", value)


def numbers(group, name):
    return [float(word) for word in plain(group.get_attributes(name)[0][0]).split(",")]


@pytest.fixture(scope="module")
def library():
    return parse_liberty(render())


def test_library_and_cell(library):
    assert library.group_name == "library"
    assert plain(library.args[0]) == "lagwear_sky130_fd_sc_hd__tt_025C_1v80_fresh"
    assert float(library["nom_temperature"]) == 25.0
    assert plain(library["slew_derate_from_library"]) == 1.0
    assert [plain(cell.args[0]) for cell in library.get_groups("cell")] == [DFRTP]
    templates = [plain(group.args[0]) for group in library.get_groups("lu_table_template")]
    assert templates == ["driver_waveform_template", "delay_4x4"]


def test_pins_function_and_ff(library):
    cell = library.get_groups("cell")[0]
    pins = {plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert {name: plain(pin["direction"]) for name, pin in pins.items()} == {
        "CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}
    assert plain(pins["Q"]["function"]) == "IQ"
    assert plain(pins["CLK"]["clock"]) == "true" and plain(pins["D"]["clock"]) == "false"
    ff = cell.get_groups("ff")[0]
    assert [plain(name) for name in ff.args] == ["IQ", "IQ_N"]
    assert (plain(ff["clocked_on"]), plain(ff["next_state"]), plain(ff["clear"])) == (
        "CLK", "D", "!RESET_B")


def test_capacitance_is_mean_of_rise_and_fall(library):
    cell = library.get_groups("cell")[0]
    pins = {plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert float(pins["CLK"]["capacitance"]) == pytest.approx(0.0022, abs=1e-9)
    assert float(pins["CLK"]["rise_capacitance"]) == pytest.approx(0.0021, abs=1e-9)
    assert float(pins["CLK"]["fall_capacitance"]) == pytest.approx(0.0023, abs=1e-9)
    assert float(pins["RESET_B"]["capacitance"]) == pytest.approx(0.00375, abs=1e-9)

    # Take the output's max_capacitance from the smallest last load of its tables
    assert float(pins["Q"]["max_capacitance"]) == pytest.approx(0.08, abs=1e-9)


def test_timing_groups_and_tables(library):
    cell = library.get_groups("cell")[0]
    output = [pin for pin in cell.get_groups("pin") if plain(pin.args[0]) == "Q"][0]
    timings = output.get_groups("timing")
    assert [(plain(t["related_pin"]), plain(t["timing_type"]), plain(t["timing_sense"]))
            for t in timings] == [("CLK", "rising_edge", "non_unate"),
                                  ("RESET_B", "clear", "positive_unate")]
    assert all(not t.get_attributes("when") for t in timings)

    # Compare every table with what was given
    given = delays()
    for timing, key in zip(timings, given):
        names = [group.group_name for group in timing.groups]
        assert names == list(given[key])
        for name, expected in given[key].items():
            group = timing.get_groups(name)[0]
            assert plain(group.args[0]) == "delay_4x4"
            assert numbers(group, "index_1") == [float(f"{v:.7g}") for v in expected.index_1]
            assert numbers(group, "index_2") == [float(f"{v:.7g}") for v in expected.index_2]
            rows = [[float(word) for word in plain(row).split(",")]
                    for row in group.get_attributes("values")[0]]
            assert rows == [[round(v, 4) for v in row] for row in expected.values]
    assert numbers(timings[0].get_groups("cell_rise")[0], "index_2")[1] == 0.001234568


def test_banner_names_extrapolation():
    hot = render(corner("tt_130C_1v80_10y", 130.0, extrapolated=True))
    banner = hot.splitlines()[0]
    assert "extrapolated above 125 C" in banner and "tt_130C_1v80_10y" in banner
    assert plain(parse_liberty(hot).args[0]) == "lagwear_sky130_fd_sc_hd__tt_130C_1v80_10y"
    assert "extrapolated" not in render()


def test_size_limit(tmp_path):
    limit = 50 * 1024
    assert liberty.write(tmp_path / "exact.lib", "x" * limit) == limit
    with pytest.raises(LibertyError, match="51201 bytes"):
        liberty.write(tmp_path / "over.lib", "x" * (limit + 1))
    assert not (tmp_path / "over.lib").exists()

    # Count bytes, not characters
    with pytest.raises(LibertyError):
        liberty.write(tmp_path / "wide.lib", "x" * (limit - 1) + "\u00e9")


def test_real_library_is_under_limit(tmp_path):
    assert liberty.write(tmp_path / "cell.lib", render()) < 50 * 1024


def test_missing_capacitance_raises():
    partial = {pin: pair for pin, pair in CAPACITANCES.items() if pin != "D"}
    with pytest.raises(LibertyError, match="no capacitance for D"):
        render(capacitances=partial)


@pytest.mark.parametrize("pair", [(-0.0021, 0.0023), (0.0021, float("nan")), (0.0, 0.0023)])
def test_garbled_capacitance_raises(pair):
    with pytest.raises(LibertyError, match="capacitance of CLK"):
        render(capacitances=dict(CAPACITANCES, CLK=pair))


def test_missing_arc_raises():
    tables = delays()
    del tables["Q.RESET_B.clear"]
    with pytest.raises(LibertyError, match="no tables for Q.RESET_B.clear"):
        render(delay_tables=tables)


def test_arc_without_any_table_raises():
    tables = delays()
    tables["Q.CLK.rising_edge"] = {}
    with pytest.raises(LibertyError, match="has no table"):
        render(delay_tables=tables)


# Constraint tables

def constraint_table(offset):
    slews = (0.01, 0.5, 1.5)
    return Table(slews, slews, tuple(tuple(offset + 0.1 * i + 0.01 * j for j in range(3)) for i in range(3)))


def test_constraint_tables_sit_on_the_constrained_pin():
    constraint_tables = {
        "D.CLK.setup_rising": {"rise_constraint": constraint_table(0.1), "fall_constraint": constraint_table(0.2)},
        "RESET_B.CLK.removal_rising": {"rise_constraint": constraint_table(-0.05)},
    }
    text = liberty.render(cells.load_cell(DFRTP), corner(), stub_header(), 25.0, delays(), CAPACITANCES,
                          constraints=constraint_tables)
    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    pins = {plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
    setup, = pins["D"].get_groups("timing")
    assert plain(setup["related_pin"]) == "CLK" and plain(setup["timing_type"]) == "setup_rising"
    rise = setup.get_groups("rise_constraint")[0]
    assert plain(rise.args[0]) == "vio_3x3"
    assert [float(v) for v in plain(rise["index_1"][0]).split(",")] == [0.01, 0.5, 1.5]
    assert [float(v) for v in plain(rise["values"][1]).split(",")] == pytest.approx([0.2, 0.21, 0.22])
    removal, = pins["RESET_B"].get_groups("timing")
    assert plain(removal["timing_type"]) == "removal_rising"
    assert not removal.get_groups("fall_constraint")
    assert "-0.0500" in text
    templates = {plain(group.args[0]): group for group in library.get_groups("lu_table_template")}
    assert plain(templates["vio_3x3"]["variable_1"]) == "related_pin_transition"
    assert plain(templates["vio_3x3"]["variable_2"]) == "constrained_pin_transition"
    assert not pins["CLK"].get_groups("timing")


# Size at the constraint axis limit

@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__dfbbn_2", "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__sdfxtp_1",
                                  "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtn_2", "sky130_fd_sc_hd__dlclkp_4"])
def test_a_cell_with_every_constraint_table_at_the_axis_limit_fits_the_size_limit(name):

    def axis(count):
        return tuple(0.01 + 1.49 * step / (count - 1) for step in range(count))

    def rows(first, second):
        return tuple(tuple(-0.123456 - 0.01 * i - 0.001 * j for j in range(len(second))) for i in range(len(first)))

    # Give the delay tables their kit grids and every constraint table the largest grid
    cell, kit_cell = cells.load_cell(name), kit.read_cell(name)
    delay_tables = {}
    for arc in cell.arcs:
        first, second = build.kit_grid(kit_cell, arc)
        for case in arc.cases:
            for table_name in build.DELAY_NAMES[case.output]:
                delay_tables.setdefault(arc.key, {})[table_name] = Table(first, second, rows(first, second))
    largest = axis(grids.CONSTRAINT_AXIS_VALUES)
    limits = {constraint.key: {case.table: Table(largest, largest, rows(largest, largest))
                               for case in constraint.cases} for constraint in cell.constraints}
    text = liberty.render(cell, corner(), stub_header(), 25.0, delay_tables,
                          {pin: (0.002, 0.002) for pin in cell.inputs}, constraints=limits)
    size = len(text.encode())
    print(f"{name}: {size} bytes with {sum(len(tables) for tables in limits.values())} constraint tables "
          f"of {len(largest)} x {len(largest)}")
    assert size < liberty.SIZE_LIMIT_BYTES

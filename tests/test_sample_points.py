"""Sample tables against direct runs at chosen points and histories"""

import dataclasses
from pathlib import Path

from liberty.parser import parse_liberty

from lagwear import build, cells, characterise, constraints, grids, kit, ngspice, spec
from lagwear.tables import Table

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
SAMPLE = ROOT / "lib" / "sample"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"


def word(value):
    return str(getattr(value, "value", value)).strip('"')


def sample_table(corner_name, cell_name, pin_name, related_pin, timing_type, table_name, when=None):
    """One table of the committed sample library at a corner."""
    library = parse_liberty((SAMPLE / f"{corner_name}.lib").read_text())
    cell = next(group for group in library.get_groups("cell") if word(group.args[0]) == cell_name)
    pin = next(group for group in cell.get_groups("pin") if word(group.args[0]) == pin_name)
    found = [group for group in pin.get_groups("timing")
             if word(group.get("related_pin")) == related_pin and word(group.get("timing_type")) == timing_type
             and (when is None or word(group.get("when")) == when)]
    assert len(found) == 1, f"{cell_name} {pin_name} from {related_pin} {timing_type}: {len(found)} timing groups"
    table = found[0].get_group(table_name)
    index_1, index_2 = ([float(x) for x in table.get_array(name)[0]] for name in ("index_1", "index_2"))
    rows = [[float(x) for x in row] for row in table.get_array("values")]
    return Table(tuple(index_1), tuple(index_2), tuple(tuple(row) for row in rows))


def conditions(folder, cell_name, corner_name):
    ageing = spec.load(SPEC)
    return build.cell_conditions(build.extracted_path(ROOT / "build", cell_name), folder / f"{cell_name}.sp",
                                 cells.load_cell(cell_name), kit.read_cell(cell_name), ageing.corner(corner_name),
                                 ageing, kit.read_header())


def history(text):
    return tuple(cells.parse_vector(vector, "history") for vector in text)


def hold_to_bound(label, tabled, simulated):
    """Report a table value against its run, in ns, and hold it to the bound."""
    error = abs(tabled - simulated)
    print(f"{label}: run {simulated * 1000:.2f} ps, table {tabled * 1000:.2f} ps, error {error * 1000:.2f} ps "
          f"against {grids.bound_ns(simulated) * 1000:.2f} ps")
    assert error <= grids.bound_ns(simulated)


# Reset with D raised while Q is low

RAISED_IN_RESET = history(["RESET_B=1", "D=0", "CLK=1", "CLK=0", "RESET_B=0", "D=1"])


def test_recovery_holds_after_data_rises_in_reset(tmp_path):
    corner = "tt_025C_1v80_fresh"
    setting = conditions(tmp_path, DFRTP, corner)
    constraint = next(item for item in setting.cell.constraints if item.key == "RESET_B.CLK.recovery_rising")
    case = next(item for item in constraint.cases if item.table == "rise_constraint")
    case = dataclasses.replace(case, sides=(RAISED_IN_RESET,))

    # Bisect the recovery from the history at both slews of 0.01 ns
    point = constraints.constraint_point(setting, constraint, case, 0, 0.01, 0.01)
    (value, _, _), = constraints.run(setting, [point], tmp_path / "recovery", "recovery")[0]

    # Hold the sample table to the run
    table = sample_table(corner, DFRTP, "RESET_B", "CLK", "recovery_rising", "rise_constraint")
    hold_to_bound("dfrtp_4 RESET_B.CLK.recovery_rising at 0.01 and 0.01 ns after D rose in reset",
                  table.at(0.01, 0.01), value)


# XOR input toggled before the edge

XOR = "sky130_fd_sc_hd__xor2_1"


def test_xor_rise_transition_holds_after_the_input_rose(tmp_path):
    corner = "tt_025C_1v80_fresh"
    setting = conditions(tmp_path, XOR, corner)
    arc = next(item for item in setting.cell.arcs if item.key == "X.B.combinational.A")
    case = next(item for item in arc.cases if item.output == "rise")

    # Raise B from A=1 B=0, and hold A once more, so that B rises 3.1 ns before the edge
    case = dataclasses.replace(case, start={"A": 1, "B": 0}, steps=(), sides=(history(["B=1", "A=1"]),))
    point = characterise.delay_point(setting, arc, case, 0, 0.988, 0.00076)
    values = ngspice.run_deck(characterise.deck_text(setting, [point], "toggled"), tmp_path / "toggled", "deck",
                              label="xor2_1 toggled")
    transition = values["p0.transition"] * 1e9

    # Hold the sample table to the run
    table = sample_table(corner, XOR, "X", "B", "combinational", "rise_transition", when="A")
    hold_to_bound("xor2_1 X.B.combinational when A rise_transition at 0.988 ns and 0.76 fF after B rose",
                  table.at(0.988, 0.00076), transition)


# Reset to output where the largest side state changes

def test_clear_fall_transition_holds_where_the_largest_side_changes(tmp_path):
    corner = "tt_025C_1v80_10y"
    setting = conditions(tmp_path, DFRTP, corner)
    arc = next(item for item in setting.cell.arcs if item.key == "Q.RESET_B.clear")
    case, = arc.cases

    # Run every side state at the point
    points = [characterise.delay_point(setting, arc, case, side, 0.988, 0.00926) for side in range(len(case.sides))]
    values = ngspice.run_deck(characterise.deck_text(setting, points, "clear"), tmp_path / "clear", "deck",
                              label="dfrtp_4 clear")
    transitions = [values[f"p{side}.transition"] * 1e9 for side in range(len(case.sides))]
    largest = max(transitions)

    # Hold the sample table to the largest
    table = sample_table(corner, DFRTP, "Q", "RESET_B", "clear", "fall_transition")
    print("dfrtp_4 clear side states " + ", ".join(f"{value * 1000:.2f}" for value in transitions) + " ps")
    hold_to_bound(f"dfrtp_4 Q.RESET_B.clear fall_transition at 0.988 ns and 9.26 fF at {corner}, largest side state",
                  table.at(0.988, 0.00926), largest)

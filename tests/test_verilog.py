"""Verilog models with specify blocks"""

import itertools
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from lagwear import cells, kit, liberty, spec, verilog
from lagwear.kit import KitError
from lagwear.tables import Table
from lagwear.verilog import VerilogError

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "lib" / "sample"
SAMPLE_LIBERTY = SAMPLE / "tt_025C_1v80_fresh.lib"
CASES = ROOT / "tests" / "cases" / "verilog"
EVERY_TABLE = CASES / "sample_every_table.lib"
CORNER = "tt_025C_1v80_fresh"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
SAMPLE_CELLS = (DFRTP, "sky130_fd_sc_hd__dlclkp_4", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
                "sky130_fd_sc_hd__xor2_1")
CATALOGUE = sorted(path.stem for path in cells.CATALOGUE.glob("*.toml"))

# Icarus Verilog 13 prints this once for every timing check it leaves out
TIMING_CHECK_WARNING = re.compile(r"^\S+:\d+: warning: Timing checks are not supported\.\s*$")


# Liberty reader of the hand check

HEAD = re.compile(r"(\w+)\s*\(([^()]*)\)\s*\{")


@dataclass(frozen=True)
class Group:
    kind: str
    name: str
    start: int
    open: int
    end: int


def uncommented(text):
    # Blank each comment to spaces, so that offsets stay those of the file
    return re.sub(r"/\*.*?\*/", lambda match: " " * len(match.group()), text, flags=re.S)


def children(text, parent=None, kind=None):
    """Groups directly inside parent (or at the top of text), each with its span."""
    position, stop = (parent.open, parent.end - 1) if parent else (0, len(text))
    found = []
    while True:
        match = HEAD.search(text, position, stop)
        if not match:
            return [group for group in found if kind is None or group.kind == kind]

        # Find the closing brace of this group
        depth, index = 1, match.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        found.append(Group(match.group(1), match.group(2).strip().strip('"'), match.start(), match.end(), index))
        position = index


def only(groups, name):
    found = [group for group in groups if group.name == name]
    assert len(found) == 1, f"{len(found)} groups named {name}"
    return found[0]


def attribute(text, group, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", text[group.open:group.end])
    return match.group(1).strip() if match else None


def timing_group(text, cell_name, pin_name, related_pin, timing_type):
    library = only(children(text, kind="library"), "lagwear_sky130_fd_sc_hd__" + CORNER)
    cell = only(children(text, library, "cell"), cell_name)
    pin = only(children(text, cell, "pin"), pin_name)
    found = [group for group in children(text, pin, "timing")
             if attribute(text, group, "related_pin") == related_pin
             and attribute(text, group, "timing_type") == timing_type]
    assert len(found) == 1, f"{len(found)} timing groups {pin_name} {related_pin} {timing_type}"
    return found[0]


def table_numbers(text, timing, table_name):
    table, = children(text, timing, table_name)
    body = text[table.open:table.end]

    def row(name):
        return [float(word) for word in re.search(rf"\b{name}\s*\(\s*\"([^\"]*)\"", body).group(1).split(",")]
    values = re.search(r"\bvalues\s*\(([^)]*)\)", body).group(1)
    rows = [[float(word) for word in quoted.split(",")] for quoted in re.findall(r"\"([^\"]*)\"", values)]
    return row("index_1"), row("index_2"), rows


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation inside the grid, written out corner by corner."""
    assert index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]
    i = max(number for number in range(len(index_1) - 1) if index_1[number] <= x)
    j = max(number for number in range(len(index_2) - 1) if index_2[number] <= y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (values[i][j] * (1 - u) * (1 - v) + values[i][j + 1] * (1 - u) * v
            + values[i + 1][j] * u * (1 - v) + values[i + 1][j + 1] * u * v)


def nearest_ps(value_ns):
    picoseconds = value_ns * 1000.0
    assert abs(picoseconds - round(picoseconds)) < 0.45, f"{picoseconds} ps lies too near a half ps"
    return int(round(picoseconds))


def sample_model(liberty_path=SAMPLE_LIBERTY):
    return verilog.render(cells.load_cell(DFRTP), CORNER, liberty_path)


# Hand check

def test_clock_to_q_and_setup_match_the_liberty_tables():
    text = uncommented(SAMPLE_LIBERTY.read_text())
    point = cells.load_cell(DFRTP).specify
    rise = table_numbers(text, timing_group(text, DFRTP, "Q", "CLK", "rising_edge"), "cell_rise")
    setup = table_numbers(text, timing_group(text, DFRTP, "D", "CLK", "setup_rising"), "rise_constraint")
    rise_ps = nearest_ps(bilinear(*rise, point.slew_ns, point.load_pf))
    setup_ps = nearest_ps(bilinear(*setup, point.slew_ns, point.slew_ns))
    print(f"dfrtp_4 at slew {point.slew_ns} ns, load {point.load_pf} pF: "
          f"clock to Q rise {rise_ps} ps, D rise setup {setup_ps} ps")

    model = sample_model()
    path, = re.findall(r"^\s*\(posedge CLK => \(Q \+: D\)\) = \((-?\d+), (-?\d+)\);$", model, re.M)
    check, = re.findall(r"^\s*\$setuphold\(posedge CLK, posedge D, (-?\d+), (-?\d+)\);$", model, re.M)
    assert int(path[0]) == rise_ps
    assert int(check[0]) == setup_ps


# Whole picoseconds

INDEX_1 = (0.01, 0.1, 0.5)
INDEX_2 = (0.001, 0.01, 0.05)

# Take a point in the last interval of both axes, a quarter or three quarters across
NEAR_FAR = (0.4, 0.04)
NEAR_NEAR = (0.2, 0.02)


def ns_table(picoseconds_rows):
    return Table(INDEX_1, INDEX_2, tuple(tuple(value / 1000.0 for value in row) for row in picoseconds_rows))


def expected_value_ps(table, point):
    return bilinear(table.index_1, table.index_2, table.values, *point) * 1000.0


ROUNDING = [
    # Round down, up, and a negative hold value towards the nearer whole ps
    ([[310.2, 305.7, 301.1], [290.4, 284.9, 281.3], [260.8, 254.6, 232.9]], NEAR_FAR, 249),
    ([[310.2, 305.7, 301.1], [290.4, 284.9, 281.3], [260.8, 254.6, 233.5]], NEAR_FAR, 250),
    ([[-12.5, -20.1, -28.7], [-31.2, -33.8, -39.6], [-35.3, -37.9, -43.8]], NEAR_FAR, -41),
]


@pytest.mark.parametrize("rows, point, expected", ROUNDING)
def test_value_rounds_to_the_nearest_ps(rows, point, expected):
    table = ns_table(rows)
    value = expected_value_ps(table, point)
    print(f"value {value:.4f} ps at {point}, expected {expected} ps")
    assert int(round(value)) == expected
    assert verilog.picoseconds(table, *point) == expected


EDGES = [
    # Greatest entry 200.60 ps: the value 200.56 ps would round up to 201 ps, past the top
    ([[120.1, 130.2, 140.3], [150.4, 200.40, 200.52], [160.5, 200.54, 200.60]], NEAR_FAR, 200),
    # Least entry 100.40 ps: the value 100.44 ps would round down to 100 ps, past the bottom
    ([[180.1, 170.2, 199.3], [175.4, 100.40, 100.48], [165.5, 100.46, 100.60]], NEAR_NEAR, 101),
]


@pytest.mark.parametrize("rows, point, expected", EDGES)
def test_rounding_stays_inside_the_table_range(rows, point, expected):
    table = ns_table(rows)
    value = expected_value_ps(table, point)
    least, greatest = min(map(min, rows)), max(map(max, rows))
    print(f"value {value:.4f} ps at {point}, range {least} to {greatest} ps, expected {expected} ps")
    assert not least <= round(value) <= greatest
    assert verilog.picoseconds(table, *point) == expected


# Round the value up at one point and down at the other, each to a whole ps outside the range
NO_WHOLE_PS = [[100.15, 100.22, 100.31], [100.42, 100.27, 100.61], [100.69, 100.78, 100.87]]


@pytest.mark.parametrize("point", [NEAR_FAR, NEAR_NEAR])
def test_table_without_a_whole_ps_fails(point):
    table = ns_table(NO_WHOLE_PS)
    print(f"value {expected_value_ps(table, point):.4f} ps at {point}")
    with pytest.raises(VerilogError, match="no whole ps"):
        verilog.picoseconds(table, *point)


# Expressions

EXPRESSIONS = [
    ("A&B^C", "(A & (B ^ C))"),
    ("A^B&C", "((A ^ B) & C)"),
    ("A|B&C", "(A | (B & C))"),
    ("A B|C", "((A & B) | C)"),
    ("!A&B", "(!A & B)"),
    ("!(A|B)", "!(A | B)"),
    ("A'", "!A"),
    ("(A^B)'&C", "(!(A ^ B) & C)"),
    ("A''", "!!A"),
    ("(D&!SCE) | (SCD&SCE)", "((D & !SCE) | (SCD & SCE))"),
]


def verilog_value(text, levels):
    """Value of a Verilog expression of single bits, read with Python's operators of the same precedence."""
    code = text.replace("1'b1", "1").replace("1'b0", "0").replace("!", "~")
    return eval(code, {}, dict(levels)) & 1


@pytest.mark.parametrize("liberty_text, verilog_text", EXPRESSIONS)
def test_expression_keeps_liberty_precedence(liberty_text, verilog_text):
    tree = cells.parse_expression(liberty_text)
    written = verilog.expression(tree)
    print(f"{liberty_text!r} -> {written!r}")
    assert written == verilog_text

    # Compare the Verilog reading with the Liberty reading at every input level
    pins = cells.expression_pins(tree)
    for levels in itertools.product((0, 1), repeat=len(pins)):
        named = dict(zip(pins, levels))
        assert verilog_value(written, named) == int(cells.evaluate(liberty_text, named)), named


def test_expression_renames_state_variables():
    tree = cells.parse_expression("(D&DE) | (IQ&!DE)")
    assert verilog.expression(tree, {"IQ": "state"}) == "((D & DE) | (state & !DE))"


# Every catalogue cell

SLEWS = (0.01, 0.04, 0.2, 1.5)
LOADS = (0.0005, 0.005, 0.02, 0.1)


def stub_header():
    waveform = SimpleNamespace(
        name="ramp", slews=(0.01, 1.5), voltages=(0.0, 0.5, 1.0),
        times=((0.0, 0.0083333, 0.0166667), (0.0, 1.25, 2.5)),
        full_swing_ns=lambda slew: slew / 0.6)
    return SimpleNamespace(
        attributes={"time_unit": '"1ns"', "voltage_unit": '"1V"',
                    "slew_derate_from_library": "1.0", "nom_temperature": "25.0"},
        capacitive_load_unit=(1.0, "pf"),
        voltage_map=(("VPWR", 1.8), ("VGND", 0.0)),
        driver_waveform=waveform)


def made_up_table(offset, index_2):
    # Keep each table's values within 0.15 ns, so that tables 0.2 ns apart share no value
    return Table(SLEWS, index_2, tuple(tuple(offset + 0.04 * i + 0.005 * j + 0.0003 * (i + 1) * (j + 2)
                                             for j in range(len(index_2))) for i in range(len(SLEWS))))


def made_up_liberty(cell):
    """Text of a one-cell Liberty file with made-up tables, each with values of its own."""
    offsets = itertools.count()
    delays = {}
    for arc in cell.arcs:
        names = sorted({f"cell_{case.output}" for case in arc.cases}
                       | {f"{case.output}_transition" for case in arc.cases})
        delays[arc.key] = {name: made_up_table(0.1 + 0.2 * next(offsets), LOADS) for name in names}
    constraints = {}
    for constraint in cell.constraints:
        sign = 1 if constraint.timing_type.startswith(("setup", "recovery")) else -1
        constraints[constraint.key] = {case.table: made_up_table(sign * (0.05 + 0.2 * next(offsets)), SLEWS)
                                       for case in constraint.cases}
    capacitances = {pin: (0.002 + 0.0001 * number, 0.0021 + 0.0001 * number)
                    for number, pin in enumerate(cell.inputs)}
    corner = spec.Corner(name=CORNER, process="tt", vdd=1.8, temperature_c=25.0, age_name="fresh",
                         age_years=0.0, extrapolated=False)
    return liberty.render(cell, corner, stub_header(), 20.0, delays, capacitances, constraints=constraints)


@pytest.fixture(scope="module")
def catalogue_models(tmp_path_factory):
    """Model of every catalogue cell, written from a made-up one-cell Liberty file."""
    folder = tmp_path_factory.mktemp("catalogue")
    models = {}
    for name in CATALOGUE:
        cell = cells.load_cell(name)
        liberty_path = folder / "liberty" / CORNER / f"{name}.lib"
        liberty_path.parent.mkdir(parents=True, exist_ok=True)
        liberty_path.write_text(made_up_liberty(cell))
        models[name] = folder / "verilog" / CORNER / f"{name}.v"
    written = verilog.write_models(CATALOGUE, [CORNER], folder)
    assert written == [models[name] for name in CATALOGUE]
    return models


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")
    return name


def yosys_problems(path):
    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog -specify {path}"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    return result.returncode, [line for line in output.splitlines()
                               if "warning" in line.lower() or "error" in line.lower()], output


@pytest.mark.parametrize("name", CATALOGUE)
def test_yosys_reads_each_catalogue_model(catalogue_models, name):
    returncode, problems, output = yosys_problems(catalogue_models[name])
    print(f"yosys {name}: exit {returncode}, {len(problems)} warnings or errors")
    assert returncode == 0 and not problems, output


@pytest.mark.parametrize("name", CATALOGUE)
def test_icarus_compiles_each_catalogue_model(catalogue_models, name, tmp_path):
    model = catalogue_models[name]
    result = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(tmp_path / "model.vvp"), str(model)],
                            capture_output=True, text=True)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    others = [line for line in lines if not TIMING_CHECK_WARNING.match(line)]
    checks = len(re.findall(r"^\s*\$\w+\(", model.read_text(), re.M))
    print(f"iverilog {name}: exit {result.returncode}, {len(lines) - len(others)} timing check warnings "
          f"for {checks} checks")
    assert result.returncode == 0 and not others, "\n".join(lines)
    assert len(lines) - len(others) == checks


@pytest.mark.parametrize("name", CATALOGUE)
def test_kit_port_order_is_the_module_port_order(catalogue_models, name):
    text = catalogue_models[name].read_text()
    ports = re.search(rf"^module {name} \(([^)]*)\);$", text, re.M).group(1).split(", ")
    assert tuple(ports) == kit.verilog_ports(name)


def test_unknown_cell_has_no_kit_ports():
    with pytest.raises(KitError, match="0 modules named sky130_fd_sc_hd__nosuch_1"):
        kit.verilog_ports("sky130_fd_sc_hd__nosuch_1")


# Committed models and Liberty files

COMMITTED_MODELS = sorted((SAMPLE / "verilog").glob("*/*.v"))
COMMITTED_LIBERTY = sorted(SAMPLE.glob("*.lib"))


@pytest.mark.parametrize("path", COMMITTED_MODELS, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_yosys_reads_each_committed_model(path):
    returncode, problems, output = yosys_problems(path)
    print(f"yosys {path.relative_to(ROOT)}: exit {returncode}, {len(problems)} warnings or errors")
    assert returncode == 0 and not problems, output


def test_committed_models_cover_every_sample_cell_at_every_sample_corner():
    corners = [path.stem for path in COMMITTED_LIBERTY]
    assert len(corners) == 4
    assert [path.relative_to(SAMPLE / "verilog").as_posix() for path in COMMITTED_MODELS] == [
        f"{corner}/{cell}.v" for corner in corners for cell in SAMPLE_CELLS]


def test_yosys_refuses_a_check_with_a_notifier():
    returncode, problems, output = yosys_problems(CASES / "notifier.v")
    print(f"yosys notifier.v: exit {returncode}: {output.strip()}")
    assert returncode != 0
    assert "syntax error" in output


@pytest.mark.parametrize("path", COMMITTED_LIBERTY, ids=lambda path: path.stem)
def test_liberty_parser_reads_each_committed_library(path):
    library = parse_liberty(path.read_text())
    names = [str(getattr(cell.args[0], "value", cell.args[0])).strip('"') for cell in library.get_groups("cell")]
    print(f"{path.name}: cells {names}")
    assert names == list(SAMPLE_CELLS)


# Tables and inputs missing

def cut(text, group):
    return text[:group.start] + text[group.end:]


def sample_checks(model):
    return re.findall(r"^\s*(\$\w+\(.*\);)$", model, re.M)


def pair_limits(model, task, first, second):
    found, = re.findall(rf"^\s*\{task}\({first}, {second}, (-?\d+), (-?\d+)\);$", model, re.M)
    return found


@pytest.mark.parametrize("pin, timing_type, kept", [
    ("D", "hold_rising", ["$setup(posedge D, posedge CLK, {posedge});", "$setup(negedge D, posedge CLK, {negedge});",
                          "$recrem(posedge RESET_B, posedge CLK, {recovery}, {removal});"]),
    ("RESET_B", "removal_rising", ["$setuphold(posedge CLK, posedge D, {posedge}, {posedge_hold});",
                                   "$setuphold(posedge CLK, negedge D, {negedge}, {negedge_hold});",
                                   "$recovery(posedge RESET_B, posedge CLK, {recovery});"]),
])
def test_missing_constraint_table_writes_no_check(tmp_path, pin, timing_type, kept):
    whole = sample_model(EVERY_TABLE)
    limits = {}
    limits["posedge"], limits["posedge_hold"] = pair_limits(whole, "$setuphold", "posedge CLK", "posedge D")
    limits["negedge"], limits["negedge_hold"] = pair_limits(whole, "$setuphold", "posedge CLK", "negedge D")
    limits["recovery"], limits["removal"] = pair_limits(whole, "$recrem", "posedge RESET_B", "posedge CLK")

    text = EVERY_TABLE.read_text()
    path = tmp_path / f"no_{timing_type}.lib"
    path.write_text(cut(text, timing_group(uncommented(text), DFRTP, pin, "CLK", timing_type)))
    model = sample_model(path)
    header = model[:model.index("`timescale")]
    print(header)
    print("\n".join(sample_checks(model)))

    # Keep the other limit of each pair as a single check, and name the missing tables in the header
    assert sample_checks(model) == [check.format(**limits) for check in kept]
    assert "No check for these constraint tables, which this corner's library does not hold:" in header
    tables = ["rise_constraint", "fall_constraint"] if pin == "D" else ["rise_constraint"]
    for table in tables:
        assert f"//     {pin}.CLK.{timing_type} {table}\n" in header
    assert header.count("//     ") == len(tables)
    assert "No path" not in header

    # Read the single checks with both tools
    written = tmp_path / f"{DFRTP}.v"
    written.write_text(model)
    returncode, problems, output = yosys_problems(written)
    assert returncode == 0 and not problems, output
    result = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(tmp_path / "model.vvp"), str(written)],
                            capture_output=True, text=True)
    others = [line for line in (result.stdout + result.stderr).splitlines()
              if line.strip() and not TIMING_CHECK_WARNING.match(line)]
    assert result.returncode == 0 and not others, result.stdout + result.stderr


def test_missing_delay_arc_writes_no_path(tmp_path):
    text = EVERY_TABLE.read_text()
    clear = timing_group(uncommented(text), DFRTP, "Q", "RESET_B", "clear")
    path = tmp_path / "no_clear.lib"
    path.write_text(cut(text, clear))
    model = sample_model(path)
    header = model[:model.index("`timescale")]
    print(header)
    assert "RESET_B =>" not in model
    assert "(posedge CLK => (Q +: D))" in model
    assert "No path for these delay arcs, which this corner's library does not hold:" in header
    assert "//     Q.RESET_B.clear\n" in header
    assert "No check" not in header


def test_sample_model_names_the_removal_table_that_the_sample_leaves_out():
    model = sample_model()
    header = model[:model.index("`timescale")]
    assert "No check for these constraint tables, which this corner's library does not hold:" in header
    assert "//     RESET_B.CLK.removal_rising rise_constraint\n" in header
    assert "$recovery(posedge RESET_B, posedge CLK," in model and "$recrem" not in model


def test_a_library_with_every_table_writes_every_path_and_check():
    model = sample_model(EVERY_TABLE)
    assert "No path" not in model and "No check" not in model
    assert len(re.findall(r"^\s*\(.*\) = .*;$", model, re.M)) == 2
    assert len(re.findall(r"^\s*\$\w+\(", model, re.M)) == 3


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(VerilogError, match="no such Liberty file"):
        sample_model(tmp_path / "absent.lib")


def test_garbled_liberty_file_fails(tmp_path):
    text = SAMPLE_LIBERTY.read_text()
    path = tmp_path / "cut_short.lib"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(VerilogError, match="does not parse"):
        sample_model(path)


def test_ports_that_are_not_the_cell_pins_fail():
    with pytest.raises(VerilogError, match="are not the catalogue's pins"):
        verilog.render(cells.load_cell(DFRTP), CORNER, SAMPLE_LIBERTY, ("Q", "CLK", "D"))


def test_liberty_without_the_cell_fails(tmp_path):
    text = SAMPLE_LIBERTY.read_text()
    library, = children(uncommented(text), kind="library")
    path = tmp_path / "dlclkp_only.lib"
    path.write_text(cut(text, only(children(uncommented(text), library, "cell"), DFRTP)))
    with pytest.raises(VerilogError, match=f"0 cells named {DFRTP}"):
        sample_model(path)


def test_cell_without_specify_fails(tmp_path):
    source = (cells.CATALOGUE / f"{DFRTP}.toml").read_text()
    stripped = re.sub(r"^\[specify\]\n(^\w+ = .*\n)+", "", source, flags=re.M)
    assert "[specify]" in source and "[specify]" not in stripped and "slew_ns" not in stripped
    path = tmp_path / f"{DFRTP}.toml"
    path.write_text(stripped)
    cell = cells.load(path)
    assert cell.specify is None
    with pytest.raises(VerilogError, match="no \\[specify\\] point"):
        verilog.render(cell, CORNER, SAMPLE_LIBERTY)


# Short simulations of the models' functions

# Each step of a testbench waits 10 ns, past the longest made-up delay of about 3 ns

def simulate(models, name, stimulus, tmp_path, declarations=()):
    """Run a testbench that drives one instance u of a model and prints its outputs; return the lines."""
    cell = cells.load_cell(name)
    ports = kit.verilog_ports(name)
    bench = "\n".join([
        "`timescale 1ps/1ps",
        "module bench;",
        *[f"    reg {pin};" for pin in cell.inputs],
        *[f"    wire {pin};" for pin in cell.outputs],
        *[f"    {line}" for line in declarations],
        f"    {name} u ({', '.join(f'.{port}({port})' for port in ports)});",
        "    initial begin",
        *[f"        {line}" for line in stimulus],
        "        $finish;",
        "    end",
        "endmodule",
        ""])
    (tmp_path / "bench.v").write_text(bench)
    compiled = tmp_path / "bench.vvp"
    built = subprocess.run([tool("iverilog"), "-gspecify", "-s", "bench", "-o", str(compiled),
                            str(tmp_path / "bench.v"), str(models[name])], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    result = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line.strip() for line in result.stdout.splitlines() if line.startswith("at ")]
    for line in lines:
        print(f"  {name} {line}")
    return lines


def show(label, *pins):
    return f'$display("at {label}: {" ".join(f"{pin}=%b" for pin in pins)}", {", ".join(pins)});'


def test_dfbbn_set_wins_then_reset_holds_through_a_clock(catalogue_models, tmp_path):
    stimulus = [
        "CLK_N = 1; D = 1; SET_B = 0; RESET_B = 0;",
        "#10000 " + show("both low", "Q", "Q_N"),
        "SET_B = 1;",
        "#10000 " + show("set released", "Q", "Q_N"),
        "CLK_N = 0;",
        "#10000 " + show("clocked in reset", "Q", "Q_N"),
        "CLK_N = 1; RESET_B = 1;",
        "#10000 CLK_N = 0;",
        "#10000 " + show("clocked", "Q", "Q_N"),
    ]
    lines = simulate(catalogue_models, "sky130_fd_sc_hd__dfbbn_2", stimulus, tmp_path)
    assert lines == ["at both low: Q=1 Q_N=0", "at set released: Q=0 Q_N=1",
                     "at clocked in reset: Q=0 Q_N=1", "at clocked: Q=1 Q_N=0"]


def test_dlxtn_follows_while_open_and_holds_while_closed(catalogue_models, tmp_path):
    stimulus = [
        "GATE_N = 0; D = 1;",
        "#10000 " + show("open D=1", "Q"),
        "D = 0;",
        "#10000 " + show("open D=0", "Q"),
        "GATE_N = 1;",
        "#10000 D = 1;",
        "#10000 " + show("closed D=1", "Q"),
        "GATE_N = 0;",
        "#10000 " + show("reopened", "Q"),
    ]
    lines = simulate(catalogue_models, "sky130_fd_sc_hd__dlxtn_2", stimulus, tmp_path)
    assert lines == ["at open D=1: Q=1", "at open D=0: Q=0", "at closed D=1: Q=0", "at reopened: Q=1"]


def test_dlclkp_passes_the_clock_only_when_enabled_low(catalogue_models, tmp_path):
    stimulus = [
        "CLK = 0; GATE = 1;",
        "#10000 CLK = 1;",
        "#10000 " + show("enabled high", "GCLK"),
        "GATE = 0;",
        "#10000 " + show("enable dropped while high", "GCLK"),
        "CLK = 0;",
        "#10000 " + show("clock low", "GCLK"),
        "CLK = 1;",
        "#10000 " + show("disabled high", "GCLK"),
        "GATE = 1;",
        "#10000 " + show("enable raised while high", "GCLK"),
    ]
    lines = simulate(catalogue_models, "sky130_fd_sc_hd__dlclkp_4", stimulus, tmp_path)
    assert lines == ["at enabled high: GCLK=1", "at enable dropped while high: GCLK=1", "at clock low: GCLK=0",
                     "at disabled high: GCLK=0", "at enable raised while high: GCLK=0"]


def conditional_delays(text):
    """Rise and fall delay of each conditional path of the model, keyed by condition, input and sense."""
    found = {}
    for condition, source, sense, rise, fall in re.findall(
            r"^\s*if \((.+)\) \((\w+) ([+-])=> X\) = \((\d+), (\d+)\);$", text, re.M):
        found[(condition, source, sense)] = (int(rise), int(fall))
    return found


def test_xor2_takes_the_path_of_the_side_level(catalogue_models, tmp_path):
    delays = conditional_delays(catalogue_models["sky130_fd_sc_hd__xor2_1"].read_text())
    assert set(delays) == {("!B", "A", "+"), ("B", "A", "-"), ("!A", "B", "+"), ("A", "B", "-")}
    assert len({value for pair in delays.values() for value in pair}) == 8

    # Move one input at a time, and time each output edge from its input edge
    steps = [("A", 1), ("B", 1), ("A", 0), ("B", 0), ("B", 1), ("A", 1), ("B", 0), ("A", 0)]
    stimulus = ["A = 0; B = 0;", "#10000 " + show("start", "A", "B", "X")]
    for pin, level in steps:
        stimulus += [f"{pin} = {level}; start = $time;", '@(X) $display("at %0t: X=%b", $time - start, X);',
                     "#10000 " + show("settled", "A", "B", "X")]
    lines = simulate(catalogue_models, "sky130_fd_sc_hd__xor2_1", stimulus, tmp_path, ["time start;"])
    assert lines[0] == "at start: A=0 B=0 X=0"

    levels = {"A": 0, "B": 0}
    for (pin, level), edge, settled in zip(steps, lines[1::2], lines[2::2]):
        side = "B" if pin == "A" else "A"
        sense = "+" if levels[side] == 0 else "-"
        condition = f"!{side}" if levels[side] == 0 else side
        levels[pin] = level
        output = levels["A"] ^ levels["B"]
        rise, fall = delays[(condition, pin, sense)]
        assert edge == f"at {rise if output else fall}: X={output}", (pin, level)
        assert settled == f"at settled: A={levels['A']} B={levels['B']} X={output}"

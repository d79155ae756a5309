"""Clock-gated counter"""

import bisect
import copy
import dataclasses
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from lagwear import build, cells, counter, kit, ngspice, spec
from lagwear.checks import timed_paths
from lagwear.counter import CounterError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
SAMPLE_LIBERTY = ROOT / "lib" / "sample" / "tt_025C_1v80_fresh.lib"
CASES = ROOT / "tests" / "cases" / "counter"
CORNER = "tt_025C_1v80_fresh"
NAND = "sky130_fd_sc_hd__nand2_1"

# Compare within half the last digit that write_sdf -digits 4 prints, and allow
# for the six digits of the slews and loads that report_dcalc prints
SDF_TOLERANCE_NS = 0.5e-4 + 1e-6


# Cell counts

GOOD_COUNTS = {counter.CLOCK_GATE: 1, counter.FLIP_FLOP: 4, "sky130_fd_sc_hd__inv_1": 4, NAND: 5,
               "sky130_fd_sc_hd__xor2_1": 2}


def test_check_cells_passes_the_counter_count():
    counter.check_cells(GOOD_COUNTS, set(GOOD_COUNTS))


def test_check_cells_fails_a_cell_outside_the_library():
    counts = dict(GOOD_COUNTS, sky130_fd_sc_hd__buf_1=1)
    with pytest.raises(CounterError, match="outside the library: sky130_fd_sc_hd__buf_1"):
        counter.check_cells(counts, set(GOOD_COUNTS))


@pytest.mark.parametrize("gates", [0, 2])
def test_check_cells_fails_other_than_one_clock_gate(gates):
    counts = dict(GOOD_COUNTS, **{counter.CLOCK_GATE: gates})
    if gates == 0:
        del counts[counter.CLOCK_GATE]
    with pytest.raises(CounterError, match=f"holds {gates} {counter.CLOCK_GATE}, expected one"):
        counter.check_cells(counts, set(GOOD_COUNTS))


@pytest.mark.parametrize("flops", [3, 5])
def test_check_cells_fails_other_than_a_flip_flop_a_bit(flops):
    counts = dict(GOOD_COUNTS, **{counter.FLIP_FLOP: flops})
    with pytest.raises(CounterError, match=f"holds {flops} {counter.FLIP_FLOP}, expected 4"):
        counter.check_cells(counts, set(GOOD_COUNTS))


def test_library_cells_reads_the_sample_cell_names():
    assert {counter.CLOCK_GATE, counter.FLIP_FLOP} <= counter.library_cells(SAMPLE_LIBERTY)


# Net and port names

PORTS = {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
         "enable": {"direction": "input", "bits": [4]}, "count": {"direction": "output", "bits": [5, 6, 7, 8]}}


@pytest.mark.parametrize("bit, name", [(5, "count_0"), (8, "count_3"), (2, "clk"), (4, "enable"),
                                       ("0", "VGND"), ("1", "VPWR"), (9, "n9"), (27, "n27")])
def test_net_name(bit, name):
    assert counter.net_name(PORTS, bit) == name


@pytest.mark.parametrize("bit", ["x", "z"])
def test_net_name_refuses_an_undriven_constant(bit):
    with pytest.raises(CounterError, match="constant"):
        counter.net_name(PORTS, bit)


def test_port_names_expand_bus_bits_in_order():
    assert counter.port_names(PORTS) == ["clk", "rst_n", "enable", "count_0", "count_1", "count_2", "count_3"]


# OpenSTA path reports

def test_read_arrival_gives_the_endpoint_arrival_in_ns():
    assert counter.read_arrival(CASES / "hold_path.json", "_1_/D") == pytest.approx(0.5625, abs=1e-12)


@pytest.mark.parametrize("name, endpoint, message", [
    ("absent.json", "_1_/D", "no OpenSTA report"),
    ("hold_path_truncated.json", "_1_/D", "does not parse"),
    ("no_path.json", "_1_/D", "holds no path"),
    ("hold_path.json", "_4_/D", r"no single arrival at _4_/D"),
])
def test_read_arrival_fails_a_missing_or_garbled_report(name, endpoint, message):
    with pytest.raises(CounterError, match=message):
        counter.read_arrival(CASES / name, endpoint)


@pytest.mark.parametrize("text", ['{"checks": [1]}', '{"checks": [{"source_path": ["x"]}]}',
                                  '{"checks": {"source_path": []}}', '[1, 2]'])
def test_read_arrival_fails_a_report_of_the_wrong_shape(tmp_path, text):
    path = tmp_path / "path.json"
    path.write_text(text)
    with pytest.raises(CounterError):
        counter.read_arrival(path, "_1_/D")


def test_read_slack_gives_the_worst_check_in_ns(tmp_path):
    path = tmp_path / "check.json"
    path.write_text('{"checks": [{"slack": 1.25e-09}, {"slack": 2.5e-09}]}')
    assert counter.read_slack(path) == pytest.approx(1.25)


@pytest.mark.parametrize("text", ['{"checks": []}', '{"checks": [{"slack": "none"}]}', '{"checks": [{}]}', "{"])
def test_read_slack_fails_a_report_without_a_slack(tmp_path, text):
    path = tmp_path / "check.json"
    path.write_text(text)
    with pytest.raises(CounterError):
        counter.read_slack(path)


# Counter registers without the increment logic, as in the case netlists

def registers(folder):
    """The counter's clock gate and flip-flops, each bit shifted into the next."""
    instances = {"_0_": {"type": counter.CLOCK_GATE, "connections": {"CLK": [2], "GATE": [4], "GCLK": [9]}}}
    for bit in range(counter.BITS):
        instances[f"_{bit + 1}_"] = {"type": counter.FLIP_FLOP, "connections": {
            "CLK": [9], "D": [5 + (bit - 1) % counter.BITS], "Q": [5 + bit], "RESET_B": [3]}}
    return counter.Mapped(Path(folder), Path(folder) / "counter.v", instances, copy.deepcopy(PORTS),
                          {counter.CLOCK_GATE: 1, counter.FLIP_FLOP: counter.BITS})


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Build folder with the counter's cell netlists at tt_025C_1v80_fresh."""
    folder = tmp_path_factory.mktemp("build")
    ageing = spec.load(SPEC)
    corner = ageing.corner(CORNER)
    header = kit.read_header()
    for name in counter.CELLS:
        build.cell_conditions(build.extracted_path(ROOT / "build", name), build.cell_netlist_path(folder, CORNER, name),
                              cells.load_cell(name), kit.read_cell(name), corner, ageing, header)
    print(f"counter: {len(counter.CELLS)} cell netlists in {folder}")
    return folder


# STA of the case netlists

def run_case(name, tmp_path):
    mapped = dataclasses.replace(registers(tmp_path), netlist=CASES / name)
    with pytest.raises(CounterError) as caught:
        counter.run_sta(mapped, SAMPLE_LIBERTY, tmp_path, True)
    log = (tmp_path / "sta.log").read_text()
    print(f"counter: {caught.value}")
    return str(caught.value), log


def test_run_sta_fails_on_a_cell_that_the_library_lacks(tmp_path):
    assert "sky130_fd_sc_hd__buf_1" not in counter.library_cells(SAMPLE_LIBERTY)
    message, log = run_case("registers_unknown_cell.v", tmp_path)
    assert re.search(r"OpenSTA: Warning \d+: .*module sky130_fd_sc_hd__buf_1 not found", message)
    assert "LAGWEAR_DONE" in log


def test_run_sta_fails_on_a_warning_in_a_run_that_reaches_its_end(tmp_path):
    message, log = run_case("registers_unknown_port.v", tmp_path)
    assert re.search(r"OpenSTA: Warning \d+: .*instance _4_ port SET_B not found", message)
    assert "LAGWEAR_DONE" in log


def test_run_sta_fails_without_opensta(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    mapped = dataclasses.replace(registers(tmp_path), netlist=CASES / "registers_unknown_port.v")
    with pytest.raises(CounterError, match="OpenSTA"):
        counter.run_sta(mapped, SAMPLE_LIBERTY, tmp_path, True)


# ngspice measures, with the run replaced by its values

def ngspice_output(values):
    lines = [f"LAGWEAR_VALUE {name} {value:.6e}" for name, value in values.items()]
    return "\n".join(lines + ["LAGWEAR_DONE"]) + "\n"


def counted(levels, **changes):
    """ngspice values of the counter run, with the count at levels (bit 0 first) before the timed edge."""
    values = {"setup_arrival": 0.95e-9, "hold_arrival": 0.62e-9}
    values.update({f"count_{bit}_before": 1.8 * level for bit, level in enumerate(levels)})
    values.update(changes)
    return values


def simulate_with(output, netlists, tmp_path, monkeypatch):
    """Run counter.simulate on the registers with ngspice's output replaced by output."""
    decks = []

    def fake_run(text, run_dir, deck_name="deck", label=None):
        decks.append(text)
        return ngspice.parse_output(output, deck_name), 12.5

    monkeypatch.setattr(ngspice, "run_deck_timed", fake_run)
    corner = spec.load(SPEC).corner(CORNER)
    arrivals, seconds = counter.simulate(registers(tmp_path), netlists, corner, kit.read_header(), tmp_path)
    return arrivals, seconds, decks[0]


def test_simulate_gives_both_arrivals_in_ns_at_the_named_d_pins(netlists, tmp_path, monkeypatch):
    arrivals, seconds, deck = simulate_with(ngspice_output(counted((0, 1, 1, 0))), netlists, tmp_path, monkeypatch)
    assert arrivals == pytest.approx({"setup": 0.95, "hold": 0.62}, abs=1e-9)
    assert seconds == 12.5

    # Time bit 3's D (count_2 in the registers) rising and bit 0's D (count_3) falling
    assert re.search(r"meas tran m0 trig v\(clk\) val=0\.900000 td=\S+ rise=1 targ v\(xcounter\.count_2\) "
                     r"val=0\.900000 td=\S+ rise=1", deck)
    assert re.search(r"meas tran m1 trig v\(clk\) .* targ v\(xcounter\.count_3\) val=0\.900000 td=\S+ fall=1", deck)


@pytest.mark.parametrize("name", ["setup_arrival", "hold_arrival", "count_2_before"])
def test_simulate_fails_a_missing_measure(name, netlists, tmp_path, monkeypatch):
    values = counted((0, 1, 1, 0))
    del values[name]
    with pytest.raises(CounterError, match=f"ngspice printed no {name}"):
        simulate_with(ngspice_output(values), netlists, tmp_path, monkeypatch)


def test_simulate_fails_a_failed_measure(netlists, tmp_path, monkeypatch):
    output = ngspice_output(counted((0, 1, 1, 0))).replace("LAGWEAR_VALUE hold_arrival 6.200000e-10",
                                                           "LAGWEAR_FAIL hold_arrival")
    with pytest.raises(ngspice.NgspiceError, match="failed measures hold_arrival"):
        simulate_with(output, netlists, tmp_path, monkeypatch)


@pytest.mark.parametrize("levels, shown", [((1, 0, 1, 0), "0101"), ((1, 1, 1, 0), "0111"), ((0, 1, 1, 1), "1110"),
                                           ((0, 0, 0, 0), "0000")])
def test_simulate_fails_a_count_short_of_0110(levels, shown, netlists, tmp_path, monkeypatch):
    with pytest.raises(CounterError, match=f"the count stood at {shown} before the timed edge"):
        simulate_with(ngspice_output(counted(levels)), netlists, tmp_path, monkeypatch)


@pytest.mark.parametrize("volts", [0.181, 0.9, 1.619])
def test_simulate_fails_a_count_bit_between_the_rail_bands(volts, netlists, tmp_path, monkeypatch):
    with pytest.raises(CounterError, match=r"count\[1\]: .* from either rail"):
        simulate_with(ngspice_output(counted((0, 1, 1, 0), count_1_before=volts)), netlists, tmp_path, monkeypatch)


def test_simulate_takes_a_count_bit_just_inside_the_high_band(netlists, tmp_path, monkeypatch):
    values = counted((0, 1, 1, 0), count_1_before=1.621)
    arrivals, _, _ = simulate_with(ngspice_output(values), netlists, tmp_path, monkeypatch)
    assert arrivals["setup"] == pytest.approx(0.95)


def test_simulate_reads_a_count_bit_just_inside_the_low_band_as_0(netlists, tmp_path, monkeypatch):
    values = counted((0, 1, 1, 0), count_1_before=0.179)
    with pytest.raises(CounterError, match="the count stood at 0100 before the timed edge"):
        simulate_with(ngspice_output(values), netlists, tmp_path, monkeypatch)


# Counter mapped onto the sample library

def test_map_design_fails_without_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CounterError, match="yosys is not installed"):
        counter.map_design(SAMPLE_LIBERTY, tmp_path / "counter")


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter")
    result = counter.map_design(SAMPLE_LIBERTY, folder)
    print(f"counter: mapped onto {SAMPLE_LIBERTY.name}: {result.counts}")
    return result


@pytest.fixture(scope="module")
def timed(mapped):
    """Named-path arrivals of the mapped counter; run_sta writes counter.sdf beside them."""
    arrivals, slacks = counter.run_sta(mapped, SAMPLE_LIBERTY, mapped.folder,
                                       timed_paths.has_checks(SAMPLE_LIBERTY))
    print(f"counter: OpenSTA arrivals {arrivals}, worst slacks {slacks}")
    assert set(slacks) == {"setup", "hold"}
    return arrivals


def test_mapping_holds_the_counter_cells(mapped):
    assert set(mapped.counts) <= set(counter.CELLS)
    assert mapped.counts[counter.CLOCK_GATE] == 1 and mapped.counts[counter.FLIP_FLOP] == counter.BITS
    assert sum(mapped.counts.values()) == len(mapped.cells)
    assert len({mapped.register(bit) for bit in range(counter.BITS)}) == counter.BITS


def test_run_sta_reports_both_named_paths_and_writes_the_sdf(mapped, timed):
    assert 0 < timed["hold"] < timed["setup"]
    for name in ("setup_path.json", "hold_path.json", "setup_check.json", "hold_check.json", "counter.sdf"):
        assert (mapped.folder / name).is_file(), name
    assert "(DESIGN \"counter\")" in (mapped.folder / "counter.sdf").read_text()


# Transistor-level counter

def subckt_line(path, name):
    """Port names of a .subckt line, with its + continuations."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"{path}: no .subckt {name}"
    return match.group(1).split()


def test_spice_text_names_each_port_in_subckt_order(mapped, netlists):
    text = counter.spice_text(mapped, netlists, CORNER)
    lines = text.splitlines()
    top = lines[1].split()
    assert top[:2] == [".subckt", "counter"] and lines[-1] == ".ends counter"
    assert top[-4:] == list(counter.SUPPLIES)
    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("X")}
    assert len(instances) == len(mapped.cells)

    # Give each Yosys bit one net, the counter's own port net for a port bit
    nets = {}
    port_bits = [bit for port in mapped.ports.values() for bit in port["bits"]]
    assert len(port_bits) == len(top) - 6
    for bit, net in zip(port_bits, top[2:-4]):
        nets[bit] = net
    for name, cell in mapped.cells.items():
        words = instances[f"X{name.strip('_')}"]
        ports = subckt_line(build.cell_netlist_path(netlists, CORNER, cell["type"]), cell["type"])
        assert words[-1] == cell["type"] and len(words) == len(ports) + 1, name
        for port, net in zip(ports, words[:-1]):
            if port in counter.SUPPLIES:
                assert net == port, f"{name}/{port}"
                continue
            (bit,) = cell["connections"][port]
            assert nets.setdefault(bit, net) == net, f"{name}/{port}"
    assert len(set(nets.values())) == len(nets)
    assert not set(nets.values()) & set(counter.SUPPLIES)


def changed_copy(mapped, cell_type):
    """A copy of the mapping, and the connections of its first instance of cell_type."""
    instances = copy.deepcopy(mapped.cells)
    name = next(name for name, cell in sorted(instances.items()) if cell["type"] == cell_type)
    return dataclasses.replace(mapped, cells=instances), name, instances[name]["connections"]


def test_spice_text_fails_an_unconnected_cell_port(mapped, netlists):
    changed, name, connections = changed_copy(mapped, counter.FLIP_FLOP)
    del connections["D"]
    with pytest.raises(CounterError, match=f"{name}: port D of {counter.FLIP_FLOP} is not connected"):
        counter.spice_text(changed, netlists, CORNER)


def test_spice_text_fails_a_port_that_the_cell_lacks(mapped, netlists):
    changed, name, connections = changed_copy(mapped, counter.CLOCK_GATE)
    connections["SCE"] = connections["GATE"]
    with pytest.raises(CounterError, match=f"{name}: {counter.CLOCK_GATE} has no port SCE"):
        counter.spice_text(changed, netlists, CORNER)


# Liberty tables, read and interpolated for the SDF hand check

def word(value):
    return str(getattr(value, "value", value)).strip('"')


def interpolate(axes, values, point):
    """Bilinear value of a table at point, extending the end intervals past the grid."""
    weights = []
    for axis, x in zip(axes, point):
        low = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
        fraction = (x - axis[low]) / (axis[low + 1] - axis[low])
        weights.append(((low, 1.0 - fraction), (low + 1, fraction)))
    if len(axes) == 1:
        return sum(weight * values[index] for index, weight in weights[0])
    return sum(row_weight * column_weight * values[row][column]
               for row, row_weight in weights[0] for column, column_weight in weights[1])


def test_interpolate_off_the_grid_in_both_axes_and_in_the_last_interval():
    # Use a bilinear surface, which the interpolation must return exactly at every point
    def surface(x, y):
        return 0.3 + 2.0 * x + 0.7 * y + 5.0 * x * y

    rows, columns = [0.01, 0.1, 0.5], [0.001, 0.01, 0.1]
    values = [[surface(x, y) for y in columns] for x in rows]
    assert len({value for row in values for value in row}) == 9
    for x, y in [(0.05, 0.004), (0.3, 0.05), (0.45, 0.09), (0.1, 0.01), (0.6, 0.2)]:
        assert interpolate([rows, columns], values, (x, y)) == pytest.approx(surface(x, y), rel=1e-12)
    assert interpolate([rows], [1.0, 2.0, 4.0], (0.3,)) == pytest.approx(3.0)


class Tables:
    """Timing tables of one Liberty library."""

    def __init__(self, path):
        self.library = parse_liberty(Path(path).read_text())
        self.templates = {word(group.args[0]): group for group in self.library.get_groups("lu_table_template")}

    def timing(self, cell_name, pin_name, related, timing_type=None):
        cell = next(group for group in self.library.get_groups("cell") if word(group.args[0]) == cell_name)
        pin = next(group for group in cell.get_groups("pin") if word(group.args[0]) == pin_name)
        found = [group for group in pin.get_groups("timing") if word(group.get("related_pin")) == related
                 and (timing_type is None or word(group.get("timing_type")) == timing_type)]
        assert len(found) == 1, f"{cell_name} {pin_name} from {related}: {len(found)} timing groups"
        return found[0]

    def value(self, timing, table_name, point):
        """Table value at point, a mapping of Liberty variable names to values."""
        table = timing.get_group(table_name)
        template = self.templates[word(table.args[0])]
        variables = [word(template[name]) for name in ("variable_1", "variable_2") if template.get(name)]
        axes = []
        for number, _ in enumerate(variables, start=1):
            source = table if table.get(f"index_{number}") is not None else template
            axes.append([float(x) for x in source.get_array(f"index_{number}")[0]])
        values = table.get_array("values")
        rows = [float(x) for x in values[0]] if len(variables) == 1 else [[float(x) for x in row] for row in values]
        return interpolate(axes, rows, [point[name] for name in variables])


# SDF entries

EDGES = {"^": "rise", "v": "fall"}
CHECK_KINDS = ("SETUP", "HOLD", "RECOVERY", "REMOVAL")
IOPATH = re.compile(r"^\(IOPATH (\S+) (\S+) \(([^()]*)\) \(([^()]*)\)\)$")
CHECK = re.compile(r"^\((\w+) \((posedge|negedge) (\S+)\) \((posedge|negedge) (\S+)\) \(([^()]*)\)\)$")


def triple(text):
    """Minimum and maximum of an SDF triple, or None where it is empty."""
    if not text:
        return None
    low, typical, high = text.split(":")
    assert typical == "", text
    return {"min": float(low), "max": float(high)}


def read_sdf(path):
    """IOPATH and timing check entries of each instance."""
    entries = {}
    instance, section = None, None
    for line in (line.strip() for line in Path(path).read_text().splitlines()):
        if match := re.match(r"^\(INSTANCE ?(\S*)\)$", line):
            instance = match.group(1)
            entries[instance] = {"iopaths": [], "checks": []}
        elif line in ("(CELL", "(DELAY", "(ABSOLUTE", "(TIMINGCHECK"):
            section = line
        elif section == "(ABSOLUTE" and line.startswith("(IOPATH"):
            match = IOPATH.match(line)
            assert match, f"unparsed SDF line {line!r}"
            source, sink, rise, fall = match.groups()
            entries[instance]["iopaths"].append({"from": source, "to": sink, "rise": triple(rise),
                                                 "fall": triple(fall)})
        elif section == "(TIMINGCHECK" and line.startswith("("):
            match = CHECK.match(line)
            assert match and match.group(1) in CHECK_KINDS, f"the hand check reads no SDF check {line!r}"
            kind, constrained_edge, constrained, related_edge, related, values = match.groups()
            entries[instance]["checks"].append({
                "kind": kind, "pin": constrained, "edge": constrained_edge, "related": related,
                "related_edge": related_edge, "value": triple(values)})
    return entries


# Delay calculation that OpenSTA reports, run without the SDF

DCALC_EDGE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
DCALC_VALUE = re.compile(r"\b(input_net_transition|total_output_net_capacitance|related_pin_transition|"
                         r"constrained_pin_transition|PVT scale factor) = (\S+)")


def report_dcalc(mapped, arcs, folder):
    """Edge blocks of report_dcalc for each arc, in the minimum and maximum analyses."""
    settings = {"liberty": SAMPLE_LIBERTY, "netlist": mapped.netlist.resolve(), "period_ns": counter.PERIOD_NS,
                "slew_ns": counter.SLEW_NS, "load_pf": counter.LOAD_PF, "reset_delay_ns": counter.RESET_RELEASE_NS,
                "arcs": " ".join(f"{{{source} {sink}}}" for source, sink in arcs)}
    script = "".join(f"set {name} {{{value}}}\n" for name, value in settings.items())
    (folder / "dcalc.tcl").write_text(script + f"source {{{CASES / 'dcalc.tcl'}}}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", "dcalc.tcl"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "dcalc.log").write_text(output)
    flagged = [line for line in output.splitlines() if re.match(r"^(Warning|Error)\b", line.strip())]
    assert result.returncode == 0 and not flagged and "DCALC_DONE" in output, flagged or output[-500:]

    blocks = []
    arc, arc_type, block = None, None, None
    for line in output.splitlines():
        if match := re.match(r"^DCALC (\S+) (\S+) (min|max)$", line):
            arc, block = match.groups(), None
        elif line.startswith("Arc type: "):
            arc_type = line.split(": ", 1)[1].strip()
        elif match := DCALC_EDGE.match(line):
            source, source_edge, sink, sink_edge = match.groups()
            block = {"from": arc[0], "to": arc[1], "analysis": arc[2], "type": arc_type,
                     "from_edge": EDGES[source_edge], "to_edge": EDGES[sink_edge]}
            assert arc[0].endswith(f"/{source}") and arc[1].endswith(f"/{sink}"), line
            blocks.append(block)
        elif block is not None:
            # Keep the delay or check table's figures, which come ahead of the slew table's
            for name, number in DCALC_VALUE.findall(line):
                block.setdefault(name, float(number))
    return blocks


@pytest.fixture(scope="module")
def hand_check(mapped, timed, tmp_path_factory):
    """SDF entries, OpenSTA's delay calculation and the Liberty tables of three instances."""
    flop = mapped.register(counter.BITS - 1)
    gate = next(name for name, cell in mapped.cells.items() if cell["type"] == counter.CLOCK_GATE)
    nands = sorted(name for name, cell in mapped.cells.items() if cell["type"] == NAND)
    assert nands, f"the mapped counter holds no {NAND}"
    instances = {flop: counter.FLIP_FLOP, gate: counter.CLOCK_GATE, nands[0]: NAND}

    sdf = read_sdf(mapped.folder / "counter.sdf")
    arcs = set()
    for instance in instances:
        entries = sdf[instance]
        arcs.update((f"{instance}/{path['from']}", f"{instance}/{path['to']}") for path in entries["iopaths"])
        arcs.update((f"{instance}/{check['related']}", f"{instance}/{check['pin']}") for check in entries["checks"])
    blocks = report_dcalc(mapped, sorted(arcs), tmp_path_factory.mktemp("dcalc"))
    print(f"counter: hand check of {', '.join(f'{name} ({kind})' for name, kind in instances.items())}, "
          f"{len(arcs)} arcs, {len(blocks)} report_dcalc edges")
    return sdf, blocks, Tables(SAMPLE_LIBERTY), instances


def compared(sdf_value, expected, label, misses):
    print(f"counter: {label}: SDF {sdf_value:.4f}, Liberty table {expected:.6f}")
    if abs(sdf_value - expected) > SDF_TOLERANCE_NS:
        misses.append(label)


def iopath_misses(sdf, blocks, tables, instances):
    """IOPATH values that differ from the Liberty table, and the arcs compared."""
    misses, arcs = [], set()
    for instance, cell in instances.items():
        assert sdf[instance]["iopaths"], f"{instance}: no IOPATH"
        for path in sdf[instance]["iopaths"]:
            source, sink = f"{instance}/{path['from']}", f"{instance}/{path['to']}"
            timing = tables.timing(cell, path["to"], path["from"])
            arcs.add((cell, path["from"], path["to"]))
            for edge in ("rise", "fall"):
                for analysis in ("min", "max"):
                    found = [block for block in blocks if (block["from"], block["to"], block["analysis"],
                                                           block["to_edge"]) == (source, sink, analysis, edge)]
                    label = f"IOPATH {source} {sink} {edge} {analysis}"

                    # Leave the edge empty where OpenSTA times no arc to it, as for RESET_B to Q rising
                    if path[edge] is None:
                        if found:
                            misses.append(f"{label} empty")
                        continue
                    assert len(found) == 1, f"{label}: {len(found)} report_dcalc edges"
                    block = found[0]
                    expected = block["PVT scale factor"] * tables.value(timing, f"cell_{edge}", block)
                    compared(path[edge][analysis], expected, label, misses)
    return misses, arcs


def check_misses(sdf, blocks, tables, instances):
    """Timing check values that differ from the Liberty table, and the check kinds compared."""
    misses, kinds = [], set()
    for instance, cell in instances.items():
        for check in sdf[instance]["checks"]:
            related, pin = f"{instance}/{check['related']}", f"{instance}/{check['pin']}"
            edge = "rise" if check["edge"] == "posedge" else "fall"
            related_edge = "rise" if check["related_edge"] == "posedge" else "fall"
            timing_type = f"{check['kind'].lower()}_{'rising' if related_edge == 'rise' else 'falling'}"
            timing = tables.timing(cell, check["pin"], check["related"], timing_type)
            found = [block for block in blocks if (block["from"], block["to"], block["type"], block["from_edge"],
                                                   block["to_edge"]) == (related, pin, check["kind"].lower(),
                                                                         related_edge, edge)]

            # OpenSTA reports a setup check in the maximum analysis and a hold check in the minimum
            assert found, f"{check['kind']} {pin} {edge}: no report_dcalc edge"
            for block in found:
                label = f"{check['kind']} {check['edge']} {pin} {block['analysis']}"
                expected = block["PVT scale factor"] * tables.value(timing, f"{edge}_constraint", block)
                compared(check["value"][block["analysis"]], expected, label, misses)
            kinds.add(check["kind"])
    return misses, kinds


def test_sdf_iopaths_are_the_liberty_tables_at_the_reported_slew_and_load(hand_check):
    sdf, blocks, tables, instances = hand_check
    misses, arcs = iopath_misses(sdf, blocks, tables, instances)
    assert misses == []

    # Cover each arc kind, with RESET_B to Q falling alone
    assert {(counter.FLIP_FLOP, "CLK", "Q"), (counter.FLIP_FLOP, "RESET_B", "Q"), (counter.CLOCK_GATE, "CLK", "GCLK"),
            (NAND, "A", "Y")} <= arcs
    flop = next(instance for instance, cell in instances.items() if cell == counter.FLIP_FLOP)
    reset = next(path for path in sdf[flop]["iopaths"] if path["from"] == "RESET_B")
    assert reset["rise"] is None and reset["fall"] is not None


def test_sdf_timing_checks_are_the_liberty_tables_at_the_reported_slews(hand_check):
    sdf, blocks, tables, instances = hand_check
    misses, kinds = check_misses(sdf, blocks, tables, instances)
    assert misses == []
    held = {check["kind"] for entries in sdf.values() for check in entries["checks"]}
    assert held and held <= kinds, f"the hand check covers {sorted(kinds)} of {sorted(held)}"


def test_hand_check_misses_swapped_sdf_edges(hand_check, mapped, tmp_path):
    sdf, blocks, tables, instances = hand_check

    # Swap the rise and fall of each clock-to-Q IOPATH and the edges of each setup check in a copy
    text = (mapped.folder / "counter.sdf").read_text()
    text, paths = re.subn(r"\(IOPATH CLK Q (\([^()]*\)) (\([^()]*\))\)", r"(IOPATH CLK Q \2 \1)", text)
    text = text.replace("(SETUP (posedge", "(SETUP (swapped").replace("(SETUP (negedge", "(SETUP (posedge")
    text = text.replace("(SETUP (swapped", "(SETUP (negedge")
    (tmp_path / "swapped.sdf").write_text(text)
    swapped = read_sdf(tmp_path / "swapped.sdf")
    assert paths == counter.BITS

    flop = next(instance for instance, cell in instances.items() if cell == counter.FLIP_FLOP)
    misses, _ = iopath_misses(swapped, blocks, tables, instances)
    assert sorted(misses) == sorted(f"IOPATH {flop}/CLK {flop}/Q {edge} {analysis}"
                                    for edge in ("rise", "fall") for analysis in ("min", "max"))
    misses, _ = check_misses(swapped, blocks, tables, instances)
    assert misses and all(miss.startswith("SETUP ") for miss in misses)
    assert {miss.split()[1] for miss in misses} == {"posedge", "negedge"}

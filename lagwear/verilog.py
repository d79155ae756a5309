"""Verilog cell models with specify blocks"""

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
from liberty.parser import parse_liberty

from lagwear import __version__, kit
from lagwear import cells as catalogue
from lagwear.errors import LagwearError
from lagwear.tables import Table

TEMPLATES = Path(__file__).resolve().parent / "templates"
SUPPLIES = (("supply1", "VPWR"), ("supply0", "VGND"), ("supply1", "VPB"), ("supply0", "VNB"))

# Pair the two limits of a timing check, each by the Liberty timing_type of its table
CHECK_PAIRS = {"setup": ("hold", "$setuphold"), "recovery": ("removal", "$recrem")}
SINGLE_CHECKS = {"setup": "$setup", "hold": "$hold", "recovery": "$recovery", "removal": "$removal"}
DATA_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
BOTH_ACTIVE = {"H": "1'b1", "L": "1'b0", "X": "1'bx"}


class VerilogError(LagwearError, RuntimeError):
    pass


@dataclass(frozen=True)
class Timing:
    """One timing group of a Liberty pin, with its tables."""
    pin: str
    related_pin: str
    timing_type: str
    when: str
    tables: dict

    @property
    def key(self):
        base = f"{self.pin}.{self.related_pin}.{self.timing_type}"
        return f"{base}.{self.when}" if self.when else base


def _plain(value):
    return str(getattr(value, "value", value)).strip('"')


def read_timings(path, cell_name):
    """Every timing group of one cell in a Liberty file, keyed by pin, related pin, type and when."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except FileNotFoundError as error:
        raise VerilogError(f"{path}: no such Liberty file") from error
    except Exception as error:
        raise VerilogError(f"{path}: the Liberty text does not parse: {error}") from error
    found = [cell for cell in library.get_groups("cell") if cell.args and _plain(cell.args[0]) == cell_name]
    if len(found) != 1:
        raise VerilogError(f"{path}: {len(found)} cells named {cell_name}, expected one")

    timings = {}
    for pin in found[0].get_groups("pin"):
        for group in pin.get_groups("timing"):
            tables = {}
            for table in group.groups:
                try:
                    index_1 = tuple(float(value) for value in table.get_array("index_1")[0])
                    index_2 = tuple(float(value) for value in table.get_array("index_2")[0])
                    values = tuple(tuple(float(value) for value in row) for row in table.get_array("values"))
                    tables[table.group_name] = Table(index_1, index_2, values)
                except Exception as error:
                    raise VerilogError(f"{path}: {cell_name} pin {_plain(pin.args[0])} "
                                       f"{table.group_name} is not a table: {error}") from error
            timing = Timing(_plain(pin.args[0]), _plain(group["related_pin"]), _plain(group["timing_type"]),
                            _plain(group["when"]) if group["when"] is not None else "", tables)
            if timing.key in timings:
                raise VerilogError(f"{path}: {cell_name} holds two timing groups {timing.key}")
            timings[timing.key] = timing
    return timings


def picoseconds(table, x, y):
    """Table value at one point in whole ps, kept inside the range of the table's values."""
    value = table.at(x, y) * 1000.0
    least = min(min(row) for row in table.values) * 1000.0
    greatest = max(max(row) for row in table.values) * 1000.0
    rounded = round(value)
    if rounded > greatest:
        rounded = math.floor(greatest)
    if rounded < least:
        rounded = math.ceil(least)
    if not least <= rounded <= greatest:
        raise VerilogError(f"no whole ps lies in the table's range {least:.3f} to {greatest:.3f} ps")
    return int(rounded)


def expression(tree, names=None):
    """Verilog text of a catalogue expression tree, fully bracketed."""
    names = names or {}
    kind = tree[0]
    if kind == "pin":
        return names.get(tree[1], tree[1])
    if kind == "constant":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "not":
        return f"!{expression(tree[1], names)}"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({expression(tree[1], names)} {operator} {expression(tree[2], names)})"


def _edge(expression_text, where):
    tree = catalogue.parse_expression(expression_text, where)
    if tree[0] == "pin":
        return "posedge", tree[1]
    if tree[0] == "not" and tree[1][0] == "pin":
        return "negedge", tree[1][1]
    raise VerilogError(f"{where}: {expression_text!r} is not one pin or its inverse")


def _condition(text, where):
    return expression(catalogue.parse_expression(text, where)) if text else ""


def storage(cell):
    """What the template needs to write the cell's function."""
    where = f"{cell.path}"
    if cell.kind == "combinational":
        return {"kind": "combinational"}
    if cell.kind == "clock_gate":
        if cell.clock_gating != "latch_posedge":
            raise VerilogError(f"{where}: clock gate {cell.clock_gating!r} is not written")
        clock = [pin.name for pin in cell.pins if "clock_gate_clock_pin" in pin.flags]
        enable = [pin.name for pin in cell.pins if "clock_gate_enable_pin" in pin.flags]
        latch = [pin.name for pin in cell.pins if pin.direction == "internal"]
        if len(clock) != 1 or len(enable) != 1 or len(latch) != 1:
            raise VerilogError(f"{where}: a clock gate needs one clock, one enable and one internal pin")
        return {"kind": "clock_gate", "clock": clock[0], "enable": enable[0], "latch": latch[0]}

    group = cell.groups.get(cell.kind)
    if cell.kind not in ("ff", "latch") or group is None:
        raise VerilogError(f"{where}: kind {cell.kind!r} has no Verilog model")
    true_name, inverse_name = group["variables"]
    variables = {"true": true_name, "inverse": inverse_name}
    result = {"kind": cell.kind, **variables}

    # Translate the clear and preset conditions
    asynchronous = []
    for name in ("clear", "preset"):
        if name in group:
            tree = catalogue.parse_expression(group[name], f"{where}: {name}")
            result[f"{name}_when"] = expression(tree)
            asynchronous += [pin for pin in catalogue.expression_pins(tree) if pin not in asynchronous]
    if "clear_when" in result and "preset_when" in result:
        levels = [group.get(f"clear_preset_var{number}", "") for number in (1, 2)]
        if not all(level in BOTH_ACTIVE for level in levels):
            raise VerilogError(f"{where}: clear_preset_var1 and var2 must each be H, L or X")
        result["both"] = [BOTH_ACTIVE[level] for level in levels]
    result["asynchronous"] = asynchronous

    # Translate the clock and the data
    if cell.kind == "ff":
        result["edge"], result["clock"] = _edge(group["clocked_on"], f"{where}: clocked_on")
        data_text = group["next_state"]
    else:
        tree = catalogue.parse_expression(group["enable"], f"{where}: enable")
        result["enable"] = expression(tree)
        result["enable_pins"] = catalogue.expression_pins(tree)
        data_text = group["data_in"]
    data_tree = catalogue.parse_expression(data_text, f"{where}: data")
    result["data"] = expression(data_tree)
    result["data_pins"] = catalogue.expression_pins(data_tree)
    return result


def _data_pin(cell, state):
    pins = [pin for pin in state.get("data_pins", []) if pin in cell.inputs]
    if not pins:
        raise VerilogError(f"{cell.path}: the data of {cell.name} names no input")
    return pins[0]


def _path(cell, arc, timing, state, point):
    """One specify path of a delay arc, with its rise and fall values in ps."""
    values = {}
    for name in ("cell_rise", "cell_fall"):
        if name in timing.tables:
            values[name] = picoseconds(timing.tables[name], point.slew_ns, point.load_pf)
    if not values:
        raise VerilogError(f"{cell.name} {arc.key}: the library holds no cell_rise or cell_fall")
    delays = (f"({values['cell_rise']}, {values['cell_fall']})" if len(values) == 2
              else str(next(iter(values.values()))))
    condition = f"if ({_condition(arc.when, f'{cell.path}: when')}) " if arc.when else ""

    if arc.timing_type == "combinational":
        polarity = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}[arc.timing_sense]
        return f"{condition}({arc.related_pin} {polarity}=> {arc.pin}) = {delays};", values
    if arc.timing_type in ("rising_edge", "falling_edge"):
        edge = "posedge" if arc.timing_type == "rising_edge" else "negedge"
        function = catalogue.parse_expression(cell.pin(arc.pin).function, f"{cell.path}: function")
        polarity = "-" if function == ("pin", state["inverse"]) else "+"
        return (f"{condition}({edge} {arc.related_pin} => ({arc.pin} {polarity}: {_data_pin(cell, state)})) "
                f"= {delays};"), values
    if arc.timing_type in ("clear", "preset"):
        edges = {case.edge_level for case in arc.cases}
        outputs = {case.output for case in arc.cases}
        if len(edges) != 1 or len(outputs) != 1:
            raise VerilogError(f"{cell.name} {arc.key}: a {arc.timing_type} arc needs one edge and one output edge")
        edge = "posedge" if edges.pop() else "negedge"
        level = "1'b1" if outputs.pop() == "rise" else "1'b0"
        return f"{condition}({edge} {arc.related_pin} => ({arc.pin} +: {level})) = {delays};", values
    raise VerilogError(f"{cell.name} {arc.key}: timing_type {arc.timing_type} has no specify path")


def _checks(cell, timings, point):
    """Timing checks of the constraint tables present, and the tables left out."""
    found = {}
    left_out = []
    for constraint in cell.constraints:
        kind, related_edge = constraint.timing_type.split("_")
        timing = timings.get(constraint.key)
        for table_name in sorted({case.table for case in constraint.cases}, key=list(DATA_EDGES).index):
            if timing is None or table_name not in timing.tables:
                left_out.append(f"{constraint.key} {table_name}")
                continue
            value = picoseconds(timing.tables[table_name], point.slew_ns, point.slew_ns)
            group = (constraint.pin, constraint.related_pin, related_edge, table_name)
            found.setdefault(group, {})[kind] = value

    checks = []
    for (pin, related_pin, related_edge, table_name), limits in found.items():
        data = f"{DATA_EDGES[table_name]} {pin}"
        reference = f"{'posedge' if related_edge == 'rising' else 'negedge'} {related_pin}"
        for first, (second, task) in CHECK_PAIRS.items():
            if first in limits and second in limits:
                if first == "setup":
                    checks.append(f"{task}({reference}, {data}, {limits.pop(first)}, {limits.pop(second)});")
                else:
                    checks.append(f"{task}({data}, {reference}, {limits.pop(first)}, {limits.pop(second)});")
        for kind, value in limits.items():
            task = SINGLE_CHECKS[kind]
            if kind in ("setup", "recovery", "removal"):
                checks.append(f"{task}({data}, {reference}, {value});")
            else:
                checks.append(f"{task}({reference}, {data}, {value});")
    return checks, left_out


def render(cell, corner_name, liberty_path, ports=None):
    """Text of one cell's model at one corner, from that corner's Liberty file."""
    point = cell.specify
    if point is None:
        raise VerilogError(f"{cell.path}: no [specify] point")
    ports = ports or kit.verilog_ports(cell.name)
    if set(ports) != set(cell.inputs) | set(cell.outputs):
        raise VerilogError(f"{cell.name}: the kit's ports {list(ports)} are not the catalogue's pins")
    timings = read_timings(liberty_path, cell.name)
    state = storage(cell)

    # Write one path a delay arc
    paths = []
    missing = []
    for arc in cell.arcs:
        if arc.key not in timings:
            missing.append(arc.key)
            continue
        text, _ = _path(cell, arc, timings[arc.key], state, point)
        paths.append(text)
    checks, left_out = _checks(cell, timings, point)

    # Name the outputs' drivers
    names = {}
    if state["kind"] in ("ff", "latch"):
        names = {state["true"]: state["true"], state["inverse"]: state["inverse"]}
    outputs = []
    for pin in cell.pins:
        if pin.direction != "output":
            continue
        text = pin.function or pin.state_function
        tree = catalogue.parse_expression(text, f"{cell.path}: pin {pin.name}")
        outputs.append({"name": pin.name, "expression": expression(tree, names)})

    header = [
        f"{cell.name} at corner {corner_name}",
        f"Generated by lagwear {__version__} (lagwear verilog) from {liberty_path}. Do not edit.",
        f"Each path delay is the table value at input slew {point.slew_ns:g} ns and load "
        f"{point.load_pf:g} pF, and each timing check",
        f"the constraint table's value with both slews at {point.slew_ns:g} ns, interpolated "
        f"bilinearly and rounded to whole ps.",
    ]
    if missing:
        header.append("No path for these delay arcs, which this corner's library does not hold:")
        header += [f"    {key}" for key in missing]
    if left_out:
        header.append("No check for these constraint tables, which this corner's library does not hold:")
        header += [f"    {table}" for table in left_out]
    return jinja_environment().get_template("cell.v.j2").render(
        header=header, module=cell.name, ports=ports,
        directions=[("output" if port in cell.outputs else "input", port) for port in ports],
        supplies=SUPPLIES, state=state, inputs=cell.inputs, outputs=outputs, paths=paths, checks=checks)


def jinja_environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def model_path(out, corner_name, cell_name):
    return Path(out) / "verilog" / corner_name / f"{cell_name}.v"


def liberty_path(out, corner_name, cell_name):
    return Path(out) / "liberty" / corner_name / f"{cell_name}.lib"


def write_models(cell_names, corner_names, out="build"):
    """Write the model of every cell at every corner from the Liberty files under out."""
    written = []
    for cell_name in cell_names:
        cell = catalogue.load_cell(cell_name)
        ports = kit.verilog_ports(cell.name)
        for corner_name in corner_names:
            text = render(cell, corner_name, liberty_path(out, corner_name, cell_name), ports)
            target = model_path(out, corner_name, cell_name)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
            written.append(target)
            print(f"  wrote {target}", flush=True)
    return written

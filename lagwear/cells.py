"""Cell catalogue"""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lagwear.errors import LagwearError

CATALOGUE = Path(__file__).resolve().parent.parent / "cells"

TIMING_TYPES = {
    "combinational", "rising_edge", "falling_edge", "clear", "preset",
    "three_state_enable", "three_state_disable",
}
CONSTRAINT_TYPES = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
}
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}


class CatalogueError(LagwearError, ValueError):
    pass


_TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\s+|.")


def parse_vector(text, where):
    """Read 'A=1 B=0' into an ordered dict of pin levels."""
    levels = {}
    for word in text.split():
        pin, _, level = word.partition("=")
        if not pin or level not in ("0", "1"):
            raise CatalogueError(f"{where}: bad pin level {word!r} in {text!r}")
        if pin in levels:
            raise CatalogueError(f"{where}: pin {pin} set twice in {text!r}")
        levels[pin] = int(level)
    return levels


PIN_FLAGS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")
NEXTSTATE_TYPES = {"data", "preload", "clear", "load", "scan_in", "scan_enable"}


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    clock: bool = False
    function: str = ""
    capacitance_state: dict = field(default_factory=dict)
    state_function: str = ""
    internal_node: str = ""
    nextstate_type: str = ""
    flags: tuple = ()


@dataclass(frozen=True)
class Case:
    """One output edge of an arc, with the sequences that set each side state."""
    output: str
    start: dict
    steps: tuple
    sides: tuple
    edge_pin: str
    edge_level: int

    def sequences(self):
        for side in self.sides:
            yield (self.start,) + self.steps + side


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    cases: tuple

    @property
    def key(self):
        base = f"{self.pin}.{self.related_pin}.{self.timing_type}"
        return f"{base}.{self.when}" if self.when else base


CONSTRAINT_RULES = {"push_out", "hold_level"}
CONSTRAINT_TABLES = {"rise_constraint": 1, "fall_constraint": 0}


@dataclass(frozen=True)
class ConstraintCase:
    """One constrained edge of a constraint arc, with its pass rule."""
    table: str
    start: dict
    steps: tuple
    sides: tuple
    edge_pin: str
    edge_level: int
    related_pin: str
    related_level: int
    rule: str
    output: str
    level: int
    trigger: str

    def sequences(self):
        for side in self.sides:
            yield (self.start,) + self.steps + side


@dataclass(frozen=True)
class Constraint:
    pin: str
    related_pin: str
    timing_type: str
    cases: tuple = ()

    @property
    def key(self):
        return f"{self.pin}.{self.related_pin}.{self.timing_type}"

    @property
    def before(self):
        """True where the constrained edge comes before the related edge (setup, recovery)."""
        return self.timing_type.startswith(("setup", "recovery"))


@dataclass(frozen=True)
class SpecifyPoint:
    """Input slew and output load of every value in the cell's Verilog specify block."""
    slew_ns: float
    load_pf: float


@dataclass(frozen=True)
class Cell:
    name: str
    footprint: str
    kind: str
    pins: tuple
    arcs: tuple
    constraints: tuple
    groups: dict
    path: Path
    clock_gating: str = ""
    specify: SpecifyPoint = None

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise CatalogueError(f"{self.path}: no pin {name}")


def _require(table, key, where):
    if key not in table:
        raise CatalogueError(f"{where}: missing key {key!r}")
    return table[key]


def _check_keys(table, allowed, where):
    unknown = set(table) - set(allowed)
    if unknown:
        raise CatalogueError(f"{where}: unknown key {sorted(unknown)[0]!r}")


def _read_case(table, inputs, where):
    _check_keys(table, {"output", "start", "steps", "sides", "edge"}, where)
    output = _require(table, "output", where)
    if output not in ("rise", "fall"):
        raise CatalogueError(f"{where}: output must be rise or fall, not {output!r}")
    start = parse_vector(_require(table, "start", where), where)
    if set(start) != set(inputs):
        raise CatalogueError(f"{where}: start must set every input {sorted(inputs)}")
    steps = tuple(parse_vector(text, where) for text in table.get("steps", []))
    sides = tuple(
        tuple(parse_vector(text, where) for text in side)
        for side in table.get("sides", [[]]))
    if not sides:
        raise CatalogueError(f"{where}: sides is empty, so the case has no sequence")
    edge = parse_vector(_require(table, "edge", where), where)
    if len(edge) != 1:
        raise CatalogueError(f"{where}: edge must move one pin")
    (edge_pin, edge_level), = edge.items()
    for vector in steps + tuple(vector for side in sides for vector in side):
        for pin in vector:
            if pin not in inputs:
                raise CatalogueError(f"{where}: {pin} is not an input")
    return Case(output, start, steps, sides, edge_pin, edge_level)


def parse_expression(expression, where="expression"):
    """Tree of a Liberty boolean expression, with Liberty's precedence."""
    tokens = [token for token in _TOKEN.findall(expression) if not token.isspace()]
    if "".join(tokens) != "".join(expression.split()):
        raise CatalogueError(f"{where}: cannot read {expression!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        tree = both()
        while peek() in ("|", "+"):
            take()
            tree = ("or", tree, both())
        return tree

    def both():
        tree = exclusive()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            tree = ("and", tree, exclusive())
        return tree

    def exclusive():
        tree = single()
        while peek() == "^":
            take()
            tree = ("xor", tree, single())
        return tree

    def single():
        token = take() if peek() is not None else None
        if token == "!":
            tree = ("not", single())
        elif token == "(":
            tree = either()
            if take() != ")":
                raise CatalogueError(f"{where}: unbalanced {expression!r}")
        elif token in ("0", "1"):
            tree = ("constant", token == "1")
        elif token is not None and token[0].isalpha():
            tree = ("pin", token)
        else:
            raise CatalogueError(f"{where}: cannot read {expression!r}")
        while peek() == "'":
            take()
            tree = ("not", tree)
        return tree

    tree = either()
    if position != len(tokens):
        raise CatalogueError(f"{where}: cannot read {expression!r}")
    return tree


def expression_pins(tree):
    """Names that an expression tree reads, in order of first use."""
    if tree[0] == "pin":
        return [tree[1]]
    if tree[0] == "constant":
        return []
    names = []
    for branch in tree[1:]:
        names += [name for name in expression_pins(branch) if name not in names]
    return names


def evaluate(expression, levels, where="expression"):
    """Value of a Liberty boolean expression over pin levels, with Liberty's precedence."""

    def value(tree):
        kind = tree[0]
        if kind == "pin":
            if tree[1] not in levels:
                raise CatalogueError(f"{where}: {tree[1]} in {expression!r} has no level")
            return bool(levels[tree[1]])
        if kind == "constant":
            return tree[1]
        if kind == "not":
            return not value(tree[1])
        first, second = value(tree[1]), value(tree[2])
        return {"and": first and second, "or": first or second, "xor": first != second}[kind]

    return value(parse_expression(expression, where))


def _read_constraint_case(table, inputs, outputs, pin, related_pin, timing_type, where):
    _check_keys(table, {"table", "start", "steps", "sides", "edge", "related", "rule", "output",
                        "level", "trigger"}, where)
    case = _read_case(dict(output="rise", **{key: table[key] for key in ("start", "steps", "sides", "edge")
                                             if key in table}), inputs, where)
    name = _require(table, "table", where)
    if name not in CONSTRAINT_TABLES:
        raise CatalogueError(f"{where}: table must be rise_constraint or fall_constraint, not {name!r}")
    if case.edge_pin != pin or case.edge_level != CONSTRAINT_TABLES[name]:
        raise CatalogueError(f"{where}: a {name} moves {pin} to {CONSTRAINT_TABLES[name]}")
    related = parse_vector(_require(table, "related", where), where)
    if list(related) != [related_pin]:
        raise CatalogueError(f"{where}: related must move {related_pin} alone")
    related_level = related[related_pin]
    if related_level != (1 if timing_type.endswith("_rising") else 0):
        raise CatalogueError(f"{where}: a {timing_type} arc needs the {timing_type.split('_')[-1]} edge of {related_pin}")
    rule = _require(table, "rule", where)
    if rule not in CONSTRAINT_RULES:
        raise CatalogueError(f"{where}: rule must be push_out or hold_level, not {rule!r}")
    output = _require(table, "output", where)
    if output not in outputs:
        raise CatalogueError(f"{where}: {output} is not an output")
    level = _require(table, "level", where)
    if level not in (0, 1):
        raise CatalogueError(f"{where}: level must be 0 or 1")
    trigger = table.get("trigger", related_pin)
    if trigger not in (pin, related_pin):
        raise CatalogueError(f"{where}: trigger must be {pin} or {related_pin}")

    # Hold both pins away from their edges' levels until the edges come
    for side, sequence in enumerate(case.sequences()):
        levels = {}
        for vector in sequence:
            levels.update(vector)
        for moving, target in ((pin, case.edge_level), (related_pin, related_level)):
            if levels[moving] == target:
                raise CatalogueError(f"{where}: side state {side + 1} leaves {moving} at {target}, "
                                     f"so its edge does not move it")
    return ConstraintCase(name, case.start, case.steps, case.sides, pin, case.edge_level, related_pin,
                          related_level, rule, output, level, trigger)


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise CatalogueError(f"{path}: no such catalogue file") from error
    except UnicodeDecodeError as error:
        raise CatalogueError(f"{path}: not UTF-8: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise CatalogueError(f"{path}: {error}") from error
    where = str(path)
    _check_keys(data, {"name", "footprint", "kind", "pin", "arc", "constraint",
                       "ff", "latch", "statetable", "clock_gating_integrated_cell", "specify"}, where)

    # Read pins
    pins = []
    for number, table in enumerate(_require(data, "pin", where)):
        pin_where = f"{where}: pin {number + 1}"
        _check_keys(table, {"name", "direction", "clock", "function", "capacitance_state",
                            "state_function", "internal_node", "nextstate_type", *PIN_FLAGS}, pin_where)
        direction = _require(table, "direction", pin_where)
        if direction not in ("input", "output", "internal"):
            raise CatalogueError(f"{pin_where}: direction {direction!r}")
        nextstate_type = table.get("nextstate_type", "")
        if nextstate_type and nextstate_type not in NEXTSTATE_TYPES:
            raise CatalogueError(f"{pin_where}: nextstate_type {nextstate_type!r}")
        pin = Pin(
            name=_require(table, "name", pin_where),
            direction=direction,
            clock=bool(table.get("clock", False)),
            function=table.get("function", ""),
            capacitance_state=parse_vector(table.get("capacitance_state", ""), pin_where),
            state_function=table.get("state_function", ""),
            internal_node=table.get("internal_node", ""),
            nextstate_type=nextstate_type,
            flags=tuple(flag for flag in PIN_FLAGS if table.get(flag, False)))
        if direction == "output" and bool(pin.function) == bool(pin.state_function):
            raise CatalogueError(f"{pin_where}: an output needs one of function and state_function")
        if direction == "internal" and not pin.internal_node:
            raise CatalogueError(f"{pin_where}: an internal pin needs internal_node")
        pins.append(pin)
    names = [pin.name for pin in pins]
    for name in names:
        if names.count(name) > 1:
            raise CatalogueError(f"{where}: pin {name} is listed twice")
    inputs = [pin.name for pin in pins if pin.direction == "input"]
    outputs = [pin.name for pin in pins if pin.direction == "output"]
    for pin in pins:
        if pin.direction == "input" and set(pin.capacitance_state) != set(inputs) - {pin.name}:
            raise CatalogueError(f"{where}: capacitance_state of {pin.name} must set every other input")

    # Read delay arcs
    arcs = []
    for number, table in enumerate(data.get("arc", [])):
        arc_where = f"{where}: arc {number + 1}"
        _check_keys(table, {"pin", "related_pin", "timing_type", "timing_sense", "when", "case"}, arc_where)
        arc = Arc(
            pin=_require(table, "pin", arc_where),
            related_pin=_require(table, "related_pin", arc_where),
            timing_type=_require(table, "timing_type", arc_where),
            timing_sense=_require(table, "timing_sense", arc_where),
            when=table.get("when", ""),
            cases=tuple(_read_case(case, inputs, f"{arc_where} case {index + 1}")
                        for index, case in enumerate(_require(table, "case", arc_where))))
        if arc.pin not in outputs or arc.related_pin not in inputs:
            raise CatalogueError(f"{arc_where}: {arc.related_pin} to {arc.pin} is not input to output")
        if arc.timing_type not in TIMING_TYPES:
            raise CatalogueError(f"{arc_where}: timing_type {arc.timing_type!r}")
        if arc.timing_sense not in TIMING_SENSES:
            raise CatalogueError(f"{arc_where}: timing_sense {arc.timing_sense!r}")
        outputs_seen = [case.output for case in arc.cases]
        if len(set(outputs_seen)) != len(outputs_seen):
            raise CatalogueError(f"{arc_where}: two cases measure the same output edge")
        for case in arc.cases:
            if case.edge_pin != arc.related_pin:
                raise CatalogueError(f"{arc_where}: the edge must move {arc.related_pin}")

            # Hold every side state to the arc's when, on both sides of the edge
            if arc.when:
                for side, sequence in enumerate(case.sequences()):
                    levels = {}
                    for vector in sequence:
                        levels.update(vector)
                    after = dict(levels, **{case.edge_pin: case.edge_level})
                    for state in (levels, after):
                        if not evaluate(arc.when, state, arc_where):
                            raise CatalogueError(
                                f"{arc_where}: side state {side + 1} breaks when {arc.when!r}")

        # Refuse a second arc under the same key, whose tables would merge with the first.
        if any(other.key == arc.key for other in arcs):
            raise CatalogueError(f"{arc_where}: a second arc {arc.key}")
        arcs.append(arc)

    # Read constraint arcs
    constraints = []
    for number, table in enumerate(data.get("constraint", [])):
        constraint_where = f"{where}: constraint {number + 1}"
        _check_keys(table, {"pin", "related_pin", "timing_type", "case"}, constraint_where)
        pin = _require(table, "pin", constraint_where)
        related_pin = _require(table, "related_pin", constraint_where)
        timing_type = _require(table, "timing_type", constraint_where)
        if timing_type not in CONSTRAINT_TYPES:
            raise CatalogueError(f"{constraint_where}: timing_type {timing_type!r}")
        if pin not in inputs or related_pin not in inputs or pin == related_pin:
            raise CatalogueError(f"{constraint_where}: {pin} to {related_pin} is not between two inputs")
        cases = tuple(
            _read_constraint_case(case, inputs, outputs, pin, related_pin, timing_type,
                                  f"{constraint_where} case {index + 1}")
            for index, case in enumerate(table.get("case", [])))
        constraints.append(Constraint(pin, related_pin, timing_type, cases))

    # Read the specify point
    specify = None
    if "specify" in data:
        table = data["specify"]
        specify_where = f"{where}: specify"
        _check_keys(table, {"slew_ns", "load_pf"}, specify_where)
        numbers = [_require(table, key, specify_where) for key in ("slew_ns", "load_pf")]
        if not all(isinstance(number, (int, float)) and not isinstance(number, bool) and number > 0
                   for number in numbers):
            raise CatalogueError(f"{specify_where}: slew_ns and load_pf must be positive numbers")
        specify = SpecifyPoint(float(numbers[0]), float(numbers[1]))

    groups = {key: data[key] for key in ("ff", "latch", "statetable") if key in data}
    for kind, group in groups.items():
        if not isinstance(group.get("variables"), list) or len(group["variables"]) != 2:
            raise CatalogueError(f"{where}: {kind} needs variables, a list of two names")
    return Cell(
        name=_require(data, "name", where),
        footprint=data.get("footprint", ""),
        kind=_require(data, "kind", where),
        pins=tuple(pins), arcs=tuple(arcs), constraints=tuple(constraints),
        groups=groups, path=path,
        clock_gating=data.get("clock_gating_integrated_cell", ""), specify=specify)


def load_cell(name, folder=CATALOGUE):
    cell = load(Path(folder) / f"{name}.toml")
    if cell.name != name:
        raise CatalogueError(f"{cell.path}: names {cell.name}, expected {name}")
    return cell

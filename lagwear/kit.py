"""Kit Liberty header, index grids and cell areas"""

import bisect
import copy
import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.types import EscapedString

from lagwear.errors import LagwearError

KIT_LIBRARY = "sky130_fd_sc_hd"

THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

REQUIRED_ATTRIBUTES = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "slew_derate_from_library",
) + THRESHOLD_NAMES

GROUP_REFERENCES = ("default_operating_conditions", "default_wire_load")

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")

RAMP_TOLERANCE = 1e-6

_CELL_START = re.compile(r"\bcell\s*\(")
_CELL_NAMED = re.compile(r'cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
_BRACE_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.DOTALL)
_VALUES = re.compile(r"\bvalues\s*\([^)]*\)\s*;?")
_DEGRADE = re.compile(r"violation_delay_degrade_pct\s*:\s*([^;\n]*);")
_LEF_SIZE = re.compile(r"^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$")


class KitError(LagwearError, RuntimeError):
    pass


def _pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_liberty_path(corner_name="tt_025C_1v80") -> Path:
    return (_pdk_root() / "sky130A/libs.ref" / KIT_LIBRARY / "lib"
            / f"{KIT_LIBRARY}__{corner_name}.lib")


def kit_lef_path() -> Path:
    return _pdk_root() / "sky130A/libs.ref" / KIT_LIBRARY / "lef" / f"{KIT_LIBRARY}.lef"


@dataclass(frozen=True)
class DriverWaveform:
    name: str
    slews: tuple
    voltages: tuple
    times: tuple

    def __post_init__(self):
        if len(self.slews) < 1 or any(b <= a for a, b in zip(self.slews, self.slews[1:])):
            raise KitError(f"driver waveform {self.name}: slews not strictly increasing: {self.slews}")
        if len(self.voltages) < 2 or any(b <= a for a, b in zip(self.voltages, self.voltages[1:])):
            raise KitError(
                f"driver waveform {self.name}: voltages not strictly increasing: {self.voltages}")
        if len(self.times) != len(self.slews) or any(len(row) != len(self.voltages) for row in self.times):
            raise KitError(f"driver waveform {self.name}: values are not "
                           f"{len(self.slews)} x {len(self.voltages)}")

    def _row_swing(self, row_index):
        row = self.times[row_index]
        voltages = self.voltages
        span = row[-1] - row[0]
        if span <= 0:
            raise KitError(f"driver waveform {self.name}: row {row_index + 1} does not rise")

        # Check that every point lies on the chord of the row
        swing = span / (voltages[-1] - voltages[0])
        for voltage, time in zip(voltages, row):
            expected = row[0] + swing * (voltage - voltages[0])
            if abs(time - expected) > RAMP_TOLERANCE * span:
                raise KitError(
                    f"driver waveform {self.name}: row {row_index + 1} (slew {self.slews[row_index]} ns) "
                    f"is not a straight ramp at normalized voltage {voltage}")
        return swing

    def full_swing_ns(self, slew_ns) -> float:
        """Time in ns for the normalized voltage to go from 0 to 1 at this slew."""
        swings = [self._row_swing(index) for index in range(len(self.slews))]
        slews = self.slews
        if not slews[0] <= slew_ns <= slews[-1]:
            raise KitError(f"driver waveform {self.name}: slew {slew_ns} ns outside "
                           f"{slews[0]} to {slews[-1]} ns")

        # Interpolate linearly between the rows around the slew
        upper = bisect.bisect_left(slews, slew_ns)
        if slews[upper] == slew_ns:
            return swings[upper]
        lower = upper - 1
        weight = (slew_ns - slews[lower]) / (slews[upper] - slews[lower])
        return swings[lower] + weight * (swings[upper] - swings[lower])


@dataclass(frozen=True)
class KitHeader:
    library: str
    attributes: dict
    capacitive_load_unit: tuple
    voltage_map: tuple
    driver_waveform: DriverWaveform
    thresholds: dict
    violation_delay_degrade_pct: float

    def threshold(self, name) -> float:
        if name not in self.thresholds:
            raise KitError(f"library {self.library}: no threshold {name}")
        return self.thresholds[name]


@dataclass(frozen=True)
class TableGrid:
    index_1: tuple
    index_2: tuple


@dataclass(frozen=True)
class KitCell:
    name: str
    delay_grids: dict
    constraint_grids: dict
    power_grids: dict
    max_capacitance: dict
    max_transition: dict


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read: {error}") from error


@functools.lru_cache(maxsize=4)
def _liberty_text(path):
    return _read_text(path)


def _parse(path, pieces, what):
    """Parse pieces of the file, each given with the file line it starts on."""
    try:
        return parse_liberty("".join(text for text, _ in pieces))
    except ExceptionWithLineNum as error:
        raise KitError(f"{path}:{_file_line(pieces, error.line_num)}: unparsed {what}: {error.e!r}") from error
    except Exception as error:
        raise KitError(f"{path}: unparsed {what}: {error!r}") from error


def _file_line(pieces, newlines_before):
    """File line of a line in the joined pieces, counted from 0."""
    for text, first_line in pieces:
        count = text.count("\n")
        if newlines_before <= count and first_line is not None:
            return first_line + newlines_before
        newlines_before -= count
    return "end"


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def _liberty_text_of(value):
    # Keep quotes on quoted strings and write numbers in their shortest form
    if isinstance(value, EscapedString):
        return f'"{value.value}"'
    if isinstance(value, float):
        return repr(value)
    return str(value)


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{path}: {where} is not a number: {_liberty_text_of(value)}")
    return float(value)


def _numbers(path, where, text):
    try:
        values = tuple(float(item) for item in text.split(","))
    except ValueError as error:
        raise KitError(f"{path}: {where} is not a list of numbers: {text!r}") from error
    return values


def _index(path, where, group, name):
    """One index list of a table or template group, () if absent."""
    entries = group.get_attributes(name)
    if not entries:
        return ()
    if len(entries) > 1:
        raise KitError(f"{path}: {where} has {len(entries)} {name} lists")
    arguments = entries[0]
    if len(arguments) != 1 or not isinstance(arguments[0], EscapedString):
        raise KitError(f"{path}: {where} {name} is not one quoted list")
    values = _numbers(path, f"{where} {name}", arguments[0].value)
    if any(b <= a for a, b in zip(values, values[1:])):
        raise KitError(f"{path}: {where} {name} is not strictly increasing: {values}")
    return values


def _header_text(path, text):
    match = _CELL_START.search(text)
    if match is None:
        raise KitError(f"{path}: no cell group")
    return text[:match.start()]


def _group_end(path, text, start, what):
    """Index just past the brace that closes the group opened at text[start]."""
    depth = 0
    for token in _BRACE_TOKEN.finditer(text, start):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return token.end()
    raise KitError(f"{path}: {what} never closes")


def _attribute(path, group, name):
    values = group.get_attributes(name)
    if not values:
        raise KitError(f"{path}: library {_library_name(group)} has no {name}")
    if len(values) > 1:
        raise KitError(f"{path}: library {_library_name(group)} has {len(values)} {name} attributes")
    return values[0]


def _library_name(library):
    return _plain(library.args[0]) if library.args else "(unnamed)"


def _templates(path, library):
    templates = {}
    for group in library.groups:
        if group.group_name.endswith("_template") and group.args:
            name = _plain(group.args[0])
            where = f"{group.group_name} {name}"
            if _index(path, where, group, "index_3"):
                templates[name] = None
            else:
                templates[name] = TableGrid(_index(path, where, group, "index_1"),
                                            _index(path, where, group, "index_2"))
    return templates


def _driver_waveform(path, library):
    groups = library.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise KitError(f"{path}: expected one normalized_driver_waveform group, found {len(groups)}")
    group = groups[0]
    where = "normalized_driver_waveform"
    name = group.get_attributes("driver_waveform_name")
    if len(name) != 1:
        raise KitError(f"{path}: {where} has no driver_waveform_name")
    slews = _index(path, where, group, "index_1")
    voltages = _index(path, where, group, "index_2")
    if not slews or not voltages:
        raise KitError(f"{path}: {where} lacks index_1 or index_2")

    # Read the waveform's own values, the one table this module reads
    rows = group.get_attributes("values")
    if len(rows) != 1 or not all(isinstance(row, EscapedString) for row in rows[0]):
        raise KitError(f"{path}: {where} has no quoted values")
    times = tuple(_numbers(path, f"{where} values", row.value) for row in rows[0])
    return DriverWaveform(_plain(name[0]), slews, voltages, times)


def _degrade_pct(path, text):
    """The one violation_delay_degrade_pct that every timing group of the file uses."""
    found = {match.group(1).strip().strip('"') for match in _DEGRADE.finditer(text)}
    if not found:
        raise KitError(f"{path}: no timing group sets violation_delay_degrade_pct")
    if len(found) > 1:
        raise KitError(f"{path}: timing groups disagree on violation_delay_degrade_pct: "
                       f"{', '.join(sorted(found))}")
    value = found.pop()
    try:
        return float(value)
    except ValueError as error:
        raise KitError(f"{path}: violation_delay_degrade_pct is not a number: {value!r}") from error


@functools.lru_cache(maxsize=4)
def _parsed_header(path):
    text = _liberty_text(path)
    header = _header_text(path, text)
    library = _parse(path, [(header, 1), ("\n}\n", None)], "library header")
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name}, not library")
    return library


@functools.lru_cache(maxsize=4)
def _read_header(path):
    library = _parsed_header(path)
    for name in REQUIRED_ATTRIBUTES:
        _attribute(path, library, name)

    # Collect simple attributes in the kit's order
    # Leave out user-defined attributes, which need their define statement, and those that
    # name the kit's operating conditions or wire loads, which the written header lacks.
    defined = {define.attribute_name for define in library.defines}
    attributes = {}
    for attribute in library.attributes:
        value = attribute.value
        if isinstance(value, list) or attribute.name in defined or attribute.name in GROUP_REFERENCES:
            continue
        if attribute.name in attributes:
            raise KitError(f"{path}: library attribute {attribute.name} appears twice")
        attributes[attribute.name] = _liberty_text_of(value)

    # Hold the units that grids and waveform times are given in
    units = {"time_unit": "1ns", "voltage_unit": "1v"}
    for name, expected in units.items():
        value = _plain(_attribute(path, library, name)).strip().lower()
        if value != expected:
            raise KitError(f"{path}: {name} is {value}, expected {expected}")
    load_unit = _attribute(path, library, "capacitive_load_unit")
    if (len(load_unit) != 2 or _number(path, "capacitive_load_unit", load_unit[0]) != 1.0
            or _plain(load_unit[1]).lower() != "pf"):
        raise KitError(f"{path}: capacitive_load_unit is {load_unit}, expected (1, pf)")

    # Convert thresholds to fractions
    thresholds = {}
    for name in THRESHOLD_NAMES:
        percent = _number(path, name, _attribute(path, library, name))
        if not 0.0 < percent < 100.0:
            raise KitError(f"{path}: {name} is {percent}, outside 0 to 100")
        thresholds[name] = percent / 100.0
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise KitError(f"{path}: slew thresholds for {edge} are not lower below upper")

    # Read supply voltages
    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2:
            raise KitError(f"{path}: voltage_map {entry} is not (name, volts)")
        voltage_map.append((_plain(entry[0]), _number(path, f"voltage_map {_plain(entry[0])}", entry[1])))
    if not voltage_map:
        raise KitError(f"{path}: library {_library_name(library)} has no voltage_map")

    return KitHeader(
        library=_library_name(library),
        attributes=attributes,
        capacitive_load_unit=(1.0, _plain(load_unit[1])),
        voltage_map=tuple(voltage_map),
        driver_waveform=_driver_waveform(path, library),
        thresholds=thresholds,
        violation_delay_degrade_pct=_degrade_pct(path, _liberty_text(path)),
    )


def read_header(path=None) -> KitHeader:
    path = Path(path) if path is not None else kit_liberty_path()
    return copy.deepcopy(_read_header(path))


@functools.lru_cache(maxsize=4)
def _cell_index(path):
    """Offsets of each cell group, by cell name."""
    # Check the word boundary by hand, since a leading \b makes the search
    # over the whole kit file more than ten times slower.
    text = _liberty_text(path)
    index = {}
    for match in _CELL_NAMED.finditer(text):
        if match.start() > 0 and (text[match.start() - 1].isalnum() or text[match.start() - 1] == "_"):
            continue
        index.setdefault(match.group(1), []).append((match.start(), match.end() - 1))
    return index


def _cell_text(path, text, name):
    places = _cell_index(path).get(name, [])
    if not places:
        raise KitError(f"{path}: no cell {name}")
    if len(places) > 1:
        raise KitError(f"{path}: cell {name} appears {len(places)} times")
    start, brace = places[0]
    return start, text[start:_group_end(path, text, brace, f"cell {name}")]


def _table_grid(path, where, table, templates):
    if not table.args:
        raise KitError(f"{path}: {where} names no template")
    template_name = _plain(table.args[0])
    if template_name == "scalar":
        template = TableGrid((), ())
    elif template_name not in templates:
        raise KitError(f"{path}: {where} uses template {template_name}, which the header lacks")
    else:
        template = templates[template_name]
    if template is None or _index(path, where, table, "index_3"):
        raise KitError(f"{path}: {where} is three-dimensional")

    # Take each index from the table, else from its template
    index_1 = _index(path, where, table, "index_1") or template.index_1
    index_2 = _index(path, where, table, "index_2") or template.index_2
    if index_2 and not index_1:
        raise KitError(f"{path}: {where} has index_2 without index_1")
    return TableGrid(index_1, index_2)


def _store(path, where, grids, key, tables):
    """Add one group's tables, merging repeats of a key only when their grids agree."""
    if key in grids and grids[key] != tables:
        raise KitError(f"{path}: {where} repeats {key} with other grids")
    grids[key] = tables


def _timing_tables(path, where, group, templates, known):
    tables = {}
    for table in group.groups:
        if table.group_name not in known:
            raise KitError(f"{path}: {where} has unparsed group {table.group_name}")
        if table.group_name in tables:
            raise KitError(f"{path}: {where} has two {table.group_name} tables")
        tables[table.group_name] = _table_grid(path, f"{where} {table.group_name}", table, templates)
    return tables


def _one_string(path, where, group, name):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise KitError(f"{path}: {where} has {len(values)} {name} attributes, expected one")
    return _plain(values[0]).strip()


@functools.lru_cache(maxsize=64)
def _read_cell(name, path):
    text = _liberty_text(path)
    header = _header_text(path, text)
    templates = _templates(path, _parsed_header(path))

    # Parse the header with this cell alone, blanking table values but keeping line breaks
    start, cell_text = _cell_text(path, text, name)
    cell_text = _VALUES.sub(lambda match: "\n" * match.group().count("\n"), cell_text)
    pieces = [(header, 1), (cell_text, text.count("\n", 0, start) + 1), ("\n}\n", None)]
    library = _parse(path, pieces, f"cell {name}")
    cells = library.get_groups("cell")
    if len(cells) != 1 or _plain(cells[0].args[0]) != name:
        raise KitError(f"{path}: cell {name} did not parse as one cell group")
    cell = cells[0]

    delay_grids = {}
    constraint_grids = {}
    power_grids = {}
    max_capacitance = {}
    max_transition = {}
    for pin in cell.get_groups("pin"):
        for pin_name in (_plain(argument) for argument in pin.args):
            where = f"cell {name} pin {pin_name}"
            direction = _one_string(path, where, pin, "direction")

            # Read pin limits
            if direction == "output":
                if "max_capacitance" not in pin:
                    raise KitError(f"{path}: {where} is an output without max_capacitance")
                max_capacitance[pin_name] = _number(path, f"{where} max_capacitance", pin["max_capacitance"])
            if "max_transition" in pin:
                max_transition[pin_name] = _number(path, f"{where} max_transition", pin["max_transition"])

            # Sort timing groups into delay and constraint grids
            for group in pin.get_groups("timing"):
                related = _one_string(path, f"{where} timing", group, "related_pin")
                timing_type = _one_string(path, f"{where} timing", group, "timing_type")
                key = (pin_name, related, timing_type)
                group_where = f"{where} timing {related} {timing_type}"
                tables = _timing_tables(path, group_where, group, templates,
                                        DELAY_TABLES + CONSTRAINT_TABLES)
                kinds = {table in DELAY_TABLES for table in tables}
                if len(kinds) != 1:
                    raise KitError(f"{path}: {group_where} mixes delay and constraint tables or has none")
                target = delay_grids if kinds.pop() else constraint_grids
                _store(path, group_where, target, key, tables)

            # Read internal power grids
            for group in pin.get_groups("internal_power"):
                related = ""
                if "related_pin" in group:
                    related = _one_string(path, f"{where} internal_power", group, "related_pin")
                group_where = f"{where} internal_power {related}".rstrip()
                tables = _timing_tables(path, group_where, group, templates, POWER_TABLES)
                if not tables:
                    raise KitError(f"{path}: {group_where} has no power table")
                _store(path, group_where, power_grids, (pin_name, related), tables)

    return KitCell(name, delay_grids, constraint_grids, power_grids, max_capacitance, max_transition)


def read_cell(name, path=None) -> KitCell:
    path = Path(path) if path is not None else kit_liberty_path()
    return copy.deepcopy(_read_cell(name, path))


@functools.lru_cache(maxsize=4)
def _read_areas(path):
    areas = {}
    macro = None
    has_size = False
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue

        # Track the macro being read
        if words[0] == "MACRO":
            if macro is not None:
                raise KitError(f"{path}:{number}: MACRO inside MACRO {macro}")
            if len(words) != 2:
                raise KitError(f"{path}:{number}: garbled MACRO line: {line.strip()!r}")
            macro = words[1]
            has_size = False
            if macro in areas:
                raise KitError(f"{path}:{number}: MACRO {macro} appears twice")
            continue
        if macro is not None and words == ["END", macro]:
            if not has_size:
                raise KitError(f"{path}: MACRO {macro} has no SIZE")
            macro = None
            continue

        # Take the macro's SIZE
        if macro is not None and words[0] == "SIZE":
            match = _LEF_SIZE.match(" ".join(words))
            if match is None:
                raise KitError(f"{path}:{number}: garbled SIZE line: {line.strip()!r}")
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except ValueError as error:
                raise KitError(f"{path}:{number}: garbled SIZE line: {line.strip()!r}") from error
            if width <= 0 or height <= 0 or has_size:
                raise KitError(f"{path}:{number}: bad SIZE in MACRO {macro}: {line.strip()!r}")
            areas[macro] = width * height
            has_size = True

    if macro is not None:
        raise KitError(f"{path}: MACRO {macro} never ends")
    if not areas:
        raise KitError(f"{path}: no MACRO with a SIZE")
    return areas


def read_areas(path=None) -> dict:
    path = Path(path) if path is not None else kit_lef_path()
    return dict(_read_areas(path))


def kit_verilog_path() -> Path:
    return _pdk_root() / "sky130A/libs.ref" / KIT_LIBRARY / "verilog" / f"{KIT_LIBRARY}__blackbox.v"


_MODULE = re.compile(r"^module\s+(\w+)\s*\(([^)]*)\)\s*;", re.MULTILINE)


def verilog_ports(name, path=None) -> tuple:
    """Port order of the kit's Verilog module of one cell, without supplies."""
    path = Path(path) if path else kit_verilog_path()
    text = _read_text(path)
    found = [match for match in _MODULE.finditer(text) if match.group(1) == name]
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} modules named {name}, expected one")
    ports = tuple(word.strip() for word in found[0].group(2).split(","))
    if not ports or not all(re.fullmatch(r"[A-Za-z_]\w*", port) for port in ports):
        raise KitError(f"{path}: cannot read the ports of module {name}")
    return ports

"""Aged cell netlists"""

from dataclasses import dataclass
from pathlib import Path

from lagwear.errors import LagwearError

# Device models of the kit and their types
DEVICE_TYPES = {
    "sky130_fd_pr__nfet_01v8": "nmos",
    "sky130_fd_pr__nfet_01v8_lvt": "nmos",
    "sky130_fd_pr__special_nfet_01v8": "nmos",
    "sky130_fd_pr__pfet_01v8": "pmos",
    "sky130_fd_pr__pfet_01v8_hvt": "pmos",
    "sky130_fd_pr__special_pfet_01v8_hvt": "pmos",
}

# Leave this set empty for sky130. Its devices are subcircuits whose inner BSIM4
# instance sets delvto from the kit's own expression, and ngspice drops a delvto
# given on the X line without a message, so every shift here is a gate source.
DELVTO_MODELS = frozenset()

GATE_SOURCE = "gate_source"
DELVTO = "delvto"
TRANSISTOR_NODES = 4


class NetlistError(LagwearError, ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: tuple

    @property
    def device_type(self):
        return DEVICE_TYPES[self.model]


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    preamble: tuple
    body: tuple

    @property
    def transistors(self):
        return tuple(item for item in self.body if isinstance(item, Transistor))

    def nets(self):
        nets = {port.lower() for port in self.ports}
        for item in self.body:
            if isinstance(item, Transistor):
                nets.update(node.lower() for node in (item.drain, item.gate, item.source, item.body))
            else:
                words = item.split()
                if words and not _is_comment(item):
                    nets.update(word.lower() for word in words[1:] if "=" not in word)
        return nets

    def element_names(self):
        names = set()
        for item in self.body:
            if isinstance(item, Transistor):
                names.add(item.name.lower())
            elif item.split() and not _is_comment(item):
                names.add(item.split()[0].lower())
        return names


@dataclass(frozen=True)
class Shift:
    transistor: Transistor
    stress: float
    shift_v: float
    mechanism: str

    @property
    def device_type(self):
        return self.transistor.device_type

    @property
    def gate_node(self):
        return f"{self.transistor.gate}__{self.transistor.name}"

    @property
    def source_name(self):
        return f"V{self.transistor.name}"

    @property
    def value_v(self):
        """Signed value written into the netlist, source or delvto."""
        if self.mechanism == DELVTO:
            # Raise |Vth| through BSIM4, whose pMOS vth0 is negative
            return self.shift_v if self.device_type == "nmos" else -self.shift_v
        # Lower the nMOS gate drive and raise the pMOS gate
        return -self.shift_v if self.device_type == "nmos" else self.shift_v

    @property
    def value_text(self):
        return volts(self.value_v)


def volts(value):
    """Four decimals in volts, with no negative zero."""
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def _is_comment(line):
    stripped = line.lstrip()
    return not stripped or stripped.startswith("*")


def _logical_lines(text, where):
    # Join continuation lines onto the line they continue
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.lstrip().startswith("+"):
            if not lines or _is_comment(lines[-1][1]):
                raise NetlistError(f"{where}:{number}: continuation line with nothing to continue")
            start, previous = lines[-1]
            lines[-1] = (start, f"{previous} {line.lstrip()[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def _parse_transistor(line, where):
    words = line.split()
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    params = tuple(words[len(positional):])
    if len(positional) < 2 + TRANSISTOR_NODES:
        raise NetlistError(f"{where}: too few fields for a transistor: {line!r}")
    model = positional[-1]
    if model not in DEVICE_TYPES:
        raise NetlistError(f"{where}: unknown device model {model} on {positional[0]}")
    if len(positional) != 2 + TRANSISTOR_NODES:
        raise NetlistError(f"{where}: {model} takes {TRANSISTOR_NODES} nodes: {line!r}")
    for param in params:
        key, _, value = param.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: unparsed parameter {param!r} on {positional[0]}")
    name, drain, gate, source, body = positional[:5]
    return Transistor(name, drain, gate, source, body, model, params)


def parse_subckt(text, where="netlist", name=None):
    """Read one .subckt: transistors parsed, every other line kept as written."""
    found = []
    current = None
    preamble = []
    for number, line in _logical_lines(text, where):
        words = line.split()
        keyword = words[0].lower() if words else ""
        place = f"{where}:{number}"
        if current is None:
            if keyword == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{place}: .subckt without a name")
                if any("=" in word for word in words[2:]):
                    raise NetlistError(f"{place}: subcircuit parameters are not supported: {line!r}")
                current = {"name": words[1], "ports": tuple(words[2:]), "body": [],
                           "preamble": tuple(preamble)}
            elif _is_comment(line):
                preamble.append(line)
            elif keyword != ".end":
                raise NetlistError(f"{place}: unexpected line outside a subcircuit: {line!r}")
            continue
        if keyword == ".subckt":
            raise NetlistError(f"{place}: nested .subckt inside {current['name']}")
        if keyword == ".ends":
            if len(words) > 1 and words[1] != current["name"]:
                raise NetlistError(f"{place}: .ends {words[1]} closes .subckt {current['name']}")
            found.append(Subckt(current["name"], current["ports"], current["preamble"],
                                tuple(current["body"])))
            current = None
            preamble = []
            continue
        if keyword.startswith("x"):
            current["body"].append(_parse_transistor(line, place))
        else:
            current["body"].append(line)
    if current is not None:
        raise NetlistError(f"{where}: .subckt {current['name']} has no .ends")

    if name is not None:
        found = [subckt for subckt in found if subckt.name == name]
    if len(found) != 1:
        wanted = f".subckt {name}" if name else "one .subckt"
        raise NetlistError(f"{where}: expected {wanted}, found {len(found)}")
    return found[0]


def read_subckt(path, name=None):
    path = Path(path)
    return parse_subckt(path.read_text(), str(path), name)


def cell_stress(spec, cell, input_pins):
    """Stress fraction by device type and gate net for one cell."""
    inputs = set(input_pins)

    def stress_of(device_type, gate_net):
        if gate_net in inputs:
            return getattr(spec.stress_of(cell, gate_net), device_type)
        return getattr(spec.internal_stress, device_type)

    return stress_of


def plan_shifts(subckt, spec, temperature_c, age_years, stress_of, delvto_models=DELVTO_MODELS):
    """Shift of every transistor, in netlist order."""
    shifts = []
    for transistor in subckt.transistors:
        stress = stress_of(transistor.device_type, transistor.gate)
        shift_v = spec.shift(transistor.device_type, stress, temperature_c, age_years)
        mechanism = DELVTO if transistor.model in delvto_models else GATE_SOURCE
        shifts.append(Shift(transistor, stress, shift_v, mechanism))
    return shifts


def render_subckt(subckt, shifts):
    """Subcircuit text with each shift applied to its own transistor only."""
    by_name = {shift.transistor.name: shift for shift in shifts}
    nets = subckt.nets()
    elements = subckt.element_names()

    # Check that the new nodes and sources are free
    for shift in shifts:
        if shift.mechanism != GATE_SOURCE:
            continue
        if shift.gate_node.lower() in nets:
            raise NetlistError(f"{subckt.name}: node {shift.gate_node} already exists")
        if shift.source_name.lower() in elements:
            raise NetlistError(f"{subckt.name}: element {shift.source_name} already exists")

    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for item in subckt.body:
        if not isinstance(item, Transistor):
            lines.append(item)
            continue
        shift = by_name.get(item.name)
        if shift is None:
            raise NetlistError(f"{subckt.name}: no shift planned for {item.name}")
        gate = item.gate
        params = list(item.params)
        if shift.mechanism == DELVTO:
            if any(param.split("=", 1)[0].lower() == "delvto" for param in params):
                raise NetlistError(f"{subckt.name}: {item.name} already sets delvto")
            params.append(f"delvto={shift.value_text}")
        else:
            gate = shift.gate_node
        fields = [item.name, item.drain, gate, item.source, item.body, item.model, *params]
        lines.append(" ".join(fields))
        if shift.mechanism == GATE_SOURCE:
            lines.append(f"{shift.source_name} {shift.gate_node} {item.gate} DC {shift.value_text}")
    lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"


def shift_subckt(subckt, spec, temperature_c, age_years, stress_of):
    """Aged subcircuit text and its per-transistor shifts."""
    shifts = plan_shifts(subckt, spec, temperature_c, age_years, stress_of)
    return render_subckt(subckt, shifts), shifts


def shifts_table(shifts, title):
    rows = [f"# {title}", "name\ttype\tgate_net\tstress\tshift_mv\tsource_v"]
    for shift in shifts:
        transistor = shift.transistor
        rows.append("\t".join([
            transistor.name, shift.device_type, transistor.gate, f"{shift.stress:g}",
            f"{1000.0 * shift.shift_v:.3f}", shift.value_text]))
    return "\n".join(rows) + "\n"


def shifts_path(out_path):
    out_path = Path(out_path)
    return out_path.with_name(out_path.name + ".shifts.tsv")


def write_cell_netlist(extracted_path, out_path, cell, corner, spec, input_pins):
    """Write the aged netlist of one cell at one corner, and its shift table."""
    extracted_path = Path(extracted_path)
    out_path = Path(out_path)
    subckt = read_subckt(extracted_path, cell)
    missing = [pin for pin in input_pins if pin not in subckt.ports]
    if missing:
        raise NetlistError(f"{extracted_path}: input pins {', '.join(missing)} are not ports of {cell}")

    stress_of = cell_stress(spec, cell, input_pins)
    text, shifts = shift_subckt(subckt, spec, corner.temperature_c, corner.age_years, stress_of)

    # Name the source and corner in the first line
    title = (f"Generated by lagwear.netlist from the extracted netlist {extracted_path.name}, "
             f"corner {corner.name}")
    if corner.extrapolated:
        title += f", extrapolated above {spec.reference_c:g} C"
    header = [f"* {title}", *subckt.preamble]
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(header) + "\n" + text)
    shifts_path(out_path).write_text(shifts_table(shifts, title))
    return shifts

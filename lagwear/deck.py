"""Deck conditions and stimulus"""

from dataclasses import dataclass
from pathlib import Path

import jinja2
import jinja2.meta

from lagwear import netlist, ngspice

DECKS = Path(__file__).resolve().parent / "decks"

# Edges of the set-up sequence are sharp, and each step settles for a fixed time
# plus a time in proportion to the load's share of the output's max_capacitance.
# At max_capacitance the output slew nears the kit's 1.5 ns max_transition, so
# 7 ns lets the slowest output come within 10% of its rail.
STEP_RAMP_NS = 0.02
SETTLE_NS = 1.5
SETTLE_NS_AT_MAX_LOAD = 7.0
RAIL_FRACTION = 0.1

# Read the final level a little before the end, where ngspice may not land exactly.
END_MARGIN_NS = 0.001

# A settled state holds every output at this small load. The first edge of a run
# from it starts this long after time zero, so that the released initial
# conditions meet no edge.
STATE_LOAD_PF = 0.0005
LEAD_NS = 0.1


@dataclass
class Conditions:
    """What a deck needs from the corner and the kit header."""
    cell: object
    corner: object
    netlist: Path
    ports: tuple
    header: object
    max_loads: dict

    def settle_ns(self, output, load_pf):
        if output not in self.max_loads:
            raise ValueError(f"{self.cell.name}: no max_capacitance for {output}")
        return SETTLE_NS + SETTLE_NS_AT_MAX_LOAD * load_pf / self.max_loads[output]

    @property
    def vdd(self):
        return self.corner.vdd

    def level(self, name):
        return self.header.threshold(name) * self.vdd


def subckt_ports(netlist_path, cell_name):
    for line in Path(netlist_path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return tuple(words[2:])
    raise ngspice.NgspiceError(f"{netlist_path}: no .subckt {cell_name}")


def environment(**options):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True, **options)


def template_text(name):
    """Text of a deck template and of every template that it imports or includes."""
    names = [name]
    for current in names:
        found = list(jinja2.meta.find_referenced_templates(environment().parse((DECKS / current).read_text())))
        if None in found:
            raise ValueError(f"{DECKS / current}: a template named at run time cannot be part of the cache key")
        for other in sorted(found):
            if other not in names:
                names.append(other)
    return "".join(f"** {current}\n{(DECKS / current).read_text()}" for current in names)


def seconds(ns):
    return f"{ns * 1e-9:.6e}"


class Stimulus:
    """Piecewise-linear sources for every input, built step by step."""

    def __init__(self, start, vdd):
        self.vdd = vdd
        self.levels = dict(start)
        self.waves = {pin: [(0.0, level * vdd)] for pin, level in start.items()}

    def move(self, pin, level, at_ns, ramp_ns):
        if self.levels[pin] == level:
            return False
        self.waves[pin].append((at_ns, self.levels[pin] * self.vdd))
        self.waves[pin].append((at_ns + ramp_ns, level * self.vdd))
        self.levels[pin] = level
        return True

    def pwl(self):
        text = {}
        for pin, wave in self.waves.items():
            text[pin] = " ".join(f"{seconds(t)} {v:.4f}" for t, v in wave)
        return text


class StateOrder:
    """The settled states of one deck in the order its points use them.

    Refuse a state that belongs to another owner, a state that two points settle
    differently, and an input that does not start where its state left it.
    """

    def __init__(self, conditions):
        self.conditions = conditions
        self.settled = {}
        self.applied = None

    def step(self, where, state, keys, point, pwl):
        """(state to settle, state id to apply) before a point whose owner the keys name.

        Each is None where nothing is due.
        """
        owner = tuple(state[key] for key in keys)
        if owner != tuple(point[key] for key in keys):
            raise ValueError(f"{where}: state {state['id']} belongs to {' '.join(str(part) for part in owner[:-1])} "
                             f"side {owner[-1]}")
        if state["id"] in self.settled and self.settled[state["id"]] != state:
            raise ValueError(f"{where}: state {state['id']} was settled with other waves")
        for pin, text in pwl.items():
            self.check_start(where, state, pin, text)
        settle = apply = None
        if state["id"] not in self.settled:
            self.settled[state["id"]] = settle = state
            self.applied = None
        if self.applied != state["id"]:
            apply = self.applied = state["id"]
        return settle, apply

    def check_start(self, where, state, pin, wave):
        words = wave.split()
        if len(words) < 2 or abs(float(words[1]) - state["levels"][pin] * self.conditions.vdd) > 1e-9:
            raise ValueError(f"{where}: {pin} starts at {words[1] if len(words) > 1 else '?'} V, "
                             f"not where state {state['id']} left it")

    @property
    def states(self):
        return sorted(self.settled)


def state_nets(conditions):
    """Parameter and node of every net that a settled state holds: the outputs and the cell's own nets.

    Inputs and supplies follow their sources, and the gate node behind each series
    source follows its net, so none of them takes an initial condition.
    """
    subckt = netlist.read_subckt(conditions.netlist, conditions.cell.name)
    outputs = {pin.lower() for pin in conditions.cell.outputs}
    found = set(outputs)
    for item in subckt.body:
        if isinstance(item, netlist.Transistor):
            found.update(node.lower() for node in (item.drain, item.source))
            continue
        words = item.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() not in "bcrvl":
            raise ValueError(f"{conditions.netlist}: cannot read the nets of {item!r}")
        found.update(word.lower() for word in words[1:3])
    driven = {pin.lower() for pin in subckt.ports} - outputs
    gates = {transistor.gate.lower() for transistor in subckt.transistors}
    nets = []
    for net in sorted(found - driven - gates - {"0"}):
        if not net.replace("_", "").isalnum():
            raise ValueError(f"{conditions.netlist}: net {net!r} cannot name a parameter")
        node = net if net in outputs else f"xcell.{net}"
        nets.append({"parameter": f"ic_{net}", "node": f"v({node})", "vector": f"st_{net}"})
    return nets

"""Liberty writer"""

import math
from pathlib import Path

import jinja2

from lagwear import __version__
from lagwear.errors import LagwearError

TEMPLATES = Path(__file__).resolve().parent / "templates"
SIZE_LIMIT_BYTES = 50 * 1024

# Temperature of the ageing data, above which a corner must carry the extrapolation flag
EXTRAPOLATION_C = 125.0
KIT_LIBRARY = "sky130_fd_sc_hd"

# Written by the template itself, or meaningless without wire-load groups
OWN_ATTRIBUTES = {"delay_model", "nom_process", "nom_temperature", "nom_voltage",
                  "default_wire_load_mode"}

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class LibertyError(LagwearError, RuntimeError):
    pass


def library_name(corner_name):
    return f"lagwear_{KIT_LIBRARY}__{corner_name}"


def _times(values):
    return ", ".join(f"{value:.4f}" for value in values)


def _index(values):
    return ", ".join(f"{value:.7g}" for value in values)


def _capacitance(value_pf):
    return f"{value_pf:.6f}"


def _values(rows):
    return ", \\\n                        ".join(f'"{_times(row)}"' for row in rows)


def _template_name(table, prefix="delay"):
    return f"{prefix}_{len(table.index_1)}x{len(table.index_2)}"


def _table_entry(templates, name, table, prefix, variables):
    template = _template_name(table, prefix)
    templates[template] = {
        "name": template, "variables": variables,
        "indices": [", ".join(str(n + 1) for n in range(len(table.index_1))),
                    ", ".join(str(n + 1) for n in range(len(table.index_2)))]}
    return {"name": name, "template": template, "index_1": _index(table.index_1),
            "index_2": _index(table.index_2), "rows": _values(table.values)}


def render(cell, corner, header, area, delays, capacitances, left_out=(), constraints=None):
    """Text of a complete one-cell library.

    delays maps an arc key to {table name: Table}; capacitances maps an input
    pin to (rise_pf, fall_pf); constraints maps a constraint key to
    {rise_constraint or fall_constraint: Table}.
    """
    constraints = constraints or {}
    templates = {}
    pins = []
    for pin in cell.pins:
        entry = {"name": pin.name, "direction": pin.direction, "clock": pin.clock,
                 "function": pin.function, "state_function": pin.state_function,
                 "internal_node": pin.internal_node, "nextstate_type": pin.nextstate_type,
                 "flags": pin.flags, "timings": []}
        if pin.direction == "internal":
            pins.append(entry)
            continue
        if pin.direction == "input":
            if pin.name not in capacitances:
                raise LibertyError(f"{cell.name}: no capacitance for {pin.name}")
            rise, fall = capacitances[pin.name]
            if not all(math.isfinite(value) and value > 0.0 for value in (rise, fall)):
                raise LibertyError(f"{cell.name}: capacitance of {pin.name} is {rise}, {fall} pF")
            entry["rise_capacitance"] = _capacitance(rise)
            entry["fall_capacitance"] = _capacitance(fall)
            entry["capacitance"] = _capacitance((rise + fall) / 2)

            # Write the constraint arcs of this pin that have tables
            for constraint in cell.constraints:
                if constraint.pin != pin.name or constraint.key not in constraints:
                    continue
                tables = [_table_entry(templates, name, constraints[constraint.key][name], "vio",
                                       CONSTRAINT_VARIABLES)
                          for name in CONSTRAINT_TABLES if name in constraints[constraint.key]]
                if not tables:
                    raise LibertyError(f"{cell.name}: {constraint.key} has no table")
                entry["timings"].append({
                    "related_pin": constraint.related_pin, "timing_type": constraint.timing_type,
                    "timing_sense": "", "when": "", "tables": tables})
        else:
            last_loads = set()
            for arc in cell.arcs:
                if arc.pin != pin.name or (arc.key in left_out and arc.key not in delays):
                    continue
                if arc.key not in delays:
                    raise LibertyError(f"{cell.name}: no tables for {arc.key}")
                tables = []
                for name in DELAY_TABLES:
                    table = delays[arc.key].get(name)
                    if table is None:
                        continue
                    tables.append(_table_entry(templates, name, table, "delay", DELAY_VARIABLES))
                    last_loads.add(table.index_2[-1])
                if not tables:
                    raise LibertyError(f"{cell.name}: {arc.key} has no table")
                entry["timings"].append({
                    "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                    "timing_sense": arc.timing_sense, "when": arc.when, "tables": tables})
            if not last_loads:
                raise LibertyError(f"{cell.name}: output {pin.name} has no arc")
            entry["max_capacitance"] = _capacitance(min(last_loads))
        pins.append(entry)

    # Name the sequential group
    groups = []
    for kind in ("ff", "latch", "statetable"):
        if kind in cell.groups:
            group = dict(cell.groups[kind])
            names = ", ".join(f'"{name}"' for name in group.pop("variables"))
            groups.append({"kind": kind, "names": names, "attributes": sorted(group.items())})

    waveform = header.driver_waveform
    if corner.temperature_c > EXTRAPOLATION_C and not corner.extrapolated:
        raise LibertyError(f"{cell.name}: corner {corner.name} lies above {EXTRAPOLATION_C:g} C "
                           f"without the extrapolation flag")
    extrapolated = "; extrapolated above 125 C" if corner.extrapolated else ""
    banner = (f"Generated by lagwear {__version__} (lagwear lib) from its own ngspice runs of the "
              f"extracted netlist at corner {corner.name}, age {corner.age_name}{extrapolated}. "
              f"Do not edit.")
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True)
    text = environment.get_template("cell.lib.j2").render(
        banner=banner, library=library_name(corner.name), corner=corner.name,
        attributes=[(name, value) for name, value in header.attributes.items()
                    if name not in OWN_ATTRIBUTES],
        capacitive_load_unit=header.capacitive_load_unit, voltage_map=header.voltage_map,
        temperature=corner.temperature_c, vdd=corner.vdd,
        waveform={"name": waveform.name, "slews": _index(waveform.slews),
                  "voltages": _index(waveform.voltages),
                  "times": ", \\\n                        ".join(
                      f'"{_index(row)}"' for row in waveform.times)},
        templates=list(templates.values()), cell=cell, area=area, groups=groups, pins=pins)
    return text


def write(path, text):
    size = len(text.encode())
    if size > SIZE_LIMIT_BYTES:
        raise LibertyError(f"{path}: {size} bytes, over the {SIZE_LIMIT_BYTES} byte limit")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return size

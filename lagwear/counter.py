"""Clock-gated counter: mapping, transistor netlist, STA and ngspice"""

import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from lagwear import build as builds
from lagwear import deck, ngspice
from lagwear.characterise import max_step_ns
from lagwear.errors import LagwearError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "counter" / "counter.v"
SCRIPT = Path(__file__).resolve().parent / "synth" / "counter.ys.j2"
STA_SCRIPT = Path(__file__).resolve().parent / "sta" / "counter.tcl"

CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_4"
FLIP_FLOP = "sky130_fd_sc_hd__dfrtp_4"
GATES = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xor2_1")
CELLS = (CLOCK_GATE, FLIP_FLOP) + GATES
BITS = 4

# Drive every port at the specify slew, and load each count output lightly
SLEW_NS = 0.0531329
LOAD_PF = 0.005
PERIOD_NS = 2.5
FIRST_EDGE_NS = 2.5

# Release the reset 1.5 ns before the first clock edge, where an input delay
# of 1 ns puts it in OpenSTA's clock
RESET_RELEASE_NS = 1.0

# Time the seventh clock edge, which takes the count from 0110 to 0111: bit 0
# rises, so bit 3's D rises through the carry chain and bit 0's own D falls.
TIMED_EDGE = 7
COUNT_BEFORE = (0, 1, 1, 0)

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
_WARNING = re.compile(r"^(Warning|Error)\b", re.IGNORECASE)

# A flat derate above 2 is study data, so OpenSTA's note of it is not a failure
_LARGE_DERATE = re.compile(r"^Warning 469: \S+ line \d+, derating factor greater than 2\.0\.$")


class CounterError(LagwearError, RuntimeError):
    pass


@dataclass(frozen=True)
class Mapped:
    """The counter mapped onto one corner's library."""
    folder: Path
    netlist: Path
    cells: dict
    ports: dict
    counts: dict

    def register(self, bit):
        """Instance name of the flip-flop whose Q drives count[bit]."""
        wanted = self.ports["count"]["bits"][bit]
        found = [name for name, cell in self.cells.items()
                 if cell["type"] == FLIP_FLOP and cell["connections"].get("Q") == [wanted]]
        if len(found) != 1:
            raise CounterError(f"{self.netlist}: {len(found)} flip-flops drive count[{bit}]")
        return found[0]

    def net_of(self, instance, pin):
        bits = self.cells[instance]["connections"].get(pin)
        if not bits or len(bits) != 1:
            raise CounterError(f"{self.netlist}: {instance}/{pin} is not one net")
        return net_name(self.ports, bits[0])


def folder_of(out, corner_name):
    return Path(out) / "counter" / corner_name


def net_name(ports, bit):
    if bit in ("0", "1"):
        return "VGND" if bit == "0" else "VPWR"
    if isinstance(bit, str):
        raise CounterError(f"the mapped counter holds the constant {bit!r}, which no supply can drive")
    for name, port in ports.items():
        if bit in port["bits"]:
            return name if len(port["bits"]) == 1 else f"{name}_{port['bits'].index(bit)}"
    return f"n{bit}"


def map_design(liberty, folder):
    """Map the counter with Yosys onto one library and check the cells that it used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    script = environment.from_string(SCRIPT.read_text()).render(
        design=DESIGN, liberty=Path(liberty).resolve(), stat=folder.resolve() / "stat.json",
        netlist=folder.resolve() / "counter.v", json=folder.resolve() / "counter.json")
    (folder / "counter.ys").write_text(script)
    try:
        result = subprocess.run(["yosys", "-q", "-s", "counter.ys"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CounterError("yosys is not installed") from error
    (folder / "yosys.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        raise CounterError(f"yosys: {lines[-1] if lines else f'exit {result.returncode}'}")

    # Read the statistics and the netlist
    try:
        stat = json.loads((folder / "stat.json").read_text())
        design = json.loads((folder / "counter.json").read_text())
    except (OSError, ValueError) as error:
        raise CounterError(f"{folder}: cannot read the Yosys output ({error})") from error
    counts = stat.get("design", {}).get("num_cells_by_type")
    module = design.get("modules", {}).get("counter")
    if counts is None or module is None:
        raise CounterError(f"{folder}: the Yosys output holds no counter statistics or module")
    check_cells(counts, library_cells(liberty))
    return Mapped(folder, folder / "counter.v", module["cells"], module["ports"], dict(counts))


def library_cells(liberty):
    text = Path(liberty).read_text()
    return set(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', text, re.MULTILINE))


def check_cells(counts, known):
    """Every mapped cell must come from the library, with one clock gate and a flip-flop a bit."""
    outside = sorted(name for name in counts if name not in known)
    if outside:
        raise CounterError(f"the mapped counter uses cells outside the library: {', '.join(outside)}")
    if counts.get(CLOCK_GATE, 0) != 1:
        raise CounterError(f"the mapped counter holds {counts.get(CLOCK_GATE, 0)} {CLOCK_GATE}, expected one")
    if counts.get(FLIP_FLOP, 0) != BITS:
        raise CounterError(f"the mapped counter holds {counts.get(FLIP_FLOP, 0)} {FLIP_FLOP}, expected {BITS}")


def spice_text(mapped, build, corner_name):
    """Transistor-level counter, each instance's ports named from its cell's .subckt line."""
    lines = [f"* Counter at {corner_name}, written by lagwear from {mapped.folder / 'counter.json'}",
             ".subckt counter " + " ".join(port_names(mapped.ports) + list(SUPPLIES))]
    for name in sorted(mapped.cells, key=_instance_order):
        cell = mapped.cells[name]
        netlist = builds.cell_netlist_path(build, corner_name, cell["type"])
        nets = []
        for port in deck.subckt_ports(netlist, cell["type"]):
            if port in cell["connections"]:
                bits = cell["connections"][port]
                if len(bits) != 1:
                    raise CounterError(f"{name}/{port} is not one net")
                nets.append(net_name(mapped.ports, bits[0]))
            elif port in SUPPLIES:
                nets.append(port)
            else:
                raise CounterError(f"{name}: port {port} of {cell['type']} is not connected")
        unknown = set(cell["connections"]) - set(deck.subckt_ports(netlist, cell["type"]))
        if unknown:
            raise CounterError(f"{name}: {cell['type']} has no port {sorted(unknown)[0]}")
        lines.append(f"X{name.strip('_') or name} {' '.join(nets)} {cell['type']}")
    lines.append(".ends counter")
    return "\n".join(lines) + "\n"


def _instance_order(name):
    digits = re.sub(r"\D", "", name)
    return (int(digits) if digits else 0, name)


def port_names(ports):
    names = []
    for name, port in ports.items():
        if len(port["bits"]) == 1:
            names.append(name)
        else:
            names += [f"{name}_{index}" for index in range(len(port["bits"]))]
    return names


def clock_edges_ns(count):
    return [FIRST_EDGE_NS + index * PERIOD_NS for index in range(count)]


def deck_text(mapped, build, corner, header, counter_path):
    """ngspice deck that counts to 0110 and times the edge to 0111."""
    vdd = corner.vdd
    ramp = header.driver_waveform.full_swing_ns(SLEW_NS)
    edges = clock_edges_ns(TIMED_EDGE)
    clock = deck.Stimulus({"clk": 0}, vdd)
    for at in edges:
        clock.move("clk", 1, at, ramp)
        clock.move("clk", 0, at + PERIOD_NS / 2, ramp)
    reset = deck.Stimulus({"rst_n": 0}, vdd)
    reset.move("rst_n", 1, RESET_RELEASE_NS, ramp)
    inputs = {"clk": clock.pwl()["clk"], "rst_n": reset.pwl()["rst_n"],
              "enable": f"0 {vdd:.4f}"}

    # Measure both arrivals from the timed clock edge at the clock port
    timed = edges[-1]
    setup_net = mapped.net_of(mapped.register(BITS - 1), "D")
    hold_net = mapped.net_of(mapped.register(0), "D")
    clock_level = header.threshold("input_threshold_pct_rise") * vdd
    trig = f"trig v(clk) val={clock_level:.6f} td={deck.seconds(timed)} rise=1"
    measures = [
        ("setup_arrival", f"{trig} targ v(xcounter.{setup_net}) "
                          f"val={header.threshold('output_threshold_pct_rise') * vdd:.6f} "
                          f"td={deck.seconds(timed)} rise=1"),
        ("hold_arrival", f"{trig} targ v(xcounter.{hold_net}) "
                         f"val={header.threshold('output_threshold_pct_fall') * vdd:.6f} "
                         f"td={deck.seconds(timed)} fall=1"),
    ]
    outputs = [name for name in port_names(mapped.ports) if name.startswith("count")]
    for bit, name in enumerate(outputs):
        measures.append((f"count_{bit}_before", f"find v({name}) at={deck.seconds(timed)}"))
    netlists = sorted({str(builds.cell_netlist_path(build, corner.name, cell["type"]).resolve())
                       for cell in mapped.cells.values()})
    template = deck.environment().get_template("counter.sp.j2")
    return template.render(
        title=f"counter at {corner.name}", models=ngspice.model_text(), netlists=netlists,
        counter=str(Path(counter_path).resolve()), temperature=corner.temperature_c, vdd=vdd,
        inputs=inputs, outputs=outputs, load=f"{LOAD_PF * 1e-12:.6e}",
        ports=port_names(mapped.ports) + list(SUPPLIES),
        saved=["v(clk)", f"v(xcounter.{setup_net})", f"v(xcounter.{hold_net})"] + [f"v({name})" for name in outputs],
        step=deck.seconds(0.001), stop=deck.seconds(timed + PERIOD_NS), max_step=deck.seconds(max_step_ns(LOAD_PF)),
        measures=[{"name": name, "vector": f"m{index}", "text": text}
                  for index, (name, text) in enumerate(measures)])


def count_level(volts, vdd, where):
    """1 or 0 for an output within the rail band of VDD or ground; a level between fails."""
    band = deck.RAIL_FRACTION * vdd
    if abs(volts - vdd) <= band:
        return 1
    if abs(volts) <= band:
        return 0
    raise CounterError(f"{where}: {volts:.3f} V is more than {band:.3f} V from either rail")


def simulate(mapped, build, corner, header, folder):
    """Run the transistor-level counter; return both arrivals in ns and the CPU seconds."""
    folder = Path(folder)
    counter_path = folder / "counter.sp"
    counter_path.write_text(spice_text(mapped, build, corner.name))
    text = deck_text(mapped, build, corner, header, counter_path)
    values, seconds = ngspice.run_deck_timed(text, folder / "ngspice", "counter", label=f"counter {corner.name}")
    for name in ("setup_arrival", "hold_arrival") + tuple(f"count_{bit}_before" for bit in range(BITS)):
        if name not in values:
            raise CounterError(f"counter {corner.name}: ngspice printed no {name}")

    # Check that the count stood at 0110 before the timed edge, each bit within 10% of a rail
    levels = tuple(count_level(values[f"count_{bit}_before"], corner.vdd, f"counter {corner.name} count[{bit}]")
                   for bit in range(BITS))
    if levels != COUNT_BEFORE:
        shown = "".join(str(level) for level in reversed(levels))
        raise CounterError(f"counter {corner.name}: the count stood at {shown} before the timed edge, not 0110")
    return {"setup": values["setup_arrival"] * 1e9, "hold": values["hold_arrival"] * 1e9}, seconds


def derate_text(mapped, derates):
    """OpenSTA commands that scale the cell delays of each instance by its cell's derate."""
    lines = []
    for instance, cell in sorted(mapped.cells.items()):
        if cell["type"] not in derates:
            raise CounterError(f"{mapped.netlist}: no derate for {instance}, a {cell['type']}")
        derate = derates[cell["type"]]
        if not (isinstance(derate, (int, float)) and math.isfinite(derate) and derate > 0):
            raise CounterError(f"the derate of {cell['type']} is {derate!r}, not a positive number")
        for side in ("-early", "-late"):
            lines.append(f"set_timing_derate -cell_delay {side} {derate:.6f} [get_cells {{{instance}}}]")
    return "\n".join(lines) + "\n"


def run_sta(mapped, liberty, folder, has_checks, derates=None):
    """Run OpenSTA on the mapped counter, with each instance's delays scaled by its cell's derate where
    derates names one per cell type; any warning or error fails."""
    folder = Path(folder).resolve()
    first = mapped.register(0)
    last = mapped.register(BITS - 1)
    settings = {
        "liberty": Path(liberty).resolve(), "netlist": Path(mapped.netlist).resolve(), "folder": folder,
        "sdf": folder / "counter.sdf", "period_ns": PERIOD_NS, "slew_ns": SLEW_NS, "load_pf": LOAD_PF,
        "reset_delay_ns": RESET_RELEASE_NS,
        "setup_from": f"{first}/Q", "setup_to": f"{last}/D", "hold_from": f"{first}/Q", "hold_to": f"{first}/D",
        "has_checks": 1 if has_checks else 0,
        "derate_script": folder / "derates.tcl" if derates else "",
    }
    if derates:
        (folder / "derates.tcl").write_text(derate_text(mapped, derates))
    script = "".join(f"set {name} {{{value}}}\n" for name, value in settings.items())
    script += f"source {{{STA_SCRIPT}}}\n"
    (folder / "sta.tcl").write_text(script)
    for name in ("setup_path.json", "hold_path.json", "setup_check.json", "hold_check.json", "counter.sdf"):
        if (folder / name).exists():
            (folder / name).unlink()
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", "sta.tcl"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CounterError("sta (OpenSTA) is not installed") from error
    output = result.stdout + result.stderr
    (folder / "sta.log").write_text(output)
    flagged = [line for line in output.splitlines() if _WARNING.match(line.strip())
               and not (derates and _LARGE_DERATE.match(line.strip()))]
    if result.returncode != 0 or flagged or "LAGWEAR_DONE" not in output:
        shown = flagged[0] if flagged else f"exit {result.returncode}, no end line"
        raise CounterError(f"OpenSTA: {shown.strip()} (log in {folder / 'sta.log'})")
    arrivals = {"setup": read_arrival(folder / "setup_path.json", settings["setup_to"]),
                "hold": read_arrival(folder / "hold_path.json", settings["hold_to"])}
    slacks = {}
    if has_checks:
        slacks = {"setup": read_slack(folder / "setup_check.json"), "hold": read_slack(folder / "hold_check.json")}
    return arrivals, slacks


def _first_check(path, missing):
    """The first entry of the checks list of an OpenSTA JSON report."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise CounterError(f"{path}: no OpenSTA report") from error
    except ValueError as error:
        raise CounterError(f"{path}: the OpenSTA report does not parse ({error})") from error
    paths = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(paths, list) or not paths or not isinstance(paths[0], dict):
        raise CounterError(f"{path}: the report holds no {missing}")
    return paths[0]


def read_slack(path):
    """Slack in ns of the worst check in an OpenSTA JSON report."""
    slack = _first_check(path, "check").get("slack")
    if isinstance(slack, bool) or not isinstance(slack, (int, float)):
        raise CounterError(f"{path}: the worst check has no slack")
    return slack * 1e9


def read_arrival(path, endpoint):
    """Arrival in ns at the endpoint pin of the one path in an OpenSTA JSON report."""
    steps = _first_check(path, "path").get("source_path")
    if not isinstance(steps, list) or not all(isinstance(step, dict) for step in steps):
        raise CounterError(f"{path}: the report's path has no list of steps")
    found = [step for step in steps if step.get("pin") == endpoint]
    if len(found) != 1 or isinstance(found[0].get("arrival"), bool) \
            or not isinstance(found[0].get("arrival"), (int, float)):
        raise CounterError(f"{path}: the path holds no single arrival at {endpoint}")
    return found[0]["arrival"] * 1e9

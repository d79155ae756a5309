"""Id-Vg sweep check of the shift mechanism"""

import argparse
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import joblib

from lagwear import deck, netlist, ngspice, spec
from lagwear.checks.report import aligned
from lagwear.runner import usable_cores

REPO = Path(__file__).resolve().parent.parent.parent
TEMPLATE = "idvg.sp.j2"
DEFAULT_OUT = REPO / "build" / "checks"
DEFAULT_RUNS = REPO / "build" / "runs" / "shift_sweep"
REPORT_NAME = "shift_sweep.txt"

TOLERANCE_V = 0.005
CURRENT_PER_SQUARE_A = 100e-9
LINEAR_VDS_V = 0.05
GATE_STEP_V = 0.001
SENTINEL = -999
FULL_STRESS = 1.0
MODEL_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    model: str
    width_um: float
    length_um: float

    @property
    def short(self):
        return self.model.removeprefix(MODEL_PREFIX)

    @property
    def device_type(self):
        return netlist.DEVICE_TYPES[self.model]

    @property
    def current_a(self):
        return CURRENT_PER_SQUARE_A * self.width_um / self.length_um


# Device types of the cells, at the narrowest width they use. special_nfet_01v8
# is binned for W from 0.36 to 0.42 only, so it takes 0.36.
DEVICES = (
    Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    Device("sky130_fd_pr__special_nfet_01v8", 0.36, 0.15),
    Device("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15),
)


@dataclass(frozen=True)
class Probe:
    device: Device
    state: str
    bias: str
    vds_v: float

    @property
    def name(self):
        return f"{self.device.short}_{self.state}_{self.bias}"

    @property
    def vector(self):
        return f"vth_{self.name}"


@dataclass(frozen=True)
class Plan:
    """One deck: every device, fresh and aged, at one temperature."""
    temperature_c: float
    extrapolated: bool
    vdd: float
    age_name: str
    age_years: float
    specified_v: dict
    subckts: dict
    probes: tuple


@dataclass(frozen=True)
class Row:
    device: str
    device_type: str
    temperature_c: float
    vds_v: float
    specified_v: float
    fresh_vth_v: float | None
    aged_vth_v: float | None
    measured_v: float | None
    passed: bool
    reason: str

    @property
    def error_v(self):
        if self.measured_v is None:
            return None
        return self.measured_v - self.specified_v


def measured_shift(device_type, fresh_vth_v, aged_vth_v):
    """Growth of |Vth| from fresh to aged, negative where |Vth| shrank."""
    if device_type == "nmos":
        return aged_vth_v - fresh_vth_v
    if device_type == "pmos":
        return fresh_vth_v - aged_vth_v
    raise ValueError(f"device type {device_type!r} is neither pmos nor nmos")


def judge(measured_v, specified_v, tolerance_v=TOLERANCE_V):
    """Pass when the shift has the specified sign and lies within the tolerance."""
    if specified_v > 0 and measured_v <= 0:
        return False, f"wrong sign: |Vth| moved {1000 * measured_v:+.2f} mV"
    error_v = measured_v - specified_v
    if abs(error_v) > tolerance_v:
        return False, f"off by {1000 * error_v:+.2f} mV, over {1000 * tolerance_v:g} mV"
    return True, "pass"


def judge_point(device, temperature_c, vds_v, specified_v, fresh_vth_v, aged_vth_v):
    """One row of the table from the two measured thresholds."""
    def row(measured_v, passed, reason):
        return Row(device.short, device.device_type, temperature_c, vds_v, specified_v,
                   fresh_vth_v, aged_vth_v, measured_v, passed, reason)

    missing = [state for state, value in (("fresh", fresh_vth_v), ("aged", aged_vth_v))
               if value is None]
    if missing:
        return row(None, False, f"no {' or '.join(missing)} Vth in the ngspice output")

    # Reject a threshold of the wrong polarity for its device type
    polarity = 1 if device.device_type == "nmos" else -1
    for state, value in (("fresh", fresh_vth_v), ("aged", aged_vth_v)):
        if polarity * value <= 0:
            return row(None, False, f"{state} Vth {value:+.4f} V has the wrong polarity")

    measured_v = measured_shift(device.device_type, fresh_vth_v, aged_vth_v)
    passed, reason = judge(measured_v, specified_v)
    return row(measured_v, passed, reason)


def worst_row(rows):
    """A failing row if there is one, else the row with the largest error."""
    if not rows:
        raise ValueError("no rows to judge")

    def badness(row):
        error = abs(row.error_v) if row.error_v is not None else float("inf")
        return (not row.passed, error)

    return max(rows, key=badness)


def passed(rows):
    return bool(rows) and all(row.passed for row in rows)


def probes_for(device, vdd):
    biases = (("lin", LINEAR_VDS_V), ("sat", vdd))
    return tuple(Probe(device, state, bias, vds_v)
                 for bias, vds_v in biases for state in ("fresh", "aged"))


def one_transistor_subckt(device, state):
    text = (f".subckt lagwear_idvg_{device.short}_{state} d g s b\n"
            f"X0 d g s b {device.model} w={device.width_um:g} l={device.length_um:g}\n"
            f".ends lagwear_idvg_{device.short}_{state}\n")
    return netlist.parse_subckt(text, f"one-transistor {device.short}")


def full_stress(device_type, gate_net):
    return FULL_STRESS


def oldest_age(ageing):
    corner = max(ageing.corners, key=lambda corner: corner.age_years)
    if corner.age_years <= 0:
        raise spec.SpecError(f"{ageing.path}: no age above zero to sweep", ageing.path, "ages")
    return corner.age_name, corner.age_years


def plan_temperature(ageing, temperature_c):
    """Subcircuits and probes of one temperature, made by the cell transform."""
    corners = [corner for corner in ageing.corners if corner.temperature_c == temperature_c]
    if not corners:
        raise spec.SpecError(f"{ageing.path}: no corner at {temperature_c:g} C", ageing.path, None)
    age_name, age_years = oldest_age(ageing)
    vdd = corners[0].vdd

    subckts = {}
    specified_v = {}
    probes = []
    for device in DEVICES:
        for state, years in (("fresh", 0.0), ("aged", age_years)):
            subckt = one_transistor_subckt(device, state)
            text, shifts = netlist.shift_subckt(subckt, ageing, temperature_c, years, full_stress)
            subckts[(device.short, state)] = (subckt.name, text)
            if state == "aged":
                specified_v[device.short] = shifts[0].shift_v
        probes.extend(probes_for(device, vdd))
    return Plan(temperature_c, corners[0].extrapolated, vdd, age_name, age_years,
                specified_v, subckts, tuple(probes))


def render_deck(plan, reference_c, models):
    environment = deck.environment(trim_blocks=True, lstrip_blocks=True)
    extrapolation = f", extrapolated above {reference_c:g} C" if plan.extrapolated else ""
    sweeps = []
    for device_type, source, gate, sign in (("nmos", "Vgn", "gn", 1), ("pmos", "Vgp", "gp", -1)):
        probes = [probe for probe in plan.probes if probe.device.device_type == device_type]
        if not probes:
            continue
        sweeps.append({
            "device_type": device_type, "source": source, "gate": gate,
            "stop": f"{sign * plan.vdd:g}", "step": f"{sign * GATE_STEP_V:g}",
            "probes": [{
                "name": probe.name,
                "subckt": plan.subckts[(probe.device.short, probe.state)][0],
                "vds": f"{sign * probe.vds_v:g}",
                # Take the drain current as it flows into the channel
                "current_sign": "-" if device_type == "nmos" else "",
                "current": f"{probe.device.current_a:.6g}",
            } for probe in probes],
        })
    return environment.get_template(TEMPLATE).render(
        temperature_c=f"{plan.temperature_c:g}", extrapolation=extrapolation,
        models=models, age_name=plan.age_name,
        subckts=[text for _, text in plan.subckts.values()], sweeps=sweeps, sentinel=SENTINEL)


def rows_from_values(plan, values, failure=None):
    """Table rows of one deck; a missing value or a failed deck fails its rows."""
    rows = []
    for device in DEVICES:
        for bias, vds_v in (("lin", LINEAR_VDS_V), ("sat", plan.vdd)):
            fresh = Probe(device, "fresh", bias, vds_v).vector
            aged = Probe(device, "aged", bias, vds_v).vector
            row = judge_point(device, plan.temperature_c, vds_v, plan.specified_v[device.short],
                              values.get(fresh), values.get(aged))
            if failure is not None:
                row = replace(row, passed=False, reason=failure)
            rows.append(row)
    return rows


def rows_from_output(plan, output_text, deck_name):
    """Parse ngspice output text and judge it; any parse error fails every row."""
    try:
        values = ngspice.parse_output(output_text, deck_name)
    except ngspice.NgspiceError as error:
        return rows_from_values(plan, {}, failure=str(error).splitlines()[0])
    return rows_from_values(plan, values)


def run_temperature(plan, reference_c, runs_dir):
    label = spec.temperature_label(plan.temperature_c)
    run_dir = Path(runs_dir) / label
    deck_name = f"idvg_{label}"
    print(f"shift sweep: {plan.temperature_c:g} C deck with {len(plan.probes)} transistors "
          f"in {run_dir}", flush=True)
    started = time.monotonic()
    try:
        deck = render_deck(plan, reference_c, ngspice.model_text())
        values = ngspice.run_deck(deck, run_dir, deck_name)
    except ngspice.NgspiceError as error:
        print(f"shift sweep: {plan.temperature_c:g} C deck failed: {error}", flush=True)
        return rows_from_values(plan, {}, failure=str(error).splitlines()[0])
    print(f"shift sweep: {plan.temperature_c:g} C done in {time.monotonic() - started:.1f} s",
          flush=True)
    return rows_from_values(plan, values)


def millivolts(value):
    if value is None:
        return "missing"
    text = f"{1000 * value:+.2f}"
    return "+0.00" if text == "-0.00" else text


def format_volts(value):
    return "missing" if value is None else f"{value:+.4f}"


def report_text(rows, spec_path, plans, reference_c):
    header = ("device", "T (C)", "|Vds| (V)", "fresh Vth (V)", "aged Vth (V)",
              "measured (mV)", "specified (mV)", "error (mV)", "verdict")
    table = [header]
    for row in rows:
        table.append((row.device, f"{row.temperature_c:g}", f"{row.vds_v:g}",
                      format_volts(row.fresh_vth_v), format_volts(row.aged_vth_v),
                      millivolts(row.measured_v), millivolts(row.specified_v),
                      millivolts(row.error_v), "pass" if row.passed else "miss"))
    lines = [
        "Shift sweep check, generated by lagwear.checks.shift_sweep",
        "",
        f"Ageing spec: {spec_path}",
        f"Aged state: {plans[0].age_name} ({plans[0].age_years:g} years), stress fraction 1",
        f"Vth by constant current 100 nA x W/L, bound {1000 * TOLERANCE_V:g} mV with the right sign",
        "",
    ]
    lines.extend(aligned(table))
    lines.append("")
    for plan in plans:
        if plan.extrapolated:
            lines.append(f"{plan.temperature_c:g} C is extrapolated above {reference_c:g} C.")
    misses = [row for row in rows if not row.passed]
    for row in misses:
        lines.append(f"Miss: {row.device} at {row.temperature_c:g} C, |Vds| {row.vds_v:g} V: {row.reason}")
    lines.append(verdict_line(rows))
    return "\n".join(lines) + "\n"


def verdict_line(rows):
    worst = worst_row(rows)
    where = f"{worst.device} at {worst.temperature_c:g} C, |Vds| {worst.vds_v:g} V"
    if passed(rows):
        return f"Result: pass, worst error {millivolts(worst.error_v)} mV ({where})"
    misses = sum(not row.passed for row in rows)
    return f"Result: FAIL, {misses} of {len(rows)} points miss, worst {where}: {worst.reason}"


def run(spec_path, out_dir, temperatures=None, runs_dir=DEFAULT_RUNS):
    """Run the sweep at each temperature of the spec, write the report, return the verdict."""
    ageing = spec.load(spec_path)
    available = sorted({corner.temperature_c for corner in ageing.corners})
    chosen = available if temperatures is None else sorted(float(t) for t in temperatures)
    plans = [plan_temperature(ageing, temperature_c) for temperature_c in chosen]
    print(f"shift sweep: {len(DEVICES)} device types at {', '.join(f'{t:g} C' for t in chosen)}, "
          f"fresh and {plans[0].age_name}", flush=True)

    # Run one deck a temperature, each ngspice on one thread
    jobs = min(len(plans), usable_cores())
    results = joblib.Parallel(n_jobs=jobs, prefer="threads")(
        joblib.delayed(run_temperature)(plan, ageing.reference_c, runs_dir) for plan in plans)
    rows = [row for result in results for row in result]

    # Print and write the table
    for row in rows:
        print(f"shift sweep: {row.device} {row.temperature_c:g} C |Vds| {row.vds_v:g} V: "
              f"measured {millivolts(row.measured_v)} mV, specified {millivolts(row.specified_v)} mV, "
              f"{'pass' if row.passed else 'MISS ' + row.reason}", flush=True)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / REPORT_NAME
    report.write_text(report_text(rows, spec_path, plans, ageing.reference_c))
    print(f"shift sweep: {verdict_line(rows)}", flush=True)
    print(f"shift sweep: report in {report}", flush=True)
    return passed(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lagwear.checks.shift_sweep",
        description="Check the threshold shift of each device type with Id-Vg sweeps.")
    parser.add_argument("--spec", required=True, help="ageing specification TOML")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder for shift_sweep.txt")
    parser.add_argument("--runs", default=str(DEFAULT_RUNS), help="folder for the ngspice runs")
    parser.add_argument("--temperature", type=float, action="append",
                        help="sweep only this spec temperature in C (repeatable)")
    arguments = parser.parse_args(argv)
    try:
        ok = run(arguments.spec, arguments.out, arguments.temperature, arguments.runs)
    except (spec.SpecError, netlist.NetlistError) as error:
        print(f"shift sweep: FAIL, {error}", flush=True)
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Ageing specification reader"""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lagwear import bti
from lagwear.errors import LagwearError

DEFAULT_EXPONENT = 1.0 / 6.0
EXPONENT_RANGE = (0.10, 0.20)
DEFAULT_STRESS_FRACTION = 1.0
DEVICE_TYPES = ("pmos", "nmos")

MODEL_KEYS = {
    "pmos_reference_shift_v": "pmos_reference_shift_v",
    "nmos_reference_shift_v": "nmos_reference_shift_v",
    "reference_years": "reference_years",
    "reference_celsius": "reference_c",
    "activation_ev": "activation_ev",
}
TOP_KEYS = ("model", "process", "ages", "stress")
PROCESS_KEYS = ("name", "vdd", "temperatures_c")

NAME_PATTERN = re.compile(r"[A-Za-z0-9_]+")
ABSOLUTE_ZERO_C = -bti.ZERO_CELSIUS_K


class SpecError(LagwearError, ValueError):
    """Invalid ageing specification; the message names the file and the key."""

    def __init__(self, message, path=None, key=None):
        super().__init__(message)
        self.path = path
        self.key = key


@dataclass(frozen=True)
class Stress:
    pmos: float
    nmos: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature_c: float
    age_name: str
    age_years: float
    extrapolated: bool


@dataclass(frozen=True)
class AgeingSpec:
    path: Path
    pmos_reference_shift_v: float
    nmos_reference_shift_v: float
    reference_years: float
    reference_c: float
    activation_ev: float
    exponent: float
    default_stress: Stress
    stress: dict = field(hash=False)
    corners: tuple
    internal_stress: Stress = Stress(DEFAULT_STRESS_FRACTION, DEFAULT_STRESS_FRACTION)

    def stress_of(self, cell, pin):
        """Stress of one input pin, or the default where the spec names none."""
        return self.stress.get(cell, {}).get(pin, self.default_stress)

    def shift(self, device_type, stress, temperature_c, age_years):
        """Magnitude in volts by which |Vth| of one device type grows."""
        if device_type == "pmos":
            reference_shift_v = self.pmos_reference_shift_v
        elif device_type == "nmos":
            reference_shift_v = self.nmos_reference_shift_v
        else:
            raise ValueError(f"device type {device_type!r} is neither pmos nor nmos")
        return bti.threshold_shift(
            reference_shift_v, stress, temperature_c, age_years,
            reference_years=self.reference_years,
            reference_c=self.reference_c,
            activation_ev=self.activation_ev,
            exponent=self.exponent)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise SpecError(f"{self.path}: corner {name!r} is not in the spec (it has {known})",
                        self.path, name)


def temperature_label(temperature_c):
    """Kit-style temperature field: 25 -> 025C, 125 -> 125C, -40 -> n40C."""
    degrees = int(temperature_c)
    if degrees < 0:
        return f"n{-degrees:02d}C"
    return f"{degrees:03d}C"


def supply_label(vdd):
    """Kit-style supply field: 1.8 -> 1v80."""
    return f"{vdd:.2f}".replace(".", "v")


def corner_name(process, temperature_c, vdd, age_name):
    return f"{process}_{temperature_label(temperature_c)}_{supply_label(vdd)}_{age_name}"


def load(path):
    """Read and check an ageing specification TOML file."""
    path = Path(path)
    reader = _Reader(path)
    document = reader.parse()

    reader.check_keys(document, "", TOP_KEYS, required=("model", "process", "ages"))
    model = reader.table(document, "model")
    process = reader.table(document, "process")
    ages = reader.table(document, "ages")
    stress_table = reader.table(document, "stress") if "stress" in document else {}

    # Model constants
    reader.check_keys(model, "model", (*MODEL_KEYS, "exponent"), required=tuple(MODEL_KEYS))
    constants = {}
    for key, attribute in MODEL_KEYS.items():
        constants[attribute] = reader.number(model, "model", key)
    for key in ("pmos_reference_shift_v", "nmos_reference_shift_v",
                "reference_years", "activation_ev"):
        if constants[MODEL_KEYS[key]] <= 0:
            reader.fail(f"model.{key}", f"must be positive, got {model[key]!r}")
    if constants["reference_c"] <= ABSOLUTE_ZERO_C:
        reader.fail("model.reference_celsius", f"is below absolute zero ({model['reference_celsius']!r})")

    exponent = DEFAULT_EXPONENT
    if "exponent" in model:
        exponent = reader.number(model, "model", "exponent")
        low, high = EXPONENT_RANGE
        if not low <= exponent <= high:
            reader.fail("model.exponent", f"n = {exponent!r} is outside {low} to {high}")

    # Process, supply and temperatures
    reader.check_keys(process, "process", PROCESS_KEYS, required=PROCESS_KEYS)
    process_name = process["name"]
    if not isinstance(process_name, str) or not re.fullmatch(r"[a-z0-9]+", process_name):
        reader.fail("process.name", f"must be a lower-case process name such as \"tt\", got {process_name!r}")

    vdd = reader.number(process, "process", "vdd")
    if vdd <= 0:
        reader.fail("process.vdd", f"must be positive, got {process['vdd']!r}")
    if abs(round(vdd, 2) - vdd) > 1e-9:
        reader.fail("process.vdd", f"{vdd!r} V has more than two decimals and cannot be named like 1v80")

    temperatures = process["temperatures_c"]
    if not isinstance(temperatures, list) or not temperatures:
        reader.fail("process.temperatures_c", f"must be a non-empty array of numbers, got {temperatures!r}")
    temperatures_c = []
    for index, value in enumerate(temperatures):
        key = f"process.temperatures_c[{index}]"
        temperature_c = reader.value_number(value, key)
        if temperature_c != int(temperature_c):
            reader.fail(key, f"{value!r} is not whole degrees, which a corner name needs")
        if temperature_c <= ABSOLUTE_ZERO_C:
            reader.fail(key, f"{value!r} is below absolute zero")
        if temperature_c in temperatures_c:
            reader.fail(key, f"{value!r} is listed twice")
        temperatures_c.append(temperature_c)

    # Ages
    if not ages:
        reader.fail("ages", "names no age")
    age_years = {}
    for age_name, value in ages.items():
        key = f"ages.{age_name}"
        if not NAME_PATTERN.fullmatch(age_name):
            reader.fail(key, "an age name may hold only letters, digits and underscores")
        years = reader.value_number(value, key)
        if years < 0:
            reader.fail(key, f"negative age {value!r}")
        age_years[age_name] = years

    # Stress fractions
    default_stress = Stress(DEFAULT_STRESS_FRACTION, DEFAULT_STRESS_FRACTION)
    if "default" in stress_table:
        default_stress = reader.stress(stress_table["default"], "stress.default")
    internal_stress = Stress(DEFAULT_STRESS_FRACTION, DEFAULT_STRESS_FRACTION)
    if "internal" in stress_table:
        internal_stress = reader.stress(stress_table["internal"], "stress.internal")
    stress = {}
    for cell, pins in stress_table.items():
        if cell in ("default", "internal"):
            continue
        cell_key = f"stress.{cell}"
        if not isinstance(pins, dict):
            reader.fail(cell_key, f"must be a table of pin names, got {pins!r}")
        stress[cell] = {pin: reader.stress(value, f"{cell_key}.{pin}")
                        for pin, value in pins.items()}

    # Corners, every temperature with every age
    reference_c = constants["reference_c"]
    corners = tuple(
        Corner(name=corner_name(process_name, temperature_c, vdd, age_name),
               process=process_name,
               vdd=vdd,
               temperature_c=temperature_c,
               age_name=age_name,
               age_years=years,
               extrapolated=bti.is_extrapolated(temperature_c, reference_c))
        for temperature_c in temperatures_c
        for age_name, years in age_years.items())

    return AgeingSpec(path=path, exponent=exponent, default_stress=default_stress,
                      stress=stress, corners=corners, internal_stress=internal_stress, **constants)


class _Reader:
    """Typed access to one parsed file, raising SpecError with file and key."""

    def __init__(self, path):
        self.path = path

    def fail(self, key, problem):
        if key:
            raise SpecError(f"{self.path}: {key}: {problem}", self.path, key)
        raise SpecError(f"{self.path}: {problem}", self.path, None)

    def parse(self):
        try:
            text = self.path.read_bytes().decode("utf-8")
        except OSError as error:
            self.fail(None, f"cannot read the ageing spec ({error.strerror or error})")
        except UnicodeDecodeError as error:
            self.fail(None, f"is not UTF-8 text ({error})")
        try:
            return tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            self.fail(None, f"is not valid TOML ({error})")

    def check_keys(self, table, prefix, allowed, required=()):
        # Report unknown keys ahead of missing ones, so that a misspelt key points at its own line
        for key in table:
            if key not in allowed:
                self.fail(_join(prefix, key), f"unknown key (allowed: {', '.join(allowed)})")
        for key in required:
            if key not in table:
                self.fail(_join(prefix, key), "missing key")

    def table(self, document, key):
        value = document[key]
        if not isinstance(value, dict):
            self.fail(key, f"must be a table, got {value!r}")
        return value

    def number(self, table, prefix, key):
        return self.value_number(table[key], _join(prefix, key))

    def value_number(self, value, key):
        # Reject booleans explicitly, because bool is a subclass of int
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"must be a number, got {value!r}")
        if not math.isfinite(value):
            self.fail(key, f"must be a finite number, got {value!r}")
        return float(value)

    def fraction(self, value, key):
        fraction = self.value_number(value, key)
        if not 0.0 <= fraction <= 1.0:
            self.fail(key, f"stress fraction {value!r} is outside 0 to 1")
        return fraction

    def stress(self, value, key):
        if isinstance(value, dict):
            self.check_keys(value, key, DEVICE_TYPES, required=DEVICE_TYPES)
            return Stress(pmos=self.fraction(value["pmos"], f"{key}.pmos"),
                          nmos=self.fraction(value["nmos"], f"{key}.nmos"))
        fraction = self.fraction(value, key)
        return Stress(pmos=fraction, nmos=fraction)


def _join(prefix, key):
    return f"{prefix}.{key}" if prefix else key

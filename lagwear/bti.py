"""BTI threshold shift"""

import math

BOLTZMANN_EV_PER_K = 8.617333262e-5
ZERO_CELSIUS_K = 273.15


def kelvin(celsius):
    return celsius + ZERO_CELSIUS_K


def acceleration_factor(temperature_c, reference_c, activation_ev):
    # Arrhenius ratio, both temperatures in kelvin
    exponent = (activation_ev / BOLTZMANN_EV_PER_K) * (
        1.0 / kelvin(reference_c) - 1.0 / kelvin(temperature_c))
    return math.exp(exponent)


def threshold_shift(reference_shift_v, stress, temperature_c, age_years, *,
                    reference_years, reference_c, activation_ev, exponent):
    """Magnitude in volts by which |Vth| grows after age_years of stress."""
    if age_years < 0:
        raise ValueError(f"negative age {age_years}")
    if not 0.0 <= stress <= 1.0:
        raise ValueError(f"stress fraction {stress} outside 0 to 1")
    if age_years == 0 or stress == 0:
        return 0.0
    factor = acceleration_factor(temperature_c, reference_c, activation_ev)
    effective = stress * factor * age_years / reference_years
    return reference_shift_v * effective ** exponent


def is_extrapolated(temperature_c, reference_c):
    return temperature_c > reference_c

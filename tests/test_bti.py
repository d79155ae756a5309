"""BTI threshold shift against the hand values"""

import pytest

from lagwear import bti

MODEL = dict(reference_years=10.0, reference_c=125.0, activation_ev=0.58, exponent=1.0 / 6.0)
PMOS_REFERENCE_V = 0.16
NMOS_REFERENCE_V = 0.11

# Hand values at n = 1/6, s = 1: temperature C, age years, pMOS mV, nMOS mV
HAND_SHIFTS_MV = [
    (125.0, 10.0, 160.0, 110.0),
    (25.0, 10.0, 62.2, 42.8),
    (125.0, 1.0, 109.0, 74.9),
    (25.0, 1.0, 42.4, 29.1),
]
SHIFT_TOLERANCE_MV = 0.05


def shift_mv(reference_v, stress, temperature_c, age_years):
    return 1000.0 * bti.threshold_shift(reference_v, stress, temperature_c, age_years, **MODEL)


def test_acceleration_factor_at_reference_is_one():
    assert bti.acceleration_factor(125.0, 125.0, 0.58) == pytest.approx(1.0, rel=1e-12)


def test_acceleration_factor_at_25c_matches_hand_value():
    # Hold AF to 0.1%, because the hand table gives 3.447e-3 and the CODATA
    # Boltzmann constant gives 3.4483e-3.
    factor = bti.acceleration_factor(25.0, 125.0, 0.58)
    print(f"AF(25 C) = {factor:.5e}")
    assert factor == pytest.approx(3.447e-3, rel=1e-3)


@pytest.mark.parametrize("temperature_c, age_years, pmos_mv, nmos_mv", HAND_SHIFTS_MV)
def test_shift_matches_hand_value(temperature_c, age_years, pmos_mv, nmos_mv):
    pmos = shift_mv(PMOS_REFERENCE_V, 1.0, temperature_c, age_years)
    nmos = shift_mv(NMOS_REFERENCE_V, 1.0, temperature_c, age_years)
    print(f"{temperature_c:g} C, {age_years:g} y: pMOS {pmos:.3f} mV, nMOS {nmos:.3f} mV")
    assert pmos == pytest.approx(pmos_mv, abs=SHIFT_TOLERANCE_MV)
    assert nmos == pytest.approx(nmos_mv, abs=SHIFT_TOLERANCE_MV)


@pytest.mark.parametrize("temperature_c", [25.0, 125.0, 130.0])
def test_age_zero_gives_exactly_zero(temperature_c):
    assert bti.threshold_shift(PMOS_REFERENCE_V, 1.0, temperature_c, 0.0, **MODEL) == 0.0
    assert bti.threshold_shift(NMOS_REFERENCE_V, 1.0, temperature_c, 0, **MODEL) == 0.0


def test_negative_age_raises():
    with pytest.raises(ValueError, match="negative age"):
        bti.threshold_shift(PMOS_REFERENCE_V, 1.0, 25.0, -0.01, **MODEL)


@pytest.mark.parametrize("stress", [-0.01, 1.01])
def test_stress_outside_zero_to_one_raises(stress):
    with pytest.raises(ValueError, match="outside 0 to 1"):
        bti.threshold_shift(PMOS_REFERENCE_V, stress, 25.0, 10.0, **MODEL)


@pytest.mark.parametrize("stress", [0.0, 1.0])
def test_stress_at_limits_is_accepted(stress):
    shift = bti.threshold_shift(PMOS_REFERENCE_V, stress, 125.0, 10.0, **MODEL)
    assert shift == pytest.approx(PMOS_REFERENCE_V * stress, abs=1e-12)


def test_half_stress_follows_power_law():
    full = bti.threshold_shift(PMOS_REFERENCE_V, 1.0, 25.0, 10.0, **MODEL)
    half = bti.threshold_shift(PMOS_REFERENCE_V, 0.5, 25.0, 10.0, **MODEL)
    assert half == pytest.approx(full * 0.5 ** (1.0 / 6.0), rel=1e-12)


def test_130c_is_accepted_and_extrapolated():
    shift = bti.threshold_shift(PMOS_REFERENCE_V, 1.0, 130.0, 10.0, **MODEL)
    assert shift > PMOS_REFERENCE_V
    assert bti.is_extrapolated(130.0, 125.0)


def test_125c_is_not_extrapolated():
    assert not bti.is_extrapolated(125.0, 125.0)
    assert not bti.is_extrapolated(25.0, 125.0)

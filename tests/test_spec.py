"""Ageing specification reader"""

from pathlib import Path

import pytest

from lagwear import spec
from lagwear.spec import SpecError, Stress

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "ageing"
SHIPPED = REPO / "ageing" / "bti_worst_case.toml"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"


def load_case(name):
    print(f"loading {name}")
    return spec.load(CASES / name)


def test_shipped_spec_gives_the_six_corners():
    ageing = spec.load(SHIPPED)
    names = [corner.name for corner in ageing.corners]
    print("corners:", ", ".join(names))
    assert names == [
        "tt_025C_1v80_fresh", "tt_025C_1v80_1y", "tt_025C_1v80_10y",
        "tt_125C_1v80_fresh", "tt_125C_1v80_1y", "tt_125C_1v80_10y",
    ]
    assert not any(corner.extrapolated for corner in ageing.corners)
    assert ageing.default_stress == Stress(1.0, 1.0)
    assert ageing.exponent == pytest.approx(1.0 / 6.0, rel=1e-15)


def test_shipped_spec_shift_matches_hand_values():
    ageing = spec.load(SHIPPED)
    assert ageing.shift("pmos", 1.0, 125.0, 10.0) == pytest.approx(0.160, abs=5e-5)
    assert ageing.shift("nmos", 1.0, 125.0, 10.0) == pytest.approx(0.110, abs=5e-5)
    assert ageing.shift("pmos", 1.0, 25.0, 10.0) == pytest.approx(0.0622, abs=5e-5)
    assert ageing.shift("nmos", 1.0, 25.0, 1.0) == pytest.approx(0.0291, abs=5e-5)


def test_good_spec_loads():
    ageing = load_case("good.toml")
    assert ageing.path == CASES / "good.toml"
    assert ageing.pmos_reference_shift_v == 0.16
    assert ageing.nmos_reference_shift_v == 0.11
    assert ageing.reference_years == 10.0
    assert ageing.reference_c == 125.0
    assert ageing.activation_ev == 0.58


def test_good_spec_corners_are_every_temperature_with_every_age():
    ageing = load_case("good.toml")
    assert [corner.name for corner in ageing.corners] == [
        "tt_025C_1v80_fresh", "tt_025C_1v80_10y", "tt_125C_1v80_fresh", "tt_125C_1v80_10y",
    ]
    corner = ageing.corner("tt_125C_1v80_10y")
    assert (corner.process, corner.vdd, corner.temperature_c) == ("tt", 1.8, 125.0)
    assert (corner.age_name, corner.age_years, corner.extrapolated) == ("10y", 10.0, False)


def test_unknown_corner_raises():
    ageing = load_case("good.toml")
    with pytest.raises(SpecError, match="tt_125C_1v80_1y") as error:
        ageing.corner("tt_125C_1v80_1y")
    assert "good.toml" in str(error.value)


def test_exponent_defaults_to_one_sixth():
    assert load_case("good.toml").exponent == 1.0 / 6.0


@pytest.mark.parametrize("name, exponent", [("exponent_0p10.toml", 0.10), ("exponent_0p20.toml", 0.20)])
def test_exponent_at_limits_is_accepted(name, exponent):
    assert load_case(name).exponent == exponent


def test_pin_stress_number_sets_both_device_types():
    assert load_case("good.toml").stress_of(DFRTP, "D") == Stress(pmos=0.25, nmos=0.25)


def test_pin_stress_table_sets_each_device_type():
    assert load_case("good.toml").stress_of(DFRTP, "RESET_B") == Stress(pmos=0.0, nmos=1.0)


def test_stress_of_falls_back_to_default():
    ageing = load_case("good.toml")
    default = Stress(pmos=0.75, nmos=0.5)
    assert ageing.default_stress == default
    assert ageing.stress_of(DFRTP, "CLK") == default
    assert ageing.stress_of("sky130_fd_sc_hd__dlxtn_2", "D") == default


def test_default_stress_number_sets_both_device_types():
    assert load_case("default_number.toml").default_stress == Stress(0.5, 0.5)


def test_absent_stress_table_gives_full_stress():
    ageing = load_case("no_stress.toml")
    assert ageing.stress == {}
    assert ageing.stress_of(DFRTP, "D") == Stress(1.0, 1.0)


def test_cold_and_hot_corner_names_and_extrapolation():
    ageing = load_case("cold_hot.toml")
    assert [(corner.name, corner.extrapolated) for corner in ageing.corners] == [
        ("tt_n40C_1v80_fresh", False), ("tt_130C_1v80_fresh", True),
    ]


@pytest.mark.parametrize("temperature_c, label", [
    (25.0, "025C"), (125.0, "125C"), (0.0, "000C"), (-5.0, "n05C"), (-40.0, "n40C"),
])
def test_temperature_label(temperature_c, label):
    assert spec.temperature_label(temperature_c) == label


@pytest.mark.parametrize("vdd, label", [(1.8, "1v80"), (1.95, "1v95"), (1.62, "1v62")])
def test_supply_label(vdd, label):
    assert spec.supply_label(vdd) == label


def test_shift_uses_device_type_and_stress():
    ageing = load_case("good.toml")
    pmos = ageing.shift("pmos", 0.25, 25.0, 10.0)
    nmos = ageing.shift("nmos", 0.25, 25.0, 10.0)
    assert pmos > 0.0 and nmos > 0.0
    assert pmos / nmos == pytest.approx(0.16 / 0.11, rel=1e-12)
    assert ageing.shift("pmos", 1.0, 25.0, 0.0) == 0.0


def test_shift_of_unknown_device_type_raises():
    with pytest.raises(ValueError, match="pfet"):
        load_case("good.toml").shift("pfet", 1.0, 25.0, 10.0)


@pytest.mark.parametrize("name, key", [
    ("missing_model_key.toml", "model.activation_ev"),
    ("missing_process.toml", "process"),
    ("missing_pin_nmos.toml", f"stress.{DFRTP}.D.nmos"),
    ("unknown_top_key.toml", "corner"),
    ("unknown_model_key.toml", "model.activation_energy"),
    ("unknown_process_key.toml", "process.voltage"),
    ("unknown_pin_key.toml", f"stress.{DFRTP}.D.pfet"),
    ("exponent_0p09.toml", "model.exponent"),
    ("exponent_0p21.toml", "model.exponent"),
    ("stress_1p01.toml", f"stress.{DFRTP}.D"),
    ("stress_negative.toml", f"stress.{DFRTP}.RESET_B.pmos"),
    ("stress_text.toml", "stress.default"),
    ("stress_cell_number.toml", f"stress.{DFRTP}"),
    ("age_negative.toml", "ages.early"),
    ("age_text.toml", "ages.1y"),
    ("age_name_space.toml", "ages.1 y"),
    ("ages_empty.toml", "ages"),
    ("vdd_text.toml", "process.vdd"),
    ("vdd_three_decimals.toml", "process.vdd"),
    ("years_bool.toml", "model.reference_years"),
    ("years_zero.toml", "model.reference_years"),
    ("activation_nan.toml", "model.activation_ev"),
    ("temperature_fraction.toml", "process.temperatures_c[1]"),
    ("temperature_twice.toml", "process.temperatures_c[2]"),
    ("temperature_below_zero_kelvin.toml", "process.temperatures_c[0]"),
    ("temperatures_empty.toml", "process.temperatures_c"),
    ("process_name_upper.toml", "process.name"),
    ("model_not_table.toml", "model"),
])
def test_bad_spec_names_file_and_key(name, key):
    with pytest.raises(SpecError) as error:
        load_case(name)
    message = str(error.value)
    print(f"  {message}")
    assert str(CASES / name) in message
    assert f": {key}: " in message
    assert error.value.key == key


@pytest.mark.parametrize("name, words", [
    ("garbled.toml", "not valid TOML"),
    ("not_utf8.toml", "not UTF-8"),
])
def test_garbled_spec_names_file(name, words):
    with pytest.raises(SpecError, match=words) as error:
        load_case(name)
    print(f"  {error.value}")
    assert str(CASES / name) in str(error.value)


def test_missing_spec_file_names_file():
    path = CASES / "absent.toml"
    assert not path.exists()
    with pytest.raises(SpecError, match="cannot read") as error:
        spec.load(path)
    print(f"  {error.value}")
    assert str(path) in str(error.value)


def test_directory_as_spec_file_raises():
    with pytest.raises(SpecError, match="cannot read"):
        spec.load(CASES)


def test_spec_error_is_a_value_error():
    assert issubclass(SpecError, ValueError)


# Internal nets and the study profiles

def test_internal_stress_defaults_to_full_on_both_device_types():
    assert spec.load(SHIPPED).internal_stress == Stress(1.0, 1.0)


@pytest.mark.parametrize("name, inputs, internal", [
    ("profile_pmos_only.toml", Stress(1.0, 0.0), Stress(1.0, 0.0)),
    ("profile_nmos_only.toml", Stress(0.0, 1.0), Stress(0.0, 1.0)),
    ("profile_inputs_nmos_only.toml", Stress(0.0, 1.0), Stress(1.0, 1.0)),
])
def test_study_profiles_load(name, inputs, internal):
    profile = spec.load(REPO / "ageing" / name)
    assert profile.stress_of(DFRTP, "D") == inputs
    assert profile.internal_stress == internal
    assert [corner.name for corner in profile.corners] == [
        "tt_025C_1v80_fresh", "tt_025C_1v80_10y", "tt_125C_1v80_fresh", "tt_125C_1v80_10y"]


def test_internal_stress_out_of_range_names_its_key(tmp_path):
    text = SHIPPED.read_text().replace("default = 1.0", "default = 1.0\ninternal = {pmos = 1.5, nmos = 0.0}")
    path = tmp_path / "internal.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match="stress.internal.pmos"):
        spec.load(path)

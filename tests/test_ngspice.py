"""ngspice batch runs, output parsing, model reach and point cache"""

import shutil
from pathlib import Path

import pytest

from lagwear import ngspice
from lagwear.ngspice import NgspiceError

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"
MODELS = CASES / "models"


# parse_output

def test_values_are_read():
    text = ("Circuit: * two points\n"
            "LAGWEAR_VALUE p0.delay 1.64203E-09\n"
            "m1 = 5.2e-11 targ= 7.3e-09 trig= 7.2e-09\n"
            "LAGWEAR_VALUE p0.after -2.5e-3\n"
            "LAGWEAR_VALUE p1.before 0\n"
            "LAGWEAR_DONE\n")
    values = ngspice.parse_output(text, "two_points")
    assert values == {"p0.delay": 1.64203e-09, "p0.after": -2.5e-3, "p1.before": 0.0}


def test_fail_line_names_deck_and_measure():
    text = ("LAGWEAR_VALUE p0.delay 1e-9\n"
            " meas tran m3 find v(q) at=2.2e-08 failed!\n"
            "LAGWEAR_FAIL p13.after\n"
            "LAGWEAR_DONE\n")
    with pytest.raises(NgspiceError, match=r"dfrtp_deck.*p13\.after"):
        ngspice.parse_output(text, "dfrtp_deck")


def test_fail_line_without_a_name_raises():
    with pytest.raises(NgspiceError, match="unnamed"):
        ngspice.parse_output("LAGWEAR_FAIL\nLAGWEAR_DONE\n", "deck")


def test_missing_done_raises():
    with pytest.raises(NgspiceError, match="LAGWEAR_DONE"):
        ngspice.parse_output("LAGWEAR_VALUE p0.delay 1e-9\n", "deck")


@pytest.mark.parametrize("line", [
    "LAGWEAR_VALUE x 1.2.3",
    "LAGWEAR_VALUE x nan",
    "LAGWEAR_VALUE x inf",
    "LAGWEAR_VALUE x",
    "LAGWEAR_VALUE x 1e-9 2e-9",
])
def test_garbled_value_line_raises(line):
    with pytest.raises(NgspiceError, match="unparsed value line"):
        ngspice.parse_output(f"{line}\nLAGWEAR_DONE\n", "deck")


def test_value_printed_twice_raises():
    text = "LAGWEAR_VALUE p0.delay 1e-9\nLAGWEAR_VALUE p0.delay 1e-9\nLAGWEAR_DONE\n"
    with pytest.raises(NgspiceError, match="twice"):
        ngspice.parse_output(text, "deck")


def test_ignored_element_warning_raises():
    text = ("Warning: 'c1 a 0' is not a valid capacitor instance line, ignored!\n"
            "LAGWEAR_VALUE p0.half 5e-10\nLAGWEAR_DONE\n")
    with pytest.raises(NgspiceError, match="ignored a line"):
        ngspice.parse_output(text, "deck")


def test_backwards_pwl_warning_raises():
    text = ("Warning : voltage source va has non-increasing PWL time points.\n"
            "LAGWEAR_VALUE p0.peak 1\nLAGWEAR_DONE\n")
    with pytest.raises(NgspiceError, match="goes back in time"):
        ngspice.parse_output(text, "deck")


# Model reach and digest

def resolved(*names):
    return {(MODELS / name).resolve() for name in names}


def test_reached_files_follow_the_section():
    reached = {path for path, _ in ngspice._reached_files(MODELS / "top.lib.spice", "tt")}
    assert reached == resolved("top.lib.spice", "params/tt.spice", "params/nested/deep.spice",
                               "other.spice", "params/ff.spice")
    assert not reached & resolved("params/ss.spice", "params/sf.spice")


def test_reached_files_of_another_section():
    reached = {path for path, _ in ngspice._reached_files(MODELS / "top.lib.spice", "ss")}
    assert reached == resolved("top.lib.spice", "params/ss.spice")


def test_missing_section_raises():
    with pytest.raises(NgspiceError, match="no section"):
        ngspice._reached_files(MODELS / "top.lib.spice", "fs")


def test_missing_include_raises(tmp_path):
    shutil.copytree(MODELS, tmp_path / "models")
    (tmp_path / "models" / "params" / "nested" / "deep.spice").unlink()
    with pytest.raises(NgspiceError, match="deep.spice"):
        ngspice._reached_files(tmp_path / "models" / "top.lib.spice", "tt")


@pytest.fixture
def model_copy(tmp_path, monkeypatch):
    root = tmp_path / "models"
    shutil.copytree(MODELS, root)
    monkeypatch.setattr(ngspice, "model_files", lambda: [root / "params/tt.spice", root / "other.spice"])
    monkeypatch.setattr(ngspice, "_model_digest_memo", {})
    return root


def fresh_digest():
    ngspice._model_digest_memo.clear()
    return ngspice.model_digest()


@pytest.mark.parametrize("name", ["params/nested/deep.spice", "params/tt.spice", "other.spice"])
def test_digest_follows_reached_content(model_copy, name):
    before = fresh_digest()
    path = model_copy / name
    path.write_text(path.read_text() + ".param edited = 1\n")
    assert fresh_digest() != before


@pytest.mark.parametrize("name", ["params/ss.spice", "top.lib.spice"])
def test_digest_ignores_unreached_files(model_copy, name):
    before = fresh_digest()
    path = model_copy / name
    path.write_text(path.read_text() + ".param edited = 1\n")
    assert fresh_digest() == before


def test_model_text_includes_each_model_file_once_after_the_parameters():
    lines = ngspice.model_text().splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f'.include "{path}"' for path in ngspice.model_files()]
    assert len(set(includes)) == len(ngspice.MODEL_FILES)
    assert max(lines.index(line) for line in lines if line.startswith(".param")) < lines.index(includes[0])


def test_model_files_fail_a_kit_without_them(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgspiceError, match="model file not found: .*parameters_fet_tt.spice"):
        ngspice.model_files()


# Point store

def test_store_round_trip(tmp_path):
    store = ngspice.PointStore(tmp_path / "cache")
    values = {"delay": 1.25e-10, "transition": 3.5e-11}
    store.put("key one", values)
    assert store.get("key one", ["delay", "transition"]) == values


def test_store_unknown_key_is_none(tmp_path):
    store = ngspice.PointStore(tmp_path / "cache")
    assert store.get("never stored", ["delay"]) is None


@pytest.mark.parametrize("values", [
    {"delay": 1.25e-10},
    {"delay": 1.25e-10, "transition": float("nan")},
    {"delay": 1.25e-10, "transition": "3.5e-11"},
    None,
])
def test_store_refuses_unusable_values(tmp_path, values):
    store = ngspice.PointStore(tmp_path / "cache")
    store._stored("key", values if values is not None else [1.0])
    assert store.get("key", ["delay", "transition"]) is None
    store.put("key", {"delay": 1.0, "transition": 2.0})
    assert store.get("key", ["delay", "transition"]) == {"delay": 1.0, "transition": 2.0}


def test_base_key_changes_with_netlist_and_template(model_copy):
    base = ngspice.base_key("netlist", "template")
    assert ngspice.base_key("netlist ", "template") != base
    assert ngspice.base_key("netlist", "template ") != base
    assert ngspice.base_key("netlist", "template") == base


def test_base_key_changes_with_one_model_byte(model_copy):
    base = ngspice.base_key("netlist", "template")
    path = model_copy / "params/nested/deep.spice"
    text = path.read_bytes()
    path.write_bytes(text[:-2] + bytes([text[-2] ^ 1]) + text[-1:])
    ngspice._model_digest_memo.clear()
    assert ngspice.base_key("netlist", "template") != base


# Real ngspice runs

def run_case(name, tmp_path):
    text = (CASES / name).read_text()
    return ngspice.run_deck(text, tmp_path / name.removesuffix(".sp"), "deck", label=name)


def test_run_deck_reads_a_value(tmp_path):
    values = run_case("divider.sp", tmp_path)
    assert values.keys() == {"p0.half"}
    assert values["p0.half"] == pytest.approx(0.5e-9, abs=1e-12)
    assert (tmp_path / "divider" / "deck.out").is_file()


def test_run_deck_meas_that_never_triggers_raises(tmp_path):
    with pytest.raises(NgspiceError, match=r"never_reaches\.sp.*p0\.never") as error:
        run_case("never_reaches.sp", tmp_path)
    assert "p0.half" not in str(error.value)


def test_run_deck_syntax_error_raises(tmp_path):
    with pytest.raises(NgspiceError, match="ngspice exit 1"):
        run_case("syntax_error.sp", tmp_path)


def test_run_deck_ignored_element_raises(tmp_path):
    with pytest.raises(NgspiceError, match="ignored a line"):
        run_case("ignored_element.sp", tmp_path)


def test_run_deck_backwards_pwl_raises(tmp_path):
    with pytest.raises(NgspiceError, match="goes back in time"):
        run_case("backwards_pwl.sp", tmp_path)


@pytest.mark.parametrize("line", [
    "Warning from checkvalid: vector xcell.a_1108_47 is not available or has zero length.",
    'Error: RHS "v(xcell.a_1108_47)" invalid',
    "Error: &m2: no such variable.",
])
def test_failed_control_statement_raises(line):
    with pytest.raises(ngspice.NgspiceError, match="a control statement failed"):
        ngspice.parse_output(f"LAGWEAR_VALUE p0.value 1.0\n{line}\nLAGWEAR_DONE\n", "deck")


def test_failed_measure_is_left_to_the_sentinel():
    values = ngspice.parse_output("Error: measure  m1  trig(TARG) : out of interval\n"
                                  "LAGWEAR_VALUE p0.value 1.0\nLAGWEAR_DONE\n", "deck")
    assert values == {"p0.value": 1.0}


# Model files against the kit's whole tt section

def test_model_files_give_the_values_of_the_whole_tt_section(tmp_path):
    deck = (CASES / "devices.sp").read_text()
    whole = ngspice.run_deck(deck.replace("{{ models }}", f'.lib "{ngspice.model_library()}" tt'), tmp_path / "whole")
    chosen = ngspice.run_deck(deck.replace("{{ models }}", ngspice.model_text()), tmp_path / "chosen")
    print(f"whole tt section {whole}, model files {chosen}")
    assert set(whole) == {"fall", "supply", "middle"}
    assert chosen == whole

"""Cached runs of table points"""

import re

import pytest

from lagwear import characterise, constraints, deck, ngspice
from lagwear import runner as runners
from test_characterise import conditions

SLEWS = (0.01, 0.5)
LOADS = (0.0005, 0.01)


class FakeNgspice:
    """Answers every measure of a deck with a new number and counts the runs."""

    def __init__(self):
        self.decks = []
        self.counter = 0

    def __call__(self, text, run_dir, deck_name="deck", label=None):
        labels = re.findall(r"LAGWEAR_VALUE (\S+)", text)
        points = sorted(set(re.findall(r"^\* point (p\d+)$", text, re.MULTILINE)))
        self.decks.append(text)
        values = {}
        for label in labels:
            if label.endswith(".transients"):
                values[label] = 1.0
                continue
            self.counter += 1
            values[label] = float(self.counter) * 1e-12
        return values, points

    @property
    def runs(self):
        return len(self.decks)

    def points_run(self):
        return sum(len(re.findall(r"^\* point p\d+$", text, re.MULTILINE)) for text in self.decks)


@pytest.fixture
def fake(monkeypatch):
    runner_fake = FakeNgspice()
    monkeypatch.setattr(ngspice, "run_deck_timed", lambda *args, **kwargs: (runner_fake(*args, **kwargs)[0], 0.5))
    monkeypatch.setattr(ngspice, "base_key", lambda netlist, template: f"{netlist}|{template}")
    return runner_fake


def grid_points(setting, slews=SLEWS, loads=LOADS):
    arc = setting.cell.arcs[0]
    return [characterise.delay_point(setting, arc, arc.cases[0], 0, slew, load, settled=False)
            for slew in slews for load in loads]


def run(tmp_path, setting, points):
    runner = runners.Runner(tmp_path / "build", jobs=2)
    try:
        results = runner.run([(setting, points)])
    finally:
        runner.close()
    return runner, [results[point["key"]] for point in points]


@pytest.fixture
def setting(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* cell\n")
    return conditions(netlist)


def test_hit_returns_stored_values_without_running(tmp_path, fake, setting):
    print("first run fills the cache")
    _, first = run(tmp_path, setting, grid_points(setting))
    assert fake.points_run() == 4
    runs = fake.runs
    print("second run reads it back")
    runner, second = run(tmp_path, setting, grid_points(setting))
    assert fake.runs == runs
    assert second == first
    assert runner.cached == 4 and runner.transients == 0 and runner.model_loads == 0


def test_added_grid_point_runs_alone(tmp_path, fake, setting):
    run(tmp_path, setting, grid_points(setting))
    before = fake.points_run()
    runner, _ = run(tmp_path, setting, grid_points(setting, slews=SLEWS + (1.5,)))
    assert fake.points_run() - before == 2
    assert runner.cached == 4 and runner.transients == 2 and runner.model_loads == 1


def test_changed_netlist_misses(tmp_path, fake, setting):
    run(tmp_path, setting, grid_points(setting))
    setting.netlist.write_text("* cell \n")
    runner, _ = run(tmp_path, setting, grid_points(setting))
    assert runner.cached == 0 and runner.transients == 4


def test_changed_template_misses(tmp_path, fake, setting, monkeypatch):
    run(tmp_path, setting, grid_points(setting))
    original = deck.template_text
    monkeypatch.setattr(deck, "template_text", lambda name: original(name) + " ")
    runner, _ = run(tmp_path, setting, grid_points(setting))
    assert runner.cached == 0 and runner.transients == 4


def test_changed_temperature_misses(tmp_path, fake, setting):
    run(tmp_path, setting, grid_points(setting))
    setting.corner.temperature_c = 125
    runner, _ = run(tmp_path, setting, grid_points(setting))
    assert runner.cached == 0 and runner.transients == 4


def test_garbled_entry_reruns_its_point(tmp_path, fake, setting, caplog):
    _, first = run(tmp_path, setting, grid_points(setting))
    outputs = sorted((tmp_path / "build" / "cache").rglob("output.pkl"))
    assert len(outputs) == 4
    outputs[0].write_bytes(b"garbled")
    print("one entry garbled; expect a logged warning and one rerun")
    runner, second = run(tmp_path, setting, grid_points(setting))
    assert "Exception while loading results" in caplog.text
    assert runner.cached == 3 and runner.transients == 1
    changed = [index for index in range(4) if second[index] != first[index]]
    assert len(changed) == 1
    print("the rerun value is stored again")
    runner, third = run(tmp_path, setting, grid_points(setting))
    assert runner.cached == 4 and third == second


def test_deck_without_a_measure_stores_nothing(tmp_path, setting, monkeypatch):
    monkeypatch.setattr(ngspice, "base_key", lambda netlist, template: "base")
    monkeypatch.setattr(ngspice, "run_deck_timed", lambda *args, **kwargs: ({"p0.before": 1.0}, 0.5))
    with pytest.raises(ngspice.NgspiceError, match="no value for"):
        run(tmp_path, setting, grid_points(setting))
    assert not list((tmp_path / "build" / "cache").rglob("output.pkl"))


def test_point_key_ignores_name_and_key(tmp_path, fake, setting):
    runner = runners.Runner(tmp_path / "build", jobs=1)
    point = grid_points(setting)[0]
    key = runner.point_key(setting, point, "delay.sp.j2")
    point.update(key=key, name="p7")
    assert runner.point_key(setting, point, "delay.sp.j2") == key
    other = grid_points(setting)[1]
    assert runner.point_key(setting, other, "delay.sp.j2") != key


# Constraint walks

def walk_point(index, terms=(), table="rise_constraint"):
    return {"kind": "constraint", "cell": "cell", "corner": "corner", "arc": "D.CLK.setup_rising",
            "table": table, "case": 0, "side": 0, "id": f"w{index}",
            "prediction": constraints.prediction(terms, 0.0, constraints.EXTRAPOLATED_STEP_NS),
            "related_slew_ns": 0.01, "constrained_slew_ns": 0.01 * (index + 1),
            "measures": [{"name": "value"}, {"name": "transients"}]}


def test_prediction_keys_follow_the_points_they_name(tmp_path, fake, setting):
    runner = runners.Runner(tmp_path / "build", jobs=1)
    first, second = walk_point(0), walk_point(1, [("w0", 1.0)])
    keys = {}
    first["key"] = runner.point_key(setting, first, "constraint.sp.j2")
    keys["w0"] = first["key"]
    runners._name_terms(setting, second, keys)
    key = runner.point_key(setting, second, "constraint.sp.j2")
    other = walk_point(1, [("w0", 1.0)])
    runners._name_terms(setting, other, {"w0": "another key"})
    print(f"keys {key} and {runner.point_key(setting, other, 'constraint.sp.j2')}")
    assert second["prediction"]["keys"] == [first["key"]]
    assert runner.point_key(setting, other, "constraint.sp.j2") != key


def test_prediction_naming_a_later_point_is_refused(setting):
    with pytest.raises(ValueError, match="names w3, which comes later or not at all"):
        runners._name_terms(setting, walk_point(1, [("w3", 1.0)]), {"w0": "k0"})


def test_walks_join_pending_points_and_fold_cached_ones_into_the_offset():
    points = [walk_point(0), walk_point(1, [("w0", 1.0)]), walk_point(2, [("w1", 2.0), ("w0", -1.0)]),
              walk_point(3), walk_point(4, [("w3", 1.0)])]
    for index, point in enumerate(points):
        point["key"] = f"k{index}"
        point["prediction"]["keys"] = [f"k{int(name[1:])}" for name, _ in point["prediction"]["terms"]]
    print("k0 is cached, so k1 folds its value into its offset and k2 keeps its term of k1")
    walks = runners._walks(points[1:], {"k0": {"value": 0.123}})
    assert [[point["key"] for point in walk] for walk in walks] == [["k1", "k2"], ["k3", "k4"]]
    assert walks[0][0]["prediction"]["terms"] == [] and walks[0][0]["prediction"]["offset"] == 0.123
    assert walks[0][1]["prediction"]["terms"] == [["w1", 2.0]]
    assert walks[0][1]["prediction"]["offset"] == pytest.approx(-0.123)
    assert points[1]["prediction"]["terms"] == [["w0", 1.0]] and walks[0][0]["key"] == "k1"


def test_walks_merge_where_a_point_names_two_walks():
    points = [walk_point(0), walk_point(1), walk_point(2, [("w0", 1.0), ("w1", 1.0)])]
    for index, point in enumerate(points):
        point["key"] = f"k{index}"
        point["prediction"]["keys"] = [f"k{int(name[1:])}" for name, _ in point["prediction"]["terms"]]
    walks = runners._walks(points, {})
    assert [[point["key"] for point in walk] for walk in walks] == [["k0", "k1", "k2"]]


def test_walk_without_the_point_it_names_is_refused():
    point = walk_point(1, [("w0", 1.0)])
    point.update(key="k1")
    point["prediction"]["keys"] = ["k0"]
    with pytest.raises(ValueError, match="point w0 of a prediction is missing"):
        runners._walks([point], {})


# Run folder lock

def test_second_build_over_the_same_run_folder_is_refused(tmp_path):
    first = runners.Runner(tmp_path / "build", jobs=1)
    try:
        with pytest.raises(runners.RunnerError, match="in use by another build"):
            runners.Runner(tmp_path / "build", jobs=1)
        other = runners.Runner(tmp_path / "build", jobs=1, runs=tmp_path / "build" / "sample" / "runs")
        other.close()
    finally:
        first.close()
    again = runners.Runner(tmp_path / "build", jobs=1)
    again.close()


def test_template_text_holds_the_imported_settle_macros():
    text = deck.template_text("delay.sp.j2")
    assert "** delay.sp.j2\n" in text and "** settle.j2\n" in text
    assert deck.template_text("delay.sp.j2").count("macro settle(") == 1


def test_changed_settle_macros_miss(tmp_path, monkeypatch):
    folder = tmp_path / "decks"
    folder.mkdir()
    for path in deck.DECKS.iterdir():
        (folder / path.name).write_text(path.read_text())
    monkeypatch.setattr(deck, "DECKS", folder)
    before = deck.template_text("constraint.sp.j2")
    (folder / "settle.j2").write_text((folder / "settle.j2").read_text() + "{# changed #}\n")
    assert deck.template_text("constraint.sp.j2") != before


def test_settled_points_run_in_decks_of_their_own_sorted_by_state(tmp_path, fake):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q\n"
                       "C1 Q VGND 1f\nC2 inner VGND 1f\n.ends\n")
    setting = conditions(netlist)
    arc = setting.cell.arcs[0]
    settled = [characterise.delay_point(setting, arc, case, 0, slew, load)
               for case in arc.cases for slew in SLEWS for load in LOADS]
    plain = [characterise.capacitance_point(setting, pin, 0.05) for pin in ("CLK", "D")]
    runner = runners.Runner(tmp_path / "build", jobs=1)
    try:
        runner.run([(setting, plain + list(reversed(settled)))])
    finally:
        runner.close()

    # Check one deck of settled points, each state settled once, and one deck from time zero
    print(f"{fake.runs} decks of {[text.count('* point ') for text in fake.decks]} points")
    assert fake.runs == 2
    with_states = [text for text in fake.decks if "* Settle state" in text]
    assert len(with_states) == 1
    ids = re.findall(r"^\* Settle state (\S+)", with_states[0], re.MULTILINE)
    assert ids == sorted(ids) and len(ids) == len({point["state"]["id"] for point in settled}) == 2
    assert with_states[0].count("* point ") == len(settled)


def test_constraint_points_are_shared_out_apart_from_delay_points(tmp_path, fake):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q\n"
                       "C1 Q VGND 1f\nC2 inner VGND 1f\n.ends\n")
    setting = conditions(netlist)
    setting.header.violation_delay_degrade_pct = 10.0
    arc = setting.cell.arcs[0]
    delays = [characterise.delay_point(setting, arc, case, 0, slew, load) for case in arc.cases
              for slew in (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5) for load in (0.001, 0.01, 0.1, 0.3)]
    limits = []
    for constraint in setting.cell.constraints[:2]:
        case = constraint.cases[0]
        for slew in (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 0.7, 1.0, 1.2, 1.5):
            for other in (0.01, 0.5, 1.5):
                limits.append(constraints.constraint_point(setting, constraint, case, 0, slew, other))
    runner = runners.Runner(tmp_path / "build", jobs=2)
    try:
        runner.run([(setting, delays + limits)])
    finally:
        runner.close()

    # Check that the 60 constraint points of two walks fill two decks beside the delay deck
    counts = sorted(text.count("* point ") for text in fake.decks if "* Stages: 0 reference" in text)
    print(f"{fake.runs} decks, constraint decks of {counts} points")
    assert counts == [30, 30]


@pytest.mark.parametrize("count", [0.0, 3.0, 1.5])
def test_delay_deck_that_counts_other_than_one_or_two_transients_fails(tmp_path, monkeypatch, setting, count):
    fake = FakeNgspice()

    def counted(*args, **kwargs):
        values, _ = fake(*args, **kwargs)
        return {label: (count if label.endswith(".transients") else value) for label, value in values.items()}, 0.5
    monkeypatch.setattr(ngspice, "run_deck_timed", counted)
    monkeypatch.setattr(ngspice, "base_key", lambda netlist, template: f"{netlist}|{template}")
    with pytest.raises(ngspice.NgspiceError, match=f"counts {count} transients, not 1 or 2"):
        run(tmp_path, setting, grid_points(setting))

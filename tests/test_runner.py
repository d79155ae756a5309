"""Cached runs of table points"""

import re

import pytest

from lagwear import characterise, deck, ngspice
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
    return [characterise.delay_point(setting, arc, arc.cases[0], 0, slew, load)
            for slew in slews for load in loads]


def run(tmp_path, setting, points):
    runner = runners.Runner(tmp_path / "build", jobs=2)
    results = runner.run([(setting, points)])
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

def walk_point(index, start="previous", table="rise_constraint"):
    return {"kind": "constraint", "cell": "cell", "corner": "corner", "arc": "D.CLK.setup_rising",
            "table": table, "case": 0, "side": 0, "start": None if index == 0 else start,
            "related_slew_ns": 0.01, "constrained_slew_ns": 0.01 * (index + 1),
            "measures": [{"name": "value"}, {"name": "transients"}]}


def test_walk_keys_follow_their_predecessor(tmp_path, fake, setting):
    runner = runners.Runner(tmp_path / "build", jobs=1)
    first, second = walk_point(0), walk_point(1)
    first["key"] = runner.point_key(setting, first, "constraint.sp.j2")
    second["after"] = first["key"]
    key = runner.point_key(setting, second, "constraint.sp.j2")
    other = walk_point(0)
    other["constrained_slew_ns"] = 0.5
    second["after"] = runner.point_key(setting, other, "constraint.sp.j2")
    assert runner.point_key(setting, second, "constraint.sp.j2") != key


def test_walks_keep_order_and_start_after_a_cached_point():
    points = [walk_point(index) for index in range(4)]
    for index, point in enumerate(points):
        point["key"] = f"k{index}"
        if index:
            point["after"] = f"k{index - 1}"
    print("k1 is cached, so k2 starts from its value")
    walks = runners._walks([points[0], points[2], points[3]], {"k1": {"value": 0.123}})
    assert [[point["key"] for point in walk] for walk in walks] == [["k0"], ["k2", "k3"]]
    assert walks[1][0]["start"] == 0.123 and walks[1][1]["start"] == "previous"
    assert points[2]["start"] == "previous" and walks[1][0]["key"] == "k2"


def test_walk_without_its_predecessor_is_refused():
    point = walk_point(1)
    point.update(key="k1", after="k0")
    with pytest.raises(ValueError, match="point before"):
        runners._walks([point], {})


def test_walk_from_another_table_is_refused(tmp_path, fake, setting):
    runner = runners.Runner(tmp_path / "build", jobs=1)
    with pytest.raises(ValueError, match="another walk"):
        runner.run([(setting, [walk_point(0), walk_point(1, table="fall_constraint")])])

"""Specify playback against ngspice"""

import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from lagwear import build, cells, kit, spec, verilog
from lagwear.checks import playback
from lagwear.checks.playback import PlaybackError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
SAMPLE_LIBERTY = ROOT / "lib" / "sample" / "tt_025C_1v80_fresh.lib"
CASES = ROOT / "tests" / "cases" / "playback"
CORNER = "tt_025C_1v80_fresh"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
VDD = 1.8


# Output edges in ngspice

def test_ngspice_edges_sit_at_each_threshold_crossing():
    # Take the rise threshold at 40% and the fall threshold at 60%, so that a swap shows
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0]
    values = [0.0, 0.0, 0.6, 1.2, 1.8, 1.8, 1.2, 0.6, 0.0, 0.0]
    edges = playback.ngspice_edges(times, values, VDD, 0.4 * VDD, 0.6 * VDD)
    print(f"edges {edges}")
    assert [direction for direction, _ in edges] == ["rise", "fall"]
    assert edges[0][1] == pytest.approx(2.2, abs=1e-9)
    assert edges[1][1] == pytest.approx(6.2, abs=1e-9)


def test_ngspice_edges_ignore_glitches_short_of_the_other_rail_band():
    # Rise past the threshold to 1.3 V and fall back, then dip from high to 0.4 V and rise back
    times = [float(number) for number in range(16)]
    values = [0.0, 0.0, 1.0, 1.3, 1.0, 0.1, 0.0, 0.6, 1.2, 1.8, 1.8, 0.8, 0.4, 0.8, 1.8, 1.8]
    edges = playback.ngspice_edges(times, values, VDD, 0.5 * VDD, 0.5 * VDD)
    print(f"edges {edges}")
    assert [direction for direction, _ in edges] == ["rise"]
    assert edges[0][1] == pytest.approx(7.5, abs=1e-9)


@pytest.mark.parametrize("peak, count", [(1.619, 0), (1.621, 1)])
def test_ngspice_edge_counts_only_past_the_rail_band(peak, count):
    # Take the upper rail band from 90% of VDD, 1.62 V
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, peak, peak, 0.0]
    edges = playback.ngspice_edges(times, values, VDD, 0.5 * VDD, 0.5 * VDD)
    print(f"peak {peak} V: edges {edges}")
    assert len([edge for edge in edges if edge[0] == "rise"]) == count


# Output edges in Icarus

def test_icarus_edges_ignore_changes_from_x_and_z():
    events = [(0.0, "x"), (100.0, "0"), (200.0, "1"), (300.0, "0"), (400.0, "z"), (500.0, "1"), (600.0, "0")]
    assert playback.icarus_edges(events) == [("rise", 200.0), ("fall", 300.0), ("fall", 600.0)]
    assert playback.icarus_edges([(0.0, "x"), (10.0, "1")]) == []


# Testbench output

GOOD_OUTPUT = """VCD info: nothing
LAGWEAR_EVENT u0 Q 0.0000 x
LAGWEAR_EVENT u0 Q 120.5000 0
LAGWEAR_EVENT u1 Q_N 4084.0610 1
LAGWEAR_DONE
"""


def test_parse_events_reads_each_output():
    events = playback.parse_events(GOOD_OUTPUT)
    assert events == {("u0", "Q"): [(0.0, "x"), (120.5, "0")], ("u1", "Q_N"): [(4084.061, "1")]}


@pytest.mark.parametrize("line", ["LAGWEAR_EVENT u0 Q 120.5 2", "LAGWEAR_EVENT u0 Q 0", "LAGWEAR_EVENT u0 Q 1e 1",
                                  "LAGWEAR_EVENT u0 Q 12.0 1 extra"])
def test_parse_events_fails_on_a_garbled_line(line):
    with pytest.raises(PlaybackError, match="unparsed event line"):
        playback.parse_events(GOOD_OUTPUT.replace("LAGWEAR_EVENT u0 Q 120.5000 0", line))


def test_parse_events_fails_without_the_end_line():
    with pytest.raises(PlaybackError, match="before LAGWEAR_DONE"):
        playback.parse_events(GOOD_OUTPUT.replace("LAGWEAR_DONE\n", ""))


# Waveform file

def test_read_waves_reads_each_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(u0_q)\n 0.0 1.8\n 1e-9 0.9\n 2e-9 0.0\n")
    assert playback.read_waves(path) == {"time": [0.0, 1e-9, 2e-9], "v(u0_q)": [1.8, 0.9, 0.0]}


@pytest.mark.parametrize("text, message", [
    (None, "ngspice wrote no waveforms"),
    ("", "empty waveform file"),
    (" time v(u0_q)\n 0.0 1.8\n 1e-9\n", r"waves.txt:3: 1 values for 2 vectors"),
    (" time v(u0_q)\n 0.0 1.8\n 1e-9 0.9x\n", r"waves.txt:3:"),
    (" v(u0_q) v(u1_q)\n 0.0 1.8\n 0.9 0.0\n", "no time scale"),
    (" time v(u0_q)\n 0.0 1.8\n", "no time scale"),
])
def test_read_waves_fails_on_a_missing_or_garbled_file(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PlaybackError, match=message):
        playback.read_waves(path)


# Judge on a plan written out here

PERIOD_NS = 1.0
RAMP_NS = 0.1

# Cross the input threshold half way up the ramp of vector 1
TRIGGER_NS = PERIOD_NS + 0.5 * RAMP_NS


def hand_plan(output="rise"):
    """One instance of a made-up buffer, whose input A moves at the start of vector 1."""
    cell = SimpleNamespace(name="buffer", inputs=("A",), outputs=("Y",))
    arc = SimpleNamespace(pin="Y", key="Y.A.combinational")
    case = SimpleNamespace(output=output)
    level = 1 if output == "rise" else 0
    instance = playback.Instance("u0", cell, arc, case, 0, [{"A": 1 - level}, {"A": level}],
                                 [{"A": 1 - level}, {"A": level}], 0.01, Path("buffer.sp"), ("A", "Y"))
    header = SimpleNamespace(threshold=lambda name: 0.5)
    corner = SimpleNamespace(name="tt_025C_1v80_fresh", vdd=VDD)
    return playback.Plan(corner, header, [instance], PERIOD_NS, RAMP_NS)


def hand_waves(delay_ns, output="rise", switches=True):
    """ngspice columns of Y, crossing half VDD at the trigger plus delay_ns on a 20 ps ramp."""
    edge = TRIGGER_NS + delay_ns
    before, after = (0.0, VDD) if output == "rise" else (VDD, 0.0)
    times = [0.0, edge - 0.01, edge + 0.01, 2 * PERIOD_NS]
    values = [before, before, after, after] if switches else [before] * 4
    return {"time": [at * 1e-9 for at in times], "v(u0_y)": values}


def hand_events(delay_ps, output="rise"):
    before, after = ("0", "1") if output == "rise" else ("1", "0")
    return {("u0", "Y"): [(0.0, before), (TRIGGER_NS * 1000.0 + delay_ps, after)]}


@pytest.mark.parametrize("output", ["rise", "fall"])
@pytest.mark.parametrize("delay_ps, error_ps, passed", [
    # Take 5% of a 100 ps delay, larger than 2 ps
    (100.0, 4.9, True), (100.0, 5.1, False), (100.0, -4.9, True), (100.0, -5.1, False),
    # Take 2 ps, larger than 5% of a 20 ps delay
    (20.0, 1.9, True), (20.0, 2.1, False), (20.0, -1.9, True), (20.0, -2.1, False),
])
def test_judge_bound_is_the_larger_of_five_percent_and_two_ps(output, delay_ps, error_ps, passed):
    plan = hand_plan(output)
    verdict = playback.judge(plan, hand_events(delay_ps + error_ps, output), hand_waves(delay_ps / 1000.0, output))
    edge, = verdict.edges
    print(f"{output} {delay_ps} ps, model off by {error_ps:+} ps: error {edge.error_ps:+.3f} ps, "
          f"bound {edge.bound_ps:.3f} ps, {'pass' if edge.passed else 'FAIL'}")
    assert verdict.problems == []
    assert verdict.levels == 2
    assert edge.direction == output and edge.vector == 1
    assert edge.delay_ps == pytest.approx(delay_ps, abs=1e-6)
    assert edge.error_ps == pytest.approx(error_ps, abs=1e-6)
    assert edge.passed is passed and verdict.passed is passed


def test_judge_fails_an_output_that_never_switches_in_ngspice():
    plan = hand_plan()
    verdict = playback.judge(plan, hand_events(100.0), hand_waves(0.1, switches=False))
    print("\n".join(verdict.problems))
    assert not verdict.passed and verdict.edges == []
    assert any("Y edges (none) in ngspice, (rise) in the model" in problem for problem in verdict.problems)
    assert any("Y is 0.000 V at 1.950 ns, where the model holds 1" in problem for problem in verdict.problems)


def test_judge_fails_an_output_that_switches_in_neither():
    plan = hand_plan()
    events = {("u0", "Y"): [(0.0, "0")]}
    verdict = playback.judge(plan, events, hand_waves(0.1, switches=False))
    print("\n".join(verdict.problems))
    assert not verdict.passed and verdict.edges == []
    assert verdict.problems == ["buffer Y.A.combinational rise side 1: no rise edge of Y after the measured input edge"]


def test_judge_does_not_judge_a_level_the_model_holds_as_x():
    plan = hand_plan()
    events = {("u0", "Y"): [(0.0, "x"), (990.0, "0"), (TRIGGER_NS * 1000.0 + 100.0, "1")]}
    verdict = playback.judge(plan, events, hand_waves(0.1))
    assert (verdict.levels, verdict.unknown) == (1, 1)
    assert verdict.passed and len(verdict.edges) == 1


def made_up_edge(name, delay_ps, error_ps):
    trigger = TRIGGER_NS * 1000.0
    return playback.Edge(name, "Y", "rise", 1, trigger + delay_ps + error_ps, trigger + delay_ps, trigger)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_edge_is_the_largest_error_against_its_bound(order):
    # Take 4 ps of a 5 ps bound against 1.9 ps of a 2 ps bound, which is worse
    plan = hand_plan()
    plan.instances.append(playback.Instance("u1", *[getattr(plan.instances[0], name) for name in (
        "cell", "arc", "case", "side", "vectors", "moves", "load_pf", "netlist", "ports")]))
    edges = [made_up_edge("u0", 100.0, 4.0), made_up_edge("u1", 20.0, -1.9)][::order]
    lines = playback.worst_lines([plan], [playback.Verdict(CORNER, edges)])
    print("\n".join(lines))
    assert lines[1].split() == [CORNER, "buffer", "2", "-1.90", "20.0", "pass"]

    # Fail the row when any edge misses
    edges = [made_up_edge("u0", 100.0, 5.1), made_up_edge("u1", 20.0, -1.9)][::order]
    lines = playback.worst_lines([plan], [playback.Verdict(CORNER, edges)])
    assert lines[1].split() == [CORNER, "buffer", "2", "+5.10", "100.0", "FAIL"]


def test_judge_fails_a_missing_ngspice_vector():
    waves = hand_waves(0.1)
    waves["v(u1_y)"] = waves.pop("v(u0_y)")
    with pytest.raises(PlaybackError, match=r"ngspice saved no v\(u0_y\)"):
        playback.judge(hand_plan(), hand_events(100.0), waves)


# dfrtp_4 played back at one corner, sharing one ngspice run

@pytest.fixture(scope="module")
def played(tmp_path_factory):
    """Plan, ngspice columns and model folder of dfrtp_4 at tt_025C_1v80_fresh."""
    folder = tmp_path_factory.mktemp("playback")
    ageing = spec.load(SPEC)
    corner = ageing.corner(CORNER)
    header = kit.read_header()
    cell = cells.load_cell(DFRTP)
    build.cell_conditions(build.extracted_path(ROOT / "build", DFRTP),
                          build.cell_netlist_path(folder, CORNER, DFRTP),
                          cell, kit.read_cell(DFRTP), corner, ageing, header)
    model = verilog.model_path(folder, CORNER, DFRTP)
    model.parent.mkdir(parents=True)
    model.write_text(verilog.render(cell, CORNER, SAMPLE_LIBERTY))

    plan = playback.plan_corner([DFRTP], corner, header, folder)
    print(f"playback: {len(plan.instances)} instances, period {plan.period_ns:.3f} ns, running ngspice")
    columns, seconds = playback.run_ngspice(plan, folder / "runs")
    print(f"playback: ngspice took {seconds:.1f} CPU s")
    return SimpleNamespace(plan=plan, columns=columns, folder=folder, model=model, corner=corner, header=header)


def play(played, model, folder):
    events = playback.run_icarus(playback.bench_text(played.plan, "playback test"), [model], folder)
    verdict = playback.judge(played.plan, events, played.columns)
    for line in playback.report_lines(played.plan, verdict):
        print(line)
    return verdict


def reset_edge(plan, edge):
    instance = next(instance for instance in plan.instances if instance.name == edge.instance)
    return "RESET_B" in instance.moves[edge.vector]


def test_written_model_passes(played, tmp_path):
    verdict = play(played, played.model, tmp_path)
    assert verdict.passed, verdict.problems
    assert len(verdict.edges) == 11 and verdict.levels > 0
    assert sum(reset_edge(played.plan, edge) for edge in verdict.edges) == 4
    print(f"worst error {max(abs(edge.error_ps) for edge in verdict.edges):.2f} ps")


@pytest.mark.parametrize("name", ["dfrtp_4_swapped.v", "dfrtp_4_wrong_edge.v"])
def test_faulty_clock_path_fails_with_missed_edges(played, tmp_path, name):
    verdict = play(played, CASES / name, tmp_path)
    assert not verdict.passed
    assert verdict.problems == []
    assert len(verdict.edges) == 11

    # Miss every edge that the clock moves, and keep every edge that the reset moves
    for edge in verdict.edges:
        assert edge.passed is reset_edge(played.plan, edge), edge


def test_missing_iverilog_fails(played, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(PlaybackError, match="iverilog"):
        playback.play_corner([DFRTP], played.corner, played.header, played.folder, played.folder, tmp_path / "work")


def test_missing_vvp_fails(played, tmp_path, monkeypatch):
    # Offer iverilog alone on PATH, so that the compiled bench has no runtime
    alone = tmp_path / "bin"
    alone.mkdir()
    os.symlink(shutil.which("iverilog"), alone / "iverilog")
    monkeypatch.setenv("PATH", str(alone))
    with pytest.raises(PlaybackError, match="vvp"):
        playback.run_icarus(playback.bench_text(played.plan, "playback test"), [played.model], tmp_path / "work")


def test_missing_model_fails(played, tmp_path):
    with pytest.raises(PlaybackError, match="no model"):
        playback.play_corner([DFRTP], played.corner, played.header, played.folder, tmp_path, tmp_path / "work")


# Side states and power-up

def side_plan(count):
    """Side instances of one case of the made-up buffer, each on its own copy."""
    plan = hand_plan()
    first = plan.instances[0]
    plan.instances = [playback.Instance(f"u{index}", first.cell, first.arc, first.case, index, first.vectors,
                                        first.moves, first.load_pf, first.netlist, first.ports)
                      for index in range(count)]
    return plan


def side_data(delays_ps, model_ps):
    """Model events and ngspice columns on one time scale, one rising edge a side."""
    columns = [hand_waves(delay / 1000.0) for delay in delays_ps]
    times = sorted({at for column in columns for at in column["time"]})
    waves = {"time": times}
    events = {}
    for index, column in enumerate(columns):
        waves[f"v(u{index}_y)"] = [playback.value_at(column["time"], column["v(u0_y)"], at) for at in times]
        events[(f"u{index}", "Y")] = [(0.0, "0"), (TRIGGER_NS * 1000.0 + model_ps, "1")]
    return events, waves


@pytest.mark.parametrize("delays", [(460.0, 432.0), (432.0, 460.0)])
@pytest.mark.parametrize("model_ps, passed", [(460.0, True), (437.0, False), (483.5, False)])
def test_slowest_side_is_held_both_ways_and_a_faster_side_only_against_an_early_model(delays, model_ps, passed):
    plan = side_plan(2)
    verdict = playback.judge(plan, *side_data(delays, model_ps))
    slowest = max(verdict.edges, key=lambda edge: edge.delay_ps)
    faster = min(verdict.edges, key=lambda edge: edge.delay_ps)
    print(f"sides {delays}, model {model_ps} ps: slowest error {slowest.error_ps:+.2f}, "
          f"faster error {faster.error_ps:+.2f}, {'pass' if verdict.passed else 'FAIL'}")
    assert not slowest.faster_side and faster.faster_side
    assert verdict.passed is passed


def test_faster_side_fails_a_model_that_comes_early():
    plan = side_plan(2)
    verdict = playback.judge(plan, *side_data((460.0, 440.0), 418.0))
    faster = min(verdict.edges, key=lambda edge: edge.delay_ps)
    print(f"faster side error {faster.error_ps:+.2f} ps against {faster.bound_ps:.2f} ps")
    assert faster.faster_side and not faster.passed


def test_edge_whose_input_came_while_the_model_held_x_is_not_judged():
    # Rise, fall and rise again, while the model holds x until its first change
    plan = hand_plan()
    instance = plan.instances[0]
    levels = [{"A": 0}, {"A": 1}, {"A": 0}, {"A": 1}]
    instance.vectors, instance.moves = levels, [dict(level) for level in levels]
    delay_ns = 0.1
    crossings = [index * PERIOD_NS + 0.5 * RAMP_NS + delay_ns for index in (1, 2, 3)]
    times, values = [0.0], [0.0]
    for at, level in zip(crossings, (VDD, 0.0, VDD)):
        times += [at - 0.01, at + 0.01]
        values += [values[-1], level]
    times.append(4 * PERIOD_NS)
    values.append(VDD)
    waves = {"time": [at * 1e-9 for at in times], "v(u0_y)": values}
    events = {("u0", "Y"): [(0.0, "x"), (crossings[0] * 1000.0, "1"), (crossings[1] * 1000.0, "0"),
                            (crossings[2] * 1000.0, "1")]}
    verdict = playback.judge(plan, events, waves)
    print(f"edges {[(edge.direction, edge.vector) for edge in verdict.edges]}, problems {verdict.problems}")
    assert verdict.problems == []
    assert [(edge.direction, edge.vector) for edge in verdict.edges] == [("fall", 2), ("rise", 3)]
    assert verdict.passed

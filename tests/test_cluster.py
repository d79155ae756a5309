"""Decks on a Dask cluster"""

import json
import sys
from pathlib import Path

import pytest
from distributed import LocalCluster

from lagwear import build, cells, cli, kit, ngspice, spec
from lagwear import runner as runners

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "ageing" / "bti_worst_case.toml"
INV = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80_fresh"

# Take more points than one deck holds at two jobs, so that each worker runs a deck
SLEWS = (0.01, 0.2, 0.7, 1.5)
LOADS = (0.0005, 0.002, 0.005, 0.01)


def small_tables(folder, scheduler=None):
    """JSON text of inv_1's tables on a 4 x 4 grid, built in folder."""
    cell, kit_cell = cells.load_cell(INV), kit.read_cell(INV)
    ageing = spec.load(SPEC)
    setting = build.cell_conditions(build.extracted_path(ROOT / "build", INV), folder / CORNER / f"{INV}.sp",
                                    cell, kit_cell, ageing.corner(CORNER), ageing, kit.read_header())
    points = []
    for arc in cell.arcs:
        for case in arc.cases:
            points.extend(build.table_points(setting, arc, case, [(s, c) for s in SLEWS for c in LOADS]))
    runner = runners.Runner(folder, jobs=2, cache=folder / "cache", scheduler=scheduler)
    try:
        results = runner.run([(setting, points)])
    finally:
        runner.close()
    print(f"  {len(points)} points, {runner.model_loads} decks, {runner.transients} transients")
    assert runner.model_loads == 2
    tables, _ = build.assemble(setting, points, results)
    return json.dumps({arc: {name: build._table_json(table) for name, table in named.items()}
                       for arc, named in tables.items()}, indent=1)


def test_cluster_tables_equal_local_tables(tmp_path, monkeypatch):
    print("building inv_1 on local threads")
    local = small_tables(tmp_path / "local")

    # Start the cluster before ngspice is taken away here, so that only its workers can run a deck
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        print(f"building inv_1 on the cluster at {cluster.scheduler_address}")

        def refused(*args, **kwargs):
            raise AssertionError("a deck ran on the client")
        monkeypatch.setattr(ngspice, "run_deck_timed", refused)
        remote = small_tables(tmp_path / "cluster", cluster.scheduler_address)
    print(f"tables: {len(local)} bytes local, {len(remote)} bytes on the cluster")
    assert remote == local
    assert (tmp_path / "cluster" / "runs" / CORNER / f"{INV}.2" / "deck.out").is_file()


def test_silent_scheduler_fails_in_one_line_and_writes_no_cache(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(runners, "CONNECT_SECONDS", 2)

    # Give the build its extracted netlist, which is judged before the scheduler is asked
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    source = build.extracted_path(ROOT / "build", INV)
    (extracted / source.name).write_text(source.read_text())

    status = cli.main(["lib", "--cells", INV, "--corners", CORNER, "--build", str(tmp_path / "build"),
                       "--cache", str(tmp_path / "cache"), "--scheduler", "tcp://127.0.0.1:9"])
    error = capsys.readouterr().err
    print(f"status {status}: {error.strip()}")
    assert status == 2
    assert error.count("\n") == 1 and error.startswith("lagwear: error: no Dask scheduler answers at tcp://127.0.0.1:9")
    assert not (tmp_path / "cache").exists()
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["extracted"]


def test_scheduler_without_the_cluster_extra_is_refused(monkeypatch):
    monkeypatch.setitem(sys.modules, "distributed", None)
    with pytest.raises(runners.RunnerError, match="cluster extra"):
        runners.connect("tcp://127.0.0.1:9")

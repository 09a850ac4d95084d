"""Library writing from finished jobs, and the pending list."""

import argparse
import os
import shutil
from pathlib import Path

import pytest

from itwin import cells, cli, control
from itwin.job import run_info
from conftest import CASES

CELL_ENTRY = """
[cell.casecell_ff]
kind = "flip_flop"
deck = "decks/flip_flop.sp"
clock = "CLK"
clock_edge = "rise"
output = "Q"
load_pf = 0.0005
constrained = ["D"]
ff = { names = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }
"""


def options_for(tmp_path):
    cells_file = tmp_path / "cells.toml"
    cells_file.write_text(CELL_ENTRY)
    run = tmp_path / "build/runs/tt_025C_1v80/casecell_ff"
    run.mkdir(parents=True)
    shutil.copy(CASES / "liberty/tt_025C_1v80/casecell_ff/result.json", run / "result.json")
    return argparse.Namespace(cells_file=str(cells_file), build=str(tmp_path / "build"),
                              lib=str(tmp_path / "lib"))


def test_left_out_arc_must_be_pending(tmp_path, monkeypatch):
    options = options_for(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    with pytest.raises(SystemExit, match="spec:arc:casecell_ff/D/hold_rising/fall_constraint/tt_025C_1v80"):
        cli.write_libraries(options, ["tt_025C_1v80"])
    print("an unlisted arc stops the run")

    pending.write_text("spec:arc:casecell_ff/D/hold_rising/fall_constraint/tt_025C_1v80  case error\n"
                       "spec:arc:casecell_ff/Q/clear/delay/tt_025C_1v80  case error\n")
    cli.write_libraries(options, ["tt_025C_1v80"])
    written = (tmp_path / "lib/tt_025C_1v80/casecell_ff.lib").read_text()
    assert "setup_rising" in written and (tmp_path / "lib/itwin_tt_025C_1v80.lib").exists()
    print("a listed arc is left out and the rest is written")


def test_pending_row_of_a_written_arc_must_go(tmp_path, monkeypatch):
    options = options_for(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("spec:arc:casecell_ff/D/hold_rising/fall_constraint/tt_025C_1v80  case error\n"
                       "spec:arc:casecell_ff/Q/clear/delay/tt_025C_1v80  case error\n"
                       "spec:arc:casecell_ff/D/setup_rising/rise_constraint/tt_025C_1v80  stale\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    with pytest.raises(SystemExit, match="now written: spec:arc:casecell_ff/D/setup_rising"):
        cli.write_libraries(options, ["tt_025C_1v80"])
    print("a stale row stops the run")

    # within a growth the row is reported and the libraries are still written
    (tmp_path / "lib/tt_025C_1v80/casecell_ff.lib").unlink()
    cli.write_libraries(options, ["tt_025C_1v80"], stale_ok=True)
    assert (tmp_path / "lib/tt_025C_1v80/casecell_ff.lib").exists()
    print("within a growth a stale row waits for the growth's end")


def test_a_growth_that_ends_checks_the_rows_once(tmp_path, monkeypatch):
    # the last round misses nowhere after a growth, so the rows of arcs now written must go
    options = options_for(tmp_path)
    grown = tmp_path / "build/grown/round1/runs/tt_025C_1v80/casecell_ff"
    grown.mkdir(parents=True)
    shutil.copy(CASES / "liberty/tt_025C_1v80/casecell_ff/result.json", grown / "result.json")
    (tmp_path / "lib/tt_025C_1v80").mkdir(parents=True)
    (tmp_path / "lib/tt_025C_1v80/casecell_ff.lib").write_text("library (case) { }\n")
    pending = tmp_path / "pending"
    pending.write_text("spec:arc:casecell_ff/D/hold_rising/fall_constraint/tt_025C_1v80  case error\n"
                       "spec:arc:casecell_ff/Q/clear/delay/tt_025C_1v80  case error\n"
                       "spec:arc:casecell_ff/D/setup_rising/rise_constraint/tt_025C_1v80  stale\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    rounds = {"cell": "casecell_ff", "corner": "tt_025C_1v80",
              "rounds": [{"round": 0, "runs": str(tmp_path / "build/grown/round0")},
                         {"round": 1, "runs": str(tmp_path / "build/grown/round1")}]}
    monkeypatch.setattr(cli, "_pool", lambda function, tasks, jobs, label, *rest, **named: ([(tasks[0], rounds)], []))
    options = argparse.Namespace(**{**vars(options), "cells": ["casecell_ff"], "corners": ["tt_025C_1v80"],
                                    "settle": False, "jobs": 1, "resume": False})
    monkeypatch.setattr(cli, "_selection", lambda options: [("casecell_ff", "tt_025C_1v80")])
    with pytest.raises(SystemExit, match="now written: spec:arc:casecell_ff/D/setup_rising"):
        cli.grow_grids(options)

    # a growth whose last round left arcs out was settled, with its own check
    rounds["rounds"][-1]["left_out"] = ["D hold_rising fall_constraint: case"]
    cli.grow_grids(options)
    print("a growth that ended without a miss checks the rows, one that left arcs out does not again")


def test_resume_keeps_only_complete_jobs(tmp_path):
    import json
    options = options_for(tmp_path)
    path = tmp_path / "build/runs/tt_025C_1v80/casecell_ff/result.json"
    assert not cli._complete(path)
    result = json.loads(path.read_text())
    for entry in result["constraints"] + result["delays"]:
        entry["status"] = "ok"
    path.write_text(json.dumps(result))
    assert cli._complete(path)
    assert not cli._complete(tmp_path / "absent.json")
    print("a job with a failed arc is run again, a complete one is kept")


def test_study_skips_a_cell_listed_as_not_built(tmp_path, monkeypatch):
    options = options_for(tmp_path)
    cells_file = Path(options.cells_file)
    cells_file.write_text(cells_file.read_text() + CELL_ENTRY.replace("casecell_ff", "othercell_ff"))
    pending = tmp_path / "pending"
    monkeypatch.setattr(cli, "PENDING", pending)
    written = []
    monkeypatch.setattr(cli.study, "write_study", lambda corner, paths, *rest, **named: written.append(paths))
    options = argparse.Namespace(**{**vars(options), "corners": ["tt_025C_1v80"], "reports": str(tmp_path / "reports"),
                                    "signoff_report": str(tmp_path / "report.json")})

    # a cell without a result and without its row stops the run
    pending.write_text("# open items\n")
    with pytest.raises(SystemExit, match="no result file .*othercell_ff"):
        cli.study_reports(options)
    print("a cell without a result and without a row stops the study")

    pending.write_text("itwin:liberty:othercell_ff/*/present   not built yet: case\n")
    cli.study_reports(options)
    assert [path.parent.name for path in written[-1]] == ["casecell_ff"]
    print("a cell listed as not built is left out of the study")


def test_characterise_runs_a_cell_listed_as_not_built_only_when_named(tmp_path, monkeypatch):
    ran = []

    class Inline:
        def __init__(self, max_workers, **named):
            pass

        def shutdown(self, wait=True, cancel_futures=False):
            pass

        def submit(self, function, *arguments):
            from concurrent.futures import Future
            future = Future()
            future.set_result(function(*arguments))
            return future

    monkeypatch.setattr(cli, "ProcessPoolExecutor", Inline)
    monkeypatch.setattr(cli, "_job", lambda cell, corner, options, command: ran.append(cell))
    # every cell but dfrtp_4 is listed as not built
    monkeypatch.setattr(cli, "_unbuilt_cells", lambda: set(cells.load_cells()) - {"sky130_fd_sc_hd__dfrtp_4"})
    for named, expected in ((None, ["sky130_fd_sc_hd__dfrtp_4"]),
                            (["dfbbn_1"], ["sky130_fd_sc_hd__dfbbn_1"])):
        ran.clear()
        options = argparse.Namespace(cells=named, corners=["tt_025C_1v80"], cells_file="cells.toml", jobs=1,
                                     resume=False, no_liberty=True, study=False, build=str(tmp_path), netlists="x")
        cli.characterise(options)
        print(f"cells {named}: ran {ran}")
        assert ran == expected


def test_cores_are_those_the_process_may_run_on(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3})
    assert control.usable_cores() == 2
    assert run_info("case")["cores"] == 2
    print("held to two of the machine's cores, the run records two and starts two workers by default")
    assert cli._pool_size(None, 10) == 2
    assert cli._pool_size(None, 1) == 1
    assert cli._pool_size(5, 10) == 5
    assert cli._pool_size(None, 0) == 1

"""Library writing from finished jobs, and the pending list."""

import argparse
import json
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
    monkeypatch.setattr(cli, "_unbuilt_cells", lambda corner=None: set(cells.load_cells()) - {"sky130_fd_sc_hd__dfrtp_4"})
    for named, expected in ((None, ["sky130_fd_sc_hd__dfrtp_4"]),
                            (["dfbbn_1"], ["sky130_fd_sc_hd__dfbbn_1"])):
        ran.clear()
        options = argparse.Namespace(cells=named, corners=["tt_025C_1v80"], cells_file="cells.toml", jobs=1,
                                     resume=False, no_liberty=True, study=False, build=str(tmp_path), netlists="x")
        cli.characterise(options)
        print(f"cells {named}: ran {ran}")
        assert ran == expected


# named cells and corners

UNKNOWN_CORNER = "nokit_025C_1v80"
COMMANDS = ["characterise", "jobs", "liberty", "study", "verify", "grow", "paths", "audit"]


def outputs_of(command, tmp_path):
    """Output folders of a command inside tmp_path, so that a refusal can be seen to write nothing."""
    found = ["--build", str(tmp_path / "build"), "--lib", str(tmp_path / "lib")]
    if command in ("study", "verify", "paths", "audit"):
        found += ["--reports", str(tmp_path / "reports")]
    return found


def refusal(arguments):
    """The message of a command that must stop, which must be one line."""
    with pytest.raises(SystemExit) as stopped:
        cli.main(arguments)
    message = stopped.value.code
    print(f"itwin {' '.join(arguments[:1])}: {message}")
    assert isinstance(message, str) and "\n" not in message, message
    return message


@pytest.mark.parametrize("command", COMMANDS)
def test_unknown_cell_stops_every_command(command, tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ProcessPoolExecutor", None)
    message = refusal([command, "--cells", "dfxtp_1", *outputs_of(command, tmp_path)])
    assert message.startswith("itwin: cells.toml has no cell dfxtp_1;")
    assert "dfrtp_4, dfbbn_1, sdfxtp_1, edfxtp_1" in message
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command", [*COMMANDS, "map"])
def test_unknown_corner_stops_every_command(command, tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ProcessPoolExecutor", None)
    arguments = [command, "--corners", "tt_025C_1v80", UNKNOWN_CORNER, *outputs_of(command, tmp_path)]
    message = refusal(arguments)
    assert message.startswith(f"itwin: the kit has no corner {UNKNOWN_CORNER};")
    assert "sky130A/libs.ref/sky130_fd_sc_hd/lib" in message and "tt_025C_1v80" in message
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command", ["study", "audit"])
def test_corner_outside_the_specification_stops_a_command_that_reads_it(command, tmp_path):
    # ff_100C_1v65 is a corner of the kit that the specification does not hold
    message = refusal([command, "--corners", "ff_100C_1v65", *outputs_of(command, tmp_path)])
    assert message.startswith(f"itwin: {cli.SPECIFICATION} has no corner ff_100C_1v65,")
    assert "tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95" in message
    assert list(tmp_path.iterdir()) == []


def test_specification_corner_outside_the_kit_stops_the_run(tmp_path, monkeypatch):
    specification = tmp_path / "limits.toml"
    specification.write_text(f'[[corner]]\nname = "tt_025C_1v80"\n\n[[corner]]\nname = "{UNKNOWN_CORNER}"\n')
    monkeypatch.setattr(cli, "SPECIFICATION", specification)
    message = refusal(["jobs"])
    assert f"the kit has no corner {UNKNOWN_CORNER} that {specification} names" in message

    # a specification that does not parse or names no corner
    for text, expected in (("[[corner]\n", "does not parse"), ("kind = 'models'\n", "names no corners"),
                           ("[[corner]]\nprocess = 'tt'\n", "names no corners")):
        specification.write_text(text)
        assert expected in refusal(["jobs"])
    specification.unlink()
    assert "is missing" in refusal(["jobs"])


# the jobs of itwin jobs and itwin characterise

def characterised_jobs(arguments, monkeypatch, build):
    """The cells and corners that itwin characterise runs with these arguments, without simulating."""
    ran = []

    class Inline:
        def __init__(self, max_workers, **options):
            pass

        def shutdown(self, wait=True):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

        def submit(self, function, *arguments):
            from concurrent.futures import Future
            future = Future()
            future.set_result(function(*arguments))
            return future

    with monkeypatch.context() as patch:
        patch.setattr(cli, "ProcessPoolExecutor", Inline)
        patch.setattr(cli, "_job", lambda cell, corner, options, command: ran.append((cell, corner)))
        cli.main(["characterise", *arguments, "--no-liberty", "--build", str(build)])
    return ran


def listed_jobs(arguments, capsys):
    capsys.readouterr()
    cli.main(["jobs", *arguments])
    listed = capsys.readouterr().out
    found = []
    for line in listed.splitlines():
        words = line.split()
        assert words[:2] == ["itwin", "characterise"], f"not a command line: {line!r}"
        found.append((words[words.index("--cells") + 1], words[words.index("--corners") + 1]))
    return found


@pytest.mark.parametrize("arguments", [
    [],
    ["--corners", "tt_025C_1v80", "ff_n40C_1v95"],
    ["--cells", "dfbbn_1"],
    ["--cells", "dfrtp_4", "sky130_fd_sc_hd__dfbbn_1", "--corners", "ss_100C_1v60"],
])
def test_jobs_lists_exactly_what_characterise_runs(arguments, tmp_path, monkeypatch, capsys):
    pending = tmp_path / "pending"
    pending.write_text("itwin:liberty:sky130_fd_sc_hd__dfbbn_1/*/present   not built yet: case\n"
                       "itwin:liberty:sky130_fd_sc_hd__sdfxtp_1/*/present  not built yet: case\n"
                       "itwin:liberty:sky130_fd_sc_hd__edfxtp_1/*/present  not built yet: case\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    listed = listed_jobs(arguments, capsys)
    ran = characterised_jobs(arguments, monkeypatch, tmp_path / "build")
    print(f"{arguments}: listed {listed}")
    assert sorted(listed) == sorted(ran) and listed
    if "--cells" not in arguments:
        assert {cell for cell, _ in listed} == {"sky130_fd_sc_hd__dfrtp_4"}
    else:
        assert "sky130_fd_sc_hd__dfbbn_1" in {cell for cell, _ in listed}


def test_jobs_notes_the_cells_left_out_on_standard_error(tmp_path, monkeypatch, capsys):
    pending = tmp_path / "pending"
    pending.write_text("itwin:liberty:sky130_fd_sc_hd__dfbbn_1/*/present   not built yet: case\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    cli.main(["jobs", "--corners", "tt_025C_1v80"])
    printed = capsys.readouterr()
    assert "dfbbn_1 is listed in" in printed.err and "dfbbn_1" not in printed.out
    assert len(printed.out.splitlines()) == 3


# itwin liberty and its named cells

def two_cells(tmp_path, monkeypatch):
    """casecell_ff and othercell_ff with finished jobs at tt, and the rows of their left-out arcs."""
    options = options_for(tmp_path)
    cells_file = Path(options.cells_file)
    cells_file.write_text(cells_file.read_text() + CELL_ENTRY.replace("casecell_ff", "othercell_ff"))
    other = tmp_path / "build/runs/tt_025C_1v80/othercell_ff"
    other.mkdir(parents=True)
    text = (CASES / "liberty/tt_025C_1v80/casecell_ff/result.json").read_text()
    (other / "result.json").write_text(text.replace('"casecell_ff"', '"othercell_ff"'))
    pending = tmp_path / "pending"
    pending.write_text("".join(f"spec:arc:{cell}/D/hold_rising/fall_constraint/tt_025C_1v80  case error\n"
                               f"spec:arc:{cell}/Q/clear/delay/tt_025C_1v80  case error\n"
                               for cell in ("casecell_ff", "othercell_ff")))
    monkeypatch.setattr(cli, "PENDING", pending)
    return ["--cells-file", str(cells_file), "--build", options.build, "--lib", options.lib,
            "--corners", "tt_025C_1v80"]


def test_liberty_writes_the_named_cells_alone(tmp_path, monkeypatch):
    arguments = two_cells(tmp_path, monkeypatch)
    lib = tmp_path / "lib/tt_025C_1v80"
    cli.main(["liberty", "--cells", "othercell_ff", *arguments])
    assert sorted(path.name for path in lib.iterdir()) == ["othercell_ff.lib"]
    merged = tmp_path / "lib/itwin_tt_025C_1v80.lib"
    assert 'cell ("othercell_ff")' in merged.read_text() and 'cell ("casecell_ff")' not in merged.read_text()
    print("the named cell alone is written")

    # the merged library keeps the cell that is not named, as its library stands
    kept = (lib / "othercell_ff.lib").read_text()
    cli.main(["liberty", "--cells", "casecell_ff", *arguments])
    assert (lib / "othercell_ff.lib").read_text() == kept
    assert 'cell ("othercell_ff")' in merged.read_text() and 'cell ("casecell_ff")' in merged.read_text()
    print("a cell that is not named keeps its library, and the merged library holds both")



def test_merged_library_keeps_a_cell_without_a_job_here(tmp_path, monkeypatch):
    arguments = two_cells(tmp_path, monkeypatch)
    cli.main(["liberty", *arguments])
    merged = tmp_path / "lib/itwin_tt_025C_1v80.lib"
    assert 'cell ("othercell_ff")' in merged.read_text() and 'cell ("casecell_ff")' in merged.read_text()

    # a build folder that holds one cell's job alone, as a trial or a growth round does
    (tmp_path / "build/runs/tt_025C_1v80/othercell_ff/result.json").unlink()
    cli.main(["liberty", *arguments])
    assert 'cell ("othercell_ff")' in merged.read_text() and 'cell ("casecell_ff")' in merged.read_text()
    print("a cell whose job is not under the build folder keeps its library in the merged one")


def test_a_cell_listed_as_not_built_stays_out_unless_named(tmp_path, monkeypatch):
    arguments = two_cells(tmp_path, monkeypatch)
    pending = tmp_path / "pending"
    pending.write_text(pending.read_text() + "itwin:liberty:othercell_ff/*/present  not built yet: case\n")
    merged = tmp_path / "lib/itwin_tt_025C_1v80.lib"
    cli.main(["liberty", *arguments])
    assert 'cell ("othercell_ff")' not in merged.read_text() and 'cell ("casecell_ff")' in merged.read_text()
    assert not (tmp_path / "lib/tt_025C_1v80/othercell_ff.lib").exists()
    print("a finished trial job of a cell listed as not built stays out of the libraries")

    # named, it is written, and it then stays out of a merge that does not name it
    cli.main(["liberty", "--cells", "othercell_ff", *arguments])
    assert 'cell ("othercell_ff")' in merged.read_text() and 'cell ("casecell_ff")' in merged.read_text()
    cli.main(["liberty", "--cells", "casecell_ff", *arguments])
    assert 'cell ("othercell_ff")' not in merged.read_text()
    print("named, it is written; not named, the merged library leaves it out again")

def test_liberty_without_a_finished_job_stops(tmp_path, monkeypatch):
    arguments = two_cells(tmp_path, monkeypatch)
    (tmp_path / "build/runs/tt_025C_1v80/othercell_ff/result.json").unlink()
    message = refusal(["liberty", "--cells", "othercell_ff", *arguments])
    assert "no result file" in message and "othercell_ff" in message
    assert not (tmp_path / "lib").exists()
    (tmp_path / "build/runs/tt_025C_1v80/casecell_ff/result.json").unlink()
    assert "no finished job under" in refusal(["liberty", *arguments])
    print("a named cell without a finished job, or no finished job at all, stops itwin liberty")


def test_study_takes_the_named_cells_alone(tmp_path, monkeypatch):
    options = options_for(tmp_path)
    cells_file = Path(options.cells_file)
    cells_file.write_text(cells_file.read_text() + CELL_ENTRY.replace("casecell_ff", "othercell_ff"))
    pending = tmp_path / "pending"
    pending.write_text("itwin:liberty:casecell_ff/*/present   not built yet: case\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    written = []
    monkeypatch.setattr(cli.study, "write_study", lambda corner, paths, *rest, **named: written.append(paths))
    options = argparse.Namespace(**{**vars(options), "corners": ["tt_025C_1v80"], "reports": str(tmp_path / "reports"),
                                    "signoff_report": str(tmp_path / "report.json")})

    # othercell_ff has no result and no row, so only a study of the named cell runs
    with pytest.raises(SystemExit, match="no result file .*othercell_ff"):
        cli.study_reports(argparse.Namespace(**{**vars(options), "cells": None}))
    cli.study_reports(argparse.Namespace(**{**vars(options), "cells": ["casecell_ff"]}))
    assert [path.parent.name for path in written[-1]] == ["casecell_ff"]
    print("the study of a named cell leaves the other cells out, even one listed as not built")

    # a named cell listed as not built and without a result stops the study
    (tmp_path / "build/runs/tt_025C_1v80/casecell_ff/result.json").unlink()
    with pytest.raises(SystemExit, match="no result file .*casecell_ff"):
        cli.study_reports(argparse.Namespace(**{**vars(options), "cells": ["casecell_ff"]}))
    print("a named cell without a result stops the study, although it is listed as not built")

def test_cores_are_those_the_process_may_run_on(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3})
    assert control.usable_cores() == 2
    assert run_info("case")["cores"] == 2
    print("held to two of the machine's cores, the run records two and starts two workers by default")
    assert cli._pool_size(None, 10) == 2
    assert cli._pool_size(None, 1) == 1
    assert cli._pool_size(5, 10) == 5
    assert cli._pool_size(None, 0) == 1


def test_report_of_named_cells_keeps_the_other_written_cells(tmp_path, monkeypatch):
    arguments = two_cells(tmp_path, monkeypatch)
    cli.main(["liberty", *arguments])
    options = argparse.Namespace(cells=["othercell_ff"], cells_file=arguments[1], build=arguments[3],
                                 lib=arguments[5])
    folders = lambda cell, corner: [tmp_path / "build" / "kept" / corner / cell]
    fresh = {"tt_025C_1v80": [{"cell": "othercell_ff", "run": "this one"}]}

    # without a result of casecell_ff the report would lose it, so it stops
    with pytest.raises(SystemExit) as stopped:
        cli._other_cells(options, {corner: list(found) for corner, found in fresh.items()}, "verify", folders)
    message = stopped.value.code
    print(message)
    assert "reports/tt_025C_1v80/verify.md would lose casecell_ff" in message

    # with its last result it is kept beside the new one
    kept = tmp_path / "build" / "kept" / "tt_025C_1v80" / "casecell_ff"
    kept.mkdir(parents=True)
    (kept / "result.json").write_text(json.dumps({"cell": "casecell_ff", "run": "an earlier one"}))
    merged = cli._other_cells(options, {corner: list(found) for corner, found in fresh.items()}, "verify", folders)
    assert [result["cell"] for result in merged["tt_025C_1v80"]] == ["othercell_ff", "casecell_ff"]

    # a garbled last result stops too
    (kept / "result.json").write_text("{")
    with pytest.raises(json.JSONDecodeError):
        cli._other_cells(options, {corner: list(found) for corner, found in fresh.items()}, "verify", folders)

    # a cell listed as not built, and a run that names no cells, take nothing more
    pending = tmp_path / "pending"
    pending.write_text(pending.read_text() + "itwin:liberty:casecell_ff/*/present  not built yet: case\n")
    assert cli._other_cells(options, {"tt_025C_1v80": list(fresh["tt_025C_1v80"])}, "verify", folders) == fresh
    options.cells = None
    assert cli._other_cells(options, {"tt_025C_1v80": list(fresh["tt_025C_1v80"])}, "verify", folders) == fresh
    print("the other written cells are kept from their last results, or the report stops")


def test_a_pending_row_of_one_corner_leaves_the_cell_out_at_that_corner_only(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n"
                       "itwin:liberty:casecell_ff/ss_100C_1v60/present   not built yet: case\n"
                       "itwin:liberty:othercell_ff/*/present   not built yet: case\n")
    assert cli._unbuilt_cells("ss_100C_1v60", pending) == {"casecell_ff", "othercell_ff"}
    assert cli._unbuilt_cells("tt_025C_1v80", pending) == {"othercell_ff"}
    print("a row of one corner holds the cell out there alone; a row of every corner everywhere")

    for garbled in ("itwin:liberty:casecell_ff/present", "itwin:liberty:casecell_ff//present",
                    "itwin:liberty:casecell_ff/tt_025C_1v80/x/present"):
        pending.write_text(garbled + "   not built yet: case\n")
        with pytest.raises(SystemExit, match="is not itwin:liberty:CELL/CORNER/present"):
            cli._unbuilt_cells("tt_025C_1v80", pending)
    print("a garbled row of a cell's library stops the run")


def test_verify_report_runs_nothing_and_takes_results_of_the_standing_library(tmp_path, monkeypatch):
    import hashlib

    from itwin import verify
    root = Path(__file__).parent.parent
    lib = tmp_path / "lib"
    (lib / "tt_025C_1v80").mkdir(parents=True)
    library = lib / "tt_025C_1v80" / "sky130_fd_sc_hd__dfrtp_4.lib"
    shutil.copy(root / "lib" / "tt_025C_1v80" / "sky130_fd_sc_hd__dfrtp_4.lib", library)
    library_hash = hashlib.sha256(library.read_bytes()).hexdigest()[:16]
    options = argparse.Namespace(cells=["dfrtp_4"], corners=["tt_025C_1v80"], cells_file=str(root / "cells.toml"),
                                 lib=str(lib), build=str(tmp_path / "build"), reports=str(tmp_path / "reports"),
                                 sample=False, split=True, report_only=True, jobs=1, resume=False)
    monkeypatch.setattr(cli, "_pool", lambda *arguments, **named: pytest.fail("a report ran a verification"))
    written = []
    monkeypatch.setattr(verify, "write_report", lambda corner, results, target, *rest: written.append(results))

    def result(part, **change):
        folder = verify.run_folder(options.build, "tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4", False, (part,))
        folder.mkdir(parents=True, exist_ok=True)
        found = {"cell": "sky130_fd_sc_hd__dfrtp_4", "corner": "tt_025C_1v80", "library": str(library),
                 "library_hash": library_hash, "pairings": [part], "wall_s": 1.0, "run": {"commit": "abc"},
                 "values": [{"pin": "D", "pairing": part, "clock_transition": 0.5e-9, "data_transition": 0.5e-9,
                             "edge": "setup", "passed": True}], **change}
        (folder / "result.json").write_text(json.dumps(found))

    # a missing pairing stops the report
    result("A")
    with pytest.raises(SystemExit, match="no verify result .*/B/result.json"):
        cli.verify_libraries(options)

    # both pairings of the standing library make one report
    result("B")
    cli.verify_libraries(options)
    assert len(written) == 1 and [found["pairings"] for found in written[0]] == [["A", "B"]]
    print("the report takes the last results and runs nothing")

    # a result of another library, and a garbled one, stop it
    result("B", library_hash="0123456789abcdef")
    with pytest.raises(SystemExit, match="was made on another"):
        cli.verify_libraries(options)
    (verify.run_folder(options.build, "tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4", False, ("B",))
     / "result.json").write_text("{")
    with pytest.raises(SystemExit, match="is garbled"):
        cli.verify_libraries(options)
    options.sample = True
    with pytest.raises(SystemExit, match="the sample has no report"):
        cli.verify_libraries(options)
    print("a result of another library, a garbled one and the sample stop the report")

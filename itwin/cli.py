"""itwin command line."""

import argparse
import hashlib
import json
import multiprocessing
import os
import shlex
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from itwin import cells as cells_module
from itwin import control, grids, journal, kit, liberty, study
from itwin.job import Job, result_path, run_folder, write_result

SPECIFICATION = Path("signoff/itwin.limits.toml")
PENDING = Path("signoff/pending")


class InputError(Exception):
    """A command names a cell or corner that its inputs do not hold, or an input file is unusable."""


# errors of the files and environment a command reads, reported in one line without a traceback
INPUT_ERRORS = (InputError, cells_module.CellError, kit.KitError, grids.GridError)


def specification_corners(path=None):
    path = Path(path or SPECIFICATION)
    if not path.exists():
        raise InputError(f"{path} is missing; copy the locked specification first")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path} does not parse ({error}); take the locked specification back with "
                         f"git checkout -- {path}") from error
    if not isinstance(entries, list) or not entries or not all(
            isinstance(entry, dict) and isinstance(entry.get("name"), str) for entry in entries):
        raise InputError(f"{path} names no corners; give each corner a [[corner]] table with its name")
    return [entry["name"] for entry in entries]


def plain_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("itwin: PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def _job(cell_name, corner, options, command):
    cell = cells_module.load_cells(options.cells_file)[cell_name]
    netlist = Path(options.netlists) / f"{cell_name}.spice"
    job = Job(cell, corner, netlist, build=options.build, study=options.study,
              plain=plain_netlist() if options.study else None, command=command,
              progress=lambda text: print(text, flush=True), resume=options.resume,
              workers=options.workers)
    return job.run()


def selected_cells(options):
    """The cells named with --cells, by their full names, or every cell of the cell file."""
    known = cells_module.load_cells(options.cells_file)
    named = getattr(options, "cells", None)
    if not named:
        return list(known)
    found = []
    for name in named:
        match = name if name in known else f"sky130_fd_sc_hd__{name}"
        if match not in known:
            listed = ", ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in known)
            raise InputError(f"{options.cells_file} has no cell {name}; its [cell.NAME] tables hold {listed}, so "
                             "name one of them or add a table for the cell")
        found.append(match)
    return list(dict.fromkeys(found))


def selected_corners(options, specified=False):
    """The corners named with --corners, or the specification's, each one a corner of the kit.

    specified also asks every corner to be one of the specification's, for a command that reads
    the specification's entry of the corner.
    """
    known = kit.kit_corners()
    named = options.corners or specification_corners()
    for corner in named:
        if corner not in known:
            source = "" if options.corners else f" that {SPECIFICATION} names"
            raise InputError(f"the kit has no corner {corner}{source}; its corners are the "
                             f"{kit.LIBRARY_NAME}__CORNER.lib files in {kit.kit_directory()} "
                             f"({', '.join(known)}), so name one of them")
    if specified:
        listed = specification_corners()
        for corner in named:
            if corner not in listed:
                raise InputError(f"{SPECIFICATION} has no corner {corner}, whose entry there itwin "
                                 f"{options.command} reads; its [[corner]] tables hold {', '.join(listed)}, so "
                                 "name one of them")
    return list(dict.fromkeys(named))


def check_inputs(options):
    """Check the named cells and corners and the files a command reads, before it starts."""
    if hasattr(options, "cells_file"):
        selected_cells(options)
    selected_corners(options, options.specified)
    if options.grids:
        grids.load(grids.GRIDS)


def _selection(options):
    cells = selected_cells(options)
    return [(cell, corner) for corner in selected_corners(options) for cell in cells]


def characterised(options, note):
    """The jobs of a characterisation. A cell listed in signoff/pending as not built runs only when
    it is named."""
    jobs = _selection(options)
    if options.cells:
        return jobs
    unbuilt = {(cell, corner) for cell, corner in jobs if cell in _unbuilt_cells(corner)}
    for cell, corner in sorted(unbuilt):
        note(f"itwin: {cell} is listed in {PENDING} as not built at {corner}, so it runs there only when "
             "named with --cells")
    return [job for job in jobs if job not in unbuilt]


def _complete(path):
    """A finished job with no failed arc, which --resume keeps."""
    if not path.exists():
        return False
    result = liberty.load_result(path)
    return all(entry.get("status") == "ok" for entry in result["constraints"] + result["delays"])


def _job_command(cell, corner, options):
    words = ["itwin", "characterise", "--cells", cell, "--corners", corner, "--jobs", "1", "--no-liberty",
             "--build", options.build, "--netlists", options.netlists, "--cells-file", options.cells_file]
    if options.study:
        words.append("--study")
    if getattr(options, "resume", False):
        words.append("--resume")
    if getattr(options, "workers", 1) > 1:
        words += ["--workers", str(options.workers)]
    return " ".join(shlex.quote(word) for word in words)


def characterise(options):
    jobs = characterised(options, lambda text: print(text, flush=True))
    if options.resume:
        done = [job for job in jobs if _complete(result_path(options.build, job[1], job[0]))]
        for cell, corner in done:
            print(f"itwin: {corner} {cell} done before, kept", flush=True)
        jobs = [job for job in jobs if job not in done]
    print(f"itwin: {len(jobs)} jobs on {_pool_size(options.jobs, len(jobs))} workers", flush=True)
    _, failed = _pool(_job, [(cell, corner, options, _job_command(cell, corner, options)) for cell, corner in jobs],
                      options.jobs, "characterisation",
                      [run_folder(options.build, corner, cell) for cell, corner in jobs], options.resume)

    if not options.no_liberty:
        write_libraries(options, sorted({corner for _, corner in _selection(options)}),
                        cells=selected_cells(options) if options.cells else None)
    if failed:
        raise SystemExit(f"itwin: {len(failed)} of {len(jobs)} jobs failed")


def pending_key(arc):
    return f"spec:arc:{arc.cell}/{arc.pin}/{arc.timing_type}/{arc.kind}/{arc.corner}"


def pending_keys(path=None):
    path = path or PENDING
    if not path.exists():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def write_libraries(options, corners, stale_ok=False, cells=None):
    """Write the per-cell libraries of the finished jobs and the merged library of each corner, and
    return the merged libraries.

    An arc left out of a library must stand in the pending list, so it is never lost. A row of an arc
    that is now written is an error, except within a growth, which checks the rows once it ends.
    With cells given, only their libraries are written; without, those of every cell with a finished
    job under the build folder. The merged library takes every other cell's library as it stands in
    the library folder. A cell listed as not built stays out of the merged library unless it is named.
    """
    command = " ".join(["itwin"] + sys.argv[1:])
    unlisted, stale, merged_libraries = [], [], []
    for corner in corners:
        unbuilt = _unbuilt_cells(corner)
        library = None
        written, fresh = [], False
        for cell in cells_module.load_cells(options.cells_file):
            path = result_path(options.build, corner, cell)
            target = Path(options.lib) / corner / f"{cell}.lib"
            named = cells is not None and cell in cells
            if cell in unbuilt and not named:
                if path.exists() or target.is_file():
                    print(f"itwin: {corner} {cell} is listed in {PENDING} as not built, so the merged library "
                          "leaves it out; name it with --cells to write it", flush=True)
                continue
            if not named and (cells is not None or not path.exists()):
                if target.is_file():
                    written.append(target)
                    print(f"itwin: kept {target}", flush=True)
                continue
            if not path.exists():
                continue
            if library is None:
                library = kit.read_kit(corner, [])
            left_out = liberty.write_cell(liberty.load_result(path), library.header, target, command)
            for arc in left_out or []:
                print(f"itwin: {corner} {cell}: {arc}", flush=True)
                if pending_key(arc) not in pending_keys():
                    unlisted.append(pending_key(arc))

            # a pending row of an arc that is now written must go
            prefix = f"spec:arc:{cell}/"
            stale += [key for key in pending_keys() if key.startswith(prefix)
                      and key.endswith(f"/{corner}") and key not in map(pending_key, left_out or [])]
            written.append(target)
            fresh = True
            print(f"itwin: wrote {target}", flush=True)

        # a corner with no finished job here keeps its merged library as it stands
        if fresh:
            library = library or kit.read_kit(corner, [])
            merged = Path(options.lib) / f"itwin_{corner}.lib"
            liberty.merge(corner, written, library.header, merged, command)
            merged_libraries.append(merged)
            print(f"itwin: wrote {merged}", flush=True)
    if unlisted:
        raise SystemExit("itwin: arcs left out of the libraries but not in signoff/pending: "
                         + ", ".join(unlisted))
    if stale and stale_ok:
        print("itwin: rows of signoff/pending whose arcs are now written, checked again when the growth "
              "ends: " + ", ".join(stale), flush=True)
    elif stale:
        raise SystemExit("itwin: rows of signoff/pending whose arcs are now written: "
                         + ", ".join(stale))
    return merged_libraries


def write_named_libraries(options):
    """The libraries of the named cells, or of every cell with a finished job, at each corner."""
    corners = selected_corners(options)
    named = selected_cells(options) if options.cells else None

    # stop at a named cell without a finished job
    for corner in corners:
        for cell in named or []:
            path = result_path(options.build, corner, cell)
            if not path.exists():
                raise SystemExit(f"itwin: no result file {path} of {cell} at {corner}; run itwin characterise "
                                 f"--cells {cell} --corners {corner} first")
    merged = write_libraries(options, corners, cells=named)
    for corner in corners:
        if Path(options.lib) / f"itwin_{corner}.lib" not in merged:
            print(f"itwin: {corner} has no finished job under {Path(options.build) / 'runs' / corner}, so its "
                  "library is left as it stands", flush=True)
    if not merged:
        raise SystemExit(f"itwin: no finished job under {Path(options.build) / 'runs'} at "
                         f"{', '.join(corners)}, so no library is written; run itwin characterise first")


def study_reports(options):
    """Study report of each corner from its finished jobs and the last signoff run."""
    command = " ".join(["itwin"] + sys.argv[1:])
    failed = []
    cells = selected_cells(options)
    for corner in selected_corners(options, specified=True):
        # a cell listed in signoff/pending as not built has no study yet, unless it is named
        paths = []
        for cell in cells:
            path = result_path(options.build, corner, cell)
            if not path.exists() and not getattr(options, "cells", None) and cell in _unbuilt_cells(corner):
                print(f"itwin: {corner} {cell} has no result; it is listed in {PENDING} as not built", flush=True)
                continue
            paths.append(path)
        missing = [path for path in paths if not path.exists()]
        if missing:
            raise SystemExit(f"itwin: no result file {missing[0]}; run itwin characterise --study first")
        target = Path(options.reports) / corner / "study.md"
        written = {cell: Path(options.lib) / corner / f"{cell}.lib" for cell in cells
                   if (Path(options.lib) / corner / f"{cell}.lib").is_file()}
        study.write_study(corner, paths, Path(options.signoff_report), target, command, written=written)
        print(f"itwin: wrote {target}", flush=True)

        # a failed or missing check, plain comparison or history band fails the run, after its report is written
        for path in paths:
            result = liberty.load_result(path)
            cell = result["cell"].removeprefix("sky130_fd_sc_hd__")
            for entry in result.get("study", []):
                if "error" in entry:
                    failed.append(f"dependent search at {corner} {cell} {entry['pin']} pairing {entry['pairing']}")
                margins = study.margins_of(entry, f"{corner} {entry['pin']} pairing {entry['pairing']}")
                if margins is None:
                    failed.append(f"margin sweeps at {corner} {cell} {entry['pin']} pairing {entry['pairing']}")
                elif study.pair_verdict(margins) != "pass":
                    failed.append(f"direct run at the least-sum pair at {corner} {cell} {entry['pin']} "
                                  f"pairing {entry['pairing']}")
                checked = [check for check in result.get("checks", [])
                           if check.get("pin") == entry["pin"] and check.get("pairing") == entry["pairing"]]
                if not checked:
                    failed.append(f"checks at {corner} {cell} {entry['pin']} pairing {entry['pairing']}")
                for check in checked:
                    if study.check_verdict(check) != "pass":
                        failed.append(f"{check['where']} {check['mode']} {check['edge']} check at {corner} "
                                      f"{cell} {check['pin']} pairing {check['pairing']}")
            for entry in result.get("plain", []):
                if "error" in entry:
                    failed.append(f"plain netlist at {corner} {cell} {entry['pin']} pairing {entry['pairing']}")
            failed += study.history_failures(result)
    if failed:
        raise SystemExit("itwin: failed or missing: " + ", ".join(failed))


def _verify(cell_name, corner, options, command, pairings=("A", "B")):
    from itwin import verify

    cell = cells_module.load_cells(options.cells_file)[cell_name]
    netlist = Path(options.netlists) / f"{cell_name}.spice"
    library = Path(options.lib) / corner / f"{cell_name}.lib"
    run = verify.Verification(cell, corner, netlist, library, build=options.build, sample=options.sample,
                              command=command, progress=lambda text: print(text, flush=True),
                              resume=options.resume, pairings=pairings, workers=options.workers)
    return run.run()


def _unbuilt_cells(corner, path=None):
    """Cells whose library at this corner is listed as not built in signoff/pending: a row
    itwin:liberty:CELL/*/present holds every corner, itwin:liberty:CELL/CORNER/present that one."""
    path = Path(path or PENDING)
    if not path.exists():
        return set()
    found = set()
    for line in path.read_text().splitlines():
        key = line.split("#", 1)[0].split()
        if not key or not key[0].startswith("itwin:liberty:") or not key[0].endswith("/present"):
            continue
        parts = key[0][len("itwin:liberty:"):].split("/")
        if len(parts) != 3 or not all(parts):
            raise SystemExit(f"itwin: {path}: {key[0]} is not itwin:liberty:CELL/CORNER/present")
        if parts[1] in ("*", corner):
            found.add(parts[0])
    return found


def _written(options, action):
    """Cells and corners with a written library; a cell without one must be listed as not built."""
    jobs = []
    for cell, corner in _selection(options):
        if (Path(options.lib) / corner / f"{cell}.lib").is_file():
            jobs.append((cell, corner))
        elif cell not in _unbuilt_cells(corner):
            raise SystemExit(f"itwin: {cell} has no library at {corner} and no row in {PENDING}")
        else:
            print(f"itwin: {corner} {cell} has no library; it is listed in {PENDING} as not built", flush=True)
    if not jobs:
        raise SystemExit(f"itwin: no written library to {action}")
    return jobs


def _other_cells(options, results, kind, folders):
    """Results of the written cells that a run with --cells left out, so that each corner's report
    keeps every cell. folders(cell, corner) gives the run folders of a cell's last results; a written
    cell with none stops the report rather than dropping out of it."""
    if not getattr(options, "cells", None):
        return results
    for corner, found in results.items():
        present = {result["cell"] for result in found}
        for cell in selected_cells(argparse.Namespace(**{**vars(options), "cells": None})):
            if cell in present or cell in _unbuilt_cells(corner):
                continue
            if not (Path(options.lib) / corner / f"{cell}.lib").is_file():
                continue
            paths = [folder / "result.json" for folder in folders(cell, corner)]
            if not paths or not all(path.is_file() for path in paths):
                raise SystemExit(f"itwin: reports/{corner}/{kind}.md would lose {cell}, which has no {kind} "
                                 f"result under {options.build}; run itwin {kind} on it as well, or name no cells")
            found += [json.loads(path.read_text()) for path in paths]
            print(f"itwin: {corner} {cell}: the report keeps its last {kind} results", flush=True)
    return results


def _last_results(tasks, folder, library, kind):
    """The last result of each task, made on the library as it now stands, for a report that runs
    nothing. folder(task) gives the task's run folder, library(task) the library it was run on."""
    done = []
    for task in tasks:
        path = folder(task) / "result.json"
        if not path.is_file():
            raise SystemExit(f"itwin: no {kind} result {path}; run itwin {kind} without --report-only first")
        try:
            result = json.loads(path.read_text())
            library_hash = result["library_hash"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise SystemExit(f"itwin: the {kind} result {path} is garbled ({error!r})") from error
        if library_hash != hashlib.sha256(library(task).read_bytes()).hexdigest()[:16]:
            raise SystemExit(f"itwin: the {kind} result {path} was made on another {library(task)} than the "
                             f"one that stands now; run itwin {kind} without --report-only")
        print(f"itwin: {task[1]} {task[0]}: the report takes the {kind} result {path}", flush=True)
        done.append((task, result))
    return done


def _verified(options, tasks):
    """The last verify result of each task."""
    from itwin import verify

    if options.sample:
        raise SystemExit("itwin: --report-only writes reports/CORNER/verify.md, and the sample has no report")
    return _last_results(
        tasks, lambda task: verify.run_folder(options.build, task[1], task[0], False, task[4]),
        lambda task: Path(options.lib) / task[1] / f"{task[0]}.lib", "verify")


def verify_libraries(options):
    """Sweep every written constraint, or in sample mode probe the study point at plus and minus B."""
    from itwin import verify

    command = " ".join(["itwin"] + sys.argv[1:])
    jobs = _written(options, "verify")
    parts = [("A",), ("B",)] if options.split else [("A", "B")]
    tasks = [(cell, corner, options, command, part) for cell, corner in jobs for part in parts]
    if getattr(options, "report_only", False):
        done, failed = _verified(options, tasks), []
    else:
        done, failed = _pool(_verify, tasks, options.jobs, "verification",
                             [verify.run_folder(options.build, corner, cell, options.sample, part)
                              for cell, corner, _, _, part in tasks], options.resume)
    results = {}
    for (cell, corner, *_), result in done:
        results.setdefault(corner, []).append(result)
        for entry in result["values"]:
            if not entry["passed"]:
                failed.append(f"{corner} {verify.describe(entry)}")
    if not options.sample:
        try:
            results = _other_cells(options, results, "verify", lambda cell, corner: [
                verify.run_folder(options.build, corner, cell, False, part) for part in parts])
        except SystemExit as stop:
            failed.append(str(stop.code).removeprefix("itwin: "))
            results = {}
        for corner, found in sorted(results.items()):
            target = Path(options.reports) / corner / "verify.md"
            # every growth of each cell, the earlier ones first
            growth = sorted((json.loads(path.read_text())
                             for path in (Path(options.build) / "grow" / corner).glob("*/result*.json")),
                            key=lambda found: (found["cell"], found["run"].get("started", "")))
            grown = {result["cell"] for result in growth}
            carried = verify.carried_sections(target, {result["cell"] for result in found} - grown)
            for cell in sorted(carried):
                print(f"itwin: {corner} {cell}: {target} keeps its earlier between-grid-points section, "
                      "because its growth result is not under the build folder", flush=True)
            verify.write_report(corner, verify.merge(found), target, command, growth, carried)
            print(f"itwin: wrote {target}", flush=True)
    if failed:
        raise SystemExit("itwin: verification failed: " + "; ".join(failed))
    print(f"itwin: every verified value lies within B ({sum(len(found) for found in results.values())} "
          "cell and corner runs)", flush=True)


def _task(function, *arguments):
    """One task in a pool worker. A stopped task cuts its journals after their last whole line and
    tells what they kept."""
    if control.stopping():
        raise control.Stopped(control.NOT_STARTED, control.received())
    with control.working():
        journal.OPENED.clear()
        try:
            return function(*arguments)
        except control.Stopped as stopped:
            kept = []
            for opened in journal.OPENED:
                opened.trim()
                kept.append(opened.summary())
            raise control.Stopped(", ".join(kept) or "stopped before its journal was opened",
                                  stopped.number) from None
        finally:
            journal.OPENED.clear()


def _pool_size(jobs, count):
    """Workers of a pool: --jobs, or by default the cores this process may run on."""
    return max(1, min(jobs or control.usable_cores(), count))


def _pool(function, tasks, jobs, label, folders, resume=False, resumable=True):
    """Run tasks of (cell, corner, ...) in a process pool, each with the lock of its run folder held;
    the results and the failures as text.

    At SIGTERM or SIGINT every worker and its ngspice processes are stopped, and the run ends
    with a message that names what each task kept and the command that continues it.
    """
    workers = _pool_size(jobs, len(tasks))
    command = shlex.join(["itwin", *sys.argv[1:]])
    done, failed, futures = [], [], {}
    with control.stop_on_signals():
        try:
            with control.locked(folders, command, resume, progress=lambda text: print(text, flush=True)):
                pool = None
                try:
                    # start the pool whole before a signal is handled
                    with control.held_back():
                        pool = ProcessPoolExecutor(
                            max_workers=workers, mp_context=multiprocessing.get_context("fork"),
                            initializer=control.start_worker, initargs=(os.getpid(),))
                        futures = {pool.submit(_task, function, *task): task for task in tasks}
                        processes = multiprocessing.active_children()
                    for future in as_completed(futures):
                        task = futures[future]
                        try:
                            done.append((task, future.result()))
                            print(f"itwin: {label} of {task[1]} {task[0]} finished", flush=True)
                        except Exception as error:
                            failed.append(f"{task[1]} {task[0]}: {error}")
                            print(f"itwin: {label} of {task[1]} {task[0]} FAILED: {error}", flush=True)
                except control.Stopped:
                    control.hold_back()
                    if pool is not None:
                        control.end_pool(pool, processes, futures)
                    raise
                pool.shutdown(wait=True)
        except control.LockError as error:
            raise SystemExit(f"itwin: {error}") from None
        except control.Stopped as stopped:
            raise SystemExit(_stopped(stopped, futures, label, command, resumable)) from None
    return done, failed


def _stopped(stopped, futures, label, command, resumable):
    """Tell what every task of a stopped pool kept and how to continue; the exit status."""
    number = stopped.number or control.received()
    lines = [f"itwin: {label} stopped by {control.signal_name(number)}"]
    for future, task in futures.items():
        if future.cancelled():
            state = control.NOT_STARTED
        elif not future.done():
            state = "still running when its worker was killed"
        elif future.exception() is None:
            state = "finished"
        elif isinstance(future.exception(), control.Stopped):
            state = str(future.exception())
            if state != control.NOT_STARTED:
                state = f"stopped, {state}"
        elif isinstance(future.exception(), BrokenProcessPool):
            state = (f"killed, since its worker had not ended {control.STOP_WAIT} s after the stop; its journal "
                     "keeps every search it finished")
        else:
            state = f"FAILED: {future.exception()}"
        lines.append(f"itwin: {label} of {task[1]} {task[0]} {state}")
    if not resumable:
        lines.append(f"itwin: this command keeps no journal; to run it again: {command}")
    elif "--resume" in sys.argv[1:]:
        lines.append(f"itwin: to continue, run: {command}")
    else:
        lines.append(f"itwin: to continue, run: {command} --resume")
    print("\n".join(lines), file=sys.stderr, flush=True)
    return 128 + number if number else 1


def _audit(cell_name, corner, options, command):
    from itwin import audit

    cell = cells_module.load_cells(options.cells_file)[cell_name]
    run = audit.Audit(cell, corner, Path(options.netlists) / f"{cell_name}.spice",
                      Path(options.lib) / corner / f"{cell_name}.lib",
                      Path(options.reports) / corner / "pairs.csv", build=options.build, command=command,
                      progress=lambda text: print(text, flush=True), resume=options.resume,
                      history_path=Path(options.reports) / corner / "history.csv")
    return run.run()


def audit_tables(options):
    """Judge every shipped setup and hold entry and pair of the kit, and write the findings reports."""
    from itwin import audit

    command = " ".join(["itwin"] + sys.argv[1:])
    jobs = _written(options, "audit")
    if options.report_only:
        done, failed = [], []
        for cell, corner in jobs:
            path = Path(options.build) / "audit" / corner / cell / "result.json"
            if not path.is_file():
                raise SystemExit(f"itwin: no audit result {path}; run itwin audit without --report-only first")
            done.append(((cell, corner), json.loads(path.read_text())))
    else:
        done, failed = _pool(_audit, [(cell, corner, options, command) for cell, corner in jobs], options.jobs,
                             "audit", [audit.run_folder(options.build, corner, cell) for cell, corner in jobs],
                             options.resume)
    results = {}
    for _, result in done:
        # judge the entries again against the history bands, which a report-only run reads afresh
        try:
            audit.apply_history(result, Path(options.reports) / result["corner"] / "history.csv")
        except audit.AuditError as error:
            raise SystemExit(f"itwin: {error}") from error
        results.setdefault(result["corner"], []).append(result)
        failed += audit.failures(result, options.as_it_stands)
    try:
        results = _other_cells(options, results, "audit", lambda cell, corner: [
            audit.run_folder(options.build, corner, cell)])
    except SystemExit as stop:
        failed.append(str(stop.code).removeprefix("itwin: "))
        results = {}
    # the results kept from earlier runs are judged against the history bands as they stand now
    judged = {id(result) for _, result in done}
    try:
        for found in results.values():
            for result in found:
                if id(result) not in judged:
                    audit.apply_history(result, Path(options.reports) / result["corner"] / "history.csv")
    except audit.AuditError as error:
        raise SystemExit(f"itwin: {error}") from error
    for corner, found in sorted(results.items()):
        target = Path(options.reports) / corner / "findings.md"
        audit.write_report(corner, found, target, command, study.unlike_kit(corner))
        print(f"itwin: wrote {target}", flush=True)
    if failed:
        raise SystemExit("itwin: audit failed: " + "; ".join(failed))
    skipped = [f"{result['corner']} {result['cell']} {audit.arc_name(item)}"
               for _, result in done for item in result["not_audited"]]
    if skipped:
        print("itwin: every shipped entry and pair was judged except the tables left out of the written "
              f"libraries, reported as not audited: {', '.join(skipped)}", flush=True)
    else:
        print(f"itwin: every shipped entry and pair was judged ({len(done)} cell and corner runs)", flush=True)


def _settle(options, cell_name, corner, entries, runs):
    """Leave the arcs whose off-grid checks missed out of the result of the last growth round, and
    write the libraries."""
    from itwin import grow

    path = result_path(runs, corner, cell_name)
    if not path.exists():
        raise SystemExit(f"itwin: no result file {path} of the grown grid to leave the missing arcs out of")
    result = liberty.load_result(path)
    marked = grow.leave_out(result, entries)
    write_result(path, result)
    for arc in marked:
        print(f"itwin: {corner} {cell_name}: left out {arc['pin']} {arc['timing_type']} {arc['kind']}: "
              f"{arc['error']}", flush=True)
    write_libraries(argparse.Namespace(**{**vars(options), "build": str(runs)}), [corner], cells=[cell_name])
    return [f"{arc['pin']} {arc['timing_type']} {arc['kind']}: {arc['error']}" for arc in marked]


def _grow(cell_name, corner, options, command):
    from itwin import grow

    cell = cells_module.load_cells(options.cells_file)[cell_name]
    netlist = Path(options.netlists) / f"{cell_name}.spice"

    def characterise(name, at, runs):
        job = Job(cells_module.load_cells(options.cells_file)[name], at, netlist, build=runs, command=command,
                  progress=lambda text: print(text, flush=True), resume=options.resume, workers=options.workers)
        job.run()
        write_libraries(argparse.Namespace(**{**vars(options), "build": str(runs)}), [at], stale_ok=True,
                        cells=[name])

    growth = grow.Growth(cell, corner, netlist, library_folder=options.lib, build=options.build,
                         command=command, progress=lambda text: print(text, flush=True),
                         characterise=characterise,
                         settle=lambda name, at, entries, runs: _settle(options, name, at, entries, runs),
                         workers=options.workers, resume=options.resume)
    return growth.run()


def settle_grown(options):
    """Leave out the arcs that missed in the last round of a finished growth, without simulating."""
    for cell, corner in _selection(options):
        path = Path(options.build) / "grow" / corner / cell / "result.json"
        if not path.exists():
            continue
        growth = json.loads(path.read_text())
        if not growth["rounds"]:
            raise SystemExit(f"itwin: the growth of {path} has no finished round to settle")
        last = growth["rounds"][-1]
        entries = [{**entry, "pin": pin} for pin, found in last["pins"].items()
                   for entry in found["checked"] + found.get("scan", [])]
        _settle(options, cell, corner, entries, Path(last["runs"]))


def grow_grids(options):
    """Place the grids of every written library from line scans, and grow them where a cell
    centre still misses."""
    from itwin import grow

    if options.settle:
        return settle_grown(options)
    command = " ".join(["itwin"] + sys.argv[1:])
    jobs = [(cell, corner) for cell, corner in _selection(options)
            if (Path(options.lib) / corner / f"{cell}.lib").is_file()]
    if not jobs:
        raise SystemExit("itwin: no written library to check between its grid points")
    done, failed = _pool(_grow, [(cell, corner, options, command) for cell, corner in jobs], options.jobs,
                         "growth", [grow.run_folder(options.build, corner, cell) for cell, corner in jobs],
                         options.resume)
    for (cell, corner, *_), result in done:
        for text in result["rounds"][-1].get("left_out", []):
            print(f"itwin: {corner} {cell}: left out after {len(result['rounds'])} rounds: {text}", flush=True)
    if failed:
        raise SystemExit("itwin: " + "; ".join(failed))

    # a grown library that misses nowhere may have brought back arcs whose rows must now go
    for (cell, corner, *_), result in done:
        last = result["rounds"][-1]
        if "left_out" not in last:
            write_libraries(argparse.Namespace(**{**vars(options), "build": last["runs"]}), [corner], cells=[cell])


def _path(cell_name, corner, options, command, transition=None):
    from itwin import paths

    cell = cells_module.load_cells(options.cells_file)[cell_name]
    netlist = Path(options.netlists) / f"{cell_name}.spice"
    library = Path(options.lib) / f"itwin_{corner}.lib"
    run = paths.PathRun(cell, corner, netlist, library, build=options.build, command=command,
                        progress=lambda text: print(text, flush=True), clock_transition=transition)
    result = run.run()
    write_result(run.folder / "result.json", result)
    return result


def _path_tasks(options, command):
    """One task per cell, corner and clock transition of the kit's constraint grid, or the study
    point's alone."""
    from itwin import paths

    tasks = []
    for cell_name, corner in _written(options, "time"):
        if options.study_point:
            tasks.append((cell_name, corner, options, command, None))
            continue
        cell = cells_module.load_cells(options.cells_file)[cell_name]
        kit_cell = kit.read_kit(corner, [cell_name]).cell(cell_name)
        for transition in paths.kit_clock_transitions(kit_cell, cell):
            tasks.append((cell_name, corner, options, command, transition))
    return tasks


def time_paths(options):
    """A register-to-register path of each cell at each corner, OpenSTA on the written library
    against ngspice, with reports/CORNER/paths.md."""
    from itwin import paths

    command = " ".join(["itwin"] + sys.argv[1:])
    tasks = _path_tasks(options, command)
    if getattr(options, "report_only", False):
        done, failed = _last_results(
            tasks, lambda task: paths.run_folder(options.build, task[1], task[0], task[4]),
            lambda task: Path(options.lib) / f"itwin_{task[1]}.lib", "paths"), []
    else:
        done, failed = _pool(_path, tasks, options.jobs, "path",
                             [paths.run_folder(options.build, corner, cell, transition)
                              for cell, corner, _, _, transition in tasks], resumable=False)
    results = {}
    for (cell, corner, *_), result in done:
        results.setdefault(corner, []).append(result)
        where = f"{corner} {cell} clock {result['clock_transition'] * 1e9:g} ns"
        for figure, row in result["comparison"].items():
            verdict = "pass" if row["passed"] else "MISS"
            print(f"itwin: {where} {paths.FIGURE_NAMES[figure]}: ngspice {row['ngspice'] * 1e12:.2f} ps, "
                  f"OpenSTA {row['sta'] * 1e12:.2f} ps, {row['percent']:+.2f}% {verdict}", flush=True)
        for row in result["edges"]:
            verdict = "pass" if row["constraint_passed"] else "MISS"
            print(f"itwin: {where} {row['test']} {row['direction']} constraint part: ngspice "
                  f"{row['constraint_ngspice'] * 1e12:.2f} ps, library {row['constraint_library'] * 1e12:.2f} ps, "
                  f"bound {row['constraint_limit'] * 1e12:.2f} ps {verdict}", flush=True)
        failed += [f"{where}: {miss}" for miss in paths.misses(result)]
    try:
        results = _other_cells(options, results, "paths", lambda cell, corner: sorted(
            folder for folder in paths.run_folder(options.build, corner, cell).glob("clock_*") if folder.is_dir())
            if not options.study_point else [paths.run_folder(options.build, corner, cell)])
    except SystemExit as stop:
        failed.append(str(stop.code).removeprefix("itwin: "))
        results = {}
    for corner, found in sorted(results.items()):
        target = Path(options.reports) / corner / "paths.md"
        paths.write_report(corner, found, target)
        print(f"itwin: wrote {target}", flush=True)
    if failed:
        raise SystemExit("itwin: timed paths failed: " + "; ".join(failed))
    print(f"itwin: every timed path lies within {paths.BOUND * 100:g}% of ngspice and every constraint part "
          f"within {paths.PART_CLASS}B ({sum(len(found) for found in results.values())} paths)", flush=True)


def map_designs(options):
    """Map the register design onto the merged library of each corner and simulate the netlist."""
    from itwin import mapping

    failed = []
    for corner in selected_corners(options):
        try:
            mapping.map_corner(corner, options.lib, options.build, Path(options.design), options.top,
                               options.clock, options.reset, progress=lambda text: print(text, flush=True))
        except mapping.MappingError as error:
            failed.append(f"{corner}: {error}")
            print(f"itwin: {corner} mapping FAILED: {error}", flush=True)
    if failed:
        raise SystemExit("itwin: mapping failed: " + "; ".join(failed))
    print(f"itwin: {options.design} maps onto every written library and simulates as its source", flush=True)


def jobs(options):
    """One command line per job of itwin characterise with the same cells and corners, and its notes
    on standard error."""
    for cell, corner in characterised(options, lambda text: print(text, file=sys.stderr, flush=True)):
        print(_job_command(cell, corner, options), flush=True)


def _positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive count")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="itwin")
    parser.add_argument("--debug", action="store_true",
                        help="show the traceback of an error in the inputs, not only its message")
    parser.set_defaults(specified=False, grids=False)
    commands = parser.add_subparsers(dest="command", required=True)

    def common(command):
        command.add_argument("--cells", nargs="*", help="cell names (default: every cell of cells.toml)")
        command.add_argument("--corners", nargs="*", help="corners (default: the specification's)")
        command.add_argument("--cells-file", default="cells.toml")
        command.add_argument("--netlists", default="build/extracted")
        command.add_argument("--build", default="build")
        command.add_argument("--lib", default="lib")
        command.add_argument("--study", action="store_true", help="add the study point")

    run = commands.add_parser("characterise", help="run jobs and write Liberty")
    common(run)
    run.add_argument("--jobs", type=int, default=None, help="workers (default: the cores)")
    run.add_argument("--resume", action="store_true",
                     help="keep finished jobs and continue the others from their journals")
    run.add_argument("--workers", type=_positive, default=1,
                     help="ngspice sessions of each job that search the rows of a grid side by side (default 1)")
    run.add_argument("--no-liberty", action="store_true", help="write no Liberty")
    run.set_defaults(handler=characterise, grids=True)

    listing = commands.add_parser("jobs", help="print one command line per job")
    common(listing)
    listing.set_defaults(handler=jobs, grids=True)

    writer = commands.add_parser("liberty", help="write Liberty from finished jobs")
    common(writer)
    writer.set_defaults(handler=write_named_libraries)

    reports = commands.add_parser("study", help="write the study reports")
    common(reports)
    reports.add_argument("--reports", default="reports")
    reports.add_argument("--signoff-report", default="build/signoff/itwin/report.json")
    reports.set_defaults(handler=study_reports, specified=True)

    checker = commands.add_parser("verify", help="check the written constraints against direct runs")
    common(checker)
    checker.add_argument("--jobs", type=int, default=None, help="workers (default: the cores)")
    checker.add_argument("--sample", action="store_true",
                         help="the study point and the centre of the last cell of every table, at plus and minus B")
    checker.add_argument("--resume", action="store_true", help="continue from the journals")
    checker.add_argument("--workers", type=_positive, default=1,
                         help="ngspice sessions of each run that sweep values side by side (default 1)")
    checker.add_argument("--split", action="store_true",
                         help="run each pairing of a cell and corner in its own session")
    checker.add_argument("--reports", default="reports")
    checker.add_argument("--report-only", action="store_true",
                         help="write the reports from the last results under the build folder, running nothing")
    checker.set_defaults(handler=verify_libraries, grids=True)

    grower = commands.add_parser("grow", help="place the grids from line scans and grow them where they miss")
    common(grower)
    grower.add_argument("--jobs", type=int, default=None, help="workers (default: the cores)")
    grower.add_argument("--resume", action="store_true",
                        help="continue a stopped growth from its journals")
    grower.add_argument("--workers", type=_positive, default=1,
                        help="ngspice sessions of each growth that check points side by side (default 1)")
    grower.add_argument("--settle", action="store_true",
                        help="only leave out the arcs that missed in the last round of a finished growth")
    grower.set_defaults(handler=grow_grids, grids=True)

    timer = commands.add_parser("paths", help="time a register-to-register path with OpenSTA against ngspice")
    timer.add_argument("--cells", nargs="*", help="cell names (default: every cell of cells.toml)")
    timer.add_argument("--corners", nargs="*", help="corners (default: the specification's)")
    timer.add_argument("--cells-file", default="cells.toml")
    timer.add_argument("--netlists", default="build/extracted")
    timer.add_argument("--build", default="build")
    timer.add_argument("--lib", default="lib")
    timer.add_argument("--reports", default="reports")
    timer.add_argument("--jobs", type=int, default=None, help="workers (default: the cores)")
    timer.add_argument("--study-point", action="store_true",
                       help="the study point's clock transition alone (default: every one of the kit's grid)")
    timer.add_argument("--report-only", action="store_true",
                       help="write the reports from the last results under the build folder, running nothing")
    timer.set_defaults(handler=time_paths)

    mapper = commands.add_parser("map", help="map a register design with Yosys onto each merged library, and "
                                 "simulate the netlist against its source")
    mapper.add_argument("--corners", nargs="*", help="corners (default: the specification's)")
    mapper.add_argument("--lib", default="lib")
    mapper.add_argument("--build", default="build")
    mapper.add_argument("--design", default="synth/counter.v")
    mapper.add_argument("--top", default="counter")
    mapper.add_argument("--clock", default="clk", help="the clock input of the design")
    mapper.add_argument("--reset", default="reset_n", help="the active-low reset input of the design")
    mapper.set_defaults(handler=map_designs)

    auditor = commands.add_parser("audit", help="judge the kit's constraint tables against the written ones")
    common(auditor)
    auditor.add_argument("--jobs", type=int, default=None, help="workers (default: the cores)")
    auditor.add_argument("--resume", action="store_true", help="continue from the journals")
    auditor.add_argument("--reports", default="reports")
    auditor.add_argument("--as-it-stands", action="store_true",
                         help="report an arc left out and listed in signoff/pending as not audited, without failing")
    auditor.add_argument("--report-only", action="store_true",
                         help="write the findings reports from the last audit results, without simulating")
    auditor.set_defaults(handler=audit_tables, specified=True)

    options = parser.parse_args(argv)
    try:
        check_inputs(options)
        options.handler(options)
    except INPUT_ERRORS as error:
        if options.debug:
            raise
        raise SystemExit("itwin: " + " ".join(str(error).split())) from None


if __name__ == "__main__":
    main()

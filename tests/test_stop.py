"""Stopped and doubled runs."""

import ctypes
import json
import os
import signal
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

import pytest

from conftest import CASES, DFRTP, FIXTURES
from itwin import cli, control
from itwin.journal import Journal
from itwin.session import Session, SessionError, Workers, side_by_side

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = str(CASES / "stop" / "ngspice_stand_in.sh")
SETTINGS = {"commit": "0123abcd4567", "deck": "case"}
PR_SET_CHILD_SUBREAPER = 36

# polls of 0.5 s
READY_POLLS = 600
STOP_POLLS = 240


def started(pid):
    """Start time of a live process in clock ticks, or None once it has ended, a zombie included."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (FileNotFoundError, ProcessLookupError):
        return None
    return None if fields[0] in ("Z", "X") else int(fields[19])


def children(pid):
    found = []
    for task in Path(f"/proc/{pid}/task").glob("*"):
        try:
            found += [int(word) for word in (task / "children").read_text().split()]
        except FileNotFoundError:
            continue
    return found


def tree(pid, leave_out=()):
    """Every live descendant of a process with its start time, without the children left out."""
    found, waiting = {}, [child for child in children(pid) if child not in leave_out]
    while waiting:
        child = waiting.pop()
        start = started(child)
        if start is not None and child not in found:
            found[child] = start
            waiting += children(child)
    return found


def still_running(seen):
    return sorted(pid for pid, start in seen.items() if started(pid) == start)


@contextmanager
def subreaper():
    """Make this process the parent of every orphan among its descendants, so that a process of a run
    that outlives its parent is still found, and reap those orphans that end."""
    libc = ctypes.CDLL(None, use_errno=True)
    before = set(children(os.getpid()))
    if libc.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        pytest.fail(f"prctl could not make the test a subreaper (errno {ctypes.get_errno()})")
    try:
        yield before
    finally:
        libc.prctl(PR_SET_CHILD_SUBREAPER, 0, 0, 0, 0)
        for child in set(children(os.getpid())) - before:
            if started(child) is None:
                os.waitpid(child, os.WNOHANG)


def end(seen):
    """End the processes of a failed test by their ids, so that none outlives it."""
    for pid in still_running(seen):
        os.kill(pid, signal.SIGKILL)


def journal_lines(path):
    """Every line of a journal, each of which must parse; the file must end with a whole line."""
    text = path.read_text()
    assert text.endswith("\n") or not text, f"{path} ends with part of a line: {text[-80:]!r}"
    return [json.loads(line) for line in text.splitlines()]


def count_lines(path):
    return path.read_text().count("\n") if path.exists() else 0


def run_and_stop(command, environment, output, ready, before):
    """Start a run, send it SIGTERM once ready() holds, and wait for it to end; its exit status, its
    output and every process its tree held."""
    seen = {}
    with open(output.with_suffix(".out"), "w") as out, open(output.with_suffix(".err"), "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=out, stderr=err)
    try:
        for _ in range(READY_POLLS):
            seen.update(tree(process.pid))
            if process.poll() is not None:
                pytest.fail(f"the run ended before it was stopped ({process.returncode}): "
                            + output.with_suffix(".err").read_text()[-2000:])
            if ready():
                break
            time.sleep(0.5)
        else:
            pytest.fail(f"the run was not ready after {READY_POLLS} polls")
        seen.update(tree(process.pid))
        print(f"sending SIGTERM to {process.pid}, whose tree holds {sorted(seen)}")
        process.send_signal(signal.SIGTERM)
        for _ in range(STOP_POLLS):
            seen.update(tree(process.pid))
            if process.poll() is not None:
                break
            time.sleep(0.5)
        else:
            pytest.fail(f"the run had not ended {STOP_POLLS} polls after SIGTERM")
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        orphans = tree(os.getpid(), before)
        seen.update(orphans)
        left = still_running(seen)
        end(seen)
    assert not left, f"processes of the run still running after it ended: {left}"
    return process.returncode, output.with_suffix(".out").read_text(), output.with_suffix(".err").read_text()


def test_sigterm_stops_a_real_run_and_resume_keeps_every_log(tmp_path):
    build = tmp_path / "build"
    folder = build / "runs" / "tt_025C_1v80" / DFRTP
    journal = folder / "journal.jsonl"
    command = [sys.executable, "-m", "itwin.cli", "characterise", "--cells", "dfrtp_4", "--corners",
               "tt_025C_1v80", "--jobs", "1", "--workers", "2", "--no-liberty", "--build", str(build),
               "--netlists", str(FIXTURES)]
    (tmp_path / "home").mkdir()
    environment = dict(os.environ, HOME=str(tmp_path / "home"), PYTHONPATH=str(ROOT),
                       MPLCONFIGDIR=str(tmp_path / "matplotlib"))

    with subreaper() as before:
        print("dfrtp_4 at tt_025C_1v80 in two sessions, stopped once its worker session searches")
        code, out, err = run_and_stop(
            command, environment, tmp_path / "first",
            lambda: (folder / "worker1" / "session.log").exists() and count_lines(journal) >= 5, before)
        print(err)
        assert code == 128 + signal.SIGTERM
        assert "characterisation stopped by SIGTERM" in err
        kept = journal_lines(journal)
        assert f"stopped, {len(kept)} of " in err and f"searches kept in {journal}" in err
        assert err.rstrip().endswith("to continue, run: itwin " + " ".join(command[3:]) + " --resume")
        assert not (folder / "run.lock").exists()
        print(f"{len(kept)} whole lines kept, every process of the run ended, the lock released")

        # the logs of the stopped run, which the resumed one must keep
        logs = {name: (folder / name / "session.log").read_bytes() for name in ("", "worker1")}

        print("resumed, and stopped again once its worker session has opened")
        code, out, err = run_and_stop(
            command + ["--resume"], environment, tmp_path / "second",
            lambda: (folder / "worker1" / "session.001.log").exists(), before)
        print(err)
        assert code == 128 + signal.SIGTERM
        assert "(from the journal)" in out
        assert err.count("--resume") == 1
        again = journal_lines(journal)
        assert [entry["key"] for entry in again[:len(kept)]] == [entry["key"] for entry in kept]
        for name, text in logs.items():
            assert (folder / name / "session.001.log").read_bytes() == text
            assert (folder / name / "session.log").stat().st_size > 0
        print(f"{len(again)} lines after the resumed run, and both runs' logs kept")


def journalled_hang(folder, corner, count):
    """Two journalled searches, a third line cut off while written, then count + 1 stand-in
    sessions that wait in tran until they are ended."""
    journal = Journal(Path(folder) / "journal.jsonl", SETTINGS)
    journal.planned = 6
    for number in range(2):
        journal.step(f"search/{number}", lambda: {"value": number})
    with open(journal.path, "a") as cut:
        cut.write('{"key": "search/2", "sett')
    with Session("* stand-in\n", folder, program=STAND_IN) as session:
        with Workers("* stand-in\n", folder, count, lambda worker: worker, program=STAND_IN) as others:
            side_by_side([session] + others.workers, lambda worker, item: worker.run("tran 1p 1n"), range(4))


DRIVER = """
import sys
from pathlib import Path
from itwin import cli
sys.path.insert(0, "tests")
from test_stop import journalled_hang
folders = [Path(sys.argv[1]) / "one", Path(sys.argv[1]) / "two"]
cli._pool(journalled_hang, [(str(folder), "case", 1) for folder in folders], 2, "verification", folders)
"""


def test_a_killed_main_process_leaves_no_worker_or_session(tmp_path):
    folders = [tmp_path / "one", tmp_path / "two"]
    with subreaper() as before:
        process = subprocess.Popen([sys.executable, "-c", DRIVER, str(tmp_path)], cwd=ROOT,
                                   env=dict(os.environ, PYTHONPATH=str(ROOT)))
        seen = {}
        try:
            for _ in range(READY_POLLS):
                seen.update(tree(process.pid))
                if len(seen) == 6:
                    break
                time.sleep(0.1)
            else:
                pytest.fail(f"the pool did not start two workers with two sessions each: {seen}")
            print(f"killing the main process {process.pid}, whose tree holds {sorted(seen)}")
            process.kill()
            process.wait()
            for _ in range(STOP_POLLS):
                seen.update(tree(os.getpid(), before))
                if not still_running(seen):
                    break
                time.sleep(0.5)
        finally:
            left = still_running(seen)
            end(seen)
    assert not left, f"processes left running after their main process was killed: {left}"
    for folder in folders:
        assert [entry["key"] for entry in journal_lines(folder / "journal.jsonl")] == ["search/0", "search/1"]
        record = json.loads((folder / "run.lock").read_text())
        assert record["pid"] == process.pid
    with pytest.raises(control.LockError, match=f"was left by process {process.pid} on "):
        control.RunLock(folders[0]).acquire("case")
    print("the workers ended their sessions and cut their journals, and the stale locks name the killed run")


def noted(folder, corner):
    return folder


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_a_signal_stops_every_worker_and_session_of_a_pool(tmp_path, monkeypatch, capsys, number):
    monkeypatch.setattr(sys, "argv", ["itwin", "verify", "--cells", "dfrtp_4"])
    folders = [tmp_path / name for name in ("one", "two", "three")]
    tasks = [(str(folder), "case", 1) for folder in folders]
    before = set(children(os.getpid()))
    seen, state = {}, {}

    def waiting(folder):
        return all("tran" in path.read_text() for path in (folder / "session.log", folder / "worker1" / "session.log")
                   if path.exists()) and (folder / "worker1" / "session.log").exists()

    # signal the test process once both running tasks wait in every session
    def send():
        for _ in range(READY_POLLS):
            seen.update(tree(os.getpid(), before))
            if waiting(folders[0]) and waiting(folders[1]):
                seen.update(tree(os.getpid(), before))
                state["sent"] = sorted(seen)
                os.kill(os.getpid(), number)
                return
            time.sleep(0.1)

    sender = threading.Thread(target=send)
    sender.start()
    try:
        with pytest.raises(SystemExit) as stopped:
            cli._pool(journalled_hang, tasks, 2, "verification", folders)
    finally:
        sender.join()
        signal.pthread_sigmask(signal.SIG_UNBLOCK, control.SIGNALS)
        seen.update(tree(os.getpid(), before))
        left = still_running(seen)
        end(seen)
    err = capsys.readouterr().err
    print(err)
    assert "sent" in state, "the sessions never all waited in tran"
    assert len(state["sent"]) == 6, f"two workers with two sessions each, not {state['sent']}"
    assert not left, f"processes of the pool still running: {left}"
    assert stopped.value.code == 128 + number
    assert f"verification stopped by {signal.Signals(number).name}" in err
    for folder in folders[:2]:
        journal = folder / "journal.jsonl"
        assert f"case {folder} stopped, 2 of 6 searches kept in {journal}" in err
        assert [entry["key"] for entry in journal_lines(journal)] == ["search/0", "search/1"]
        assert not (folder / "run.lock").exists()
    assert f"case {folders[2]} " in err and "not started" in err.split(f"case {folders[2]} ")[1].split("\n")[0]
    assert err.rstrip().endswith("to continue, run: itwin verify --cells dfrtp_4 --resume")
    print("every worker and stand-in session ended, the cut line dropped, the locks released")


def stubborn(folder, corner):
    """A task that ignores SIGTERM and runs on until it is killed."""
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "started").write_text("")
    for _ in range(READY_POLLS):
        time.sleep(0.1)
    return "not killed"


def test_a_worker_that_ignores_the_stop_is_killed(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["itwin", "audit"])
    monkeypatch.setattr(control, "STOP_WAIT", 2)
    before = set(children(os.getpid()))
    seen = {}

    def send():
        for _ in range(READY_POLLS):
            if (tmp_path / "started").exists():
                seen.update(tree(os.getpid(), before))
                os.kill(os.getpid(), signal.SIGTERM)
                return
            time.sleep(0.1)

    sender = threading.Thread(target=send)
    sender.start()
    try:
        with pytest.raises(SystemExit) as stopped:
            cli._pool(stubborn, [(str(tmp_path), "case")], 1, "audit", [tmp_path])
    finally:
        sender.join()
        signal.pthread_sigmask(signal.SIG_UNBLOCK, control.SIGNALS)
        left = still_running(seen)
        end(seen)
    err = capsys.readouterr().err
    print(err)
    assert len(seen) == 1 and not left
    assert stopped.value.code == 128 + signal.SIGTERM
    assert f"audit of case {tmp_path} killed, since its worker had not ended 2 s after the stop" in err


HOLDER = """
import sys
from itwin import control
lock = control.RunLock(sys.argv[1]).acquire("itwin characterise --cells dfrtp_4")
print("held", flush=True)
sys.stdin.read()
lock.release()
"""


def hold(folder):
    """A process that holds the lock of a run folder until its input closes."""
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(folder)], cwd=ROOT, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    line = process.stdout.readline()
    if line != "held\n":
        process.kill()
        process.wait()
        pytest.fail(f"the lock holder printed {line!r}")
    return process


def characterise(build, *more):
    cli.main(["characterise", "--cells", "dfrtp_4", "--corners", "tt_025C_1v80", "--jobs", "1", "--no-liberty",
              "--build", str(build), "--netlists", str(FIXTURES), *more])


def test_a_second_run_stops_at_once_and_names_the_holder(tmp_path):
    folder = tmp_path / "build" / "runs" / "tt_025C_1v80" / DFRTP
    holder = hold(folder)
    try:
        for more in ((), ("--resume",)):
            with pytest.raises(SystemExit) as refused:
                characterise(tmp_path / "build", *more)
            print(refused.value.code)
            assert f"is in use by process {holder.pid} on " in str(refused.value.code)
            assert "itwin characterise --cells dfrtp_4" in str(refused.value.code)
        assert not (folder / "journal.jsonl").exists() and not (folder / "session.log").exists()
    finally:
        holder.stdin.close()
        holder.wait()
    assert holder.returncode == 0 and not (folder / "run.lock").exists()
    print("a second run stops before any search, with or without --resume, and the holder releases its lock")


def test_a_stale_lock_is_taken_over_only_with_resume(tmp_path, capsys):
    folder = tmp_path / "build" / "runs" / "tt_025C_1v80" / DFRTP
    holder = hold(folder)
    holder.kill()
    holder.wait()
    holder.stdin.close()
    print(f"the holder {holder.pid} was killed, its lock file stays")

    with pytest.raises(SystemExit) as refused:
        characterise(tmp_path / "build")
    text = str(refused.value.code)
    print(text)
    assert f"was left by process {holder.pid} on " in text and "--resume" in text
    assert not (folder / "journal.jsonl").exists()

    print("with --resume the lock is reported and taken over")
    done, failed = cli._pool(noted, [(str(folder), "case")], 1, "characterisation", [folder], resume=True)
    assert done == [((str(folder), "case"), str(folder))] and failed == []
    out = capsys.readouterr().out
    assert f"was left by process {holder.pid} on " in out and "taken over to resume" in out
    assert not (folder / "run.lock").exists()


def test_a_garbled_lock_file_stops_a_run_without_resume(tmp_path):
    (tmp_path / "run.lock").write_text("garbage\n")
    with pytest.raises(control.LockError, match="record is unreadable .*garbage.*--resume"):
        control.RunLock(tmp_path).acquire("case")
    lock = control.RunLock(tmp_path).acquire("case", resume=True)
    assert "unreadable" in lock.taken_over
    assert json.loads((tmp_path / "run.lock").read_text())["pid"] == os.getpid()
    lock.release()
    assert not (tmp_path / "run.lock").exists()

    print("a lock released in order leaves nothing for the next run to resume")
    control.RunLock(tmp_path).acquire("case").release()
    lock = control.RunLock(tmp_path).acquire("case")
    assert lock.taken_over is None
    lock.release()


def test_a_lock_file_replaced_at_every_attempt_fails(tmp_path, monkeypatch):
    real = os.stat

    def moved(path, *arguments, **named):
        found = real(path, *arguments, **named)
        if Path(path).name != control.LOCK_NAME:
            return found
        return os.stat_result((found.st_mode, found.st_ino + 1, *tuple(found)[2:]))

    monkeypatch.setattr(os, "stat", moved)
    with pytest.raises(control.LockError, match=f"replaced {control.LOCK_ATTEMPTS} times"):
        control.RunLock(tmp_path).acquire("case")


def test_a_session_of_a_stopped_worker_is_refused_or_ended(tmp_path, monkeypatch):
    print("a session killed by a signal stops its task, one that ends by itself fails")
    with Session("* stand-in\n", tmp_path / "killed", program=STAND_IN) as session:
        session.process.send_signal(signal.SIGTERM)
        with pytest.raises(control.Stopped, match="SIGTERM"):
            session.run("print 1")
    with Session("* stand-in\n", tmp_path / "crashed", program=STAND_IN) as session:
        with pytest.raises(SessionError, match="ended during"):
            session.run("crash")

    print("after a stop no session starts and no journal opens")
    stop = threading.Event()
    stop.set()
    monkeypatch.setattr(control, "_stop", stop)
    with pytest.raises(control.Stopped, match="was not started"):
        Session("* stand-in\n", tmp_path / "late", program=STAND_IN)
    with pytest.raises(control.Stopped, match="was not opened"):
        Journal(tmp_path / "late" / "journal.jsonl", SETTINGS)
    assert not (tmp_path / "late").exists()


def test_a_killed_worker_leaves_no_task_pending():
    # the pool's manager thread can end before it sees the killed worker, as on a loaded machine
    class Pool:
        def shutdown(self, wait=True, cancel_futures=False):
            pass

    class Stubborn:
        def __init__(self):
            self.alive = True

        def is_alive(self):
            return self.alive

        def terminate(self):
            pass

        def join(self, timeout=None):
            pass

        def kill(self):
            self.alive = False

    from concurrent.futures import Future
    from concurrent.futures.process import BrokenProcessPool
    pending, finished = Future(), Future()
    finished.set_result("done")
    original = control.STOP_WAIT
    control.STOP_WAIT = 0.1
    try:
        control.end_pool(Pool(), [Stubborn()], {pending: "case", finished: "case"})
    finally:
        control.STOP_WAIT = original
    assert isinstance(pending.exception(), BrokenProcessPool) and finished.result() == "done"
    print("the task of a killed worker is marked as a broken pool's, a finished one keeps its result")

    # with no worker killed, a pending task stays pending
    left = Future()
    calm = Stubborn()
    calm.alive = False
    original = control.STOP_WAIT
    control.STOP_WAIT = 0.1
    try:
        control.end_pool(Pool(), [calm], {left: "case"})
    finally:
        control.STOP_WAIT = original
    assert not left.done()

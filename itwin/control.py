"""Run control."""

import concurrent.futures
import ctypes
import errno
import fcntl
import json
import os
import signal
import socket
import threading
from concurrent.futures.process import BrokenProcessPool
from contextlib import contextmanager
from datetime import datetime, timezone
from pathlib import Path

SIGNALS = (signal.SIGTERM, signal.SIGINT)
LOCK_NAME = "run.lock"
NOT_STARTED = "not started"

# seconds a pool worker gets to end its task after a stop, before it is killed
STOP_WAIT = 60

# prctl option that signals a process when its parent ends
PR_SET_PDEATHSIG = 1

# attempts to lock a lock file that its last holder removes meanwhile
LOCK_ATTEMPTS = 10

_stop = threading.Event()
_busy = threading.Event()
_received = []
_processes = {}
_parent = []


class Stopped(BaseException):
    """A run or task ended by a stop signal.

    It is not an Exception, so that no handler of failed searches takes it for one. The text
    tells what the stopped task kept, and number is the signal.
    """

    def __init__(self, text, number=None):
        super().__init__(text, number)
        self.text = text
        self.number = number

    def __str__(self):
        return self.text


class LockError(Exception):
    pass


def usable_cores():
    """Cores this process may run on, which taskset or a scheduler may hold below the machine's."""
    return len(os.sched_getaffinity(0))


def stopping():
    return _stop.is_set()


def signal_name(number):
    return signal.Signals(number).name if number else "a stop"


def received():
    return _received[-1] if _received else None


# ngspice and other child processes of this process

def adopt(process):
    """Keep a child process, so that a stop ends it. One started after the stop ends at once."""
    _processes[id(process)] = process
    if _stop.is_set():
        process.kill()


def release(process):
    _processes.pop(id(process), None)


def end_children():
    # Popen.kill polls first, so a child already reaped is never signalled by a reused pid
    for process in list(_processes.values()):
        process.kill()


def stopped_by_signal(process):
    """Tell whether a child ended by a stop signal or a kill, rather than by itself."""
    return process.returncode is not None and -process.returncode in (*SIGNALS, signal.SIGKILL, signal.SIGHUP)


# pool workers

def start_worker(parent):
    """Pool worker set-up: a stop signal ends the worker's ngspice processes, so that its task
    unwinds with Stopped from the session it waits on.

    The worker is sent SIGTERM when the main process ends, so that a main process that was killed
    leaves no worker running its task beside the next run.
    """
    _received.clear()
    _parent[:] = [parent]
    for number in SIGNALS:
        signal.signal(number, _stop_worker)
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl could not ask for a signal at the end of the main process")
    signal.pthread_sigmask(signal.SIG_UNBLOCK, SIGNALS)
    if os.getppid() != parent:
        _stop_worker(signal.SIGTERM, None)


def _stop_worker(number, frame):
    _received.append(number)
    _stop.set()
    end_children()

    # a worker whose main process has ended has no one to report to, so an idle one ends now
    if orphaned() and not _busy.is_set():
        os._exit(128 + number)


def orphaned():
    return bool(_parent) and os.getppid() != _parent[0]


@contextmanager
def working():
    """Mark a pool worker busy with a task. A worker whose main process has ended exits once its
    task has unwound, instead of waiting for the next task."""
    _busy.set()
    try:
        yield
    finally:
        _busy.clear()
        if orphaned():
            os._exit(128 + (received() or signal.SIGTERM))


def refuse_if_stopping(text):
    if _stop.is_set():
        raise Stopped(text, received())


# main process

@contextmanager
def stop_on_signals():
    """Raise Stopped in the main thread at the first SIGTERM or SIGINT.

    Later signals are held back while the stop is handled, so that the handling is not cut short,
    and stay held back after it, while the process exits.
    """
    stops = []

    def stop(number, frame):
        _received.append(number)
        stops.append(number)
        hold_back()
        raise Stopped(f"stopped by {signal_name(number)}", number)

    earlier = {number: signal.signal(number, stop) for number in SIGNALS}
    mask = signal.pthread_sigmask(signal.SIG_BLOCK, [])
    try:
        yield
    finally:
        for number, handler in earlier.items():
            signal.signal(number, handler)
        if not stops:
            signal.pthread_sigmask(signal.SIG_SETMASK, mask)


def hold_back():
    signal.pthread_sigmask(signal.SIG_BLOCK, SIGNALS)


@contextmanager
def held_back():
    """Hold stop signals back, so that a pool is not stopped half started; a signal that came
    meanwhile is handled on leaving."""
    mask = signal.pthread_sigmask(signal.SIG_BLOCK, SIGNALS)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, mask)


def end_pool(pool, processes, futures):
    """Stop every worker of a pool and wait for their tasks to unwind.

    processes are the pool's worker processes. Tasks not started are cancelled. A worker that has
    not ended after STOP_WAIT seconds is killed; its ngspice processes were ended by its own
    handler, or end when their input closes.
    """
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        if process.is_alive():
            process.terminate()
    concurrent.futures.wait(futures, timeout=STOP_WAIT)
    killed = False
    for process in processes:
        process.join(STOP_WAIT)
        if process.is_alive():
            process.kill()
            process.join()
            killed = True
    pool.shutdown(wait=True)

    # The pool's manager thread may end before it sees the killed worker, which leaves that
    # worker's task pending; mark it as the broken pool would.
    if killed:
        for future in futures:
            if not future.done():
                try:
                    future.set_exception(BrokenProcessPool("a worker was killed after the stop"))
                except concurrent.futures.InvalidStateError:
                    pass


# run folder locks

class RunLock:
    """An exclusive fcntl lock on the run folder's lock file, which holds its holder's process id,
    host, start time and command.

    The kernel releases the lock when the holder ends, however it ends. The file is removed only
    when the lock is released in order, so a file found unlocked with a record in it was left by
    a run that was killed.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self.path = self.folder / LOCK_NAME
        self.descriptor = None
        self.taken_over = None

    def acquire(self, command, resume=False):
        self.folder.mkdir(parents=True, exist_ok=True)
        descriptor = self._lock(command)
        left = _read(descriptor)
        if left.strip():
            holder = describe(left)
            if not resume:
                os.close(descriptor)
                raise LockError(f"{self.path} was left by {holder}, which no longer holds it, so that run was "
                                "killed before it released its run folder. Its journal may hold finished "
                                "searches: run again with --resume to continue them, or remove the lock file "
                                "to start again")
            self.taken_over = f"{self.path} was left by {holder}, which no longer holds it; taken over to resume"

        # own record, written whole in one write
        record = json.dumps({"pid": os.getpid(), "host": socket.gethostname(),
                             "started": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
                             "command": command}) + "\n"
        os.ftruncate(descriptor, 0)
        os.pwrite(descriptor, record.encode(), 0)
        os.fsync(descriptor)
        self.descriptor = descriptor
        return self

    def _lock(self, command):
        for _ in range(LOCK_ATTEMPTS):
            descriptor = os.open(self.path, os.O_RDWR | os.O_CREAT, 0o644)
            try:
                fcntl.lockf(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except OSError as error:
                if error.errno not in (errno.EACCES, errno.EAGAIN):
                    os.close(descriptor)
                    raise
                holder = describe(_read(descriptor))
                os.close(descriptor)
                raise LockError(f"{self.folder} is in use by {holder}; wait until it ends, or stop it "
                                "with SIGTERM and continue with --resume") from None

            # the last holder may have removed the file between the open and the lock
            try:
                same = os.stat(self.path).st_ino == os.fstat(descriptor).st_ino
            except FileNotFoundError:
                same = False
            if same:
                return descriptor
            os.close(descriptor)
        raise LockError(f"{self.path} was replaced {LOCK_ATTEMPTS} times while it was locked")

    def release(self):
        if self.descriptor is None:
            return
        self.path.unlink()
        os.close(self.descriptor)
        self.descriptor = None


def _read(descriptor):
    size = os.fstat(descriptor).st_size
    return os.pread(descriptor, size, 0).decode(errors="replace")


def describe(text):
    """The holder named by a lock file's record."""
    try:
        record = json.loads(text)
        return (f"process {record['pid']} on {record['host']}, started {record['started']} "
                f"({record['command']})")
    except (json.JSONDecodeError, TypeError, KeyError):
        return f"a process whose record is unreadable ({text.strip()[:200]!r})"


@contextmanager
def locked(folders, command, resume=False, progress=print):
    """Hold the lock of every run folder, in order, and release them all on leaving."""
    locks = []
    try:
        for folder in folders:
            lock = RunLock(folder).acquire(command, resume)
            locks.append(lock)
            if lock.taken_over:
                progress(f"itwin: {lock.taken_over}")
        yield locks
    finally:
        for lock in reversed(locks):
            lock.release()

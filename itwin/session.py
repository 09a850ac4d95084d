"""One ngspice process in pipe mode."""

import os
import re
import selectors
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itwin import control
from itwin.control import Stopped

MARKER = "@@itwin-done"
VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
PROMPT = re.compile(r"^ngspice \d+ -> ")
TROUBLE = re.compile(r"warning|error|fail|abort|singular|too small|too many|too few|not found|unknown|cannot",
                     re.IGNORECASE)
MODEL_CHECK = re.compile(r"^(Checking parameters for BSIM [\d.]+ model \S+|"
                         r"Warning: \w+ = [-+\d.eE]+ is (negative|too small|too large)[^,;]*\.?)$")


class SessionError(Exception):
    pass


class Session:
    """An ngspice -p process in its own run folder, fed control commands."""

    def __init__(self, deck_text, folder, program="ngspice"):
        control.refuse_if_stopping(f"the session in {folder} was not started")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck_text)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        self.log = new_log(self.folder)
        self.commands = 0

        # Keep ngspice on one thread, and give it the run folder as its home, because ngspice writes its
        # command history to HOME/.ngspice_history when it quits.
        environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(self.folder.resolve()))
        try:
            self.process = subprocess.Popen(
                [program, "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.PIPE, env=environment, process_group=0)
        except FileNotFoundError as error:
            self.log.close()
            raise SessionError(f"{program} is not installed") from error

        # end ngspice at a stop; it sits in its own process group, so that a Ctrl-C reaches only itwin
        control.adopt(self.process)

        # load the deck and note the model cards' own parameter checks
        self.notes = set()
        try:
            output, errors = self._exchange("op")
        except BaseException:
            self.close()
            raise
        startup = [line for line in output + errors if TROUBLE.search(PROMPT.sub("", line))
                   and not PROMPT.match(line)]
        unexpected = [line for line in startup if not MODEL_CHECK.match(line)]
        if unexpected:
            self.close()
            raise SessionError(f"{self.folder}: ngspice could not load the deck: "
                               + " | ".join(unexpected[:5]))
        self.notes = set(startup)

    def _exchange(self, commands):
        """Send commands, return stdout and stderr lines up to the marker."""
        if self.process.poll() is not None:
            self._check_stopped()
            raise SessionError(f"{self.folder}: ngspice has exited ({self.process.returncode})")
        text = commands.rstrip("\n") + f"\necho {MARKER}\n"

        # the log shows the command in progress, which a stopped or killed run leaves last
        self.log.write(text)
        self.log.flush()
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError as error:
            self._check_stopped()
            raise SessionError(f"{self.folder}: ngspice has exited") from error
        self.commands += 1

        # read both streams so that neither pipe fills
        selector = selectors.DefaultSelector()
        selector.register(self.process.stdout, selectors.EVENT_READ, "out")
        selector.register(self.process.stderr, selectors.EVENT_READ, "err")
        buffers = {"out": b"", "err": b""}
        while True:
            if (b"\n" + MARKER.encode() + b"\n") in (b"\n" + buffers["out"]):
                break
            events = selector.select()
            for key, _ in events:
                chunk = os.read(key.fileobj.fileno(), 65536)
                if not chunk:
                    selector.close()
                    self.log.write(buffers["out"].decode(errors="replace"))
                    self._check_stopped()
                    raise SessionError(f"{self.folder}: ngspice ended during a command: "
                                       + buffers["err"].decode(errors="replace")[-500:])
                buffers[key.data] += chunk

        # take what stderr already holds, which ngspice wrote before the marker
        os.set_blocking(self.process.stderr.fileno(), False)
        try:
            while chunk := os.read(self.process.stderr.fileno(), 65536):
                buffers["err"] += chunk
        except BlockingIOError:
            chunk = b""
        os.set_blocking(self.process.stderr.fileno(), True)
        selector.close()

        output = buffers["out"].decode(errors="replace")
        errors = buffers["err"].decode(errors="replace")
        self.log.write(output)
        if errors:
            self.log.write("stderr: " + errors)
        self.log.flush()
        lines = [line.strip("\r ") for line in output.split("\n")]
        lines = lines[:lines.index(MARKER)]
        return lines, [line for line in errors.splitlines() if line.strip()]

    def _check_stopped(self):
        """Raise Stopped when ngspice ended because the run is stopping or was killed by a signal,
        so that no caller takes the lost command for a failed search."""
        if not control.stopping():
            try:
                self.process.wait(timeout=control.STOP_WAIT)
            except subprocess.TimeoutExpired:
                return
        if control.stopping():
            number = control.received()
        elif control.stopped_by_signal(self.process):
            number = -self.process.returncode
        else:
            return
        raise Stopped(f"{self.folder}: ngspice ended by {control.signal_name(number)}", number)

    def run(self, commands):
        """Run commands; any warning or error that ngspice prints is an error of the run.

        The model cards of some process sections warn about their own parameters at every
        analysis. Those lines, exactly as the first analysis printed them, are kept as notes.
        """
        output, errors = self._exchange(commands)
        trouble = [line for line in errors + output
                   if TROUBLE.search(PROMPT.sub("", line)) and not PROMPT.match(line)
                   and line not in self.notes]
        if trouble:
            raise SessionError("ngspice: " + " | ".join(trouble[:5]))
        return output

    def measure(self, commands, names):
        """Run commands and return the named values they print."""
        output = self.run(commands)
        values = {}
        for line in output:
            match = VALUE.match(PROMPT.sub("", line))
            if match and match.group(1).lower() in names:
                values[match.group(1).lower()] = float(match.group(2))
        missing = [name for name in names if name not in values]
        if missing:
            raise SessionError(f"ngspice printed no value for {', '.join(missing)}")
        return values

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        control.release(self.process)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def new_log(folder):
    """Open session.log for a new session. An earlier log is kept as session.N.log, with N one
    above the last one kept, so the logs of earlier runs and sessions count up to session.log."""
    current = folder / "session.log"
    if current.exists():
        kept = [int(match.group(1)) for path in folder.glob("session.*.log")
                if (match := re.fullmatch(r"session\.(\d+)\.log", path.name))]
        current.rename(folder / f"session.{max(kept, default=0) + 1:03d}.log")
    return open(current, "w")


class Workers:
    """Further sessions of one deck, each in its own run folder, for searches run side by side."""

    def __init__(self, deck_text, folder, count, prepare, program="ngspice"):
        if count < 0:
            raise ValueError(f"a count of sessions cannot be negative ({count})")
        self.deck_text = deck_text
        self.folder = Path(folder)
        self.count = count
        self.prepare = prepare
        self.program = program
        self.sessions = []
        self.workers = []

    def __enter__(self):
        # load the models of every session at once
        def open_one(number):
            return Session(self.deck_text, self.folder / f"worker{number}", self.program)

        failures, stop = [], None
        with ThreadPoolExecutor(max(1, self.count)) as pool:
            for future in [pool.submit(open_one, number) for number in range(1, self.count + 1)]:
                try:
                    self.sessions.append(future.result())
                except SessionError as error:
                    failures.append(str(error))
                except Stopped as error:
                    stop = error
        if stop is not None or failures:
            self.close()
            raise stop or SessionError("; ".join(failures))
        self.workers = [self.prepare(session) for session in self.sessions]
        return self

    @property
    def commands(self):
        return sum(session.commands for session in self.sessions)

    @property
    def notes(self):
        return set().union(*(session.notes for session in self.sessions))

    def close(self):
        for session in self.sessions:
            session.close()

    def __exit__(self, *exception):
        self.close()


def side_by_side(workers, function, items):
    """function(worker, item) for every item, with each worker driven from its own thread.

    A worker takes the next item when it is free, and the results come back in the order of items.
    The threads only wait on their ngspice pipes, so one Python process keeps every session busy.
    After an exception no new item is started, and the first exception is raised once every running
    item has finished.
    """
    items = list(items)
    results = [None] * len(items)
    lock = threading.Lock()
    state = {"next": 0, "error": None}

    def serve(worker):
        while True:
            with lock:
                if state["error"] is not None or state["next"] >= len(items):
                    return
                index = state["next"]
                state["next"] += 1
            try:
                results[index] = function(worker, items[index])
            except BaseException as error:
                with lock:
                    state["error"] = state["error"] or error
                return

    if len(workers) == 1:
        return [function(workers[0], item) for item in items]
    threads = [threading.Thread(target=serve, args=(worker,)) for worker in workers]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if state["error"] is not None:
        raise state["error"]
    return results

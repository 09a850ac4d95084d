"""Journal of finished searches."""

import json
import os
import threading
from pathlib import Path

from itwin import control


# journals opened in this process since the last clear, which a stopped task reports
OPENED = []


class JournalError(Exception):
    pass


class Journal:
    """One JSON line per finished search, each with the settings it was made under."""

    def __init__(self, path, settings, resume=False, names=None):
        control.refuse_if_stopping(f"the journal {path} was not opened")
        self.path = Path(path)
        self.settings = settings
        self.names = names or {}
        self.entries = {}
        self.planned = None
        self.path.parent.mkdir(parents=True, exist_ok=True)
        if resume and self.path.exists():
            self._load()
        else:
            # keep the last journal, so that a run started without --resume loses nothing
            if self.path.exists() and self.path.stat().st_size:
                os.replace(self.path, self.path.with_name(self.path.name + ".previous"))
            self.path.write_text("")
        self.reused = 0
        self.lock = threading.Lock()
        OPENED.append(self)

    def _load(self):
        text = self.path.read_text()
        lines = text.split("\n")

        # the last line without its newline is a search cut off while it was written
        if lines and lines[-1] and not text.endswith("\n"):
            lines = lines[:-1]
        for number, line in enumerate(lines, start=1):
            if not line.strip():
                continue
            try:
                entry = json.loads(line)
            except json.JSONDecodeError as error:
                raise JournalError(f"{self.path} line {number} is garbled ({error})") from error
            if not isinstance(entry, dict) or set(entry) != {"key", "settings", "value"}:
                raise JournalError(f"{self.path} line {number} is not a journal entry")
            if entry["settings"] != self.settings:
                differ = sorted(name for name in set(entry["settings"]) | set(self.settings)
                                if entry["settings"].get(name) != self.settings.get(name))
                changes = [f"{self.names.get(name, name)} (journal {entry['settings'].get(name)}, "
                           f"now {self.settings.get(name)})" for name in differ]
                raise JournalError(
                    f"{self.path} line {number} ({entry['key']}) was made under other settings, "
                    f"since these changed: {'; '.join(changes)}. Run without --resume to start a new "
                    "journal, which keeps this one as journal.jsonl.previous")
            self.entries[entry["key"]] = entry["value"]

        # rewrite the whole lines, so that a cut-off line is not followed by a new one, through a
        # temporary name, so that a run killed meanwhile keeps the journal
        temporary = self.path.with_name(self.path.name + ".part")
        temporary.write_text("".join(json.dumps({"key": key, "settings": self.settings, "value": value})
                                     + "\n" for key, value in self.entries.items()))
        os.replace(temporary, self.path)

    def step(self, key, compute):
        """The journalled value of key, or compute it and append it.

        A value that holds an error is returned but not kept, so that a resumed run tries again.
        """
        if key in self.entries:
            self.reused += 1
            return self.entries[key]
        value = compute()
        if holds_error(value):
            return value
        line = (json.dumps({"key": key, "settings": self.settings, "value": value}) + "\n").encode()

        # append whole lines in one write, since worker threads finish searches at the same time
        with self.lock:
            descriptor = os.open(self.path, os.O_WRONLY | os.O_APPEND)
            try:
                size = os.fstat(descriptor).st_size
                written = os.write(descriptor, line)

                # take back a short write, such as on a full disk, so that no part of a line stays
                if written != len(line):
                    os.ftruncate(descriptor, size)
                    raise JournalError(f"{self.path}: only {written} of {len(line)} bytes of {key} were written")
                os.fsync(descriptor)
            finally:
                os.close(descriptor)
            self.entries[key] = value
        return value

    def trim(self):
        """Cut the file after its last whole line, so that a stopped run leaves no part of a line."""
        with self.lock:
            data = self.path.read_bytes()
            end = data.rfind(b"\n") + 1
            if end != len(data):
                os.truncate(self.path, end)
            return len(data) - end

    def summary(self):
        """The searches kept, for the message of a stopped run."""
        planned = f" of {self.planned}" if self.planned is not None else ""
        return f"{len(self.entries)}{planned} searches kept in {self.path}"


def holds_error(value):
    """Tell whether a mapping, or one nested in it, has an error entry."""
    if not isinstance(value, dict):
        return False
    return "error" in value or any(holds_error(item) for item in value.values())

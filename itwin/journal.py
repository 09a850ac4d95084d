"""Journal of finished searches."""

import json
import os
import threading
from pathlib import Path


class JournalError(Exception):
    pass


class Journal:
    """One JSON line per finished search, each with the settings it was made under."""

    def __init__(self, path, settings, resume=False):
        self.path = Path(path)
        self.settings = settings
        self.entries = {}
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
                raise JournalError(
                    f"{self.path} line {number} ({entry['key']}) was made under other settings "
                    f"({', '.join(differ)}: {[entry['settings'].get(name) for name in differ]} against "
                    f"{[self.settings.get(name) for name in differ]}); run without --resume or "
                    "remove the journal")
            self.entries[entry["key"]] = entry["value"]

        # rewrite the whole lines, so that a cut-off line is not followed by a new one
        self.path.write_text("".join(json.dumps({"key": key, "settings": self.settings, "value": value})
                                     + "\n" for key, value in self.entries.items()))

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
        line = json.dumps({"key": key, "settings": self.settings, "value": value}) + "\n"

        # append whole lines, since worker threads finish searches at the same time
        with self.lock:
            with open(self.path, "a") as journal:
                journal.write(line)
                journal.flush()
                os.fsync(journal.fileno())
            self.entries[key] = value
        return value


def holds_error(value):
    """Tell whether a mapping, or one nested in it, has an error entry."""
    if not isinstance(value, dict):
        return False
    return "error" in value or any(holds_error(item) for item in value.values())

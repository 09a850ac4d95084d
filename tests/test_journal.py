"""Journal of finished searches, and a job that resumes from it."""

import json
import threading

import pytest

from itwin import deck
from itwin.job import Job
from itwin.journal import Journal, JournalError

SETTINGS = {"commit": "0123abcd4567", "deck": "case", "integrator": deck.PRODUCTION.describe()}


class Stop(Exception):
    pass


def job_in(folder, resume):
    """A job whose journal sits in folder, with no session behind it."""
    job = Job.__new__(Job)
    job.cell, job.corner_name = None, "tt_025C_1v80"
    job.progress = print
    job.total, job.done, job.simulated, job.spent = 6, 0, 0, 0.0
    job.lock, job.workers = threading.Lock(), 1
    job.say = lambda text: print(text)
    job.journal = Journal(folder / "journal.jsonl", SETTINGS, resume)
    return job


def test_stopped_job_resumes_without_repeating(tmp_path):
    runs = []

    def search(number):
        def compute():
            runs.append(number)
            if number == 4 and len(runs) == 4:
                raise Stop("stopped during search 4")
            return {"value": number * 1e-12, "probes": 15}
        return compute

    print("a job stops during its fourth search")
    job = job_in(tmp_path, resume=False)
    with pytest.raises(Stop):
        for number in range(1, 7):
            job._step(f"D/A/0/{number}/setup", f"search {number}", search(number))
    assert runs == [1, 2, 3, 4]

    print("resumed, it runs the fourth search again and the rest, and none of the first three")
    job = job_in(tmp_path, resume=True)
    found = [job._step(f"D/A/0/{number}/setup", f"search {number}", search(number)) for number in range(1, 7)]
    assert runs == [1, 2, 3, 4, 4, 5, 6]
    assert [value["value"] for value in found] == [number * 1e-12 for number in range(1, 7)]
    assert job.journal.reused == 3


def test_values_come_back_exactly(tmp_path):
    journal = Journal(tmp_path / "journal.jsonl", SETTINGS)
    value = {"value": 1 / 3 * 1e-10, "trace": [[1.1e-10, "pushout", 3.0000000000000004e-10]]}
    journal.step("D/B/2/2/hold", lambda: value)
    again = Journal(tmp_path / "journal.jsonl", SETTINGS, resume=True)
    assert again.step("D/B/2/2/hold", lambda: pytest.fail("search repeated")) == value


def test_other_settings_are_refused(tmp_path):
    journal = Journal(tmp_path / "journal.jsonl", SETTINGS)
    journal.step("capacitance/CLK", lambda: {"rise": 2e-15, "fall": 1.9e-15})
    print("an entry made under tighter integrator settings, another commit and another deck")
    for change in ({"integrator": deck.PRODUCTION.tighter().describe()}, {"commit": "89abcdef0123"},
                   {"deck": "other"}):
        with pytest.raises(JournalError, match="made under other settings"):
            Journal(tmp_path / "journal.jsonl", {**SETTINGS, **change}, resume=True)


def test_cut_off_and_garbled_lines(tmp_path):
    path = tmp_path / "journal.jsonl"
    journal = Journal(path, SETTINGS)
    journal.step("delays/Q", lambda: {"cell_rise": [[1e-10]]})

    print("a last line cut off while it was written is dropped, and its search runs again")
    entry = json.dumps({"key": "D/A/0/0/place", "settings": SETTINGS, "value": {"fixed": 1e-9}})
    path.write_text(path.read_text() + entry[:40])
    again = Journal(path, SETTINGS, resume=True)
    assert list(again.entries) == ["delays/Q"]
    again.step("D/A/0/0/place", lambda: {"fixed": 2e-9})
    assert Journal(path, SETTINGS, resume=True).entries["D/A/0/0/place"] == {"fixed": 2e-9}

    print("a garbled line inside the journal, and a line that is not an entry, fail")
    lines = path.read_text().splitlines()
    path.write_text(lines[0][:30] + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(JournalError, match="line 1 is garbled"):
        Journal(path, SETTINGS, resume=True)
    path.write_text(json.dumps({"key": "x"}) + "\n")
    with pytest.raises(JournalError, match="not a journal entry"):
        Journal(path, SETTINGS, resume=True)


def test_fresh_run_starts_a_new_journal(tmp_path):
    journal = Journal(tmp_path / "journal.jsonl", SETTINGS)
    journal.step("capacitance/D", lambda: {"rise": 1e-15, "fall": 1e-15})
    fresh = Journal(tmp_path / "journal.jsonl", SETTINGS, resume=False)
    assert fresh.entries == {} and (tmp_path / "journal.jsonl").read_text() == ""
    print("the journal of the run before is kept beside it")
    kept = (tmp_path / "journal.jsonl.previous").read_text()
    assert json.loads(kept)["key"] == "capacitance/D"


def test_errors_are_not_kept(tmp_path):
    journal = Journal(tmp_path / "journal.jsonl", SETTINGS)
    journal.step("plain/D/A", lambda: {"pin": "D", "error": "case timestep too small"})
    journal.step("D/timing", lambda: {"old": {"error": "case abort"}, "new": {"seconds_per_probe": 0.3}})
    journal.step("plain/D/B", lambda: {"pin": "D", "setup": 1e-10})
    again = Journal(tmp_path / "journal.jsonl", SETTINGS, resume=True)
    print(f"kept {list(again.entries)}")
    assert list(again.entries) == ["plain/D/B"]

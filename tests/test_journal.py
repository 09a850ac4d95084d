"""Journal of finished searches, and a job that resumes from it."""

import importlib
import json
import shutil
import threading
from pathlib import Path

import pytest

import itwin.job as job_module
from conftest import FIXTURES
from itwin import cells, deck, delay
from itwin.job import Job, digest
from itwin.journal import Journal, JournalError
from test_sides import QuietSession, QuietWorkers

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


def test_trim_drops_a_cut_off_line_and_summary_counts_the_kept(tmp_path):
    journal = Journal(tmp_path / "journal.jsonl", SETTINGS)
    journal.planned = 5
    for number in range(2):
        journal.step(f"capacitance/{number}", lambda: {"rise": 1e-15})
    with open(journal.path, "a") as cut:
        cut.write('{"key": "capacitance/2", "set')
    assert journal.trim() == len('{"key": "capacitance/2", "set')
    assert journal.path.read_text().endswith("\n") and journal.trim() == 0
    assert journal.summary() == f"2 of 5 searches kept in {journal.path}"
    print("a stopped run leaves only whole lines")


STUB_CELL = "sky130_fd_sc_hd__dfrtp_4"


def stub_job(monkeypatch, cell, netlist, build, resume):
    """A job of dfrtp_4 whose pin capacitances are stubbed and that measures nothing else."""
    monkeypatch.setattr(job_module, "Session", QuietSession)
    monkeypatch.setattr(job_module, "Workers", QuietWorkers)
    monkeypatch.setattr(delay, "pin_capacitance", lambda *arguments: {"rise": 1e-15, "fall": 1e-15})
    monkeypatch.setattr(Job, "_output_delays", lambda self, *arguments: [])
    monkeypatch.setattr(Job, "_constraints", lambda self, probes, pin, related, constrained: ([], []))
    return Job(cell, "tt_025C_1v80", netlist, build=build, progress=print, resume=resume)


def test_resume_refuses_a_changed_netlist_or_cell_entry(tmp_path, monkeypatch):
    netlist = tmp_path / f"{STUB_CELL}.spice"
    shutil.copy(FIXTURES / f"{STUB_CELL}.spice", netlist)
    cell = cells.load_cells()[STUB_CELL]
    stub_job(monkeypatch, cell, netlist, tmp_path, False).run()
    job = stub_job(monkeypatch, cell, netlist, tmp_path, True)
    job.run()
    assert job.journal.reused == 3
    print("an unchanged netlist resumes with its three capacitances")

    # one capacitor of the clock net ten times larger
    text = netlist.read_text()
    assert "Cw1 CLK VNB 1.6209e-16\n" in text
    netlist.write_text(text.replace("Cw1 CLK VNB 1.6209e-16\n", "Cw1 CLK VNB 1.6209e-15\n"))
    with pytest.raises(JournalError, match=f"these changed: the netlist {netlist} ") as refused:
        stub_job(monkeypatch, cell, netlist, tmp_path, True).run()
    print(refused.value)
    assert "the deck" not in str(refused.value) and "cells file" not in str(refused.value)
    netlist.write_text(text)

    print("a changed entry of the cell is refused too")
    entries = tmp_path / "cells.toml"
    entries.write_text(Path("cells.toml").read_text().replace(
        'functions = { Q = "IQ" }', 'functions = { Q = "IQ" }\nsides = { D = [{ prime = { D = 1 } }] }', 1))
    changed = cells.load_cells(entries)[STUB_CELL]
    with pytest.raises(JournalError, match=f"these changed: the entry of {STUB_CELL} in the cells file") as refused:
        stub_job(monkeypatch, changed, netlist, tmp_path, True).run()
    print(refused.value)



def test_resume_refuses_a_changed_grid_kit_liberty_or_simulator(tmp_path, monkeypatch):
    from itwin import grids as grids_module, kit

    netlist = tmp_path / f"{STUB_CELL}.spice"
    shutil.copy(FIXTURES / f"{STUB_CELL}.spice", netlist)
    cell = cells.load_cells()[STUB_CELL]
    stub_job(monkeypatch, cell, netlist, tmp_path, False).run()

    print("one index point added to the clock axis of the grid")
    plain = grids_module.grid_for

    def one_more(kit_grid, *arguments, **options):
        related, constrained = plain(kit_grid, *arguments, **options)
        return sorted(related + [(related[0] + related[1]) / 2]), constrained

    with monkeypatch.context() as patched:
        patched.setattr(grids_module, "grid_for", one_more)
        with pytest.raises(JournalError, match="these changed: the constraint grids of grids.toml or the kit"):
            stub_job(monkeypatch, cell, netlist, tmp_path, True).run()

    print("another ngspice version")
    with monkeypatch.context() as patched:
        patched.setattr(job_module, "simulator_version", lambda program="ngspice": "ngspice-0")
        with pytest.raises(JournalError, match="these changed: the ngspice version"):
            stub_job(monkeypatch, cell, netlist, tmp_path, True).run()

    print("the kit Liberty of the corner with one more comment line")
    name = f"{kit.LIBRARY_NAME}__tt_025C_1v80.lib"
    copy = tmp_path / "kit"
    copy.mkdir()
    (copy / name).write_bytes((kit.kit_directory() / name).read_bytes() + b"/* one more line */\n")
    with monkeypatch.context() as patched:
        patched.setattr(kit, "kit_directory", lambda: copy)
        with pytest.raises(JournalError, match="these changed: the kit Liberty of tt_025C_1v80") as refused:
            stub_job(monkeypatch, cell, netlist, tmp_path, True).run()
        assert "the ngspice version" not in str(refused.value) and "grids" not in str(refused.value)

    print("with all three as they were the job resumes")
    job = stub_job(monkeypatch, cell, netlist, tmp_path, True)
    job.run()
    assert job.journal.reused == 3

def models_tree(root):
    """A model file with two sections, one of which includes a file that includes another."""
    (root / "inner").mkdir(parents=True)
    (root / "deep").mkdir()
    (root / "models.spice").write_text(".lib tt\n.param one=1\n.include inner/tt.spice\n.endl tt\n\n"
                                       ".lib ff\n.include \"inner/ff.spice\"\n.endl ff\n")
    (root / "inner" / "tt.spice").write_text("* tt\n.include ../deep/fet.spice\n")
    (root / "inner" / "ff.spice").write_text("* ff\n")
    (root / "deep" / "fet.spice").write_text(".model n nmos level=54 vth0=0.4\n")
    return root / "models.spice"


def test_models_digest_covers_every_included_file(tmp_path):
    path = models_tree(tmp_path)
    tt, ff = deck.models_digest("tt", path), deck.models_digest("ff", path)
    assert tt != ff

    print("a file two includes deep changes the tt digest alone")
    (tmp_path / "deep" / "fet.spice").write_text(".model n nmos level=54 vth0=0.41\n")
    assert deck.models_digest("tt", path) != tt and deck.models_digest("ff", path) == ff

    print("a missing included file, a missing section and a repeated section fail")
    (tmp_path / "inner" / "ff.spice").unlink()
    with pytest.raises(deck.DeckError, match="ff.spice: no such model file"):
        deck.models_digest("ff", path)
    with pytest.raises(deck.DeckError, match="holds 0 sections named ss"):
        deck.models_digest("ss", path)
    path.write_text(path.read_text() + ".lib tt\n.endl tt\n")
    with pytest.raises(deck.DeckError, match="holds 2 sections named tt"):
        deck.models_digest("tt", path)
    path.write_text(".lib tt\n.param one=1\n")
    with pytest.raises(deck.DeckError, match="section tt has no .endl"):
        deck.models_digest("tt", path)


def test_models_digest_follows_includes_to_their_depth_limit(tmp_path):
    # a chain of files each including the next, exactly as deep as allowed, then one deeper
    (tmp_path / "models.spice").write_text(".lib tt\n.include level1.spice\n.endl tt\n")
    for level in range(1, deck.INCLUDE_DEPTH):
        (tmp_path / f"level{level}.spice").write_text(f"* level {level}\n.include level{level + 1}.spice\n")
    (tmp_path / f"level{deck.INCLUDE_DEPTH}.spice").write_text("* last\n")
    deck.models_digest("tt", tmp_path / "models.spice")
    print(f"{deck.INCLUDE_DEPTH} files deep are read")
    (tmp_path / f"level{deck.INCLUDE_DEPTH}.spice").write_text("* last\n.include last.spice\n")
    (tmp_path / "last.spice").write_text("* one more\n")
    with pytest.raises(deck.DeckError, match=f"more than {deck.INCLUDE_DEPTH} deep"):
        deck.models_digest("tt", tmp_path / "models.spice")
    (tmp_path / "last.spice").write_text(".include last.spice\n")
    with pytest.raises(deck.DeckError, match=f"more than {deck.INCLUDE_DEPTH} deep"):
        deck.models_digest("tt", tmp_path / "models.spice")


class Recorded(Exception):
    pass


@pytest.mark.parametrize("kind", ["grow", "verify", "audit"])
def test_every_journal_holds_the_inputs(kind, tmp_path, monkeypatch):
    module = importlib.import_module(f"itwin.{kind}")
    seen = {}

    def recorder(path, settings, resume=False, names=None):
        seen.update(settings=settings, names=names)
        raise Recorded(kind)

    monkeypatch.setattr(module, "Journal", recorder)
    cell = cells.load_cells()[STUB_CELL]
    netlist = FIXTURES / f"{STUB_CELL}.spice"
    corner = "ff_n40C_1v95"
    library = Path("lib") / corner / f"{STUB_CELL}.lib"
    runs = {"grow": lambda: module.Growth(cell, corner, netlist, build=tmp_path),
            "verify": lambda: module.Verification(cell, corner, netlist, library, build=tmp_path),
            "audit": lambda: module.Audit(cell, corner, netlist, library, tmp_path / "pairs.csv", build=tmp_path)}
    with pytest.raises(Recorded):
        runs[kind]().run()
    settings = seen["settings"]
    print(f"{kind}: {sorted(settings)}")
    assert settings["netlist"] == digest(netlist.read_bytes())
    assert settings["models"] == deck.models_digest("ff")
    assert settings["cell"] == cells.entry_digest(cell)
    assert seen["names"]["netlist"] == f"the netlist {netlist}"


def test_a_cell_not_read_from_a_cells_file_has_no_entry_digest():
    cell = cells.load_cells()[STUB_CELL]
    other = cells.Cell(**{**cell.__dict__, "entry": None})
    with pytest.raises(cells.CellError, match="not read from a cells file"):
        cells.entry_digest(other)
    assert cells.entry_digest(cell) == cells.entry_digest(cells.load_cells()[STUB_CELL])

"""Searches run side by side in several sessions."""

import dataclasses
import threading
import time
from types import SimpleNamespace

import pytest

from itwin import cells, deck, modes
from itwin.job import ARCS, Job, check_items
from itwin.journal import Journal
from itwin.session import Workers, side_by_side

SETTINGS = {"commit": "0123abcd4567", "deck": "case"}
RELATED = [0.01e-9, 0.5e-9, 1.5e-9, 3e-9]
CONSTRAINED = [0.01e-9, 0.3e-9, 0.9e-9, 1.5e-9, 2.4e-9]


class FakeProbe:
    def __init__(self, name):
        self.name = name
        self.count = 0
        self.integrator = deck.PRODUCTION
        self.side = cells.Side()

    def use(self, side):
        self.side = side


def job_in(folder, workers):
    job = Job.__new__(Job)
    job.cell = SimpleNamespace(name="sky130_fd_sc_hd__dfrtp_4", clock="CLK", clock_edge="rise",
                               side_states=lambda pin: [cells.Side()], window=lambda pin: "dependent_hold")
    job.corner_name = "tt_025C_1v80"
    job.total, job.done, job.simulated, job.spent = 0, 0, 0, 0.0
    job.lock, job.workers = threading.Lock(), workers
    job.say = lambda text: None
    job.journal = Journal(folder / "journal.jsonl", SETTINGS)
    return job


def stub_searches(monkeypatch, seen):
    """A search whose result depends on its estimate, as a bisection's last bracket does."""

    def place(probe, clock, data, pairing, where):
        return modes.Placement(clock, data, pairing, 1e-9, 2e-9, 3e-10, 4)

    def independent(probe, placement, edge, estimate, where):
        time.sleep(0.001 * (len(where) % 3))
        probe.count += 5
        seen[where] = (estimate, probe.name)
        value = (placement.clock_transition * 0.1 + placement.data_transition * (0.2 if edge == "setup" else -0.15)
                 + (3e-12 if placement.pairing == "A" else -2e-12))
        if estimate is not None:
            value += 1e-15 * round((estimate - value) * 1e14)
        return SimpleNamespace(result=value), []

    monkeypatch.setattr(modes, "place", place)
    monkeypatch.setattr(modes, "independent", independent)

    # the closed phase gets the stubbed search as well, so it gives the open hold again
    monkeypatch.setattr(modes, "closed", lambda probe, placement, where: dataclasses.replace(placement, previous=3e-9))


def test_rows_side_by_side_give_the_results_of_one_session(tmp_path, monkeypatch):
    runs = {}
    for workers in (1, 3):
        print(f"a grid of {len(RELATED)} x {len(CONSTRAINED)} points with {workers} sessions")
        seen = {}
        stub_searches(monkeypatch, seen)
        job = job_in(tmp_path / str(workers), workers)
        probes = [FakeProbe(f"session {number}") for number in range(workers)]
        points, tables = job._constraints(probes, "D", RELATED, CONSTRAINED)
        runs[workers] = (points, tables, {where: estimate for where, (estimate, _) in seen.items()})
        if workers > 1:
            used = {name for _, name in seen.values()}
            assert len(used) == workers, f"only {sorted(used)} searched"

    one, three = runs[1], runs[3]
    assert [table["values"] for table in one[1]] == [table["values"] for table in three[1]]
    assert one[2] == three[2], "the estimates differ between one and three sessions"
    assert [(point["row"], point["column"], point["pairing"]) for point in one[0]] == \
           [(point["row"], point["column"], point["pairing"]) for point in three[0]]
    assert len(one[1]) == len(ARCS) and all(table["status"] == "ok" for table in three[1])


def test_side_by_side_keeps_the_order_of_items():
    print("items that take unequal times come back in their own order")

    def slow_first(worker, item):
        time.sleep(0.02 if item % 2 == 0 else 0.001)
        return (item, worker)

    found = side_by_side(["a", "b", "c"], slow_first, range(9))
    assert [item for item, _ in found] == list(range(9))
    assert {worker for _, worker in found} <= {"a", "b", "c"}
    assert side_by_side(["only"], slow_first, [2, 1]) == [(2, "only"), (1, "only")]


def test_side_by_side_raises_the_first_error_and_starts_nothing_after_it():
    print("an error in one item stops the items not started yet")
    started = []
    lock = threading.Lock()

    def failing(worker, item):
        with lock:
            started.append(item)
        if item == 1:
            raise RuntimeError("search 1 failed")
        time.sleep(0.05)
        return item

    with pytest.raises(RuntimeError, match="search 1 failed"):
        side_by_side(["a", "b"], failing, range(20))
    assert len(started) < 20


def test_a_negative_count_of_sessions_is_refused(tmp_path):
    with pytest.raises(ValueError):
        Workers("* deck\n", tmp_path, -1, lambda session: session)
    with pytest.raises(ValueError):
        Job(SimpleNamespace(name="sky130_fd_sc_hd__dfrtp_4"), "tt_025C_1v80", tmp_path / "cell.spice",
            workers=0)


def test_no_further_session_opens_nothing(tmp_path):
    with Workers("* deck\n", tmp_path, 0, lambda session: session) as others:
        assert others.workers == [] and others.commands == 0 and others.notes == set()


def test_study_and_checks_side_by_side_keep_their_order(tmp_path, monkeypatch):
    print("the study point's two pairings and the checks in two sessions come back in order")
    seen = {}
    stub_searches(monkeypatch, seen)
    job = job_in(tmp_path, 2)
    job.centres = {"D": (1, 2)}
    probes = [FakeProbe("session 0"), FakeProbe("session 1")]
    points, _ = job._constraints(probes, "D", RELATED, CONSTRAINED)

    def dependent(probe, placement, edge, restrained, estimate, where):
        # hold each session long enough that the other one takes the second pairing on a loaded machine
        time.sleep(0.2)
        return {"value": estimate + (1e-12 if placement.pairing == "A" else 2e-12), "reference": 3e-10,
                "relaxed_end": 2e-9, "session": probe.name}

    def fine(probe, placement, mode, edge, value, restrained=None, **settings):
        time.sleep(0.001 * (len(edge) % 2))
        moved = 0.02e-12 if settings.get("distance") else 0.0
        return value + moved, 3

    monkeypatch.setattr(modes, "dependent", dependent)
    monkeypatch.setattr(modes, "fine", fine)
    monkeypatch.setattr(Job, "_margins", lambda self, *arguments: {"stub": True})
    studies = job._study(probes, "D", points, RELATED, CONSTRAINED)
    assert [study["pairing"] for study in studies] == ["A", "B"]
    assert {study["dependent_setup"]["session"] for study in studies} == {"session 0", "session 1"}

    checks = job._checks(probes, "D", points, studies, RELATED, CONSTRAINED)
    expected = [(pairing, mode, edge, label) for _, pairing, mode, edge, _, label in
                check_items(RELATED, CONSTRAINED, (1, 2))]
    assert [(check["pairing"], check["mode"], check["edge"], check["where"]) for check in checks] == expected
    assert all("error" not in check for check in checks)
    assert all(abs(check["relaxation"]["moved"] - 0.02e-12) < 1e-18 for check in checks if "relaxation" in check)

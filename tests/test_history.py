"""DC-start probes, the node figure and the trigger of the history searches, without ngspice."""

import re
import threading
from types import SimpleNamespace

import pytest

from itwin import cells, deck, job, modes
from itwin.job import Job
from itwin.journal import Journal
from conftest import DFRTP, FIXTURES
from test_modes import ELECTRICAL, FakeProbe, bounded

EDF = "sky130_fd_sc_hd__edfxtp_1"
ALTER = re.compile(r"alter @(\w+)\[pwl\] = \[ ([^\]]*) \]")


class RecordingSession:
    """Takes the commands of each probe and answers as an output that switches cleanly."""

    def __init__(self, old, captured):
        self.old, self.captured = old, captured
        self.sources = {}

    def run(self, commands):
        return []

    def measure(self, commands, names):
        for source, values in ALTER.findall(commands):
            words = [float(word) for word in values.split()]
            self.sources[source] = list(zip(words[::2], words[1::2]))
        answers = {"qstart": self.old, "qend": self.captured, "qpeak": self.captured,
                   "tfirst": 1e-9, "tlast": 1e-9, "tout": 1e-9}
        return {name: answers[name] for name in names}


def attached(name):
    return cells.attach_views(cells.load_cells()[name], FIXTURES / f"{name}.spice")


def dfrtp_probe(start, pairing="A"):
    old, captured = (0.0, 1.8) if pairing == "A" else (1.8, 0.0)
    session = RecordingSession(old, captured)
    probe = modes.FlipFlopProbe(session, attached(DFRTP), ELECTRICAL, 0.1, "D", start=start)
    probe.configure(2.5e-9, 2.5e-9, pairing, 12.8e-9)
    return probe, session


@pytest.mark.parametrize("pairing", ["A", "B"])
def test_dc_start_hold_probe(pairing):
    probe, session = dfrtp_probe("dc", pairing)
    probe.reference(None, 12.8e-9, "case")
    window = probe.window
    clock, data, hold = session.sources["vs_clk"], session.sources["vs_d"], session.sources["vh_d"]
    print(f"pairing {pairing}: clock {clock}, data {data}, {len(hold)} hold points")

    # the clock idles until the capturing edge, which keeps its time
    assert [level for _, level in clock] == [0.0, 0.0, 1.8]
    assert clock[1][0] == pytest.approx(window.capture_start, abs=1e-15)

    # the data sits at the captured level from t = 0, and the hold ramp alone moves it
    captured = 1.8 if pairing == "A" else 0.0
    assert data == [(0.0, captured)]
    assert len(hold) == 3 and hold[0] == (0.0, 0.0) and hold[-1][1] == pytest.approx(-captured if captured else 1.8)


def test_dc_start_setup_probe_starts_at_the_old_level():
    probe, session = dfrtp_probe("dc")
    probe.reference(12.8e-9, 12.8e-9, "case")
    data = session.sources["vs_d"]
    print(f"data {data}")
    assert data[0] == (0.0, 0.0) and data[-1][1] == 1.8 and len(data) == 3
    assert len(session.sources["vs_clk"]) == 3


def test_edge_start_probe_keeps_its_priming_edge():
    probe, session = dfrtp_probe("edge")
    probe.reference(12.8e-9, 12.8e-9, "case")
    print(f"{len(session.sources['vs_clk'])} clock points from the edge start")
    assert len(session.sources["vs_clk"]) == 7
    with pytest.raises(modes.ProbeError, match="needs its setup edge"):
        probe.measure(None, 12.8e-9)
    with pytest.raises(modes.ProbeError, match="not 'cold'"):
        modes.FlipFlopProbe(RecordingSession(0.0, 1.8), attached(DFRTP), ELECTRICAL, 0.1, "D", start="cold")


def test_dc_start_side_inputs_sit_at_their_held_level():
    cell = attached(EDF)
    state = next(state for state in cell.side_states("DE") if dict(state.levels)["D"] == 1)
    capture = cell.capture("DE", state, 1)
    for start, points in (("edge", 3), ("dc", 1)):
        session = RecordingSession(capture.old * 1.8, capture.captured * 1.8)
        probe = modes.FlipFlopProbe(session, cell, ELECTRICAL, 0.1, "DE", side=state, start=start)
        probe.configure(2.5e-9, 2.5e-9, "A", 12.8e-9)
        probe.reference(12.8e-9, 12.8e-9, "case")
        print(f"{start} start: D {session.sources['vs_d']}")
        assert len(session.sources["vs_d"]) == points and session.sources["vs_d"][-1][1] == 1.8


def test_dc_start_search():
    probe = FakeProbe(bounded(100e-12, -50e-12))
    probe.start = "dc"
    placement = modes.place(probe, 0.5e-9, 1.5e-9, "A", "case")
    seen = []
    measure = probe.measure

    def without_setup(setup, hold, apart=False):
        seen.append((setup, hold))
        return measure(placement.fixed if setup is None else setup, hold, apart)

    probe.measure = without_setup
    found = modes.dc_start(probe, placement, "hold", -45e-12, "case")
    print(f"hold {found['value'] * 1e12:.2f} ps in {found['probes']} probes, t0 {found['reference'] * 1e12:.1f} ps")
    assert seen[0] == (None, placement.fixed)
    assert all(setup is None for setup, _ in seen)
    assert 0 <= found["value"] + 50e-12 < 0.1e-12
    assert found["probes"] == len(seen) == len(found["trace"]) + 1

    seen.clear()
    found = modes.dc_start(probe, placement, "setup", 60e-12, "case")
    print(f"setup {found['value'] * 1e12:.2f} ps in {found['probes']} probes")
    assert seen[0] == (placement.fixed, placement.fixed)
    assert all(hold == placement.fixed for _, hold in seen)
    assert 0 <= found["value"] - (100e-12 - 30e-12 / 0.8) < 0.1e-12

    print("an edge-start probe, an unknown edge or a missing estimate is refused")
    probe.start = "edge"
    with pytest.raises(modes.ProbeError, match="starts from the DC"):
        modes.dc_start(probe, placement, "hold", -45e-12, "case")
    probe.start = "dc"
    with pytest.raises(modes.ProbeError, match="no 'removal' edge"):
        modes.dc_start(probe, placement, "removal", -45e-12, "case")
    for estimate in (None, float("nan"), "1e-12"):
        with pytest.raises(modes.ProbeError, match="not a number"):
            modes.dc_start(probe, placement, "hold", estimate, "case")


def test_largest_move_in_both_orders():
    first = {"a_1": 1.60, "a_2": 1.78, "a_3": 0.42}
    second = {"a_1": 1.59, "a_2": 1.77, "a_3": 0.40}
    print("the largest move wins, whichever node comes first")
    assert modes.largest_move(first, second) == ("a_3", pytest.approx(-0.02))
    assert modes.largest_move(second, first) == ("a_3", pytest.approx(0.02))
    reordered = dict(reversed(list(first.items())))
    assert modes.largest_move(reordered, second)[0] == "a_3"
    second["a_1"] = 1.65
    assert modes.largest_move(first, second) == ("a_1", pytest.approx(0.05))

    print("a missing or garbled reading fails")
    with pytest.raises(modes.ProbeError, match="do not match"):
        modes.largest_move(first, {"a_1": 1.6, "a_2": 1.7})
    with pytest.raises(modes.ProbeError, match="do not match"):
        modes.largest_move({}, {})
    for garbled in (None, float("nan"), "1.6", True):
        with pytest.raises(modes.ProbeError, match="not a voltage"):
            modes.largest_move(first, {**second, "a_2": garbled})


def test_node_voltages_read_every_node():
    class Session:
        def measure(self, commands, names):
            self.commands = commands
            return {name: 0.1 * index for index, name in enumerate(names)}

    session = Session()
    found = modes.node_voltages(session, ["a_651_413", "a_27_47"], 20e-9)
    print(session.commands)
    assert found == {"a_651_413": 0.0, "a_27_47": 0.1}
    assert "v(xcell.a_651_413) at=2.000000000e-08" in session.commands


def test_node_figure_needs_the_edge_start_and_nodes():
    probe = FakeProbe(bounded(100e-12, -50e-12))
    placement = modes.place(probe, 0.5e-9, 1.5e-9, "A", "case")
    probe.start = "dc"
    with pytest.raises(modes.ProbeError, match="from the priming edge"):
        modes.node_figure(probe, placement, ["a_1"], "case")
    with pytest.raises(modes.ProbeError, match="from the priming edge"):
        modes.stored_state(probe, placement, ["a_1"], "case")
    probe.start = "edge"
    for empty in ([], None):
        with pytest.raises(modes.ProbeError, match="no internal nodes"):
            modes.node_figure(probe, placement, empty, "case")
        with pytest.raises(modes.ProbeError, match="no internal nodes"):
            modes.stored_state(probe, placement, empty, "case")


def test_start_node_sets():
    cell = attached(DFRTP)
    state = {"a_1283_21": 1.61, "a_1108_47": -0.02, "a_1270_413": 0.89, "a_1217_47": 0.91}
    found = modes.start_nodesets(cell, ELECTRICAL, "D", "A", state)
    print(found)
    assert found == {"q": 0.0, "xcell.a_1283_21": 1.8, "xcell.a_1108_47": 0.0, "xcell.a_1270_413": 0.0,
                     "xcell.a_1217_47": 1.8}
    assert modes.start_nodesets(cell, ELECTRICAL, "D", "B", state)["q"] == 1.8

    print("a missing state, a garbled reading or an unknown pairing fails")
    for empty in ({}, None):
        with pytest.raises(modes.ProbeError, match="no stored state"):
            modes.start_nodesets(cell, ELECTRICAL, "D", "A", empty)
    with pytest.raises(modes.ProbeError, match="not a voltage"):
        modes.start_nodesets(cell, ELECTRICAL, "D", "A", {"a_1": float("nan")})
    with pytest.raises(modes.ProbeError, match="unknown pairing"):
        modes.start_nodesets(cell, ELECTRICAL, "D", "C", state)
    with pytest.raises(modes.ProbeError, match="side states"):
        modes.start_nodesets(attached(EDF), ELECTRICAL, "DE", "A", state)


def test_internal_nodes_of_the_extracted_netlist(tmp_path):
    nodes = cells.internal_nodes(FIXTURES / f"{DFRTP}.spice", DFRTP)
    print(f"{len(nodes)} internal nodes: {nodes}")
    assert "a_651_413" in nodes and "a_1283_21" in nodes
    assert not {"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"} & set(nodes)
    assert len(nodes) == len(set(nodes))

    print("an element that cannot be read, a missing subcircuit or a missing .ends fails")
    cases = {
        "element": (".subckt nokit_cell A Y\nX0 A a_1 nokit_fet w=1\nQ1 a_1 Y A npn\n.ends\n", "cannot read"),
        "subckt": (".subckt other A Y\nC0 A Y 1e-15\n.ends\n", "no .subckt nokit_cell"),
        "ends": (".subckt nokit_cell A Y\nX0 A a_1 Y nokit_fet w=1\n", "no .ends"),
        "ports": (".subckt nokit_cell A Y\nC0 A Y 1e-15\n.ends\n", "no internal node"),
        "instance": (".subckt nokit_cell A Y\nX0 w=1\n.ends\n", "has no nodes"),
    }
    for name, (text, message) in cases.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        with pytest.raises(cells.CellError, match=message):
            cells.internal_nodes(path, "nokit_cell")
    with pytest.raises(cells.CellError, match="no such netlist"):
        cells.internal_nodes(tmp_path / "absent.spice", "nokit_cell")

    print("continuation lines and instance parameters are read")
    path = tmp_path / "joined.spice"
    path.write_text(".subckt nokit_cell A\n+ Y\nX0 A a_1\n+ a_2 Y nokit_fet w=1\n+ l=0.15\nC1 a_3 0 1e-15\n.ends\n")
    assert cells.internal_nodes(path, "nokit_cell") == ["a_1", "a_2", "a_3"]


def check_entry(move, pairing="A", mode="independent", edge="hold", error=None):
    entry = {"pin": "D", "pairing": pairing, "mode": mode, "edge": edge, "where": "study point",
             "clock_transition": 2.5e-9, "data_transition": 2.5e-9}
    if error:
        entry["error"] = error
        return entry
    baseline = -506.47e-12
    entry["relaxation"] = modes.movement(baseline, baseline + move, "relaxation")
    entry["convergence"] = modes.movement(baseline, baseline, "convergence")
    return entry


def test_trigger_just_past_the_limit():
    print("-0.051 ps triggers, -0.049 ps and +0.06 ps do not")
    assert job.permissive_moves([check_entry(-0.049e-12)]) == []
    assert job.permissive_moves([check_entry(0.06e-12)]) == []
    found = job.permissive_moves([check_entry(-0.051e-12)])
    assert len(found) == 1 and found[0]["move"] == pytest.approx(-0.051e-12, abs=1e-18)
    assert {key: found[0][key] for key in ("pairing", "mode", "edge")} == {
        "pairing": "A", "mode": "independent", "edge": "hold"}

    print("in both orders, one permissive move among others triggers")
    entries = [check_entry(0.06e-12, "B"), check_entry(-0.051e-12, "A", "dependent", "setup")]
    for ordered in (entries, entries[::-1]):
        found = job.permissive_moves(ordered)
        assert [(move["pairing"], move["mode"], move["edge"]) for move in found] == [("A", "dependent", "setup")]

    print("a check that ended in an error or holds no relaxation has no move")
    assert job.permissive_moves([check_entry(0, error="placement failed")]) == []
    convergence_only = check_entry(-1e-12)
    del convergence_only["relaxation"]
    assert job.permissive_moves([convergence_only]) == []

    print("a garbled relaxation check fails")
    for garbled in (None, float("nan"), "-1e-12", True):
        entry = check_entry(-1e-12)
        entry["relaxation"]["variant"] = garbled
        with pytest.raises(ValueError, match="not a number"):
            job.permissive_moves([entry])
    entry = check_entry(-1e-12)
    entry["relaxation"] = "moved"
    with pytest.raises(ValueError, match="not a number"):
        job.permissive_moves([entry])


RELATED = [0.01e-9, 2.5e-9, 5.0e-9]
CONSTRAINED = [0.01e-9, 2.5e-9, 5.0e-9]


class FakeWorkers:
    """Sessions of one DC-start deck, as probes that note their node sets."""

    opened = []

    def __init__(self, text, folder, count, prepare):
        self.text, self.count = text, count
        FakeWorkers.opened.append((folder.name, count, text))
        self.workers = [SimpleNamespace(start="dc", deck=text, name=f"{folder.name}/{number}")
                        for number in range(count)]
        self.commands, self.notes = 3 * count, {"note"}

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def history_job(folder, workers):
    found = Job.__new__(Job)
    found.cell = attached(DFRTP)
    found.corner_name = "ss_100C_1v60"
    found.netlist = FIXTURES / f"{DFRTP}.spice"
    found.folder = folder
    found.total, found.done, found.simulated, found.spent = 100, 0, 0, 0.0
    found.lock, found.workers = threading.Lock(), workers
    found.integrator = deck.PRODUCTION
    found.say = print
    found.centres = {"D": (1, 1)}
    found.journal = Journal(folder / "journal.jsonl", {"commit": "0123abcd4567", "deck": "case"})
    return found


def grid_points(missing=()):
    points = []
    for row, clock in enumerate(RELATED):
        for column, data in enumerate(CONSTRAINED):
            for pairing in ("A", "B"):
                point = {"pin": "D", "pairing": pairing, "row": row, "column": column,
                         "clock_transition": clock, "data_transition": data, "relaxed": 4e-9,
                         "fixed": 12.8e-9, "reference": 1.2e-9, "relax_probes": 3}
                for edge in ("setup", "hold"):
                    if (pairing, row, column, edge) not in missing:
                        point[edge] = {"value": (10 * row + column) * 1e-12 + (50e-12 if edge == "setup" else -500e-12)}
                points.append(point)
    return points


def stub_history(monkeypatch, fail=None):
    FakeWorkers.opened = []
    monkeypatch.setattr(job, "Workers", FakeWorkers)
    monkeypatch.setattr(deck, "build_deck", lambda cell, corner, netlist, nodesets=None: repr(nodesets))

    def dc_start(probe, placement, edge, estimate, where):
        if fail and fail(placement, edge):
            raise modes.ProbeError(f"{where}: planted failure")
        shift = -24.6e-12 if (placement.pairing, edge) == ("A", "hold") else -0.1e-12
        return {"value": estimate + shift, "reference": 1.241e-9, "probes": 12, "seconds": 0.5,
                "trace": [[estimate, "pass", 1.3e-9]], "deck": probe.deck}

    def node_figure(probe, placement, nodes, where):
        return {"fixed": placement.fixed, "node": "a_651_413", "at_fixed": 1.785, "at_eight_fixed": 1.770,
                "move": -0.015}

    def stored_state(probe, placement, nodes, where):
        return {"a_1283_21": 1.6 if placement.pairing == "A" else 0.0}

    monkeypatch.setattr(modes, "dc_start", dc_start)
    monkeypatch.setattr(modes, "node_figure", node_figure)
    monkeypatch.setattr(modes, "stored_state", stored_state)


@pytest.mark.parametrize("workers", [1, 3])
def test_history_of_a_pin_with_a_permissive_move(tmp_path, monkeypatch, workers):
    stub_history(monkeypatch, fail=lambda placement, edge: (placement.pairing, placement.clock_transition,
                                                            edge) == ("B", 5.0e-9, "setup"))
    found_job = history_job(tmp_path, workers)
    checks = [check_entry(-0.35e-12), check_entry(0.01e-12, "B")]
    points = grid_points(missing={("A", 0, 2, "hold")})
    entry, commands, notes = found_job._history(None, None, ELECTRICAL, 0.1, cells.Side(), "D", points, checks,
                                                RELATED, CONSTRAINED)
    print(f"{len(entry['points'])} points, {commands} commands, sessions {FakeWorkers.opened}")

    # one session or more per pairing, each on its pairing's node set
    opened = {name: count for name, count, _ in FakeWorkers.opened}
    assert opened == {"dc_start_D_A": max(1, (workers + 1) // 2), "dc_start_D_B": max(1, workers // 2)}
    assert commands == 3 * sum(opened.values()) and notes == {"note"}
    texts = {name: text for name, _, text in FakeWorkers.opened}
    assert "'q': 0.0" in texts["dc_start_D_A"] and "'q': 1.8" in texts["dc_start_D_B"]

    # the trigger, and the node figure of each pairing at the study point
    assert [move["pairing"] for move in entry["trigger"]] == ["A"]
    assert [figure["pairing"] for figure in entry["nodes"]] == ["A", "B"]
    assert all(figure["node"] == "a_651_413" and figure["clock_transition"] == 2.5e-9 for figure in entry["nodes"])

    # every grid point, pairing and edge in order, each searched on its own pairing's sessions
    order = [(point["pairing"], point["row"], point["column"], point["edge"]) for point in entry["points"]]
    assert order == [(pairing, row, column, edge) for pairing in ("A", "B") for row in range(3)
                     for column in range(3) for edge in ("setup", "hold")]
    for point in entry["points"]:
        where = (point["pairing"], point["row"], point["column"], point["edge"])
        if where == ("A", 0, 2, "hold"):
            assert "no written hold" in point["error"] and "dc_start" not in point
        elif where[0] == "B" and point["row"] == 2 and point["edge"] == "setup":
            assert "planted failure" in point["error"] and point["written"] is not None
        else:
            assert "error" not in point, point
            assert point["dc_start"] == pytest.approx(point["written"] + (-24.6e-12 if where[0::3] == ("A", "hold")
                                                                          else -0.1e-12))
            assert point["reference"] == 1.241e-9 and point["probes"] == 12
    assert len(entry["points"]) == 36

    # each search went through the journal
    keys = set(found_job.journal.entries)
    assert "D/A/2.5/2.5/dc_start_hold" in keys and "D/A/study/node_figure" in keys
    assert "D/B/study/stored_state" in keys
    for key, value in found_job.journal.entries.items():
        if "dc_start" in key:
            assert f"'q': {0.0 if key.split('/')[1] == 'A' else 1.8}" in value["deck"], key
    assert found_job.total == 100


def test_no_history_without_a_permissive_move(tmp_path, monkeypatch):
    stub_history(monkeypatch)
    found_job = history_job(tmp_path, 2)
    for checks in ([check_entry(-0.049e-12), check_entry(0.06e-12, "B")], []):
        found_job.total = 100
        entry, commands, notes = found_job._history(None, None, ELECTRICAL, 0.1, cells.Side(), "D", grid_points(),
                                                    checks, RELATED, CONSTRAINED)
        print(f"no entry, total {found_job.total}")
        assert entry is None and commands == 0 and FakeWorkers.opened == []
        assert found_job.total == 100 - job.history_count(RELATED, CONSTRAINED)
    assert job.history_count(RELATED, CONSTRAINED) == 3 * 3 * 4 + 4


def test_history_without_a_stored_state(tmp_path, monkeypatch):
    stub_history(monkeypatch)
    found_job = history_job(tmp_path, 2)
    points = grid_points()
    for point in points:
        if point["pairing"] == "B" and (point["row"], point["column"]) == (1, 1):
            del point["fixed"]
    entry, _, _ = found_job._history(None, None, ELECTRICAL, 0.1, cells.Side(), "D", points,
                                     [check_entry(-1e-12)], RELATED, CONSTRAINED)
    print(entry["nodes"][1]["error"])
    assert "no placement" in entry["nodes"][1]["error"] and "error" not in entry["nodes"][0]
    assert all("error" in point for point in entry["points"] if point["pairing"] == "B")
    assert all("error" not in point for point in entry["points"] if point["pairing"] == "A")
    assert [name for name, _, _ in FakeWorkers.opened] == ["dc_start_D_A"]


def test_history_with_an_unreadable_netlist(tmp_path, monkeypatch):
    stub_history(monkeypatch)
    found_job = history_job(tmp_path, 2)
    found_job.netlist = tmp_path / "absent.spice"
    entry, _, _ = found_job._history(None, None, ELECTRICAL, 0.1, cells.Side(), "D", grid_points(),
                                     [check_entry(-1e-12)], RELATED, CONSTRAINED)
    print(entry["nodes"][0]["error"])
    assert all("no such netlist" in figure["error"] for figure in entry["nodes"])
    assert all("no such netlist" in point["error"] for point in entry["points"])


def test_plan_counts_the_history_of_served_pins(monkeypatch):
    grids = {"D": (RELATED, CONSTRAINED)}
    for name, pin, served in ((DFRTP, "D", True), (EDF, "DE", False)):
        planned = Job.__new__(Job)
        planned.cell, planned.study, planned.plain = attached(name), True, None
        planned.centres = {pin: (1, 1)}
        with_history = planned._plan({pin: grids["D"]})
        with monkeypatch.context() as patched:
            patched.setattr(job, "history_count", lambda related, constrained: 0)
            without = planned._plan({pin: grids["D"]})
        print(f"{name} {pin}: {with_history} searches planned, {with_history - without} of them DC-start")
        assert with_history - without == (job.history_count(RELATED, CONSTRAINED) if served else 0)

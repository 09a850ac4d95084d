"""Side inputs held at each level, select pins and the larger constraint kept."""

import dataclasses
import threading
import time
from types import SimpleNamespace

import pytest

from itwin import cells, deck, modes
from itwin.job import ARCS, Job, larger
from itwin.journal import Journal
from conftest import CASES, FIXTURES
from test_modes import ELECTRICAL

SDF = "sky130_fd_sc_hd__sdfxtp_1"
EDF = "sky130_fd_sc_hd__edfxtp_1"
RELATED = [0.01e-9, 0.5e-9, 1.5e-9]
CONSTRAINED = [0.01e-9, 0.5e-9, 1.5e-9]


def attached(name, path="cells.toml"):
    cell = cells.load_cells(path)[name]
    return cells.attach_views(cell, FIXTURES / f"{name}.spice")


def side(**levels):
    prime = levels.pop("prime", {})
    return cells.Side(tuple(sorted(levels.items())), tuple(sorted(prime.items())))


# stored value before the capturing edge, captured value and the value an early hold edge gives,
# in pairing A (pin rises before the clock) and pairing B
CAPTURES = [
    (SDF, "D", side(SCE=0, SCD=0), (0, 1, 0), (1, 0, 1)),
    (SDF, "D", side(SCE=0, SCD=1), (0, 1, 0), (1, 0, 1)),
    (SDF, "SCD", side(SCE=1, D=0), (0, 1, 0), (1, 0, 1)),
    (SDF, "SCD", side(SCE=1, D=1), (0, 1, 0), (1, 0, 1)),
    (SDF, "SCE", side(D=0, SCD=1), (0, 1, 0), (1, 0, 1)),
    (SDF, "SCE", side(D=1, SCD=0), (1, 0, 1), (0, 1, 0)),
    (EDF, "D", side(DE=1), (0, 1, 0), (1, 0, 1)),
    (EDF, "DE", side(D=1, prime={"D": 0, "DE": 1}), (0, 1, 0), (0, 0, 1)),
    (EDF, "DE", side(D=0, prime={"D": 1, "DE": 1}), (1, 0, 1), (1, 1, 0)),
]


@pytest.mark.parametrize("name, pin, state, pairing_a, pairing_b", CAPTURES)
def test_side_states_and_captures(name, pin, state, pairing_a, pairing_b):
    cell = attached(name)
    print(f"{cell.short} {pin} ({state.label}): side states {[item.label for item in cell.side_states(pin)]}")
    assert state in cell.side_states(pin)
    for level, expected in ((1, pairing_a), (0, pairing_b)):
        found = cell.capture(pin, state, level)
        print(f"  pin {1 - level} to {level}: stored {found.old}, captured {found.captured}, "
              f"early hold {found.released}, {'still' if found.still else 'switching'}")
        assert (found.old, found.captured, found.released) == expected


def test_only_edfxtp_1_de_pairing_b_is_still():
    still = []
    for name in (SDF, EDF, "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dfbbn_1"):
        cell = attached(name)
        for pin in cell.constrained:
            for state in cell.side_states(pin):
                for pairing, (level, _, _) in deck.PAIRINGS.items():
                    if cell.capture(pin, state, level).still:
                        still.append((cell.short, pin, state.label, pairing))
    print(f"still arcs: {still}")
    assert still == [("edfxtp_1", "DE", "D=1 primed D=0,DE=1", "B"),
                     ("edfxtp_1", "DE", "D=0 primed D=1,DE=1", "B")]


def test_cells_without_sides_keep_one_empty_state():
    cell = attached("sky130_fd_sc_hd__dfrtp_4")
    print(f"dfrtp_4 D side states: {cell.side_states('D')}")
    assert cell.side_states("D") == [cells.Side()] and cell.side_states("D")[0].label == ""


@pytest.mark.parametrize("case, message", [
    ("level_two.toml", "must be 0 or 1, not 2"),
    ("boolean_level.toml", "must be 0 or 1, not False"),
    ("side_clock.toml", "sets CLK, which is the pin itself or the clock"),
    ("side_itself.toml", "sets D, which is the pin itself or the clock"),
    ("unconstrained.toml", "Q is not a constrained pin"),
    ("empty_list.toml", "must be a list of at least one side state"),
    ("not_a_table.toml", "is not a table of input levels"),
    ("repeated.toml", "repeats an earlier state"),
    ("test_cell_garbled.toml", "must give exactly ff and signal_type"),
])
def test_garbled_sides_fail_on_loading(case, message):
    print(f"{case}: must fail with '{message}'")
    with pytest.raises(cells.CellError, match=message):
        cells.load_cells(CASES / "sides" / case)


@pytest.mark.parametrize("case, name, message", [
    ("equal_sources.toml", SDF, "edge of SCE does not change the captured value"),
    ("scd_unselected.toml", SDF, "edge of SCD does not change the captured value"),
    ("unknown_input.toml", SDF, "side input SE of D is not an input"),
    ("unprimed.toml", EDF, "priming edge leaves the stored value unknown"),
    ("garbled_function.toml", EDF, "unclosed parenthesis"),
])
def test_sides_that_capture_nothing_fail_on_attaching(case, name, message):
    cell = cells.load_cells(CASES / "sides" / case)[name]
    print(f"{case}: must fail with '{message}'")
    with pytest.raises(cells.CellError, match=message):
        cells.attach_views(cell, FIXTURES / f"{name}.spice")


def test_missing_cell_entry_fails():
    print("a cell that cells.toml does not hold is not found")
    with pytest.raises(KeyError):
        cells.load_cells()["sky130_fd_sc_hd__nokit_1"]


@pytest.mark.parametrize("expression, values, expected", [
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 0}, 1),
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 1}, 0),
    ("(D&DE) | (IQ&!DE)", {"D": 1, "DE": 0, "IQ": None}, None),
    ("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 1, "IQ": None}, 0),
    ("D'+0", {"D": 1}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
])
def test_next_state_expressions(expression, values, expected):
    found = cells.evaluate(expression, values)
    print(f"{expression} at {values}: {found}")
    assert found == expected


@pytest.mark.parametrize("expression, message", [
    ("(D&DE", "unclosed parenthesis"),
    ("D&", "ends early"),
    ("D SCE", "stray 'SCE'"),
    ("D&SE", "names SE"),
])
def test_garbled_expressions_fail(expression, message):
    with pytest.raises(cells.CellError, match=message):
        cells.evaluate(expression, {"D": 1, "SCE": 0, "DE": 1})


def test_larger_per_entry_in_both_orders():
    first = [[1.0, -5.0, 3.0], [0.5, 0.2, -0.1]]
    second = [[2.0, -6.0, 3.5], [0.4, 0.3, -0.2]]
    expected = [[2.0, -5.0, 3.5], [0.5, 0.3, -0.1]]
    print(f"larger of {first} and {second}: {larger([first, second])}")
    assert larger([first, second]) == expected
    assert larger([second, first]) == expected
    with pytest.raises(ValueError):
        larger([first, [[1.0, 2.0]]])


class FakeProbe:
    def __init__(self, name):
        self.name = name
        self.count = 0
        self.integrator = deck.PRODUCTION
        self.side = None

    def use(self, state):
        self.side = state


def job_of(folder, cell):
    job = Job.__new__(Job)
    job.cell = cell
    job.corner_name = "tt_025C_1v80"
    job.total, job.done, job.simulated, job.spent = 0, 0, 0, 0.0
    job.lock, job.workers = threading.Lock(), 1
    job.say = print
    job.journal = Journal(folder / "journal.jsonl", {"commit": "0123abcd4567", "deck": "case"})
    return job


def stub(monkeypatch, shift, fail=None):
    """Searches whose result depends on the side state by shift(state, row, column)."""

    def place(probe, clock, data, pairing, where):
        return modes.Placement(clock, data, pairing, 1e-9, 2e-9, 3e-10, 4)

    def independent(probe, placement, edge, estimate, where):
        time.sleep(0.001)
        if fail and fail(probe.side, placement.pairing, edge):
            raise modes.ProbeError(f"{where}: planted failure")
        row, column = RELATED.index(placement.clock_transition), CONSTRAINED.index(placement.data_transition)
        value = 10e-12 * row + 1e-12 * column + shift(probe.side, row, column)
        return SimpleNamespace(result=value), []

    monkeypatch.setattr(modes, "place", place)
    monkeypatch.setattr(modes, "independent", independent)

    # the closed phase gets the stubbed search as well, so it gives the open hold again
    monkeypatch.setattr(modes, "closed", lambda probe, placement, where: dataclasses.replace(placement, previous=3e-9))


@pytest.mark.parametrize("workers", [1, 2])
def test_job_keeps_the_larger_side_per_entry(tmp_path, monkeypatch, workers):
    cell = attached(SDF)
    low, high = cell.side_states("SCE")

    # the first state is larger on even entries and the second on odd ones
    def shift(state, row, column):
        first_larger = (row + column) % 2 == 0
        return 5e-12 if (state == low) == first_larger else -5e-12

    stub(monkeypatch, shift)
    job = job_of(tmp_path, cell)
    probes = [FakeProbe(f"session {number}") for number in range(workers)]
    points, tables = job._constraints(probes, "SCE", RELATED, CONSTRAINED)
    assert len(tables) == len(ARCS) and all(table["status"] == "ok" for table in tables)
    for table in tables:
        by_side = {entry["levels"]["D"]: entry["values"] for entry in table["sides"]}
        print(f"{table['timing_type']} {table['kind']}: written {table['values']}, D=0 {by_side[0]}, D=1 {by_side[1]}")
        for row in range(len(RELATED)):
            for column in range(len(CONSTRAINED)):
                expected = 10e-12 * row + 1e-12 * column + 5e-12
                assert table["values"][row][column] == pytest.approx(expected, abs=1e-18)
                assert max(by_side[0][row][column], by_side[1][row][column]) == table["values"][row][column]
                assert min(by_side[0][row][column], by_side[1][row][column]) < table["values"][row][column]
    assert len(points) == len(RELATED) * len(CONSTRAINED) * 2 * 2
    assert {point["side"]["levels"]["D"] for point in points} == {0, 1}
    assert {point["criterion"] for point in points} == {"pushout"}


def test_a_failed_side_leaves_its_arc_out_by_name(tmp_path, monkeypatch):
    cell = attached(EDF)
    stored_one = cell.side_states("DE")[1]
    assert dict(stored_one.levels) == {"D": 0}

    # the hold of pairing B fails in one side state only
    stub(monkeypatch, lambda state, row, column: 0.0,
         fail=lambda state, pairing, edge: state == stored_one and pairing == "B" and edge == "hold")
    job = job_of(tmp_path, cell)
    points, tables = job._constraints([FakeProbe("session 0")], "DE", RELATED, CONSTRAINED)
    found = {(table["timing_type"], table["kind"]): table for table in tables}
    for key, table in found.items():
        print(f"{key}: {table['status']} {table.get('error', '')}")
    failed = found[("hold_rising", "rise_constraint")]
    assert failed["status"] == "error" and "D=0 primed D=1,DE=1" in failed["error"]
    assert "planted failure" in failed["error"]
    assert [table["status"] for key, table in found.items() if table is not failed] == ["ok"] * 3
    assert {entry["criterion"] for entry in failed["sides"]} == {"still"}
    assert {entry["criterion"] for entry in found[("setup_rising", "rise_constraint")]["sides"]} == {"pushout"}


def test_a_pin_with_several_side_states_needs_one_chosen():
    cell = attached(SDF)
    print("a probe of SCE without a side state is refused")
    with pytest.raises(modes.ProbeError, match="2 side states"):
        modes.FlipFlopProbe(None, cell, ELECTRICAL, 0.1, "SCE")
    probe = SimpleNamespace(cell=cell, pin="SCE")
    with pytest.raises(modes.ProbeError, match="is not one of its side states"):
        modes.FlipFlopProbe.use(probe, side(SCE=0, SCD=1))


def test_priming_levels_in_the_deck():
    window = deck.flip_flop_window(ELECTRICAL, 0.5e-9, 1.5e-9, 0.3e-9)
    change = deck.prime_time(window)
    print(f"priming changes at {change * 1e9:.4f} ns, clock falls at {window.clock_fall * 1e9:.4f} ns")
    assert window.priming_start + window.clock_ramp < change - deck.PRIME_RAMP
    assert change + deck.PRIME_RAMP < window.clock_fall

    # a side input held, or primed at the other level
    assert deck.side_points(ELECTRICAL, window, 1) == [(0.0, 1.8)]
    assert deck.side_points(ELECTRICAL, window, 0, prime=0) == [(0.0, 0.0)]
    points = deck.side_points(ELECTRICAL, window, 1, prime=0)
    assert [level for _, level in points] == [0.0, 0.0, 1.8]
    assert points[1][0] == pytest.approx(change - deck.PRIME_RAMP / 2)

    # the constrained pin primed high, then low, then its setup ramp up in pairing A
    t_capture = deck.capture_time(ELECTRICAL, window, "rise")
    first, second = deck.data_points(ELECTRICAL, window, t_capture, "A", 0.2e-9, 0.2e-9, prime=1)
    print(f"first source {first}")
    assert [level for _, level in first] == [1.8, 1.8, 0.0, 0.0, 1.8]
    assert first[3][0] > window.clock_fall
    plain = deck.data_points(ELECTRICAL, window, t_capture, "A", 0.2e-9, 0.2e-9)
    assert deck.data_points(ELECTRICAL, window, t_capture, "A", 0.2e-9, 0.2e-9, prime=0) == plain
    assert first[-2:] == plain[0][-2:] and second == plain[1]


class QuietSession:
    """Takes the commands of a session without simulating."""

    commands = 0
    notes = set()

    def __init__(self, *arguments, **options):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def run(self, text):
        pass


class QuietWorkers(QuietSession):
    def __init__(self, text, folder, count, prepare):
        self.workers = [prepare(QuietSession()) for _ in range(count)]


def test_job_run_starts_every_probe_in_a_side_state(tmp_path, monkeypatch):
    import itwin.job as job_module
    from itwin import delay
    cell = cells.load_cells()[EDF]
    seen = []

    def constraints(self, probes, pin, related, constrained):
        seen.append((pin, [probe.side for probe in probes]))
        return [], []

    monkeypatch.setattr(job_module, "Session", QuietSession)
    monkeypatch.setattr(job_module, "Workers", QuietWorkers)
    monkeypatch.setattr(delay, "pin_capacitance", lambda *arguments: {"rise": 1e-15, "fall": 1e-15})
    monkeypatch.setattr(Job, "_output_delays", lambda self, *arguments: [])
    monkeypatch.setattr(Job, "_constraints", constraints)
    job = Job(cell, "tt_025C_1v80", FIXTURES / f"{EDF}.spice", build=tmp_path, progress=print, workers=2)
    job.run()
    print(f"probes of each pin start in {seen}")
    assert seen == [("D", [side(DE=1)] * 2), ("DE", [cell.side_states("DE")[0]] * 2)]

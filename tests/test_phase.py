"""The phase of the data's previous edge: the opposite clock edge placed after the setup edge, the hold
searched in both phases with the larger written, and verify judging both."""

import dataclasses
import re
import tomllib
from types import SimpleNamespace

import pytest

from itwin import deck, grow, kit, modes, verify
from itwin.study import interpolate
from conftest import CASES, DFRTP, flop_session
from test_history import RecordingSession, attached
from test_workers import FakeProbe, job_in, stub_searches

# thresholds that differ by edge, so that a swapped edge or fraction changes every figure below
UNEVEN = deck.Electrical(vdd=1.8, input_threshold={"rise": 0.4, "fall": 0.7},
                         output_threshold={"rise": 0.5, "fall": 0.5},
                         slew_lower={"rise": 0.2, "fall": 0.2}, slew_upper={"rise": 0.8, "fall": 0.8},
                         slew_derate=1.0)
NS = 1e-9


def window():
    # clock ramp 1 ns, data ramp 2 ns, reach 20 ns: settle 2 ns, the opposite edge of the open phase
    # at 3.05 ns and the capturing ramp from 26.05 ns
    return deck.flip_flop_window(UNEVEN, 0.6 * NS, 1.2 * NS, 20 * NS)


def test_window_of_the_hand_calculation():
    found = window()
    assert (found.clock_ramp, found.data_ramp, found.clock_fall, found.capture_start) == pytest.approx(
        (1 * NS, 2 * NS, 3.05 * NS, 26.05 * NS), abs=1e-18)


@pytest.mark.parametrize("clock_edge, t_capture, start, levels", [
    # rising capture: it crosses 0.4 of the swing at 26.45 ns; the opposite (falling) ramp crosses 0.7
    # of VDD, 0.3 of its way down, so it starts 5 ns + 0.3 ns before that
    ("rise", 26.45, 21.15, (0.0, 1.8)),
    # falling capture: it crosses 0.7 of VDD, 0.3 of its way down, at 26.35 ns; the opposite (rising)
    # ramp crosses 0.4 of its way up, so it starts 5 ns + 0.4 ns before that
    ("fall", 26.35, 20.95, (1.8, 0.0)),
])
def test_opposite_edge_crosses_its_threshold_that_far_before_the_capture(clock_edge, t_capture, start, levels):
    points, crossing = deck.clock_points(UNEVEN, window(), clock_edge, opposite=5 * NS)
    print(points)
    idle, active = levels
    assert crossing == pytest.approx(t_capture * NS, abs=1e-18)
    assert points[3] == pytest.approx((start * NS, active), abs=1e-18)
    assert points[4] == pytest.approx(((start + 1) * NS, idle), abs=1e-18)

    # the open phase keeps the opposite edge right after the priming edge has settled
    open_points, _ = deck.clock_points(UNEVEN, window(), clock_edge)
    assert open_points[3] == pytest.approx((3.05 * NS, active), abs=1e-18)


@pytest.mark.parametrize("opposite, fails", [
    (23.1 * NS - 1e-14, False), (23.1 * NS + 1e-14, True),   # starts at the settled priming edge, 3.05 ns
    (1.1 * NS + 1e-14, False), (1.1 * NS - 1e-14, True),     # ends at the capturing ramp, 26.05 ns
])
def test_opposite_edge_stays_between_the_priming_and_capturing_edges(opposite, fails):
    if fails:
        with pytest.raises(deck.DeckError):
            deck.clock_points(UNEVEN, window(), "rise", opposite=opposite)
    else:
        deck.clock_points(UNEVEN, window(), "rise", opposite=opposite)


def test_a_clock_without_priming_edge_has_no_opposite_edge():
    with pytest.raises(deck.DeckError, match="no opposite edge"):
        deck.clock_points(UNEVEN, window(), "rise", priming=False, opposite=5 * NS)


@pytest.mark.parametrize("pairing, expected", [
    # F + 0.3 x clock ramp (the falling opposite edge) + the rising setup ramp after its 0.4 crossing + 0.3 ns
    ("A", 5 + 0.3 * 1 + 0.6 * 2 + 0.3),
    # the falling setup ramp crosses 0.7 of VDD 0.3 of its way down, so 0.7 of it follows
    ("B", 5 + 0.3 * 1 + 0.7 * 2 + 0.3),
])
def test_closed_distance_by_hand(pairing, expected):
    assert deck.closed_distance(UNEVEN, window(), pairing, "rise", 5 * NS) == pytest.approx(expected * NS, abs=1e-18)
    with pytest.raises(deck.DeckError, match="unknown pairing"):
        deck.closed_distance(UNEVEN, window(), "C", "rise", 5 * NS)


def closed_probe(pairing):
    old, captured = (0.0, 1.8) if pairing == "A" else (1.8, 0.0)
    session = RecordingSession(old, captured)
    probe = modes.FlipFlopProbe(session, attached(DFRTP), UNEVEN, 0.1, "D")
    probe.configure(0.6 * NS, 1.2 * NS, pairing, 20 * NS, opposite=5 * NS)
    return probe, session


@pytest.mark.parametrize("pairing", ["A", "B"])
def test_setup_edge_must_end_before_the_opposite_edge(pairing):
    previous = deck.closed_distance(UNEVEN, window(), pairing, "rise", 5 * NS)
    probe, session = closed_probe(pairing)

    # at the closed distance the setup ramp ends SKEW_MARGIN before the opposite ramp starts
    probe.measure(previous, 2 * NS, apart=True)
    setup_end = session.sources["vs_d"][-1][0]
    assert session.sources["vs_clk"][3][0] - setup_end == pytest.approx(deck.SKEW_MARGIN, abs=2e-15)

    # touching passes, 2 fs past fails
    probe.measure(previous - deck.SKEW_MARGIN, 2 * NS, apart=True)
    with pytest.raises(modes.ProbeError, match="after the opposite clock edge starts"):
        probe.measure(previous - deck.SKEW_MARGIN - 2e-15, 2 * NS, apart=True)


def test_farthest_setup_edge_starts_after_the_priming_edge_has_settled():
    probe, session = closed_probe("A")

    # at the reach of 20 ns the rising setup ramp starts 0.8 ns before its crossing at 6.45 ns, well
    # after the priming edge has settled at 3.05 ns; one femtosecond farther is refused
    probe.measure(20 * NS, 2 * NS, apart=True)
    assert session.sources["vs_d"][-2][0] == pytest.approx(5.65 * NS, abs=2e-15)
    with pytest.raises(deck.DeckError, match="outside the window's reach"):
        probe.measure(20 * NS + 1e-15, 2 * NS, apart=True)


def test_placement_holds_the_setup_edge_in_the_closed_phase():
    placement = modes.Placement(0.6 * NS, 1.2 * NS, "A", 4 * NS, 8 * NS, 300e-12, 4)
    closed = dataclasses.replace(placement, previous=11 * NS)
    assert (placement.phase, closed.phase) == ("open", "closed")
    assert placement.skews("hold", -1 * NS) == (8 * NS, -1 * NS)
    assert placement.skews("setup", 1 * NS) == (1 * NS, 8 * NS)
    assert closed.skews("hold", -1 * NS) == (11 * NS, -1 * NS)
    with pytest.raises(modes.ProbeError, match="no previous data edge"):
        closed.skews("setup", 1 * NS)

    # the closed window reaches the setup edge, and its opposite edge sits at F
    probe, _ = closed_probe("A")
    closed.configure(probe)
    assert (probe.window.reach, probe.opposite) == (11 * NS, 8 * NS)
    placement.configure(probe)
    assert (probe.window.reach, probe.opposite) == (8 * NS, None)


@pytest.mark.parametrize("previous, held", [(None, 8 * NS), (11 * NS, 11 * NS)])
def test_independent_hold_holds_the_setup_edge_of_its_phase(monkeypatch, previous, held):
    placement = modes.Placement(0.6 * NS, 1.2 * NS, "A", 4 * NS, 8 * NS, 300e-12, 4, previous)
    seen = {}

    def searched(probe, edge, fixed, reference, failing, passing, known, where, apart=False, **limits):
        seen.update(edge=edge, fixed=fixed, bracket=(failing, passing), apart=apart)
        return SimpleNamespace(result=failing), []

    monkeypatch.setattr(modes, "searched", searched)
    probe, _ = closed_probe("A")
    modes.independent(probe, placement, "hold", -1 * NS, "case")
    assert seen == {"edge": "hold", "fixed": held, "bracket": (-1 * NS - 10e-12, -1 * NS + 10e-12), "apart": True}


RELATED = [0.01e-9, 0.5e-9, 1.5e-9]
CONSTRAINED = [0.01e-9, 0.5e-9, 1.5e-9]


@pytest.mark.parametrize("shift", [2e-12, -2e-12])
def test_job_writes_the_larger_hold_of_the_two_phases(tmp_path, monkeypatch, shift):
    seen = {}
    stub_searches(monkeypatch, seen)

    # the closed phase lies above the open one on pairing A and below it on pairing B, or the other way
    opened = modes.independent

    def independent(probe, placement, edge, estimate, where):
        if placement.previous is None:
            return opened(probe, placement, edge, estimate, where)
        return SimpleNamespace(result=estimate + (shift if placement.pairing == "A" else -shift)), []

    monkeypatch.setattr(modes, "independent", independent)
    job = job_in(tmp_path, 1)
    points, tables = job._constraints([FakeProbe("session 0")], "D", RELATED, CONSTRAINED)
    for table in tables:
        if table["timing_type"] != "hold_rising":
            continue
        for row in range(len(RELATED)):
            for column in range(len(CONSTRAINED)):
                point = next(point for point in points if (point["pairing"], point["row"], point["column"])
                             == (table["pairing"], row, column))
                opened, closed = point["hold"]["value"], point["hold_closed"]["value"]
                assert closed - opened == pytest.approx(shift if table["pairing"] == "A" else -shift, abs=1e-16)
                assert table["values"][row][column] == max(opened, closed)


def test_a_failed_closed_search_fails_the_hold_table(tmp_path, monkeypatch):
    stub_searches(monkeypatch, {})

    opened = modes.independent

    def independent(probe, placement, edge, estimate, where):
        if placement.previous is None:
            return opened(probe, placement, edge, estimate, where)
        raise modes.ProbeError(f"{where}: planted failure")

    monkeypatch.setattr(modes, "independent", independent)
    job = job_in(tmp_path, 1)
    _, tables = job._constraints([FakeProbe("session 0")], "D", RELATED, CONSTRAINED)
    status = {(table["timing_type"], table["pairing"]): table["status"] for table in tables}
    assert status == {("setup_rising", "A"): "ok", ("setup_rising", "B"): "ok",
                      ("hold_rising", "A"): "error", ("hold_rising", "B"): "error"}


@pytest.mark.parametrize("closed_value, expected", [(-95e-12, -95e-12), (-105e-12, -100e-12)])
def test_grow_keeps_the_larger_hold_of_the_two_phases(monkeypatch, closed_value, expected):
    monkeypatch.setattr(modes, "closed", lambda probe, placement, where: placement)
    monkeypatch.setattr(modes, "independent", lambda probe, placement, edge, estimate, where, **limits: (
        SimpleNamespace(result=closed_value), []))
    assert grow.larger_hold(None, None, -100e-12, "case") == expected


class PhaseProbe:
    """Passes where the hold skew reaches the limit of the probe's phase."""

    def __init__(self, limits):
        self.limits = limits
        self.opposite = None
        self.count = 0
        self.degrade = 0.1

    def use(self, side):
        pass

    def configure(self, clock_transition, data_transition, pairing, reach, opposite=None):
        self.opposite = opposite

    def passes(self, setup, hold, reference, apart=False):
        self.count += 1
        passed = hold >= self.limits["closed" if self.opposite is not None else "open"]
        return modes.Outcome(passed, "pass" if passed else "no transition", 100e-12 if passed else None)


@pytest.mark.parametrize("open_limit, closed_limit, binding", [
    (-101e-12, -99e-12, "previous edge in the closed phase"),
    (-99e-12, -101e-12, ""),
])
def test_verify_takes_the_larger_crossing_of_the_two_phases(open_limit, closed_limit, binding):
    placement = modes.Placement(0.5e-9, 0.5e-9, "A", 1e-9, 2e-9, 100e-12, 4)
    closed = dataclasses.replace(placement, previous=3e-9)
    probe = PhaseProbe({"open": open_limit, "closed": closed_limit})
    found = verify.sweep_sides(probe, [(None, placement), (None, closed)], "hold", -100e-12, "case")
    print(found["difference"], found["binding"])
    assert found["binding"] == binding
    assert found["crossing_span"][1] == pytest.approx(max(open_limit, closed_limit), abs=0.5e-12)
    assert found["passed"]

    # the CI pair: the written value is the smaller limit minus 2.5 ps, so minus B fails in neither phase
    low = verify.sample_sides(probe, [(None, placement), (None, closed)], "hold",
                              min(open_limit, closed_limit) - 2.5e-12, "case")
    assert not low["passed"]
    high = verify.sample_sides(probe, [(None, placement), (None, closed)], "hold",
                               max(open_limit, closed_limit), "case")
    assert high["passed"]


BENCH = sorted((CASES / "phase").glob("*.toml"))


def bench_row(path):
    row = tomllib.loads(path.read_text())
    marks = [pytest.mark.xfail(reason=row["miss"], strict=True)] if "miss" in row else []
    return pytest.param(row, id=path.stem, marks=marks)


@pytest.mark.parametrize("row", [bench_row(path) for path in BENCH])
def test_direct_search_in_the_closed_phase_meets_the_written_table(row, tmp_path):
    """A direct run with the data's previous edge in the closed phase: the written value plus B
    passes and minus B fails, so the direct limit lies within B of the written table."""
    clock, data = row["clock_transition"] * NS, row["data_transition"] * NS
    library = kit.read_kit(row["corner"], [row["cell"]], path=row["library"], design_rules=False)
    table = next(table for table in library.cell(row["cell"]).tables(row["pin"], "CLK", row["timing_type"],
                                                                      row["kind"]))
    seconds = kit.in_seconds(table, library.header.time_unit)
    written = interpolate(seconds["index_1"], seconds["index_2"], seconds["values"], clock, data)
    with flop_session(row["corner"], tmp_path, row["cell"]) as (_, probe, _):
        placement = modes.place(probe, clock, data, row["pairing"], row["name"])
        closed = modes.closed(probe, placement, row["name"])
        found = verify.sample_value(probe, closed, "hold", written, row["name"])
    print(f"{row['name']}: written {written * 1e12:.2f} ps, plus B {found['runs']['plus']}, "
          f"minus B {found['runs']['minus']}")
    assert found["passed"], f"{row['name']}: the direct limit lies more than B from {written * 1e12:.2f} ps"


def test_every_bench_row_names_its_conditions():
    assert BENCH, "no bench rows under tests/cases/phase"
    for path in BENCH:
        row = tomllib.loads(path.read_text())
        missing = {"name", "cell", "corner", "library", "pin", "pairing", "timing_type", "kind",
                   "clock_transition", "data_transition"} - set(row)
        assert not missing, f"{path}: no {sorted(missing)}"
        assert re.fullmatch(r"[AB]", row["pairing"])

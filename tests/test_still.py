"""The still criterion, where the captured value is the one the output already holds."""

import pytest

from itwin import deck, modes
from conftest import flop_session
from test_modes import ELECTRICAL

EDF = "sky130_fd_sc_hd__edfxtp_1"
VDD = 1.8
BAND = 0.1 * VDD
JUST = 1e-4


@pytest.mark.parametrize("rail, high, low, passed", [
    # output low, rising towards VDD
    (0.0, BAND - JUST, 0.0, True),
    (0.0, BAND + JUST, 0.0, False),
    # output low, dipping below ground
    (0.0, 0.0, -BAND + JUST, True),
    (0.0, 0.0, -BAND - JUST, False),
    # output high, falling towards ground
    (VDD, VDD, VDD - BAND + JUST, True),
    (VDD, VDD, VDD - BAND - JUST, False),
    # output high, rising above VDD
    (VDD, VDD + BAND - JUST, VDD, True),
    (VDD, VDD + BAND + JUST, VDD, False),
])
def test_departure_from_the_rail(rail, high, low, passed):
    outcome = modes.still_outcome(high, low, rail, BAND)
    print(f"rail {rail} V, extremes {low:.4f} to {high:.4f} V, band {BAND:.2f} V: {outcome.reason}")
    assert outcome.passed is passed
    assert outcome.reason == ("pass" if passed else "departure")
    assert outcome.delay is None


class FakeSession:
    """Returns the values of one probe and keeps the commands it was sent."""

    def __init__(self, values):
        self.values = values
        self.sent = []

    def measure(self, commands, names):
        self.sent.append(commands)
        missing = [name for name in names if name not in self.values]
        if missing:
            raise modes.ProbeError(f"ngspice printed no {missing}")
        return {name: self.values[name] for name in names}


def window():
    return deck.flip_flop_window(ELECTRICAL, 0.5e-9, 0.5e-9, 0.3e-9)


@pytest.mark.parametrize("stored, high, low, passed", [
    (0, BAND - JUST, -0.01, True),
    (0, BAND + JUST, -0.01, False),
    (1, VDD + 0.01, VDD - BAND + JUST, True),
    (1, VDD + 0.01, VDD - BAND - JUST, False),
])
def test_judge_takes_the_still_criterion_when_the_value_is_kept(stored, high, low, passed):
    session = FakeSession({"qstart": VDD * stored, "qhigh": high, "qlow": low})
    frame = window()
    outcome = modes.judge(session, ELECTRICAL, 0.1, "q", stored, 1e-9, frame, ["tran"], "case", stored=stored)
    print(f"stored {stored}: {outcome}; sent {session.sent[0].splitlines()[-2:]}")
    assert outcome.passed is passed and outcome.delay is None
    assert f"from={deck.time_text(frame.capture_start)} to={deck.time_text(frame.stop)}" in session.sent[0]


def test_still_probe_away_from_its_old_level_is_an_error():
    session = FakeSession({"qstart": BAND + JUST, "qhigh": BAND + JUST, "qlow": 0.0})
    with pytest.raises(modes.ProbeError, match="not at its old level"):
        modes.judge(session, ELECTRICAL, 0.1, "q", 0, 1e-9, window(), ["tran"], "case", stored=0)


def test_still_probe_without_its_extremes_is_an_error():
    session = FakeSession({"qstart": 0.0, "qhigh": 0.01})
    with pytest.raises(modes.ProbeError, match="printed no"):
        modes.judge(session, ELECTRICAL, 0.1, "q", 0, 1e-9, window(), ["tran"], "case", stored=0)


class Outcomes:
    """A probe whose measure returns a given outcome, judged by the real passes."""

    degrade = 0.1
    cell = type("Cell", (), {"short": "case"})()
    pin = "DE"
    passes = modes.FlipFlopProbe.passes

    def __init__(self, outcome):
        self.outcome = outcome

    def measure(self, setup, hold, apart=False):
        return self.outcome


def test_passes_with_and_without_a_reference():
    print("a still pass needs no reference, a delay needs one")
    assert Outcomes(modes.Outcome(True, "pass")).passes(0.1e-9, 0.1e-9, None).passed
    assert not Outcomes(modes.Outcome(False, "departure")).passes(0.1e-9, 0.1e-9, None).passed
    with pytest.raises(modes.ProbeError, match="no reference delay"):
        Outcomes(modes.Outcome(True, "pass", 300e-12)).passes(0.1e-9, 0.1e-9, None)
    assert Outcomes(modes.Outcome(True, "pass", 330e-12)).passes(0, 0, 300e-12).passed
    assert Outcomes(modes.Outcome(True, "pass", 330.1e-12)).passes(0, 0, 300e-12).reason == "pushout"


@pytest.fixture(scope="module")
def enable_flop(tmp_path_factory):
    with flop_session("tt_025C_1v80", tmp_path_factory.mktemp("enable"), EDF) as (session, probe, electrical):
        yield session, probe.cell, electrical


@pytest.mark.parametrize("state", [0, 1])
def test_de_falling_late_departs_from_the_rail(enable_flop, state):
    session, cell, electrical = enable_flop
    side = cell.side_states("DE")[state]
    probe = modes.FlipFlopProbe(session, cell, electrical, 0.1, "DE", side=side)
    probe.configure(0.5e-9, 0.5e-9, "B", 1.5e-9)
    capture = probe.capture
    print(f"DE ({side.label}) pairing B: stored {capture.old}, captured {capture.captured}")
    assert capture.still

    # DE falls long before the clock and rises long after it: Q keeps its value
    kept = probe.passes(1.2e-9, 1.2e-9, None, apart=True)
    print(f"  setup 1.2 ns, hold 1.2 ns: {kept}")
    assert kept.passed and kept.delay is None

    # DE falls after the clock: D, opposite to Q, is captured
    late = probe.passes(-0.2e-9, 1.2e-9, None, apart=True)
    print(f"  setup -0.2 ns: {late}")
    assert not late.passed and late.reason == "departure"

    # DE rises again right at the clock: D is captured
    early = probe.passes(1.3e-9, -0.4e-9, None, apart=True)
    print(f"  hold -0.4 ns: {early}")
    assert not early.passed and early.reason == "departure"


def test_relaxed_skew_of_a_still_arc_is_its_first_pass(enable_flop):
    session, cell, electrical = enable_flop
    probe = modes.FlipFlopProbe(session, cell, electrical, 0.1, "DE", side=cell.side_states("DE")[0])
    relaxed = modes.relax(probe, 0.5e-9, 0.5e-9, "B", "DE pairing B")
    print(f"R {relaxed.skew * 1e12:.0f} ps in {relaxed.probes} probes, reference {relaxed.reference}")
    assert relaxed.reference is None and relaxed.probes == 1

"""Relaxed skew, step check and the pairing map, on synthetic probes."""

import pytest

from itwin import deck, job, modes

ELECTRICAL = deck.Electrical(vdd=1.8, input_threshold={"rise": 0.5, "fall": 0.5},
                             output_threshold={"rise": 0.5, "fall": 0.5},
                             slew_lower={"rise": 0.2, "fall": 0.2},
                             slew_upper={"rise": 0.8, "fall": 0.8}, slew_derate=1.0)


class FakeProbe:
    """Delay as a function of the setup skew alone, with a window like the real probe's."""

    def __init__(self, delay_of, degrade=0.1):
        self.delay_of = delay_of
        self.electrical = ELECTRICAL
        self.degrade = degrade
        self.window = None
        self.count = 0

    def configure(self, clock_transition, data_transition, pairing, reach, step=None):
        self.clock_transition, self.data_transition = clock_transition, data_transition
        self.window = deck.flip_flop_window(ELECTRICAL, clock_transition, data_transition, reach)

    def measure(self, setup, hold):
        self.count += 1
        delay = self.delay_of(setup, self.window.step)
        if delay is None:
            return modes.Outcome(False, "no transition")
        return modes.Outcome(True, "pass", delay)

    def passes(self, setup, hold, reference):
        outcome = self.measure(setup, hold)
        if outcome.passed and outcome.delay > (1 + self.degrade) * reference:
            return modes.Outcome(False, "pushout", outcome.delay)
        return outcome


def settling(tail):
    """Delay 300 ps plus a tail that halves with every doubling of the skew."""
    return lambda setup, step: 300e-12 + tail * (0.3e-9 / setup)


def test_relaxed_skew_converges():
    # the tail moves by 0.04 ps between 1.2 and 2.4 ns, below the 0.05 ps limit
    probe = FakeProbe(settling(0.32e-12))
    relaxed = modes.relax(probe, 0.01e-9, 0.01e-9, "A", "case")
    print(f"relaxed at {relaxed.skew * 1e12:.0f} ps after {relaxed.probes} probes")
    assert relaxed.skew == pytest.approx(1.2e-9)
    assert relaxed.reference == pytest.approx(300e-12 + 0.08e-12)
    assert probe.window.reach >= relaxed.skew


def test_relaxed_skew_past_the_doubling_limit():
    # the last doubling moves the delay by the tail over 2 ** RELAX_DOUBLINGS
    limit_tail = 0.05e-12 * 2 ** modes.RELAX_DOUBLINGS
    relaxed = modes.relax(FakeProbe(settling(limit_tail * 0.99)), 0.01e-9, 0.01e-9, "A", "case")
    assert relaxed.probes == modes.RELAX_DOUBLINGS + 1
    with pytest.raises(modes.ProbeError, match="still moves"):
        modes.relax(FakeProbe(settling(limit_tail * 1.01)), 0.01e-9, 0.01e-9, "A", "case")
    print("a tail just inside the limit converges at the last doubling, one just past is refused")


def test_relaxed_skew_that_fails():
    with pytest.raises(modes.ProbeError, match="fails at relaxed skews"):
        modes.relax(FakeProbe(lambda setup, step: None), 0.01e-9, 0.01e-9, "A", "case")


def knee(setup, step):
    """Pushout that grows as the setup shrinks below 100 ps, shifted by the step."""
    shift = 0.2 * step
    if setup + shift < 20e-12:
        return None
    return 300e-12 + max(0.0, 100e-12 - (setup + shift)) * 0.8


def test_step_check_measures_the_crossing():
    probe = FakeProbe(knee)
    probe.configure(0.5e-9, 0.5e-9, "A", 1e-9)
    step = probe.window.step
    # delay 330 ps where 0.8 * (100 ps - s - 0.2 step) = 30 ps
    crossing = lambda trial: 100e-12 - 30e-12 / 0.8 - 0.2 * trial
    check = job.step_check(probe, 0.5e-9, 0.5e-9, "A", 1e-9, crossing(step) + 0.05e-12)
    print(f"step {step * 1e12:.1f} ps, moved {check['moved'] * 1e12:.3f} ps")
    assert check["crossings"]["step"]["crossing"] == pytest.approx(crossing(step), abs=1e-16)
    assert check["crossings"]["half_step"]["crossing"] == pytest.approx(crossing(step / 2), abs=1e-16)
    assert check["moved"] == pytest.approx(0.1 * step, rel=1e-6)
    assert check["passed"] == (0.1 * step < 0.05e-12)


def test_step_check_limit_both_ways():
    probe = FakeProbe(knee)
    probe.configure(0.5e-9, 0.5e-9, "A", 1e-9)
    moved = 0.1 * probe.window.step
    setup = 100e-12 - 30e-12 / 0.8 - 0.2 * probe.window.step
    assert job.step_check(probe, 0.5e-9, 0.5e-9, "A", 1e-9, setup, limit=moved * 1.01)["passed"]
    assert not job.step_check(probe, 0.5e-9, 0.5e-9, "A", 1e-9, setup, limit=moved * 0.99)["passed"]


def test_pairings_match_the_liberty_tables():
    # a rise_constraint belongs to a rising data edge, in setup and in hold
    for (pairing, edge), (check, kind) in job.ARCS.items():
        captured, setup_edge, hold_edge = deck.PAIRINGS[pairing]
        data_edge = setup_edge if edge == "setup" else hold_edge
        assert check == edge
        assert kind == f"{data_edge}_constraint", (pairing, edge, kind)
    assert deck.PAIRINGS["A"][0] == 1 and deck.PAIRINGS["B"][0] == 0


def test_extrapolation_along_the_row():
    table = [[10e-12, 30e-12, None], [None, None, None]]
    axis = [0.01e-9, 0.5e-9, 1.5e-9]
    estimate = job._extrapolate(table, 0, 2, axis, axis)
    assert estimate == pytest.approx(30e-12 + 20e-12 / 0.49e-9 * 1.0e-9)
    assert job._extrapolate(table, 1, 0, axis, axis) == 10e-12
    assert job._extrapolate([[None]], 0, 0, axis, axis) is None

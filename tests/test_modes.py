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
        delay = self.delay_of(setup, hold, self.window.step)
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
    return lambda setup, hold, step: 300e-12 + tail * (0.3e-9 / setup)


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
        modes.relax(FakeProbe(lambda setup, hold, step: None), 0.01e-9, 0.01e-9, "A", "case")


def shifting(setup_shift, hold_shift):
    """Setup bound by pushout, hold by a lost value, both boundaries moving with the step."""
    def delay(setup, hold, step):
        if hold < -50e-12 + hold_shift * step:
            return None
        return 300e-12 + max(0.0, 100e-12 - (setup + setup_shift * step)) * 0.8
    return delay


def boundaries(probe, setup_shift, hold_shift):
    step = probe.window.step
    return {"setup": 100e-12 - 30e-12 / 0.8 - setup_shift * step,
            "hold": -50e-12 + hold_shift * step}


def test_step_check_finds_both_boundaries():
    probe = FakeProbe(shifting(0.02, 0.004))
    probe.configure(0.5e-9, 0.5e-9, "A", 1e-9)
    step = probe.window.step
    reference = probe.measure(1e-9, 1e-9).delay
    count = probe.count
    check = job.step_check(probe, 0.5e-9, 0.5e-9, "A", 1e-9, reference, boundaries(probe, 0.02, 0.004))
    print(f"{probe.count - count} probes, one of them the reference at half the step")
    print(f"step {step * 1e12:.1f} ps, moved {check['edges']['setup']['moved'] * 1e12:.3f} and "
          f"{check['edges']['hold']['moved'] * 1e12:.3f} ps")
    assert check["edges"]["setup"]["moved"] == pytest.approx(0.01 * step, abs=0.02e-12)
    assert check["edges"]["hold"]["moved"] == pytest.approx(0.002 * step, abs=0.02e-12)
    assert check["moved"] == check["edges"]["setup"]["moved"]
    assert probe.window.step == step


@pytest.mark.parametrize("shifts", [(0.02, 0.004), (0.004, 0.02)])
def test_step_check_takes_the_larger_move(shifts):
    # the larger of the two moves decides, whichever edge has it
    probe = FakeProbe(shifting(*shifts))
    probe.configure(0.5e-9, 0.5e-9, "A", 1e-9)
    larger = 0.01 * probe.window.step
    found = boundaries(probe, *shifts)
    reference = probe.measure(1e-9, 1e-9).delay
    check = job.step_check(probe, 0.5e-9, 0.5e-9, "A", 1e-9, reference, found)
    assert check["moved"] == pytest.approx(larger, abs=0.02e-12)
    assert job.step_check(probe, 0.5e-9, 0.5e-9, "A", 1e-9, reference, found,
                          limit=larger + 0.03e-12)["passed"]
    assert not job.step_check(probe, 0.5e-9, 0.5e-9, "A", 1e-9, reference, found,
                              limit=larger - 0.03e-12)["passed"]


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

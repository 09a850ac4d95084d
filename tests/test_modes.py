"""Relaxed skew, placement, the checks and the pairing map, on synthetic probes."""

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
        self.integrator = deck.PRODUCTION
        self.window = None
        self.count = 0
        self.skews = []

    def configure(self, clock_transition, data_transition, pairing, reach):
        self.clock_transition, self.data_transition = clock_transition, data_transition
        self.pairing = pairing
        self.window = deck.flip_flop_window(ELECTRICAL, clock_transition, data_transition, reach)

    def measure(self, setup, hold, apart=False):
        # the real deck refuses what it would refuse in a probe
        t_capture = deck.capture_time(ELECTRICAL, self.window, "rise")
        deck.data_points(ELECTRICAL, self.window, t_capture, self.pairing, setup, hold, apart)
        self.count += 1
        self.skews.append((setup, hold))
        delay = self.delay_of(setup, hold, self.integrator)
        if delay is None:
            return modes.Outcome(False, "no transition")
        return modes.Outcome(True, "pass", delay)

    passes = modes.FlipFlopProbe.passes
    reference = modes.FlipFlopProbe.reference


def settling(tail):
    """Delay 300 ps plus a tail that halves with every doubling of the skew."""
    return lambda setup, hold, integrator: 300e-12 + tail * (0.3e-9 / setup)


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
    with pytest.raises(modes.ProbeError, match="fails at relaxed skews .* the last of"):
        modes.relax(FakeProbe(lambda setup, hold, integrator: None), 0.01e-9, 0.01e-9, "A", "case")


def test_relaxed_skew_beyond_a_setup_larger_than_the_first_skew():
    # a setup of 400 ps: the first skew of 300 ps fails, 600 ps passes, and the tail settles after it
    def delay(setup, hold, integrator):
        return None if setup < 400e-12 else 300e-12 + 0.32e-12 * (0.3e-9 / setup)

    probe = FakeProbe(delay)
    relaxed = modes.relax(probe, 0.01e-9, 0.01e-9, "A", "case")
    print(f"relaxed at {relaxed.skew * 1e12:.0f} ps after {relaxed.probes} probes, the first failing")
    assert probe.skews[0][0] == pytest.approx(300e-12)
    assert relaxed.skew == pytest.approx(1.2e-9)
    assert relaxed.probes == 4

    # just past the limit: the setup lies beyond the last doubling
    last = modes.RELAX_START * 2 ** modes.RELAX_DOUBLINGS
    with pytest.raises(modes.ProbeError, match="fails at relaxed skews"):
        modes.relax(FakeProbe(lambda setup, hold, integrator: None if setup < last * 1.01 else 300e-12),
                    0.01e-9, 0.01e-9, "A", "case")


def test_relaxed_skew_that_fails_after_passing():
    def delay(setup, hold, integrator):
        return 300e-12 + 1e-12 * (0.3e-9 / setup) if setup < 1e-9 else None

    with pytest.raises(modes.ProbeError, match="after passing at 600 ps"):
        modes.relax(FakeProbe(delay), 0.01e-9, 0.01e-9, "A", "case")


def bounded(setup_at, hold_at, setup_shift=0.0, hold_shift=0.0, reach_tail=0.0):
    """Setup bound by pushout, hold by a lost value, both limits moved by the integrator's TMAX
    and, through reach_tail, by how far away the other edge sits."""
    def delay(setup, hold, integrator):
        shift = integrator.tmax / deck.PRODUCTION.tmax
        if hold < hold_at + hold_shift * shift + reach_tail / setup:
            return None
        return 300e-12 + max(0.0, setup_at + setup_shift * shift + reach_tail / hold - setup) * 0.8
    return delay


def test_placement_keeps_the_ramps_apart():
    probe = FakeProbe(bounded(100e-12, -50e-12))
    placement = modes.place(probe, 0.5e-9, 1.5e-9, "A", "case")
    data_ramp = 1.5e-9 / 0.6
    cold = -(0.5e-9 / 0.6 + data_ramp + modes.RELAX_START)
    print(f"R {placement.relaxed * 1e12:.0f} ps, F {placement.fixed * 1e12:.0f} ps")
    assert placement.fixed == pytest.approx(data_ramp - cold)
    assert placement.fixed > placement.relaxed
    assert probe.skews[-1] == (placement.fixed, placement.fixed)

    # every probe of both searches keeps the ramps apart, down to the cold failing end
    for edge, limit in (("setup", 100e-12 - 30e-12 / 0.8), ("hold", -50e-12)):
        found, _ = modes.independent(probe, placement, edge, None, "case")
        assert 0 <= found.result - limit < 0.1e-12
        print(f"{edge} {found.result * 1e12:.2f} ps")
    probed = [pair for pair in probe.skews]
    assert min(setup + hold for setup, hold in probed) >= data_ramp - 1e-15


def test_dependent_reference_apart():
    probe = FakeProbe(bounded(100e-12, -50e-12))
    placement = modes.place(probe, 0.5e-9, 1.5e-9, "A", "case")
    data_ramp = 1.5e-9 / 0.6

    print("the relaxed end sits at F where that keeps a data ramp from the restrained edge")
    end, _ = modes.dependent_reference(probe, placement, "setup", -50e-12, "case")
    assert end == placement.fixed
    assert probe.skews[-1] == (end, -50e-12)

    print("and a data ramp beyond a restrained edge far below the cold failing end")
    far = -(placement.fixed - data_ramp) - 400e-12
    end, _ = modes.dependent_reference(probe, placement, "hold", far, "case")
    assert end == pytest.approx(data_ramp - far)
    assert probe.skews[-1] == (far, end)

    print("a reference probe whose ramps would overlap is refused")
    with pytest.raises(deck.DeckError, match="overlap"):
        modes.dependent_reference(probe, placement, "setup", -50e-12, "case", relaxed_end=data_ramp)


@pytest.mark.parametrize("tail, side", [(0.0, "none"), (0.8e-21, "permissive"), (-0.8e-21, "restrictive")])
def test_relaxation_check_sees_a_near_edge(tail, side):
    # a hold limit that falls by 0.1 ps when the setup edge goes from F to 2F is the cell's memory of
    # the data's last edge and passes; one that rises by as much is caught
    probe = FakeProbe(bounded(100e-12, -50e-12, reach_tail=tail))
    placement = modes.place(probe, 0.5e-9, 1.5e-9, "A", "case")
    found, _ = modes.independent(probe, placement, "hold", None, "case")
    baseline, _ = modes.fine(probe, placement, "independent", "hold", found.result)
    doubled, count = modes.fine(probe, placement, "independent", "hold", found.result, distance=2.0)
    check = modes.movement(baseline, doubled, "relaxation")
    print(f"tail {tail}: moved {check['move'] * 1e12:+.3f} ps ({check['side']}) in {count} probes")
    assert check["move"] == pytest.approx(-tail / placement.fixed / 2, abs=0.011e-12)
    assert check["moved"] == pytest.approx(abs(check["move"]))
    assert check["side"] == side or (tail == 0.0 and check["moved"] < 0.011e-12)
    assert check["passed"] == (side != "restrictive")


def test_convergence_check_tightens_every_knob():
    seen = []

    def delay(setup, hold, integrator):
        seen.append(integrator)
        return bounded(100e-12, -50e-12, setup_shift=0.12e-12)(setup, hold, integrator)

    probe = FakeProbe(delay)
    placement = modes.place(probe, 0.5e-9, 1.5e-9, "A", "case")
    found, _ = modes.independent(probe, placement, "setup", None, "case")
    baseline, _ = modes.fine(probe, placement, "independent", "setup", found.result)
    tight, _ = modes.fine(probe, placement, "independent", "setup", found.result,
                          integrator=probe.integrator.tighter())
    check = modes.movement(baseline, tight, "convergence")
    print(f"moved {check['move'] * 1e12:+.3f} ps")
    assert check["moved"] == pytest.approx(0.06e-12, abs=0.011e-12) and not check["passed"]
    assert seen[-1] == deck.PRODUCTION.tighter() and probe.integrator == deck.PRODUCTION


def test_movement_limit():
    print("relaxation: restrictive just past and just inside 0.05 ps fails and passes")
    found = modes.movement(100e-12, 100e-12 + 0.051e-12, "relaxation")
    assert not found["passed"] and found["side"] == "restrictive"
    assert found["move"] == pytest.approx(0.051e-12)
    assert modes.movement(100e-12, 100e-12 + 0.049e-12, "relaxation")["passed"]

    print("relaxation: permissive just past and just inside 0.05 ps both pass, the first reported as permissive")
    found = modes.movement(100e-12, 100e-12 - 0.051e-12, "relaxation")
    assert found["passed"] and found["side"] == "permissive"
    assert found["move"] == pytest.approx(-0.051e-12) and found["moved"] == pytest.approx(0.051e-12)
    found = modes.movement(100e-12, 100e-12 - 0.049e-12, "relaxation")
    assert found["passed"] and found["side"] == "permissive"
    assert modes.movement(0.0, 0.0, "relaxation")["side"] == "none"

    print("convergence: just past and just inside 0.05 ps, in both directions")
    for first, second in ((0.0, 0.051e-12), (0.051e-12, 0.0)):
        assert not modes.movement(first, second, "convergence")["passed"]
    for first, second in ((0.0, 0.049e-12), (0.049e-12, 0.0)):
        assert modes.movement(first, second, "convergence")["passed"]
    assert modes.movement(100e-12, 100e-12 - 0.051e-12, "convergence")["side"] == "permissive"

    print("a missing or garbled value, or an unknown check, fails")
    for garbled in (None, "0.01", float("nan"), True):
        with pytest.raises(modes.ProbeError, match="not a number"):
            modes.movement(0.0, garbled, "relaxation")
        with pytest.raises(modes.ProbeError, match="not a number"):
            modes.movement(garbled, 0.0, "convergence")
    with pytest.raises(modes.ProbeError, match="not one of relaxation, convergence"):
        modes.movement(0.0, 0.0, "relaxed")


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


def test_baseline_takes_the_known_reference():
    probe = FakeProbe(bounded(100e-12, -50e-12))
    placement = modes.place(probe, 0.5e-9, 1.5e-9, "A", "case")
    found, _ = modes.independent(probe, placement, "setup", None, "case")
    again, simulated = modes.fine(probe, placement, "independent", "setup", found.result)
    known, reused = modes.fine(probe, placement, "independent", "setup", found.result,
                               reference=placement.reference)
    print(f"{simulated} probes with the reference simulated again, {reused} with it taken")
    assert known == again and reused == simulated - 1

    print("the same for a dependent value at its own relaxed end")
    value = modes.dependent(probe, placement, "hold", found.result, -50e-12, "case")
    again, simulated = modes.fine(probe, placement, "dependent", "hold", value["value"], found.result,
                                  relaxed_end=value["relaxed_end"])
    known, reused = modes.fine(probe, placement, "dependent", "hold", value["value"], found.result,
                               relaxed_end=value["relaxed_end"], reference=value["reference"])
    assert known == again and reused == simulated - 1


def test_placement_sits_one_doubling_beyond_r():
    # with a fast data ramp and a slow settling tail, R lies beyond the clearance below the cold end,
    # so F is twice R and t0 is simulated there once more
    probe = FakeProbe(settling(3e-12))
    placement = modes.place(probe, 0.01e-9, 0.01e-9, "A", "case")
    print(f"R {placement.relaxed * 1e12:.0f} ps, F {placement.fixed * 1e12:.0f} ps, {probe.count} probes")
    assert placement.fixed == modes.SETTLE_FACTOR * placement.relaxed
    assert probe.count == placement.probes

    # with a slow data ramp the clearance below the cold end sets F, beyond twice R
    probe = FakeProbe(settling(3e-12))
    placement = modes.place(probe, 0.01e-9, 5.0e-9, "A", "case")
    clearance = deck.clearance(probe.electrical, "A", probe.window.data_ramp) - modes.cold_failing(probe)
    print(f"R {placement.relaxed * 1e12:.0f} ps, F {placement.fixed * 1e12:.0f} ps, clearance {clearance * 1e12:.0f} ps")
    assert placement.fixed == pytest.approx(max(2 * placement.relaxed, clearance))
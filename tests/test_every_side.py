"""A pin probed in every side state at once, and the still criterion against a restrained edge."""

from types import SimpleNamespace

import pytest

from itwin import cells, deck, modes
from test_modes import ELECTRICAL, FakeProbe
from test_verify import setup_limit

PS = 1e-12
BAND = 0.1 * ELECTRICAL.vdd
JUST = 1e-4


class SideProbe(FakeProbe):
    """A synthetic flop whose setup limit depends on its side state, counting runs per side state."""

    def __init__(self, limits):
        super().__init__(None)
        self.limits = limits
        self.cell = SimpleNamespace(short="casecell_ff")
        self.pin = "D"
        self.runs = {label: 0 for label in limits}
        self.side = None

    def use(self, side):
        self.side = side
        self.delay_of = setup_limit(self.limits[side.label])

    def measure(self, setup, hold, apart=False):
        self.runs[self.side.label] += 1
        return super().measure(setup, hold, apart)


def sides(*labels):
    return [cells.Side(levels=(("SCD", int(label)),)) for label in labels]


def every(limits, order):
    probe = SideProbe({f"SCD={label}": limit for label, limit in limits.items()})
    combined = modes.EverySide(probe, sides(*order))
    combined.configure(0.01e-9, 0.01e-9, "A", 2e-9)
    return probe, combined


@pytest.mark.parametrize("order", [("0", "1"), ("1", "0")])
def test_the_searched_limit_is_the_largest_over_the_side_states(order):
    for limits in ({"0": 100 * PS, "1": 90 * PS}, {"0": 90 * PS, "1": 100 * PS}):
        probe, combined = every(limits, order)
        reference = combined.reference(1e-9, 1e-9, "case")
        assert set(reference) == {"SCD=0", "SCD=1"}
        found, _ = modes.searched(combined, "setup", 1e-9, reference, 50 * PS, 1e-9, {}, "case")

        # each side state searched on its own, against its own reference
        alone = {}
        for side in combined.sides:
            probe.use(side)
            alone[side.label], _ = modes.searched(probe, "setup", 1e-9, reference[side.label], 50 * PS,
                                                  1e-9, {}, "case")
        print(f"limits {limits}, order {order}: found {found.result / PS:.2f} ps, alone "
              + ", ".join(f"{label} {value.result / PS:.2f} ps" for label, value in alone.items()))
        larger = max(alone.values(), key=lambda value: value.result).result
        smaller = min(alone.values(), key=lambda value: value.result).result
        assert larger - smaller > 9 * PS
        assert found.result == pytest.approx(larger, abs=0.1 * PS)

        # the found skew passes in both side states, 0.2 ps less fails in the larger one
        for side in combined.sides:
            probe.use(side)
            assert probe.passes(found.result, 1e-9, reference[side.label]).passed
        assert not combined.passes(found.result - 0.2 * PS, 1e-9, reference).passed


def test_the_side_state_that_failed_last_runs_first():
    probe, combined = every({"0": 100 * PS, "1": 90 * PS}, ("1", "0"))
    reference = combined.reference(1e-9, 1e-9, "case")
    probe.runs = {label: 0 for label in probe.runs}

    # a failure in SCD=0 puts it first, so the next failing probe costs one run
    outcome = combined.passes(95 * PS, 1e-9, reference)
    assert not outcome.passed and outcome.reason.endswith("(SCD=0)")
    assert probe.runs == {"SCD=1": 1, "SCD=0": 1}
    combined.passes(95 * PS, 1e-9, reference)
    assert probe.runs == {"SCD=1": 1, "SCD=0": 2}

    # a passing probe runs every side state and keeps the longest delay
    outcome = combined.passes(200 * PS, 1e-9, reference)
    assert outcome.passed and probe.runs == {"SCD=1": 2, "SCD=0": 3}
    print("a failing probe after the first costs one run, a passing one a run per side state")


def test_a_reference_that_does_not_name_every_side_state_fails():
    _, combined = every({"0": 100 * PS, "1": 90 * PS}, ("0", "1"))
    for garbled in ({"SCD=0": 300 * PS}, {"SCD=0": 300 * PS, "SCD=1": 300 * PS, "SCD=2": 300 * PS},
                    300 * PS, None):
        with pytest.raises(modes.ProbeError, match="does not name the side states"):
            combined.passes(200 * PS, 1e-9, garbled)
    with pytest.raises(modes.ProbeError, match="no side states to combine"):
        modes.EverySide(SideProbe({}), [cells.Side()])
    with pytest.raises(modes.ProbeError, match="not distinct"):
        modes.EverySide(SideProbe({}), sides("0", "0"))


class StillProbe(FakeProbe):
    """A synthetic still output: each data edge near the clock moves it off its rail by k per ps,
    the setup edge inside its limit and the hold edge inside its own, and the two add up."""

    def __init__(self, setup_limit, hold_limit, slope=0.01 / PS):
        super().__init__(None)
        self.setup_limit, self.hold_limit, self.slope = setup_limit, hold_limit, slope

    def measure(self, setup, hold, apart=False):
        self.count += 1
        departure = (max(0.0, self.setup_limit - setup) + max(0.0, self.hold_limit - hold)) * self.slope
        return modes.still_outcome(departure, 0.0, 0.0, BAND)


def test_a_still_probe_is_allowed_p_times_swing_on_top_of_its_reference_departure():
    probe = StillProbe(100 * PS, 50 * PS)
    probe.configure(0.01e-9, 0.01e-9, "A", 2e-9)

    # against no reference the band is absolute, just inside and just past it
    inside = 50 * PS - (BAND - JUST) / probe.slope
    past = 50 * PS - (BAND + JUST) / probe.slope
    assert probe.passes(1e-9, inside, None).passed
    assert not probe.passes(1e-9, past, None).passed

    # against a reference departure of 0.05 V the output may move 0.05 V plus the band
    reference = probe.reference(1e-9, 45 * PS, "case", departure=True)
    assert reference == {"departure": pytest.approx(0.05)}
    for hold, setup, passed in ((45 * PS, 100 * PS - (BAND - JUST) / probe.slope, True),
                                (45 * PS, 100 * PS - (BAND + JUST) / probe.slope, False)):
        assert probe.passes(setup, hold, reference).passed is passed
    assert probe.reference(1e-9, 45 * PS, "case") is None

    # a restrained edge just past its own limit still gives a reference, one that flips the value does not
    past = 50 * PS - (BAND + JUST) / probe.slope
    assert probe.reference(1e-9, past, "case", departure=True)["departure"] == pytest.approx(BAND + JUST)
    with pytest.raises(modes.ProbeError, match="fails"):
        probe.reference(1e-9, past, "case")
    flipped = 50 * PS - 0.5 * ELECTRICAL.vdd / probe.slope
    with pytest.raises(modes.ProbeError, match="fails"):
        probe.reference(1e-9, flipped, "case", departure=True)
    print("a still probe passes within p x swing of its reference departure and fails just past it")

    for garbled in ({"departure": "0.05"}, {"departure": float("nan")}, {"delay": 0.05}, 0.05):
        with pytest.raises(modes.ProbeError, match="departure|not a departure"):
            probe.passes(1e-9, 45 * PS, garbled)


def test_a_dependent_setup_of_a_still_edge_does_not_follow_where_the_hold_bisection_stopped():
    # The restrained hold at its independent limit already moves the output by up to p x swing, and
    # the bisection leaves it anywhere in the last 0.1 ps. Judged on top of the restrained edge's own
    # departure the dependent setup stays put; judged against the bare band it follows the hold.
    probe = StillProbe(100 * PS, 50 * PS)
    probe.configure(0.01e-9, 0.01e-9, "A", 2e-9)
    limit = 50 * PS - BAND / probe.slope
    found = {}
    for judged in ("departure", "band"):
        for stopped in (0.0, 0.1 * PS):
            reference = (probe.reference(1e-9, limit + stopped, "case", departure=True)
                         if judged == "departure" else None)
            result, _ = modes.searched(probe, "setup", limit + stopped, reference, 0.0, 1e-9, {}, "case",
                                       tolerance=0.01 * PS)
            found[(judged, stopped)] = result.result
            print(f"{judged}: hold {stopped / PS:.1f} ps inside its limit, dependent setup "
                  f"{result.result / PS:.3f} ps")
    assert found[("departure", 0.0)] == pytest.approx(100 * PS - BAND / probe.slope, abs=0.02 * PS)
    assert abs(found[("departure", 0.1 * PS)] - found[("departure", 0.0)]) < 0.02 * PS
    assert abs(found[("band", 0.1 * PS)] - found[("band", 0.0)]) > 0.05 * PS


def test_the_study_starts_from_the_larger_values_over_the_side_states(tmp_path, monkeypatch):
    import threading

    from itwin.job import Job
    from itwin.journal import Journal

    states = sides("0", "1")
    job = Job.__new__(Job)
    job.cell = SimpleNamespace(name="casecell_ff", side_states=lambda pin: states)
    job.corner_name = "tt_025C_1v80"
    job.total, job.done, job.simulated, job.spent = 0, 0, 0, 0.0
    job.lock, job.workers = threading.Lock(), 1
    job.say = lambda text: None
    job.journal = Journal(tmp_path / "journal.jsonl", {"commit": "case"})
    references = []
    monkeypatch.setattr(modes.EverySide, "reference",
                        lambda self, setup, hold, where, departure=False: references.append((setup, hold))
                        or {side.label: 300 * PS for side in self.sides})

    def point(side, setup, hold, fixed):
        return {"pin": "D", "pairing": "A", "row": 0, "column": 0, "clock_transition": 0.5e-9,
                "data_transition": 0.5e-9, "side": side.describe(), "setup": {"value": setup * PS},
                "hold": {"value": hold * PS}, "relaxed": fixed / 2 * PS, "fixed": fixed * PS, "relax_probes": 3}

    # setup larger in one side state, hold and F in the other, in both orders
    first, second = point(states[0], 120, -10, 1000), point(states[1], 90, 25, 1400)
    for order in ([first, second], [second, first]):
        references.clear()
        job.journal = Journal(tmp_path / f"journal{len(order)}{order[0]['fixed']}.jsonl", {"commit": "case"})
        start, placement, probe = job._start(SideProbe({"SCD=0": 0, "SCD=1": 0}), "D", order, "A", 0, 0, "case")
        assert start["setup"]["value"] == pytest.approx(120 * PS) and start["hold"]["value"] == pytest.approx(25 * PS)
        assert placement.fixed == pytest.approx(1400 * PS) and start["relax_probes"] == 6
        assert references == [(1400 * PS, 1400 * PS)] and isinstance(probe, modes.EverySide)
        assert set(placement.reference) == {"SCD=0", "SCD=1"}
    print("the study starts from the larger setup and hold over the side states, at the farthest F")

    # a missing side state's point stops the study of that pin
    with pytest.raises(modes.ProbeError, match="1 grid points for 2 side states"):
        job._start(SideProbe({"SCD=0": 0, "SCD=1": 0}), "D", [first], "A", 0, 0, "case")

"""Probes and search modes of a flip-flop."""

from dataclasses import dataclass

from itwin import deck
from itwin.search import search
from itwin.session import SessionError

RELAX_START = deck.SKEW_MARGIN
RELAX_TOLERANCE = 0.05e-12
RELAX_DOUBLINGS = 8


class ProbeError(Exception):
    pass


def set_idle(session, cell, electrical):
    """Every input at its fixed level, or low, with the clock idle."""
    commands = []
    for pin in cell.inputs:
        first, second = deck.source_names(pin)
        level = electrical.vdd * cell.fixed.get(pin, 0)
        if pin == cell.clock and cell.clock_edge == "fall":
            level = electrical.vdd
        commands.append(deck.alter_command(first, deck.level_points(level)))
        commands.append(deck.alter_command(second, deck.level_points(0.0)))
    session.run("\n".join(commands))


@dataclass
class Outcome:
    passed: bool
    reason: str
    delay: float = None


class FlipFlopProbe:
    """One transient run at a setup and hold skew, judged by the pushout criterion."""

    def __init__(self, session, cell, electrical, degrade, pin):
        self.session = session
        self.cell = cell
        self.electrical = electrical
        self.degrade = degrade
        self.pin = pin
        self.count = 0
        self.window = None
        set_idle(session, cell, electrical)

    def configure(self, clock_transition, data_transition, pairing, reach, step=None):
        self.clock_transition = clock_transition
        self.data_transition = data_transition
        self.pairing = pairing
        self.window = deck.flip_flop_window(self.electrical, clock_transition, data_transition, reach)
        if step is not None:
            self.window.step = step

    def measure(self, setup, hold):
        """Run one probe and return its outcome with the output delay, without a criterion."""
        self.count += 1
        electrical, window = self.electrical, self.window
        vdd = electrical.vdd
        captured, _, _ = deck.PAIRINGS[self.pairing]
        clock, t_capture = deck.clock_points(electrical, window, self.cell.clock_edge)
        setup_points, hold_points = deck.data_points(electrical, window, t_capture,
                                                     self.pairing, setup, hold)
        clock_source, _ = deck.source_names(self.cell.clock)
        first, second = deck.source_names(self.pin)
        output = self.cell.output.lower()
        final = vdd * captured
        old = vdd - final
        band = self.degrade * vdd

        # simulate, then read values every run has
        peak = "max" if captured else "min"
        commands = deck.transient({clock_source: clock, first: setup_points, second: hold_points},
                                  window.step, window.stop) + [
            f"meas tran qstart find v({output}) at={t_capture:.6e}",
            f"meas tran qend find v({output}) at={window.stop - window.step:.6e}",
            f"meas tran qpeak {peak} v({output}) from={t_capture:.6e} to={window.stop:.6e}",
        ]
        values = self.session.measure("\n".join(commands), ["qstart", "qend", "qpeak"])
        if abs(values["qstart"] - old) > band:
            raise ProbeError(f"{self.cell.short} {self.pin}: output at {values['qstart']:.3f} V "
                             f"before the capturing edge, not at its old level {old:.2f} V")
        if abs(values["qend"] - final) > band:
            reason = "no transition" if abs(values["qend"] - old) <= band else "wrong final level"
            return Outcome(False, reason)
        if abs(values["qpeak"] - final) > band:
            return Outcome(False, "excursion")

        # crossings, which exist once the output has reached its captured level
        direction = "rise" if captured else "fall"
        arrive = final - band if captured else final + band
        threshold = electrical.output_level(direction)
        commands = [
            f"meas tran tfirst when v({output})={arrive:.6g} {direction}=1 td={t_capture:.6e}",
            f"meas tran tlast when v({output})={arrive:.6g} cross=last",
            f"meas tran tout when v({output})={threshold:.6g} cross=last",
        ]
        times = self.session.measure("\n".join(commands), ["tfirst", "tlast", "tout"])
        if times["tlast"] - times["tfirst"] > 1e-15:
            return Outcome(False, "excursion", times["tout"] - t_capture)
        return Outcome(True, "pass", times["tout"] - t_capture)

    def passes(self, setup, hold, reference):
        outcome = self.measure(setup, hold)
        if outcome.passed and outcome.delay > (1 + self.degrade) * reference:
            outcome = Outcome(False, "pushout", outcome.delay)
        return outcome


@dataclass
class Relaxed:
    skew: float
    reference: float
    probes: int


def relax(probe, clock_transition, data_transition, pairing, where):
    """Skew at which a further doubling moves the output delay by less than 0.05 ps."""
    clock_ramp = probe.electrical.full_ramp(clock_transition, "rise")
    data_ramp = probe.electrical.full_ramp(data_transition, "rise")
    skew = max(RELAX_START, 0.5 * (clock_ramp + data_ramp))
    count = 0
    previous = None
    for _ in range(RELAX_DOUBLINGS + 1):
        probe.configure(clock_transition, data_transition, pairing, skew)
        outcome = probe.measure(skew, skew)
        count += 1
        if not outcome.passed:
            raise ProbeError(f"{where}: fails at relaxed skews of {skew * 1e12:.0f} ps ({outcome.reason})")
        if previous is not None and abs(outcome.delay - previous[1]) < RELAX_TOLERANCE:
            # keep the smaller skew, in the window it was measured in
            probe.configure(clock_transition, data_transition, pairing, previous[0])
            return Relaxed(previous[0], previous[1], count)
        previous = (skew, outcome.delay)
        skew *= 2
    raise ProbeError(f"{where}: output delay still moves after {RELAX_DOUBLINGS} doublings "
                     f"of the skews, to {skew * 1e12:.0f} ps")


def searched(probe, edge, fixed, reference, failing, passing, known, where, **limits):
    """Least passing skew of one edge with the other edge held at fixed, and every probe's outcome."""
    trace = []

    def passes(skew):
        setup, hold = (skew, fixed) if edge == "setup" else (fixed, skew)
        outcome = probe.passes(setup, hold, reference)
        trace.append([skew, outcome.reason, outcome.delay])
        return outcome.passed

    found = search(passes, failing, passing, known=known, where=where, **limits)
    return found, trace


def cold_failing(probe):
    """Failing guess beyond minus the sum of the two full-swing ramp times.

    At the fastest slews the ramps are shorter than the hold itself, so the guess keeps the
    relaxation start as a margin.
    """
    electrical = probe.electrical
    return -(electrical.full_ramp(probe.clock_transition, "rise")
             + electrical.full_ramp(probe.data_transition, "rise") + RELAX_START)


def bracket_guess(estimate, relaxed_skew, probe, width=10e-12):
    """Failing and passing guesses around an estimate, or the cold bracket."""
    if estimate is None:
        return cold_failing(probe), relaxed_skew, {relaxed_skew: True}
    return estimate - width, estimate + width, {}

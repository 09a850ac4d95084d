"""Probes and search modes of a flip-flop."""

import math
import time
from contextlib import contextmanager
from dataclasses import dataclass

from itwin import deck
from itwin.search import search

RELAX_START = deck.SKEW_MARGIN
RELAX_TOLERANCE = 0.05e-12
RELAX_DOUBLINGS = 8
SETTLE_FACTOR = 2
FINE_TOLERANCE = 0.01e-12
FINE_SPAN = 0.2e-12
CHECK_LIMIT = 0.05e-12
CHECKS = ("relaxation", "convergence")


# a probe starts from its priming clock edge, or from the DC operating point of its session's node set
STARTS = ("edge", "dc")

# distance of the far edges in the node figure, in units of F
NODE_DISTANCE = 8.0


class ProbeError(Exception):
    pass


def start_nodesets(cell, electrical, pin, pairing, state, side=None):
    """Node set of a DC-start session for one pairing: the judged output at its old level, and each
    internal node of the cell at the rail nearest its voltage in that pairing's stored state.

    The output alone does not set the stored value, because no node of the cell's storage loops
    depends on it, so the operating point would settle in whichever state the iteration reaches.
    """
    if pairing not in deck.PAIRINGS:
        raise ProbeError(f"unknown pairing {pairing!r}")
    states = cell.side_states(pin)
    if side is None:
        if len(states) != 1:
            raise ProbeError(f"{cell.short} {pin} is measured in {len(states)} side states, "
                             "and no one of them was chosen for the node set")
        side = states[0]
    if not state:
        raise ProbeError(f"{cell.short} {pin} pairing {pairing}: no stored state to set the nodes from")
    capture = cell.capture(pin, side, deck.PAIRINGS[pairing][0])
    nodesets = {cell.output.lower(): capture.old * electrical.vdd}
    for node, volts in state.items():
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise ProbeError(f"{cell.short} {pin} pairing {pairing}: node {node} reads {volts!r}, not a voltage")
        nodesets[f"{deck.INSTANCE}.{node}"] = electrical.vdd if volts >= 0.5 * electrical.vdd else 0.0
    return nodesets


def set_idle(session, cell, electrical, levels=None):
    """Every input at its fixed level, at the level given, or low, with the clock idle."""
    held = {**cell.fixed, **(levels or {})}
    commands = []
    for pin in cell.inputs:
        first, second = deck.source_names(pin)
        level = electrical.vdd * (cell.clock_idle if pin == cell.clock else held.get(pin, 0))
        commands.append(deck.alter_command(first, deck.level_points(level)))
        commands.append(deck.alter_command(second, deck.level_points(0.0)))
    session.run("\n".join(commands))


@dataclass
class Outcome:
    passed: bool
    reason: str
    delay: float = None
    departure: float = None


def judge(session, electrical, degrade, output, captured, t_capture, window, commands, where, stored=None):
    """Simulate, then judge the output after the capturing edge, first by its levels and then by
    its crossings; returns the outcome with the output delay, without a pushout criterion.

    stored is the output's level before the capturing edge, by default the opposite of captured.
    Where the two are equal the output is judged still.
    """
    vdd = electrical.vdd
    final = vdd * captured
    old = vdd - final if stored is None else vdd * stored
    band = degrade * vdd
    at = deck.time_text
    if old == final:
        return judge_still(session, output, old, band, t_capture, window, commands, where)

    # simulate, then read values every run has
    peak = "max" if captured else "min"
    commands = list(commands) + [
        f"meas tran qstart find v({output}) at={at(t_capture)}",
        f"meas tran qend find v({output}) at={at(window.stop - window.step)}",
        f"meas tran qpeak {peak} v({output}) from={at(t_capture)} to={at(window.stop)}",
    ]
    values = session.measure("\n".join(commands), ["qstart", "qend", "qpeak"])
    if abs(values["qstart"] - old) > band:
        raise ProbeError(f"{where}: output at {values['qstart']:.3f} V "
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
    # The delay is measured from the capturing edge by trig and targ, because ngspice keeps
    # a measured time to 7 digits, which is 10 fs at the end of a long window.
    commands = [
        f"meas tran tfirst when v({output})={arrive:.6g} {direction}=1 td={at(t_capture)}",
        f"meas tran tlast when v({output})={arrive:.6g} cross=last",
        f"meas tran tout trig at={at(t_capture)} targ v({output}) val={threshold:.6g} cross=last",
    ]
    times = session.measure("\n".join(commands), ["tfirst", "tlast", "tout"])
    if times["tlast"] - times["tfirst"] > 1e-15:
        return Outcome(False, "excursion", times["tout"])
    return Outcome(True, "pass", times["tout"])


def judge_still(session, output, old, band, t_capture, window, commands, where):
    """Judge an output that keeps its value: it passes while it stays within p x swing of its rail
    from the start of the capturing clock ramp to the end of the window."""
    at = deck.time_text
    commands = list(commands) + [
        f"meas tran qstart find v({output}) at={at(t_capture)}",
        f"meas tran qhigh max v({output}) from={at(window.capture_start)} to={at(window.stop)}",
        f"meas tran qlow min v({output}) from={at(window.capture_start)} to={at(window.stop)}",
    ]
    values = session.measure("\n".join(commands), ["qstart", "qhigh", "qlow"])
    if abs(values["qstart"] - old) > band:
        raise ProbeError(f"{where}: output at {values['qstart']:.3f} V "
                         f"before the capturing edge, not at its old level {old:.2f} V")
    return still_outcome(values["qhigh"], values["qlow"], old, band)


def still_outcome(high, low, rail, band):
    """Pass while neither extreme of the output departs from its rail by more than band; the outcome
    keeps the larger departure."""
    departure = max(high - rail, rail - low)
    if departure > band:
        return Outcome(False, "departure", departure=departure)
    return Outcome(True, "pass", departure=departure)


def still_reference(reference):
    """The departure of a still reference probe, or None for a reference taken without one."""
    if reference is None:
        return None
    if not isinstance(reference, dict) or set(reference) != {"departure"}:
        raise ProbeError(f"a still probe's reference is {reference!r}, not a departure")
    departure = reference["departure"]
    if isinstance(departure, bool) or not isinstance(departure, (int, float)) or not math.isfinite(departure):
        raise ProbeError(f"a still probe's reference departure is {departure!r}, not a voltage")
    return departure


class FlipFlopProbe:
    """One transient run at a setup and hold skew, judged by the pushout criterion, or by the still
    criterion where the captured value is the one already stored."""

    def __init__(self, session, cell, electrical, degrade, pin, integrator=deck.PRODUCTION, side=None,
                 start="edge"):
        if start not in STARTS:
            raise ProbeError(f"a probe starts from one of {', '.join(STARTS)}, not {start!r}")
        self.start = start
        self.session = session
        self.cell = cell
        self.electrical = electrical
        self.degrade = degrade
        self.pin = pin
        self.integrator = integrator
        self.count = 0
        self.window = None
        self.pairing = None
        self.opposite = None
        self.use(side)
        set_idle(session, cell, electrical)

    def use(self, side=None):
        """Measure in this side state; without one, the pin must have exactly one."""
        states = self.cell.side_states(self.pin)
        if side is None:
            if len(states) != 1:
                raise ProbeError(f"{self.cell.short} {self.pin} is measured in {len(states)} side states, "
                                 "and no one of them was chosen")
            side = states[0]
        if side not in states:
            raise ProbeError(f"{self.cell.short} {self.pin}: {side.label} is not one of its side states")
        self.side = side

    @property
    def capture(self):
        level, _, _ = deck.PAIRINGS[self.pairing]
        return self.cell.capture(self.pin, self.side, level)

    def _side_sources(self):
        """Every other input at its side, fixed or idle level, through the priming edge as well.

        From a DC start there is no priming edge, so each input sits at its held level from t = 0.
        """
        held = {**self.cell.fixed, **dict(self.side.levels)}
        prime = dict(self.side.prime) if self.start == "edge" else {}
        sources = {}
        for pin in self.cell.inputs:
            if pin in (self.cell.clock, self.pin):
                continue
            first, second = deck.source_names(pin)
            sources[first] = deck.side_points(self.electrical, self.window, held.get(pin, 0), prime.get(pin))
            sources[second] = deck.level_points(0.0)
        return sources

    def configure(self, clock_transition, data_transition, pairing, reach, opposite=None):
        """Window of the probes that follow. With opposite given, the opposite clock edge crosses its
        threshold that far before the capturing edge, and the setup edge must come before it."""
        self.clock_transition = clock_transition
        self.data_transition = data_transition
        self.pairing = pairing
        self.window = deck.flip_flop_window(self.electrical, clock_transition, data_transition, reach,
                                            self.cell.clock_edge)
        self.opposite = opposite

    def measure(self, setup, hold, apart=False):
        """Run one probe and return its outcome with the output delay, without a criterion.

        From a DC start the clock idles until the capturing edge, and a setup of None leaves out
        the setup edge, so the pin sits at the captured level from t = 0.
        """
        electrical, window = self.electrical, self.window
        capture = self.capture
        edge_start = self.start == "edge"
        if setup is None and edge_start:
            raise ProbeError(f"{self.cell.short} {self.pin}: a probe from the priming edge needs its setup edge")
        clock, t_capture = deck.clock_points(electrical, window, self.cell.clock_edge, priming=edge_start,
                                             opposite=self.opposite)
        prime = dict(self.side.prime).get(self.pin) if edge_start else None
        setup_points, hold_points = deck.data_points(electrical, window, t_capture,
                                                     self.pairing, setup, hold, apart, prime)

        # in the closed phase the setup edge ends before the opposite clock edge starts
        if self.opposite is not None:
            opens = deck.opposite_start(electrical, window, self.cell.clock_edge, self.opposite)
            if setup_points[-1][0] - opens > deck.OVERLAP_TOLERANCE:
                raise ProbeError(f"{self.cell.short} {self.pin}: the setup edge at {setup * 1e12:.1f} ps ends "
                                 f"{(setup_points[-1][0] - opens) * 1e12:.1f} ps after the opposite clock edge "
                                 f"starts, {self.opposite * 1e12:.1f} ps before the capturing edge")
        clock_source, _ = deck.source_names(self.cell.clock)
        first, second = deck.source_names(self.pin)
        sources = {clock_source: clock, first: setup_points, second: hold_points}

        # a cell with side inputs sets every other input in each probe, because its pins share them
        if self.cell.sides:
            sources.update(self._side_sources())
        self.count += 1
        commands = deck.transient(sources, window.step, window.stop, self.integrator)
        where = f"{self.cell.short} {self.pin}" + (f" ({self.side.label})" if self.side.label else "")
        return judge(self.session, electrical, self.degrade, self.cell.output.lower(), capture.captured,
                     t_capture, window, commands, where, stored=capture.old)

    def passes(self, setup, hold, reference, apart=False):
        """Judge a probe against the reference delay. A still probe has no delay. Against the departure
        of a reference taken with a restrained edge in place it is allowed p x swing on top of that."""
        outcome = self.measure(setup, hold, apart)
        if outcome.departure is not None:
            allowed = still_reference(reference)
            if allowed is not None:
                passed = outcome.departure <= self.degrade * self.electrical.vdd + allowed
                outcome = Outcome(passed, "pass" if passed else "departure", departure=outcome.departure)
            return outcome
        if outcome.passed and outcome.delay is not None:
            if reference is None:
                raise ProbeError(f"{self.cell.short} {self.pin}: a delay of {outcome.delay * 1e12:.1f} ps "
                                 "and no reference delay to judge it against")
            if outcome.delay > (1 + self.degrade) * reference:
                outcome = Outcome(False, "pushout", outcome.delay)
        return outcome

    def reference(self, setup, hold, where, departure=False):
        """Output delay with both data ramps apart, which must pass. A still probe has no delay, and
        gives its departure from the rail where one is asked for."""
        outcome = self.measure(setup, hold, apart=True)

        # A restrained edge at its own still limit moves the output by about p x swing, so its
        # reference departure may lie just past the band; past half the swing the value has flipped.
        if outcome.departure is not None and departure and outcome.departure < 0.5 * self.electrical.vdd:
            return {"departure": outcome.departure}
        if not outcome.passed:
            shown = "no setup edge" if setup is None else f"setup {setup * 1e12:.1f} ps"
            raise ProbeError(f"{where}: the reference probe at {shown} and hold "
                             f"{hold * 1e12:.1f} ps fails ({outcome.reason})")
        return outcome.delay


class EverySide:
    """A probe of a pin with side states that passes only where the probe passes in every side
    state, so that each searched limit is the largest over the side states, as the written table
    keeps it. Its reference holds each side state's own, by label. The side state that failed last
    runs first, so a failing probe mostly costs one run."""

    def __init__(self, probe, sides):
        if len(sides) < 2 and not (sides and sides[0].label):
            raise ProbeError(f"{probe.cell.short} {probe.pin} has no side states to combine")
        labels = [side.label for side in sides]
        if len(set(labels)) != len(labels):
            raise ProbeError(f"{probe.cell.short} {probe.pin}: side states {labels} are not distinct")
        self.probe = probe
        self.sides = list(sides)
        self.order = list(range(len(sides)))

    def __getattr__(self, name):
        return getattr(self.probe, name)

    @property
    def integrator(self):
        return self.probe.integrator

    @integrator.setter
    def integrator(self, value):
        self.probe.integrator = value

    def configure(self, *arguments, **keywords):
        self.probe.configure(*arguments, **keywords)

    def references(self, reference):
        """Each side state's reference from a combined one, which must name every side state."""
        if not isinstance(reference, dict) or set(reference) != {side.label for side in self.sides}:
            raise ProbeError(f"{self.probe.cell.short} {self.probe.pin}: a reference of {reference!r} "
                             f"does not name the side states {[side.label for side in self.sides]}")
        return reference

    def reference(self, setup, hold, where, departure=False):
        found = {}
        for side in self.sides:
            self.probe.use(side)
            found[side.label] = self.probe.reference(setup, hold, f"{where} ({side.label})", departure)
        return found

    def measure(self, setup, hold, apart=False):
        """The outcome of every side state, failing at the first that fails, with the longest delay."""
        return self._every(lambda: self.probe.measure(setup, hold, apart))

    def passes(self, setup, hold, reference, apart=False):
        references = self.references(reference)
        return self._every(lambda: self.probe.passes(setup, hold, references[self.probe.side.label], apart))

    def _every(self, run):
        delays = []
        for position, index in enumerate(list(self.order)):
            side = self.sides[index]
            self.probe.use(side)
            outcome = run()
            if not outcome.passed:
                self.order.insert(0, self.order.pop(position))
                return Outcome(False, f"{outcome.reason} ({side.label})", outcome.delay, outcome.departure)
            if outcome.delay is not None:
                delays.append(outcome.delay)
        return Outcome(True, "pass", max(delays) if delays else None)


@dataclass
class Relaxed:
    skew: float
    reference: float
    probes: int


def relax(probe, clock_transition, data_transition, pairing, where):
    """Skew at which a further doubling moves the output delay by less than 0.05 ps.

    A setup or hold beyond the first skew (a fast clock with a slow data edge at ss) makes the first
    probes fail, so the skews double until both edges pass, within the same count of doublings.
    """
    clock_ramp = probe.electrical.full_ramp(clock_transition, "rise")
    data_ramp = probe.electrical.full_ramp(data_transition, "rise")
    skew = max(RELAX_START, 0.5 * (clock_ramp + data_ramp))
    count = 0
    previous = None
    failed = None
    for _ in range(RELAX_DOUBLINGS + 1):
        probe.configure(clock_transition, data_transition, pairing, skew)
        outcome = probe.measure(skew, skew, apart=True)
        count += 1
        if not outcome.passed:
            if previous is not None:
                raise ProbeError(f"{where}: fails at relaxed skews of {skew * 1e12:.0f} ps ({outcome.reason}) "
                                 f"after passing at {previous[0] * 1e12:.0f} ps")
            failed = (skew, outcome.reason)
            skew *= 2
            continue

        # a still output has no delay to settle, so its first passing skew is R
        if outcome.delay is None:
            return Relaxed(skew, None, count)
        if previous is not None and abs(outcome.delay - previous[1]) < RELAX_TOLERANCE:
            # keep the smaller skew, in the window it was measured in
            probe.configure(clock_transition, data_transition, pairing, previous[0])
            return Relaxed(previous[0], previous[1], count)
        previous = (skew, outcome.delay)
        skew *= 2
    if previous is None:
        raise ProbeError(f"{where}: fails at relaxed skews of {failed[0] * 1e12:.0f} ps ({failed[1]}), "
                         f"the last of {RELAX_DOUBLINGS} doublings")
    raise ProbeError(f"{where}: output delay still moves after {RELAX_DOUBLINGS} doublings "
                     f"of the skews, to {skew * 1e12:.0f} ps")


@dataclass
class Placement:
    """Where the fixed edge of the independent modes sits, and t0 with both edges there.

    In the closed phase (previous given) the opposite clock edge crosses its threshold F before the
    capturing edge, and the setup edge, the data's previous edge in a hold search, sits at previous,
    before it; t0 is taken with the setup edge there and the hold edge at F.
    """
    clock_transition: float
    data_transition: float
    pairing: str
    relaxed: float
    fixed: float
    reference: float
    probes: int
    previous: float = None

    @property
    def phase(self):
        return "open" if self.previous is None else "closed"

    def other(self, edge):
        """Skew of the edge held while this one is searched."""
        if edge == "hold" and self.previous is not None:
            return self.previous
        if edge == "setup" and self.previous is not None:
            raise ProbeError("a setup search has no previous data edge to place in the closed phase")
        return self.fixed

    def skews(self, edge, skew):
        """Setup and hold skew of a probe of one edge at skew, the other held."""
        return (skew, self.other(edge)) if edge == "setup" else (self.other(edge), skew)

    def configure(self, probe, fixed=None):
        fixed = self.fixed if fixed is None else fixed
        if self.previous is None:
            probe.configure(self.clock_transition, self.data_transition, self.pairing, fixed)
        else:
            probe.configure(self.clock_transition, self.data_transition, self.pairing,
                            max(fixed, self.previous), opposite=fixed)


def cold_failing(probe):
    """Failing guess beyond minus the sum of the two full-swing ramp times.

    At the fastest slews the ramps are shorter than the hold itself, so the guess keeps the
    relaxation start as a margin.
    """
    electrical = probe.electrical
    return -(electrical.full_ramp(probe.clock_transition, "rise")
             + electrical.full_ramp(probe.data_transition, "rise") + RELAX_START)


def fixed_distance(probe, relaxed_skew, lowest):
    """F: at least R, and far enough that no probe down to lowest brings the ramps together."""
    return max(relaxed_skew, deck.clearance(probe.electrical, probe.pairing, probe.window.data_ramp)
               - lowest)


def place(probe, clock_transition, data_transition, pairing, where):
    """Relaxed skew R, the fixed edge F one doubling beyond it and beyond every probe of the cold
    bracket, and t0 at F.

    The output delay settles before the cell's internal nodes do. At ss_100C_1v60 (0.2081, 0.01) ns
    pairing B, t0 moved 0.004 ps from 600 to 1200 ps while a node of the master moved 162 mV and the
    hold 8.9 ps, and one doubling further the hold moved 0.3 ps, so F is at least twice R.
    """
    relaxed = relax(probe, clock_transition, data_transition, pairing, where)
    fixed = fixed_distance(probe, SETTLE_FACTOR * relaxed.skew, cold_failing(probe))
    probe.configure(clock_transition, data_transition, pairing, fixed)
    reference = probe.reference(fixed, fixed, where)
    return Placement(clock_transition, data_transition, pairing, relaxed.skew, fixed, reference,
                     relaxed.probes + 1)


def closed(probe, placement, where):
    """The placement of the closed phase: the opposite clock edge F before the capturing edge, the
    setup edge ending SKEW_MARGIN before that edge starts, and t0 with the setup edge there and the
    hold edge at F."""
    if placement.previous is not None:
        raise ProbeError(f"{where}: the placement is in the closed phase already")
    placement.configure(probe)
    previous = deck.closed_distance(probe.electrical, probe.window, placement.pairing, probe.cell.clock_edge,
                                    placement.fixed)
    found = Placement(placement.clock_transition, placement.data_transition, placement.pairing,
                      placement.relaxed, placement.fixed, None, 1, previous)
    found.configure(probe)
    found.reference = probe.reference(previous, placement.fixed, f"{where} closed phase")
    return found


def searched(probe, edge, fixed, reference, failing, passing, known, where, apart=False, **limits):
    """Least passing skew of one edge with the other edge held at fixed, and every probe's outcome."""
    trace = []

    def passes(skew):
        setup, hold = (skew, fixed) if edge == "setup" else (fixed, skew)
        outcome = probe.passes(setup, hold, reference, apart)
        trace.append([skew, outcome.reason, outcome.delay])
        return outcome.passed

    found = search(passes, failing, passing, known=known, where=where, **limits)
    return found, trace


def independent(probe, placement, edge, estimate, where, **limits):
    """Independent setup or hold with the other edge at F, or a hold with the setup edge where the
    closed phase places it, from an estimate or the cold bracket."""
    placement.configure(probe)
    if estimate is None:
        failing, passing = cold_failing(probe), placement.fixed
    else:
        failing, passing = estimate - 10e-12, estimate + 10e-12
    known = {placement.fixed: True} if passing == placement.fixed else {}
    return searched(probe, edge, placement.other(edge), placement.reference, failing, passing, known,
                    where, apart=True, **limits)


def dependent_distance(probe, placement, restrained):
    """Relaxed end of a dependent search: a full data ramp beyond the restrained edge, and at least F.

    At F the restrained edge's independent limit was found, so the reference there is the delay at
    that limit. Nearer the clock the searched edge still adds to the pushout.
    """
    return max(placement.fixed,
               deck.clearance(probe.electrical, probe.pairing, probe.window.data_ramp) - restrained)


@contextmanager
def settings(probe, integrator):
    """Run the probes inside with these integrator settings, and the probe's own ones after."""
    saved = probe.integrator
    probe.integrator = integrator or saved
    try:
        yield
    finally:
        probe.integrator = saved


def restrained_window(probe, placement, restrained, relaxed_end=None):
    """Window of a search against a restrained edge; returns the searched edge's relaxed end."""
    placement.configure(probe)
    end = relaxed_end or dependent_distance(probe, placement, restrained)
    probe.configure(placement.clock_transition, placement.data_transition, placement.pairing,
                    max(end, abs(restrained), placement.relaxed))
    return end


def dependent_reference(probe, placement, edge, restrained, where, relaxed_end=None):
    """Relaxed end of the searched edge and the reference delay with the restrained edge in place."""
    end = restrained_window(probe, placement, restrained, relaxed_end)
    skews = (end, restrained) if edge == "setup" else (restrained, end)
    return end, probe.reference(*skews, f"{where} dependent {edge} reference", departure=True)


def dependent(probe, placement, edge, restrained, estimate, where, integrator=deck.DEPENDENT):
    """Dependent setup or hold with the other edge at its independent value."""
    start = probe.count
    with settings(probe, integrator):
        end, reference = dependent_reference(probe, placement, edge, restrained, where)
        found, trace = searched(probe, edge, restrained, reference, estimate - 10e-12, end,
                                {end: True}, f"{where} dependent {edge}")
    return {"value": found.result, "reference": reference, "relaxed_end": end, "restrained": restrained,
            "probes": probe.count - start, "trace": trace}


def refine(probe, edge, fixed, reference, around, where, apart):
    """A search again from 0.2 ps either side of a found value down to 0.01 ps."""
    found, _ = searched(probe, edge, fixed, reference, around - FINE_SPAN, around + FINE_SPAN, {},
                        where, apart=apart, tolerance=FINE_TOLERANCE)
    return found


def fine(probe, placement, mode, edge, value, restrained=None, distance=1.0, integrator=None,
         relaxed_end=None, reference=None):
    """One fine search of an independent or dependent value, with the relaxed edge's distance
    scaled and the integrator set as asked; returns the value and its probe count.

    A variant simulates its reference again, so that the search is judged against the delay of its
    own placement and settings. A baseline takes the reference its value was found with. A dependent
    value needs the relaxed end its own search used.
    """
    where = f"{mode} {edge} check"
    start = probe.count
    with settings(probe, integrator):
        if mode == "independent":
            fixed = placement.fixed * distance
            placement.configure(probe, fixed)
            if reference is None:
                reference = probe.reference(fixed, fixed, where)
            found = refine(probe, edge, fixed, reference, value, where, apart=True)
        else:
            if relaxed_end is None:
                raise ProbeError(f"{where}: no relaxed end of the dependent search was given")
            end = relaxed_end * distance
            if reference is None:
                _, reference = dependent_reference(probe, placement, edge, restrained, where, end)
            else:
                restrained_window(probe, placement, restrained, end)
            found = refine(probe, edge, restrained, reference, value, where, apart=False)
    return found.result, probe.count - start


def movement(baseline, variant, kind, limit=CHECK_LIMIT):
    """How far a check moved a value (variant minus baseline), to which side, and whether that is
    inside the limit.

    The convergence check must stay inside the limit either way. The relaxation check fails only on
    a move toward the restrictive side (a larger setup or hold), because the written value is the
    most restrictive over every relaxed distance from F outward. A move toward the permissive side
    is the cell's memory of the data's last edge, so it passes and is reported with its size.
    """
    if kind not in CHECKS:
        raise ProbeError(f"a check of kind {kind!r}, not one of {', '.join(CHECKS)}")
    for name, value in (("baseline", baseline), ("variant", variant)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise ProbeError(f"the {name} value of a check is {value!r}, not a number")
    move = variant - baseline
    side = "restrictive" if move > 0 else "permissive" if move < 0 else "none"
    passed = move < limit if kind == "relaxation" else abs(move) < limit
    return {"baseline": baseline, "variant": variant, "move": move, "moved": abs(move), "side": side,
            "limit": limit, "passed": passed}


def contour_reference(probe, placement, where, integrator=deck.DEPENDENT):
    """t0 with both edges at F, simulated with the contour's integrator settings."""
    with settings(probe, integrator):
        placement.configure(probe)
        return probe.reference(placement.fixed, placement.fixed, f"{where} contour reference")


def contour_independent(probe, placement, edge, estimate, where, integrator=deck.DEPENDENT):
    """An independent value searched again with the contour's settings, from the production one."""
    start, started = probe.count, time.monotonic()
    with settings(probe, integrator):
        found, trace = independent(probe, placement, edge, estimate, where)
    return {"value": found.result, "probes": probe.count - start,
            "seconds": round(time.monotonic() - started, 2), "trace": trace}


def dc_start(probe, placement, edge, estimate, where):
    """Independent setup or hold from the DC operating point, from 10 ps either side of an estimate.

    The hold is searched with no setup edge at all, the setup with the hold edge at F, and t0 is
    simulated from the same start with the edges that the search keeps at F.
    """
    if probe.start != "dc":
        raise ProbeError(f"{where}: a DC-start search needs a probe that starts from the DC operating "
                         f"point, not from its {probe.start}")
    if edge not in ("setup", "hold"):
        raise ProbeError(f"{where}: no {edge!r} edge to search")
    if isinstance(estimate, bool) or not isinstance(estimate, (int, float)) or not math.isfinite(estimate):
        raise ProbeError(f"{where}: the estimate of a DC-start search is {estimate!r}, not a number")
    start, started = probe.count, time.monotonic()
    placement.configure(probe)
    fixed = None if edge == "hold" else placement.fixed
    reference = probe.reference(fixed, placement.fixed, f"{where} DC-start reference")
    found, trace = searched(probe, edge, fixed, reference, estimate - 10e-12, estimate + 10e-12, {},
                            where, apart=True)
    return {"value": found.result, "reference": reference, "probes": probe.count - start,
            "seconds": round(time.monotonic() - started, 2), "trace": trace}


def node_voltages(session, nodes, at):
    """Voltage of each internal node of the cell at one time of the last transient."""
    names = {f"node{index}": node for index, node in enumerate(nodes)}
    commands = [f"meas tran {name} find v({deck.INSTANCE}.{node}) at={deck.time_text(at)}"
                for name, node in names.items()]
    values = session.measure("\n".join(commands), list(names))
    return {node: values[name] for name, node in names.items()}


def largest_move(first, second):
    """Node whose voltage differs most between two readings, with its signed move."""
    if not first or set(first) != set(second):
        raise ProbeError(f"node readings of {sorted(first)} and {sorted(second)} do not match")
    for node in first:
        for value in (first[node], second[node]):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ProbeError(f"node {node} reads {value!r}, not a voltage")
    node = max(sorted(first), key=lambda name: abs(second[name] - first[name]))
    return node, second[node] - first[node]


def stored_state(probe, placement, nodes, where):
    """Voltage of each internal node in the reference probe with both edges at F, just before the
    capturing clock ramp starts, where the old value is stored and the data has its captured value."""
    if probe.start != "edge":
        raise ProbeError(f"{where}: the stored state is taken from the priming edge, not from a {probe.start} start")
    if not nodes:
        raise ProbeError(f"{where}: no internal nodes to read")
    placement.configure(probe)
    probe.reference(placement.fixed, placement.fixed, f"{where} reference")
    return node_voltages(probe.session, nodes, probe.window.capture_start)


def node_figure(probe, placement, nodes, where):
    """The internal node that carries the data's history: the reference probe with the relaxed edges
    at F and at 8 F, each read at the capturing edge's threshold crossing."""
    if probe.start != "edge":
        raise ProbeError(f"{where}: the node figure is taken from the priming edge, not from a {probe.start} start")
    if not nodes:
        raise ProbeError(f"{where}: no internal nodes to read")
    readings = {}
    for name, distance in (("at_fixed", 1.0), ("at_eight_fixed", NODE_DISTANCE)):
        fixed = placement.fixed * distance
        placement.configure(probe, fixed)
        probe.reference(fixed, fixed, f"{where} reference at {distance:g} F")
        at = deck.capture_time(probe.electrical, probe.window, probe.cell.clock_edge)
        readings[name] = node_voltages(probe.session, nodes, at)
    node, move = largest_move(readings["at_fixed"], readings["at_eight_fixed"])
    return {"fixed": placement.fixed, "node": node, "at_fixed": readings["at_fixed"][node],
            "at_eight_fixed": readings["at_eight_fixed"][node], "move": move}


def contour_point(probe, placement, edge, restrained, bracket, where, integrator=deck.DEPENDENT):
    """Least passing skew of one edge with the other at restrained, judged against t0 as the
    independent searches are, so that the result lies on their contour.

    The searched edge's relaxed end sits a full data ramp beyond the restrained edge, and at least F.
    It must pass, or the restrained edge lies inside its own limit.
    """
    start, started = probe.count, time.monotonic()
    with settings(probe, integrator):
        end = restrained_window(probe, placement, restrained)

        # the relaxed end first
        skews = (end, restrained) if edge == "setup" else (restrained, end)
        outcome = probe.passes(*skews, placement.reference)
        trace = [[end, outcome.reason, outcome.delay]]
        if not outcome.passed:
            raise ProbeError(f"{where}: fails ({outcome.reason}) with the {edge} edge relaxed at "
                             f"{end * 1e12:.1f} ps and the other edge at {restrained * 1e12:.1f} ps")

        # then the bracket, kept inside the relaxed end
        failing, passing = bracket
        passing = end if passing is None else min(passing, end)
        if not failing < passing:
            failing = passing - 10e-12
        found, steps = searched(probe, edge, restrained, placement.reference, failing, passing,
                                {end: True}, where)
    return {"value": found.result, "restrained": restrained, "relaxed_end": end,
            "reach": probe.window.reach, "probes": probe.count - start,
            "seconds": round(time.monotonic() - started, 2), "trace": trace + steps}


def pair_check(probe, placement, setup, hold, edge, where, short=3e-12, integrator=deck.DEPENDENT):
    """A setup and hold pair passes, and fails with either edge short by short, in the window that
    the search of its edge used."""
    with settings(probe, integrator):
        restrained_window(probe, placement, hold if edge == "setup" else setup)
        runs = {}
        for name, skews in (("pair", (setup, hold)), ("setup_short", (setup - short, hold)),
                            ("hold_short", (setup, hold - short))):
            outcome = probe.passes(*skews, placement.reference)
            runs[name] = {"setup": skews[0], "hold": skews[1], "passed": outcome.passed,
                          "reason": outcome.reason, "delay": outcome.delay}
    passed = runs["pair"]["passed"] and not runs["setup_short"]["passed"] and not runs["hold_short"]["passed"]
    return {"short": short, "reach": probe.window.reach, "runs": runs, "passed": passed}

"""Probes on the extracted dfrtp_4 at tt_025C_1v80."""

import numpy
import pytest

from conftest import CASES, flop_session
from itwin import deck, modes
from itwin.modes import FlipFlopProbe
from itwin.session import Session, SessionError

FAST = 0.01e-9


def test_no_transition_is_a_failure(flop):
    session, probe, electrical = flop
    probe.configure(FAST, FAST, "A", 0.5e-9)
    late = -(electrical.full_ramp(FAST, "rise") * 2 + 0.2e-9)
    outcome = probe.measure(late, 0.5e-9)
    print(f"data edge after the clock: {outcome}")
    assert outcome == modes.Outcome(False, "no transition")


def test_ngspice_warning_is_an_error(flop):
    session, probe, electrical = flop
    first, _ = deck.source_names("D")
    planted = f"alter @{first}[pwl] = [ 0 0 2n 0 1n 1.8 ]\ntran 5p 3n"
    with pytest.raises(SessionError, match="non-increasing"):
        session.run(planted)
    print("planted warning gave an error")

    # a clean probe still works afterwards
    probe.configure(FAST, FAST, "A", 0.5e-9)
    assert probe.measure(0.5e-9, 0.5e-9).passed


def waveform(session, path):
    session.run(f"set wr_singlescale\nset wr_vecnames\nwrdata {path} v(clk) v(d) v(q)")
    return numpy.loadtxt(path, skiprows=1)


def crossing(time, values, level, rising, after=0.0, last=False):
    """Time of a crossing of level, read from the raw samples."""
    above = values >= level
    edges = numpy.nonzero(above[1:] != above[:-1])[0]
    edges = [i for i in edges if time[i] >= after and bool(above[i + 1]) == rising]
    if not edges:
        return None
    i = edges[-1] if last else edges[0]
    return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def test_pushout_against_the_waveform(flop, tmp_path):
    session, probe, electrical = flop
    placement = modes.place(probe, FAST, FAST, "A", "hand check")
    found, _ = modes.independent(probe, placement, "setup", None, "hand check")
    setup, fixed = found.result, placement.fixed
    half = 0.9
    start = probe.window.capture_start

    # reference delay with both edges at F
    probe.measure(fixed, fixed)
    data = waveform(session, tmp_path / "reference.txt")
    time, clock, pin, output = data.T
    t_clock = crossing(time, clock, half, True, after=start)
    reference = crossing(time, output, half, True, last=True) - t_clock
    print(f"reference: probe {placement.reference * 1e12:.2f} ps, waveform {reference * 1e12:.2f} ps")
    assert abs(reference - placement.reference) < 0.5e-12
    threshold = 1.1 * reference

    # found setup: the data rises before the clock by the setup, Q rises near the threshold
    probe.measure(setup, fixed)
    data = waveform(session, tmp_path / "setup.txt")
    time, clock, pin, output = data.T
    t_clock = crossing(time, clock, half, True, after=start)
    t_data = crossing(time, pin, half, True, after=probe.window.clock_fall)
    assert t_data is not None and crossing(time, pin, half, False, after=t_data) is not None
    delay = crossing(time, output, half, True, last=True) - t_clock
    print(f"setup {setup * 1e12:.2f} ps, waveform {(t_clock - t_data) * 1e12:.2f} ps, "
          f"delay {delay * 1e12:.2f} ps against {threshold * 1e12:.2f} ps")
    assert abs((t_clock - t_data) - setup) < 0.1e-12
    assert threshold - 2e-12 <= delay <= threshold

    # just below: later than the threshold, or no rise at all
    probe.measure(setup - 0.2e-12, fixed)
    data = waveform(session, tmp_path / "below.txt")
    time, clock, pin, output = data.T
    rise = crossing(time, output, half, True, last=True)
    late = None if rise is None else rise - crossing(time, clock, half, True, after=start)
    print(f"0.2 ps below: delay {late}")
    assert late is None or late > threshold


def test_dependent_setup_against_the_waveform(flop, tmp_path):
    session, probe, electrical = flop
    placement = modes.place(probe, FAST, FAST, "B", "dependent check")
    found = {edge: modes.independent(probe, placement, edge, None, "dependent check")[0].result
             for edge in ("setup", "hold")}
    values = modes.dependent(probe, placement, "setup", found["hold"], found["setup"], "dependent check")
    setup, end = values["value"], values["relaxed_end"]
    start = probe.window.capture_start
    print(f"independent setup {found['setup'] * 1e12:.2f} ps, hold {found['hold'] * 1e12:.2f} ps, "
          f"dependent setup {setup * 1e12:.2f} ps, relaxed end {end * 1e12:.1f} ps")

    # the relaxed end keeps the reference's ramps a full data ramp apart
    assert end + found["hold"] >= electrical.full_ramp(FAST, "rise") - 1e-15

    # reference with the hold edge in place, read from the waveform with the dependent tolerances;
    # Q falls in pairing B
    delays = {}
    probe.integrator = deck.DEPENDENT
    try:
        for name, skew in (("reference", end), ("setup", setup), ("below", setup - 0.2e-12)):
            probe.measure(skew, found["hold"])
            time, clock, pin, output = waveform(session, tmp_path / f"{name}.txt").T
            t_clock = crossing(time, clock, 0.9, True, after=start)
            if name == "setup":
                t_data = crossing(time, pin, 0.9, False, after=probe.window.clock_fall)
                assert abs((t_clock - t_data) - setup) < 0.1e-12
            fall = crossing(time, output, 0.9, False, last=True)
            delays[name] = None if fall is None or fall < t_clock else fall - t_clock
    finally:
        probe.integrator = deck.PRODUCTION
    print(f"waveform delays: {delays}")
    assert abs(delays["reference"] - values["reference"]) < 0.5e-12
    assert delays["reference"] > placement.reference
    threshold = 1.1 * delays["reference"]
    assert threshold - 2e-12 <= delays["setup"] <= threshold
    assert delays["below"] is None or delays["below"] > threshold


def test_reference_with_overlapping_ramps_is_refused(flop):
    session, probe, electrical = flop
    placement = modes.place(probe, FAST, 0.5e-9, "A", "overlap check")
    ramp = electrical.full_ramp(0.5e-9, "rise")
    print(f"a reference probe with the ramps 1 ps short of apart ({ramp * 1e12:.1f} ps ramp)")
    with pytest.raises(deck.DeckError, match="overlap"):
        probe.reference(placement.fixed, ramp - placement.fixed - 1e-12, "overlap check")
    with pytest.raises(deck.DeckError, match="overlap"):
        modes.dependent_reference(probe, placement, "hold", ramp - 300e-12, "overlap check",
                                  relaxed_end=299e-12)


def test_adaptive_step_passes_the_skew_that_aborted(flop):
    # with the fixed 2.5 ps step this setup aborted with "Timestep too small" at vh_reset_b
    session, probe, electrical = flop
    placement = modes.place(probe, 1.5e-9, 1.5e-9, "A", "abort check")
    for setup in (151.24e-12, 151.25e-12, 151.26e-12):
        outcome = probe.measure(setup, placement.fixed, apart=True)
        print(f"setup {setup * 1e12:.2f} ps: {outcome}")
        assert outcome.reason in ("pass", "no transition", "excursion")


def test_aborting_probe_is_an_error(flop):
    # the probe of the first landing's settings that ngspice aborts, sent as it was sent then
    session, probe, electrical = flop
    lines = (CASES / "decks" / "aborting_probe.control").read_text().splitlines()
    commands = "\n".join(line for line in lines if not line.startswith("*"))
    print("a transient that ngspice aborts must raise, never return a failure")
    with pytest.raises(SessionError, match="Timestep too small"):
        session.run(commands)

    # and through the probe, with the same settings, window and skews
    old = FlipFlopProbe(session, probe.cell, electrical, 0.1, "D", deck.FIXED_STEP)
    old.configure(1.5e-9, 1.5e-9, "A", 6e-9)
    with pytest.raises(SessionError, match="Timestep too small"):
        old.passes(151.25e-12, 6e-9, 600e-12)
    print("the aborted probe raised in both forms")


@pytest.fixture(scope="module")
def cold_flop(tmp_path_factory):
    """A session of dfrtp_4 at ff_n40C_1v95."""
    with flop_session("ff_n40C_1v95", tmp_path_factory.mktemp("cold_flop")) as (_, probe, _):
        yield probe


def test_hold_does_not_move_when_the_fixed_edge_doubles(cold_flop):
    # with the setup edge at R = 1258 ps the data pulse peaked at 43% and the hold read -176 ps
    probe = cold_flop
    placement = modes.place(probe, FAST, 1.5e-9, "A", "ff hold")
    found, _ = modes.independent(probe, placement, "hold", None, "ff hold")
    baseline, _ = modes.fine(probe, placement, "independent", "hold", found.result)
    doubled, _ = modes.fine(probe, placement, "independent", "hold", found.result, distance=2.0)
    check = modes.movement(baseline, doubled, "relaxation")
    print(f"R {placement.relaxed * 1e12:.1f} ps, F {placement.fixed * 1e12:.1f} ps, hold "
          f"{found.result * 1e12:.2f} ps, at 2F {doubled * 1e12:.3f} ps, moved {check['move'] * 1e12:+.3f} ps")
    assert placement.fixed >= electrical_ramp(probe, 1.5e-9) - modes.cold_failing(probe) - 1e-15
    assert check["passed"]
    assert abs(found.result - (-400.9e-12)) < 3e-12


def electrical_ramp(probe, transition):
    return probe.electrical.full_ramp(transition, "rise")


def test_every_session_keeps_the_earlier_logs(tmp_path):
    stand_in = str(CASES / "stop" / "ngspice_stand_in.sh")
    for number in range(3):
        with Session("* stand-in\n", tmp_path, program=stand_in) as session:
            session.run(f"echo run{number}")
    kept = sorted(path.name for path in tmp_path.glob("session*.log"))
    print(f"logs after three sessions: {kept}")
    assert kept == ["session.001.log", "session.002.log", "session.log"]
    for name, number in (("session.001.log", 0), ("session.002.log", 1), ("session.log", 2)):
        assert f"echo run{number}\n" in (tmp_path / name).read_text()

    print("the next kept log counts on from the last one, whatever the gaps")
    (tmp_path / "session.001.log").unlink()
    (tmp_path / "session.009.log").write_text("case\n")
    with Session("* stand-in\n", tmp_path, program=stand_in):
        pass
    assert "echo run2\n" in (tmp_path / "session.010.log").read_text()


def test_an_alter_with_too_many_values_is_trouble():
    # ngspice prints this on stderr and goes on with the source unchanged, so the probe would
    # simulate a flat input
    from itwin.session import TROUBLE
    for line in ("alter: too many args", "Error: too few args"):
        assert TROUBLE.search(line), line
    assert not TROUBLE.search("tran 5p 3n")
    print("an alter that ngspice refuses is caught as trouble")

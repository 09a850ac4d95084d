"""Probes on the extracted dfrtp_4 at tt_025C_1v80."""

import numpy
import pytest

from itwin import deck, modes
from itwin.session import SessionError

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
    relaxed = modes.relax(probe, FAST, FAST, "A", "hand check")
    failing, passing, known = modes.bracket_guess(None, relaxed.skew, probe)
    found, _ = modes.searched(probe, "setup", relaxed.skew, relaxed.reference,
                              failing, passing, known, "hand check")
    setup = found.result
    half = 0.9
    start = probe.window.capture_start

    # reference delay
    probe.measure(relaxed.skew, relaxed.skew)
    data = waveform(session, tmp_path / "reference.txt")
    time, clock, pin, output = data.T
    t_clock = crossing(time, clock, half, True, after=start)
    reference = crossing(time, output, half, True, last=True) - t_clock
    print(f"reference: probe {relaxed.reference * 1e12:.2f} ps, waveform {reference * 1e12:.2f} ps")
    assert abs(reference - relaxed.reference) < 0.5e-12
    threshold = 1.1 * reference

    # found setup: the data rises before the clock by the setup, Q rises near the threshold
    probe.measure(setup, relaxed.skew)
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
    probe.measure(setup - 0.2e-12, relaxed.skew)
    data = waveform(session, tmp_path / "below.txt")
    time, clock, pin, output = data.T
    rise = crossing(time, output, half, True, last=True)
    late = None if rise is None else rise - crossing(time, clock, half, True, after=start)
    print(f"0.2 ps below: delay {late}")
    assert late is None or late > threshold


def test_dependent_setup_against_the_waveform(flop, tmp_path):
    # pairing B relaxes at 1.2 ns here, pairing A only near 10 ns
    session, probe, electrical = flop
    from itwin import job
    relaxed = modes.relax(probe, FAST, FAST, "B", "dependent check")
    found = {}
    for edge in ("setup", "hold"):
        failing, passing, known = modes.bracket_guess(None, relaxed.skew, probe)
        found[edge] = modes.searched(probe, edge, relaxed.skew, relaxed.reference,
                                     failing, passing, known, "dependent check")[0].result
    values = job.dependent(probe, FAST, FAST, "B", relaxed.skew, found["setup"], found["hold"],
                           "dependent check")
    setup = values["dependent_setup"]["value"]
    start = probe.window.capture_start
    print(f"independent setup {found['setup'] * 1e12:.2f} ps, hold {found['hold'] * 1e12:.2f} ps, "
          f"dependent setup {setup * 1e12:.2f} ps")

    # reference with the hold edge in place, read from the waveform; Q falls in pairing B
    delays = {}
    for name, skew in (("reference", relaxed.skew), ("setup", setup), ("below", setup - 0.2e-12)):
        probe.measure(skew, found["hold"])
        time, clock, pin, output = waveform(session, tmp_path / f"{name}.txt").T
        t_clock = crossing(time, clock, 0.9, True, after=start)
        if name == "setup":
            t_data = crossing(time, pin, 0.9, False, after=probe.window.clock_fall)
            assert abs((t_clock - t_data) - setup) < 0.1e-12
        fall = crossing(time, output, 0.9, False, last=True)
        delays[name] = None if fall is None or fall < t_clock else fall - t_clock
    print(f"waveform delays: {delays}")
    assert abs(delays["reference"] - values["dependent_setup"]["reference"]) < 0.5e-12
    assert delays["reference"] > relaxed.reference
    threshold = 1.1 * delays["reference"]
    assert threshold - 2e-12 <= delays["setup"] <= threshold
    assert delays["below"] is None or delays["below"] > threshold

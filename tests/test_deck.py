"""Probe waveforms of the two series data sources."""

import re
from pathlib import Path

import numpy
import pytest

from itwin import deck

ELECTRICAL = deck.Electrical(vdd=1.8, input_threshold={"rise": 0.5, "fall": 0.5},
                             output_threshold={"rise": 0.5, "fall": 0.5},
                             slew_lower={"rise": 0.2, "fall": 0.2},
                             slew_upper={"rise": 0.8, "fall": 0.8}, slew_derate=1.0)


def sample(points, times):
    time, level = zip(*points)
    return numpy.interp(times, time, level)


def data_wave(pairing, setup, hold, transition=0.5e-9):
    window = deck.flip_flop_window(ELECTRICAL, 0.5e-9, transition, 2e-9)
    _, t_capture = deck.clock_points(ELECTRICAL, window, "rise")
    first, second = deck.data_points(ELECTRICAL, window, t_capture, pairing, setup, hold)
    for points in (first, second):
        times = [time for time, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times)
    times = numpy.linspace(0, window.stop, 20001)
    return times, sample(first, times) + sample(second, times), t_capture


def test_full_ramp():
    assert deck.Electrical.full_ramp(ELECTRICAL, 0.5e-9, "rise") == pytest.approx(0.5e-9 / 0.6)
    assert deck.Electrical.full_ramp(ELECTRICAL, 5.0e-9, "fall") == pytest.approx(8.333e-9, rel=1e-4)


@pytest.mark.parametrize("pairing", ["A", "B"])
def test_separate_edges(pairing):
    times, wave, t_capture = data_wave(pairing, 1.0e-9, 0.9e-9)
    high = 1.8 if pairing == "A" else 0.0
    assert wave[0] == pytest.approx(1.8 - high)
    assert numpy.interp(t_capture, times, wave) == pytest.approx(high)
    assert numpy.interp(t_capture - 1.0e-9, times, wave) == pytest.approx(0.9, abs=1e-3)
    assert numpy.interp(t_capture + 0.9e-9, times, wave) == pytest.approx(0.9, abs=1e-3)
    assert wave[-1] == pytest.approx(1.8 - high)
    print(f"pairing {pairing}: both edges cross 0.9 V at their skews")


def test_runt_pulse_below_the_ramp_time():
    # 833 ps ramps, edges 300 ps apart: the pulse flattens at 300/833 of the swing
    times, wave, _ = data_wave("A", 150e-12, 150e-12)
    peak = wave.max()
    print(f"runt pulse peak {peak:.3f} V")
    assert peak == pytest.approx(1.8 * 300 / 833.33, rel=1e-3)
    assert wave.min() == pytest.approx(0.0, abs=1e-9)
    assert wave[-1] == pytest.approx(0.0)


def test_hold_edge_before_setup_edge():
    # s + h below zero: the hold source moves first, so the pin dips below ground and returns
    times, wave, t_capture = data_wave("A", -100e-12, -200e-12)
    print(f"s + h = -300 ps: range {wave.min():.3f} to {wave.max():.3f} V")
    assert wave.max() < 0.9
    assert wave.min() < 0
    assert wave[0] == pytest.approx(0.0) and wave[-1] == pytest.approx(0.0)


def test_skew_outside_the_window():
    window = deck.flip_flop_window(ELECTRICAL, 0.5e-9, 0.5e-9, 2e-9)
    with pytest.raises(deck.DeckError, match="outside the window"):
        deck.data_points(ELECTRICAL, window, 5e-9, "A", window.reach * 1.01, 0.0)
    with pytest.raises(deck.DeckError, match="unknown pairing"):
        deck.data_points(ELECTRICAL, window, 5e-9, "C", 0.0, 0.0)


def test_ramps_out_of_order_are_refused():
    with pytest.raises(deck.DeckError, match="does not follow"):
        deck.pwl(0.0, [[(2e-9, 0.0), (3e-9, 1.8)], [(2.5e-9, 1.8), (3.5e-9, 0.0)]])


@pytest.mark.parametrize("pairing", ["A", "B"])
def test_ramps_apart_by_a_little(pairing):
    # with 50% thresholds the ramps touch where setup plus hold equals one full ramp
    window = deck.flip_flop_window(ELECTRICAL, 0.5e-9, 0.5e-9, 2e-9)
    ramp = window.data_ramp
    assert deck.clearance(ELECTRICAL, pairing, ramp) == pytest.approx(ramp)
    hold = ramp - 300e-12
    deck.data_points(ELECTRICAL, window, 5e-9, pairing, 300e-12 + 0.01e-12, hold, apart=True)
    print(f"pairing {pairing}: ramps 0.01 ps clear are accepted")
    with pytest.raises(deck.DeckError, match="data ramps overlap by 0.010 ps"):
        deck.data_points(ELECTRICAL, window, 5e-9, pairing, 300e-12 - 0.01e-12, hold, apart=True)
    deck.data_points(ELECTRICAL, window, 5e-9, pairing, 300e-12 - 0.01e-12, hold)
    print(f"pairing {pairing}: ramps 0.01 ps over are refused apart, and form a runt pulse otherwise")


def test_clearance_with_unequal_thresholds():
    # a rising ramp crossing at 30% has 70% of its time after the crossing, a falling one 70% before
    electrical = deck.Electrical(vdd=1.8, input_threshold={"rise": 0.3, "fall": 0.3},
                                 output_threshold={"rise": 0.5, "fall": 0.5},
                                 slew_lower={"rise": 0.2, "fall": 0.2},
                                 slew_upper={"rise": 0.8, "fall": 0.8}, slew_derate=1.0)
    assert deck.clearance(electrical, "A", 1e-9) == pytest.approx(1.4e-9)
    assert deck.clearance(electrical, "B", 1e-9) == pytest.approx(0.6e-9)
    window = deck.flip_flop_window(electrical, 0.5e-9, 0.6e-9, 3e-9)
    for pairing in ("A", "B"):
        need = deck.clearance(electrical, pairing, window.data_ramp)
        deck.data_points(electrical, window, 5e-9, pairing, 1e-9, need - 1e-9 + 0.01e-12, apart=True)
        with pytest.raises(deck.DeckError, match="overlap"):
            deck.data_points(electrical, window, 5e-9, pairing, 1e-9, need - 1e-9 - 0.01e-12, apart=True)
    print("clearance follows the thresholds of both edges")


def test_pwl_times_keep_a_femtosecond_near_90_ns():
    points = [(0.0, 0.0), (89.999999e-9, 0.0), (89.999999e-9 + 1e-15, 1.8)]
    text = deck.alter_command("vs_d", points)
    times = [float(word) for word in text.split("= [")[1].split("]")[0].split()[::2]]
    print(text)
    assert times[2] - times[1] == pytest.approx(1e-15, abs=1e-18)
    assert times[1] == pytest.approx(89.999999e-9, abs=1e-18)


def test_integrator_commands():
    fixed = deck.FIXED_STEP.tran(2.5e-12, 50e-9)
    adaptive = deck.PRODUCTION.tran(2.5e-12, 50e-9)
    tight = deck.PRODUCTION.tighter()
    print(fixed, "|", adaptive, "|", tight.option())
    assert fixed.endswith(" 0 2.5000e-12")
    assert adaptive.endswith(" 0 1.0000e-10")
    assert tight.reltol == deck.PRODUCTION.reltol / 2 and tight.chgtol == deck.PRODUCTION.chgtol / 2
    assert tight.tmax == deck.PRODUCTION.tmax / 2
    assert "chgtol=1e-17" in deck.PRODUCTION.option()


@pytest.mark.parametrize("corner, process, temperature, vdd", [
    ("tt_025C_1v80", "tt", 25.0, 1.80), ("ff_n40C_1v95", "ff", -40.0, 1.95), ("ss_100C_1v60", "ss", 100.0, 1.60)])
def test_deck_runs_at_the_corner_of_its_name(corner, process, temperature, vdd):
    # the kit's operating conditions, not the name, set the deck, so both must agree
    from itwin import cells, kit
    from itwin.job import corner_of

    library = kit.read_kit(corner, [])
    found = corner_of(library.header, corner)
    print(f"{corner}: process {found.process}, {found.temperature:g} C, {found.vdd:g} V")
    assert (found.process, found.temperature, found.vdd) == (process, pytest.approx(temperature),
                                                             pytest.approx(vdd))
    cell = cells.load_cells()["sky130_fd_sc_hd__dfrtp_4"]
    netlist = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__dfrtp_4.spice"
    cells.attach_views(cell, netlist)
    text = deck.build_deck(cell, found, netlist)
    assert f".temp {found.temperature}" in text and f"vpwr vpwr 0 {found.vdd}" in text
    assert re.search(rf"^\.lib \S+ {process}$", text, re.MULTILINE)


def test_dc_start_clock_has_only_the_capturing_edge():
    window = deck.flip_flop_window(ELECTRICAL, 0.5e-9, 0.5e-9, 2e-9)
    edge_start, t_edge = deck.clock_points(ELECTRICAL, window, "rise")
    dc_start, t_dc = deck.clock_points(ELECTRICAL, window, "rise", priming=False)
    print(f"edge start {len(edge_start)} points, DC start {dc_start}")
    assert t_dc == t_edge
    assert dc_start == [(0.0, 0.0), (window.capture_start, 0.0), (window.capture_start + window.clock_ramp, 1.8)]
    assert edge_start[-2:] == dc_start[-2:]

    print("a falling-edge clock idles high until its capturing edge")
    falling, _ = deck.clock_points(ELECTRICAL, window, "fall", priming=False)
    assert [level for _, level in falling] == [1.8, 1.8, 0.0]


@pytest.mark.parametrize("pairing", ["A", "B"])
def test_dc_start_hold_data_carries_the_hold_ramp_alone(pairing):
    window = deck.flip_flop_window(ELECTRICAL, 0.5e-9, 0.5e-9, 2e-9)
    _, t_capture = deck.clock_points(ELECTRICAL, window, "rise", priming=False)
    first, second = deck.data_points(ELECTRICAL, window, t_capture, pairing, None, 0.4e-9, apart=True)
    captured = 1.8 if pairing == "A" else 0.0
    print(f"pairing {pairing}: setup source {first}, hold source {len(second)} points")
    assert first == [(0.0, captured)]
    _, edge_hold = deck.data_points(ELECTRICAL, window, t_capture, pairing, 1e-9, 0.4e-9)
    assert second == edge_hold

    # at the captured level from t = 0 up to the hold edge, then back at the old level
    times = numpy.linspace(0, window.stop, 20001)
    wave = sample(first, times) + sample(second, times)
    assert numpy.all(numpy.abs(wave[times < t_capture + 0.4e-9 - window.data_ramp / 2] - captured) < 1e-9)
    assert numpy.interp(t_capture + 0.4e-9, times, wave) == pytest.approx(0.9, abs=1e-3)
    assert wave[-1] == pytest.approx(1.8 - captured)

    print("a pin without a setup edge has no priming level")
    with pytest.raises(deck.DeckError, match="no priming level"):
        deck.data_points(ELECTRICAL, window, t_capture, pairing, None, 0.4e-9, prime=1)


@pytest.mark.parametrize("pairing", ["A", "B"])
def test_dc_start_setup_data_starts_at_the_old_level(pairing):
    window = deck.flip_flop_window(ELECTRICAL, 0.5e-9, 0.5e-9, 2e-9)
    _, t_capture = deck.clock_points(ELECTRICAL, window, "rise", priming=False)
    first, second = deck.data_points(ELECTRICAL, window, t_capture, pairing, 1.0e-9, 1.5e-9, apart=True)
    old = 0.0 if pairing == "A" else 1.8
    times = numpy.linspace(0, window.stop, 20001)
    wave = sample(first, times) + sample(second, times)
    print(f"pairing {pairing}: {wave[0]:.2f} V at t = 0, {numpy.interp(t_capture, times, wave):.2f} V at the clock")
    assert wave[0] == pytest.approx(old)
    assert numpy.interp(t_capture - 1.0e-9, times, wave) == pytest.approx(0.9, abs=1e-3)
    assert numpy.interp(t_capture, times, wave) == pytest.approx(1.8 - old)


def dfrtp_deck(**options):
    from itwin import cells, kit
    from itwin.job import corner_of

    library = kit.read_kit("ss_100C_1v60", [])
    cell = cells.load_cells()["sky130_fd_sc_hd__dfrtp_4"]
    netlist = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__dfrtp_4.spice"
    cells.attach_views(cell, netlist)
    return deck.build_deck(cell, corner_of(library.header, "ss_100C_1v60"), netlist, **options)


def test_node_sets_sit_just_before_the_end():
    plain = dfrtp_deck()
    print("without node sets, or with none, the deck is the same text")
    assert dfrtp_deck(nodesets=None) == plain and dfrtp_deck(nodesets={}) == plain
    assert ".nodeset" not in plain and plain.endswith("\n.end\n")

    text = dfrtp_deck(nodesets={"q": 0.0, "xcell.a_651_413": 1.6})
    lines = text.split("\n")
    print("\n".join(lines[-4:]))
    assert lines[-4:] == [".nodeset v(q)=0", ".nodeset v(xcell.a_651_413)=1.6", ".end", ""]
    assert text.replace(".nodeset v(q)=0\n.nodeset v(xcell.a_651_413)=1.6\n", "") == plain


@pytest.mark.parametrize("nodesets, message", [
    ({"q": None}, "not a voltage"), ({"q": float("nan")}, "not a voltage"), ({"q": "0"}, "not a voltage"),
    ({"q": True}, "not a voltage"), ({"q q": 0.0}, "not a node name"), ({"": 0.0}, "not a node name"),
])
def test_garbled_node_sets_are_refused(nodesets, message):
    with pytest.raises(deck.DeckError, match=message):
        dfrtp_deck(nodesets=nodesets)


def test_node_sets_need_the_end_line():
    with pytest.raises(deck.DeckError, match="does not end with .end"):
        deck.with_nodesets("* deck\nvpwr vpwr 0 1.6\n", {"q": 0.0})
    print("a deck without .end takes no node set")

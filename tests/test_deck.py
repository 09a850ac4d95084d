"""Probe waveforms of the two series data sources."""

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

"""Timed register-to-register paths: OpenSTA's report, the comparison and the ngspice probe."""

import argparse
import hashlib
import json
import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest

from conftest import CASES, DFRTP, FIXTURES

DFBBN = "sky130_fd_sc_hd__dfbbn_1"
from itwin import cells, cli, deck, kit, modes, paths
from itwin.job import corner_of
from itwin.session import Session
from itwin.study import interpolate

ROOT = Path(__file__).parent.parent
STA_CASE = CASES / "paths" / "sta_tt_025C_1v80.txt"
TT = "tt_025C_1v80"
TT_LIBRARY = ROOT / "lib" / f"itwin_{TT}.lib"
CLOCK = 0.5
LOAD = 0.0005

# the two dfrtp_4 registers of a path, written by hand
HAND_NETLIST = CASES / "paths" / "dfrtp_4_path.v"


def tt_cell():
    cell = cells.load_cells(ROOT / "cells.toml")[DFRTP]
    return cells.attach_views(cell, FIXTURES / f"{DFRTP}.spice")


# OpenSTA's report

def test_sta_report_is_read():
    found = {(entry["test"], entry["direction"]): entry
             for entry in paths.parse_sta(STA_CASE.read_text(), paths.STA_PERIOD)}
    print(", ".join(f"{test} {direction} {entry['value']:.6f} ns" for (test, direction), entry in found.items()))
    assert found[("setup", "rise")]["arrival"] == 0.502863
    assert found[("setup", "rise")]["constraint"] == pytest.approx(0.013378)
    assert found[("setup", "rise")]["value"] == pytest.approx(0.516241)
    assert found[("setup", "fall")]["value"] == pytest.approx(0.593011 + 0.027773)
    assert found[("hold", "rise")]["value"] == pytest.approx(0.494999)
    assert found[("hold", "fall")]["constraint"] == pytest.approx(0.052995)
    assert found[("hold", "fall")]["launch_transition"] == pytest.approx(0.056808)


@pytest.mark.parametrize("garble, message", [
    (("-0.013378    0.986622   library setup time", "-0.0133x8    0.986622   library setup time"), "unparsed"),
    (("1.000000   clock network delay (ideal)", "1.0O0000   clock network delay (ideal)"), "unparsed"),
    (("itwin: end", "itwin: ending"), "did not reach the end"),
    (("itwin: hold fall", "itwin: hold falling"), "unparsed"),
    (("0.593011 v launch/Q", "0.593011 ^ launch/Q"), "edge"),
    (("0.540017   slack (MET)", "0.541017   slack (MET)"), "do not agree"),
    (("0.483759   slack (MET)", "0.483759   slack (MET)\nNo paths found."), "unparsed"),
    (("Endpoint: capture", "Endpoint: launch"), "endpoint"),
    (("0.000000   clock clk (rise edge)", "0.000000   clock clk (risen edge)"), "do not agree"),
])
def test_garbled_sta_report_fails(garble, message):
    old, new = garble
    text = STA_CASE.read_text()
    assert old in text
    print(f"{old!r} becomes {new!r}")
    with pytest.raises(paths.PathError, match=message):
        paths.parse_sta(text.replace(old, new, 1), paths.STA_PERIOD)


def test_missing_sta_report_fails():
    text = STA_CASE.read_text()
    cut = text[:text.index("itwin: hold fall")] + "itwin: end\n"
    with pytest.raises(paths.PathError, match="hold report of the fall direction is missing"):
        paths.parse_sta(cut, paths.STA_PERIOD)
    with pytest.raises(paths.PathError, match="no path report"):
        paths.parse_sta("OpenSTA 3.1.0\nitwin: end\n", paths.STA_PERIOD)
    print("a missing report fails")


def with_block(heading, replacements):
    """The OpenSTA case with numbers of one report replaced."""
    text = STA_CASE.read_text()
    begin = text.index(heading)
    end = text.index("itwin: ", begin + len(heading))
    block = text[begin:end]
    for old, new in replacements:
        assert old in block
        block = block.replace(old, new)
    return text[:begin] + block + text[end:]


def setup_report(arrival, setup_row, period, slack):
    return with_block("itwin: setup rise", [
        ("0.502863", f"{arrival:.6f}"), ("-0.013378", f"{setup_row:.6f}"),
        ("0.986622", f"{period + setup_row:.6f}"), ("1.000000", f"{period:.6f}"), ("0.483759", f"{slack:.6f}")])


def test_sta_consistency_at_the_reported_numbers():
    # arrival 0.601721 ns and a library setup row of +0.043028 ns, so the path needs 0.558693 ns
    for slack, consistent in ((0.441307, True), (0.441306, True), (0.441308, True), (0.441305, False),
                              (0.441309, False)):
        text = setup_report(0.601721, 0.043028, paths.STA_PERIOD, slack)
        print(f"slack {slack:.6f} ns at {paths.STA_PERIOD:g} ns: {'accepted' if consistent else 'refused'}")
        if consistent:
            found = paths.parse_sta(text, paths.STA_PERIOD)[0]
            assert (found["test"], found["direction"]) == ("setup", "rise")
            assert found["value"] == pytest.approx(0.558693, abs=1e-9)
        else:
            with pytest.raises(paths.PathError, match="do not agree"):
                paths.parse_sta(text, paths.STA_PERIOD)

    # OpenSTA printed 19.441305 ns at a 20 ns period, one float step from the sum, and was refused there
    with pytest.raises(paths.PathError, match="do not agree"):
        paths.parse_sta(setup_report(0.601721, 0.043028, 20.0, 19.441305), 20.0)
    assert paths.STA_PERIOD == 1.0
    print("the slack printed at 20 ns is refused, so the period stays at 1 ns")


def test_path_longer_than_the_period_is_read():
    # at ss the least period can pass 1 ns, and OpenSTA then reports a violated setup
    text = setup_report(1.201721, -0.043028, paths.STA_PERIOD, -0.244749)
    begin = text.index("itwin: setup rise")
    text = text[:begin] + text[begin:].replace("slack (MET)", "slack (VIOLATED)", 1)
    found = paths.parse_sta(text, paths.STA_PERIOD)[0]
    print(f"setup rise at a 1 ns period: slack {found['slack']:.6f} ns, least period {found['value']:.6f} ns")
    assert found["slack"] == -0.244749 and found["value"] == pytest.approx(1.244749, abs=1e-9)


def test_hold_consistency_just_past_the_limit():
    # arrival 0.502863 ns less hold 0.007865 ns is 0.494998 ns, and OpenSTA printed 0.494999 ns
    for slack, consistent in ((0.494999, True), (0.494997, True), (0.495000, False), (0.494996, False)):
        text = with_block("itwin: hold rise", [("0.494999", f"{slack:.6f}")])
        print(f"hold slack {slack:.6f} ns: {'accepted' if consistent else 'refused'}")
        if consistent:
            assert paths.parse_sta(text, paths.STA_PERIOD)[2]["value"] == slack
        else:
            with pytest.raises(paths.PathError, match="do not agree"):
                paths.parse_sta(text, paths.STA_PERIOD)


# the comparison and the worst direction

def figure(value, direction="rise"):
    return {"value": value, "direction": direction}


@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_past_ten_percent(sign):
    simulated = {"least_period": figure(600e-12), "breaking_skew": figure(500e-12)}
    for share, passed in ((0.0999, True), (0.1001, False)):
        timed = {"least_period": figure(600e-12 * (1 + sign * share)),
                 "breaking_skew": figure(500e-12)}
        rows = paths.compare(simulated, timed)
        print(f"least period {sign * share:+.2%} off: {'pass' if rows['least_period']['passed'] else 'MISS'}")
        assert rows["least_period"]["passed"] == passed and rows["breaking_skew"]["passed"]
        timed = {"least_period": figure(600e-12), "breaking_skew": figure(500e-12 * (1 + sign * share))}
        rows = paths.compare(simulated, timed)
        print(f"breaking skew {sign * share:+.2%} off: {'pass' if rows['breaking_skew']['passed'] else 'MISS'}")
        assert rows["breaking_skew"]["passed"] == passed and rows["least_period"]["passed"]


def test_garbled_or_missing_figure_fails():
    simulated = {"least_period": figure(600e-12), "breaking_skew": figure(500e-12)}
    for garbled in (None, "0.6", float("nan"), True):
        with pytest.raises(paths.PathError, match="not a number"):
            paths.compare(simulated, {"least_period": figure(garbled), "breaking_skew": figure(500e-12)})
    with pytest.raises(paths.PathError, match="missing from OpenSTA"):
        paths.compare(simulated, {"least_period": figure(600e-12)})
    print("a garbled or missing figure fails")


def entries(setup, hold):
    return ([{"test": "setup", "direction": direction, "value": value} for direction, value in setup.items()]
            + [{"test": "hold", "direction": direction, "value": value} for direction, value in hold.items()])


def test_worst_direction_in_both_orders():
    for rise, fall in ((520e-12, 625e-12), (625e-12, 520e-12)):
        found = paths.figures(entries({"rise": rise, "fall": fall},
                                      {"rise": fall - 100e-12, "fall": rise - 100e-12}))
        print(f"least periods {rise * 1e12:.0f} and {fall * 1e12:.0f} ps: {found}")
        assert found["least_period"]["value"] == max(rise, fall)
        assert found["least_period"]["direction"] == ("fall" if fall > rise else "rise")
        assert found["breaking_skew"]["value"] == min(rise, fall) - 100e-12
        assert found["breaking_skew"]["direction"] == ("fall" if rise < fall else "rise")

    print("both orders of the list give the same figures")
    listed = entries({"rise": 520e-12, "fall": 625e-12}, {"rise": 500e-12, "fall": 544e-12})
    assert paths.figures(listed) == paths.figures(list(reversed(listed)))


def test_missing_or_garbled_direction_fails():
    with pytest.raises(paths.PathError, match="directions"):
        paths.figures(entries({"rise": 520e-12}, {"rise": 500e-12, "fall": 544e-12}))
    with pytest.raises(paths.PathError, match="not a number"):
        paths.figures(entries({"rise": 520e-12, "fall": None}, {"rise": 500e-12, "fall": 544e-12}))
    print("a missing direction or value fails")


# the written library

def without(tmp_path, name, *timing_types):
    """The committed tt library with the named timing groups turned into removal checks."""
    text = TT_LIBRARY.read_text()
    for timing_type in timing_types:
        text = text.replace(f'timing_type : "{timing_type}";', 'timing_type : "removal_rising";')
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_missing_library_or_table_fails(tmp_path):
    cell = tt_cell()
    with pytest.raises(paths.PathError, match="is missing"):
        paths.library_cell(tmp_path / "absent.lib", TT, cell)
    print("a missing library fails")

    # a library without its D constraints, as ss_100C_1v60 is while they are left out
    cut = without(tmp_path, "no_constraints.lib", "setup_rising", "hold_rising")
    with pytest.raises(paths.PathError, match="lacks the tables setup_rising rise_constraint of D.*cannot be timed"):
        paths.library_cell(cut, TT, cell)
    print("a library without D constraints fails")

    cut = without(tmp_path, "no_hold.lib", "hold_rising")
    with pytest.raises(paths.PathError, match="lacks the tables hold_rising rise_constraint of D, hold_rising fall"):
        paths.library_cell(cut, TT, cell)
    print("a library without hold tables fails")


def test_corner_without_constraints_fails_in_the_command(tmp_path):
    without(tmp_path, f"lib/itwin_{TT}.lib", "setup_rising")
    without(tmp_path, f"lib/{TT}/{DFRTP}.lib", "setup_rising")
    options = argparse.Namespace(cells=["dfrtp_4"], corners=[TT], cells_file=str(ROOT / "cells.toml"),
                                 netlists=str(FIXTURES), build=str(tmp_path / "build"), lib=str(tmp_path / "lib"),
                                 reports=str(tmp_path / "reports"), jobs=1, study_point=False)
    with pytest.raises(SystemExit, match=f"{TT}.*lacks the tables setup_rising .* so the path cannot be timed"):
        cli.time_paths(options)
    assert not (tmp_path / "reports").exists()
    assert not list((tmp_path / "build").glob(f"paths/{TT}/{DFRTP}/*/ngspice"))
    print("the corner fails with its reason before it simulates, and writes no report")


def test_sta_that_is_not_installed_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(paths.PathError, match="not installed"):
        paths.run_sta(TT_LIBRARY, HAND_NETLIST, CLOCK, LOAD, tmp_path)


# OpenSTA against a hand calculation from the Liberty

# on a grid point, off the grid, and in the last interval of the clock axis of every table
@pytest.mark.parametrize("clock", [CLOCK, 0.6, 1.4])
def test_sta_against_the_liberty_by_hand(tmp_path, clock):
    found = {(entry["test"], entry["direction"]): entry
             for entry in paths.run_sta(TT_LIBRARY, HAND_NETLIST, clock, LOAD, tmp_path,
                                        script=ROOT / paths.STA_SCRIPT)}
    written = kit.read_kit(TT, [DFRTP], path=TT_LIBRARY, design_rules=False).cell(DFRTP)

    def lookup(pin, related, timing, kind, x, y):
        table, = written.tables(pin, related, timing, kind)
        return interpolate(table.index_1, table.index_2, table.values, x, y)

    # the grown tt grid has 1.25 and 1.5 ns as its last clock interval, and 0.5 and 0.75 ns around 0.6 ns
    table, = written.tables("D", "CLK", "setup_rising", "rise_constraint")
    assert (clock in table.index_1) == (clock == CLOCK) and table.index_1[-2] < 1.4 < table.index_1[-1]
    for direction in ("rise", "fall"):
        # the launch flop drives the capture flop's D, whose capacitance is that of the edge
        load = getattr(written.pins["D"], f"{direction}_capacitance")
        arrival = lookup("Q", "CLK", "rising_edge", f"cell_{direction}", clock, load)
        slew = lookup("Q", "CLK", "rising_edge", f"{direction}_transition", clock, load)
        setup = lookup("D", "CLK", "setup_rising", f"{direction}_constraint", clock, slew)
        hold = lookup("D", "CLK", "hold_rising", f"{direction}_constraint", clock, slew)
        timed = found[("setup", direction)], found[("hold", direction)]
        print(f"{direction}: arrival {arrival:.6f} ns, slew {slew:.6f} ns; least period by hand "
              f"{arrival + setup:.6f} ns, OpenSTA {timed[0]['value']:.6f} ns; breaking skew by hand "
              f"{arrival - hold:.6f} ns, OpenSTA {timed[1]['value']:.6f} ns")
        assert timed[0]["arrival"] == pytest.approx(arrival, abs=2e-6)
        assert timed[0]["launch_transition"] == pytest.approx(slew, abs=2e-6)
        assert timed[0]["value"] == pytest.approx(arrival + setup, abs=5e-6)
        assert timed[1]["value"] == pytest.approx(arrival - hold, abs=5e-6)


# the path deck and its stimulus

def level_at(points, when):
    """Level of a PWL source at a time."""
    times, levels = zip(*points)
    return float(numpy.interp(when, times, levels))


def test_deck_joins_the_launch_output_to_the_capture_data():
    cell = tt_cell()
    corner = corner_of(kit.read_kit(TT, []).header, TT)
    text = paths.build_deck(cell, corner, FIXTURES / f"{DFRTP}.spice", ROOT / paths.TEMPLATE)
    print("\n".join(line for line in text.splitlines() if line.startswith(("x", "v", "c"))))
    assert f"xlaunch clk_launch d_launch reset_b vgnd vgnd vpwr vpwr q_launch {DFRTP}" in text
    assert f"xcapture clk_capture q_launch reset_b vgnd vgnd vpwr vpwr q_capture {DFRTP}" in text
    assert "vfixed_reset_b reset_b 0 1.8" in text and "cload q_capture 0 5.000000e-16" in text



def test_deck_of_a_falling_edge_flop_loads_and_leaves_open_its_other_output():
    cell = cells.attach_views(cells.load_cells(ROOT / "cells.toml")[DFBBN], FIXTURES / f"{DFBBN}.spice")
    corner = corner_of(kit.read_kit(TT, []).header, TT)
    text = paths.build_deck(cell, corner, FIXTURES / f"{DFBBN}.spice", ROOT / paths.TEMPLATE)
    lines = [line for line in text.splitlines() if line.startswith(("x", "c"))]
    print("\n".join(lines))
    assert f"xlaunch clk_launch d_launch reset_b set_b vgnd vgnd vpwr vpwr q_launch q_n_launch {DFBBN}" in lines
    assert f"xcapture clk_capture q_launch reset_b set_b vgnd vgnd vpwr vpwr q_capture q_n_capture {DFBBN}" in lines
    assert "cload q_capture 0 5.000000e-16" in lines and "cload_q_n q_n_capture 0 5.000000e-16" in lines


def test_sta_netlist_of_dfrtp_4_is_the_one_written_by_hand():
    assert paths.sta_netlist(tt_cell()) == HAND_NETLIST.read_text()


def test_sta_times_a_falling_edge_path(tmp_path):
    cell = cells.attach_views(cells.load_cells(ROOT / "cells.toml")[DFBBN], FIXTURES / f"{DFBBN}.spice")
    netlist = tmp_path / "path.v"
    netlist.write_text(paths.sta_netlist(cell))
    print(netlist.read_text())

    # the kit's own library of the corner stands in for a written dfbbn_1, which is not built yet
    found = paths.run_sta(kit.kit_directory() / f"{kit.LIBRARY_NAME}__{TT}.lib", netlist, CLOCK, LOAD,
                          tmp_path / "sta", script=ROOT / paths.STA_SCRIPT, pins=(cell.clock, "D", cell.output))
    assert sorted((entry["test"], entry["direction"]) for entry in found) == [
        ("hold", "fall"), ("hold", "rise"), ("setup", "fall"), ("setup", "rise")]
    log = (tmp_path / "sta" / "sta.log").read_text()
    assert "CLK_N" in log and "(fall edge)" in log, log[-2000:]
    print(f"{len(found)} checks of the falling-edge path read from OpenSTA")

    # by hand from the report: the falling launch edge at half the period, 0.5 ns, is taken off
    setup = next(entry for entry in found if (entry["test"], entry["direction"]) == ("setup", "rise"))
    rows = log.split("itwin: setup rise")[1].split("itwin: hold rise")[0]
    edge, arrival = (float(re.search(pattern, rows).group(1)) for pattern in (
        r"([\d.]+)\s+clock clk \(fall edge\)", r"([\d.]+)\s+data arrival time"))
    assert edge == pytest.approx(0.5) and setup["arrival"] == pytest.approx(arrival - edge, abs=1e-6)
    assert setup["value"] == pytest.approx(arrival - edge + setup["constraint"], abs=2e-6)

    # a cell without its clock port cannot be timed
    cell.ports = [port for port in cell.ports if port != "CLK_N"]
    with pytest.raises(paths.PathError, match="has no port CLK_N"):
        paths.sta_netlist(cell)

@pytest.mark.parametrize("test", ["setup", "hold"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_stimulus_primes_launches_and_captures(test, direction):
    electrical = deck.Electrical.from_header(kit.read_kit(TT, []).header)
    cell = tt_cell()
    probe = paths.PathProbe(None, cell, electrical, 0.1, CLOCK * 1e-9)
    probe.configure(1e-9)
    skew = 0.6e-9 if test == "setup" else -0.4e-9
    sources, t_launch, t_capture, captured = probe.stimulus(test, direction, skew)
    window, vdd = probe.window, electrical.vdd
    old, new = paths.DIRECTIONS[direction]
    primed = old if test == "setup" else new
    assert t_capture - t_launch == pytest.approx(skew, abs=1e-15)
    assert captured == (new if test == "setup" else old)

    # the launch flop takes the primed, the old and then the new value, each long before its edge
    data, launch, capture = (sources[name] for name in ("vd_launch", "vclk_launch", "vclk_capture"))
    for edge, value in ((window.first, primed), (window.old, old), (window.launch, new)):
        assert level_at(data, edge - 0.5e-9) == level_at(data, edge + 0.5e-9) == value * vdd
        assert level_at(launch, edge) == pytest.approx(electrical.input_level("rise"))
        assert level_at(launch, edge - 0.5e-9) == 0 and level_at(launch, edge + 0.5e-9) == vdd

    # the capture flop's priming edge comes while the launch flop holds the primed value
    assert window.first + 0.5e-9 < window.capture_priming < window.old - 0.5e-9
    for edge in (window.capture_priming, t_capture):
        assert level_at(capture, edge) == pytest.approx(electrical.input_level("rise"))
        assert level_at(capture, edge - 0.5e-9) == 0 and level_at(capture, edge + 0.5e-9) == vdd
    print(f"{test} {direction}: launch data {primed}, {old}, {new}; captured {captured}")

    with pytest.raises(deck.DeckError, match="outside the window"):
        probe.stimulus(test, direction, 1.01e-9)


# the search on a synthetic probe

class FakePathProbe(paths.PathProbe):
    """Capture delay t0 pushed out by 10% exactly at a margin limit at D, and lost below a floor."""

    def __init__(self, limits, launch=500e-12, t0=550e-12):
        electrical = deck.Electrical.from_header(kit.read_kit(TT, []).header)
        super().__init__(None, tt_cell(), electrical, 0.1, CLOCK * 1e-9)
        self.limits, self.launch, self.t0 = limits, launch, t0

    def measure(self, test, direction, skew):
        self.stimulus(test, direction, skew)
        self.count += 1
        margin = skew - self.launch if test == "setup" else self.launch - skew
        limit = self.limits[(test, direction)]
        if margin < limit - 30e-12:
            return paths.PathOutcome(False, "no transition", None, self.launch, 50e-12)
        delay = self.t0 * (1 + 0.1 * math.exp(-(margin - limit) / 5e-12))
        return paths.PathOutcome(True, "pass", delay, self.launch, 50e-12)


def test_search_finds_the_limits_to_a_tenth_of_a_picosecond():
    limits = {("setup", "rise"): 15e-12, ("setup", "fall"): 30e-12,
              ("hold", "rise"): -6e-12, ("hold", "fall"): 45e-12}
    probe = FakePathProbe(limits)
    found = []
    for (test, direction), limit in limits.items():
        entry = paths.path_search(probe, test, direction, probe.launch, "case")
        found.append(entry)
        # the period passes at and above its limit, the skew at and below its own
        exact = probe.launch + limit if test == "setup" else probe.launch - limit
        print(f"{test} {direction}: {entry['value'] * 1e12:.3f} ps against {exact * 1e12:.3f} ps, "
              f"{entry['probes']} probes")
        if test == "setup":
            assert 0 <= entry["value"] - exact < 0.1e-12
        else:
            assert 0 <= exact - entry["value"] < 0.1e-12
        assert entry["reference"] == pytest.approx(probe.t0, abs=0.05e-12)
    figures = paths.figures(found)
    assert figures["least_period"] == {"value": found[1]["value"], "direction": "fall"}
    assert figures["breaking_skew"] == {"value": found[3]["value"], "direction": "fall"}


# one ngspice point read by hand from the waveform

def crossing(time, values, level, rising, after):
    """First crossing of level in one sense after a time, from the raw samples."""
    above = values >= level
    edges = [index for index in numpy.nonzero(above[1:] != above[:-1])[0]
             if time[index] >= after and bool(above[index + 1]) == rising]
    if not edges:
        return None
    index = edges[0]
    slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    return time[index] + (level - values[index]) / slope


def test_path_probe_against_the_waveform(tmp_path):
    library = kit.read_kit(TT, [DFRTP])
    electrical = deck.Electrical.from_header(library.header)
    cell = tt_cell()
    text = paths.build_deck(cell, corner_of(library.header, TT), FIXTURES / f"{DFRTP}.spice", ROOT / paths.TEMPLATE)
    half = 0.5 * electrical.vdd
    print("loading the tt models for the path deck, about 6 s")
    with Session(text, tmp_path / "path") as session:
        probe = paths.PathProbe(session, cell, electrical, 0.1, CLOCK * 1e-9)
        readings = {}
        # a relaxed reference and a period a few ps above the least one, then a hold skew
        for name, test, direction, skew in (("reference", "setup", "fall", 1.4e-9),
                                            ("near", "setup", "fall", 0.628e-9),
                                            ("hold", "hold", "rise", 0.49e-9)):
            probe.configure(1.5e-9)
            outcome = probe.measure(test, direction, skew)
            session.run(f"set wr_singlescale\nset wr_vecnames\nwrdata {tmp_path / name}.txt "
                        "v(clk_launch) v(clk_capture) v(q_launch) v(q_capture)")
            time, launch, capture, launched, captured = numpy.loadtxt(tmp_path / f"{name}.txt", skiprows=1).T
            window = probe.window
            t_launch = crossing(time, launch, half, True, after=window.launch - window.clock_ramp)
            t_capture = crossing(time, capture, half, True, after=window.launch - window.reach - window.clock_ramp)
            old, new = paths.DIRECTIONS[direction]
            t_data = crossing(time, launched, half, new > old, after=t_launch)
            t_output = crossing(time, captured, half, (new if test == "setup" else old) > 0.5, after=t_capture)
            assert None not in (t_launch, t_capture, t_data, t_output)
            readings[name] = (outcome, t_output - t_capture)
            print(f"{name}: probe {outcome}; waveform skew {(t_capture - t_launch) * 1e12:.3f} ps, launch "
                  f"{(t_data - t_launch) * 1e12:.2f} ps, capture {(t_output - t_capture) * 1e12:.2f} ps")
            assert t_capture - t_launch == pytest.approx(skew, abs=0.05e-12)
            assert t_data - t_launch == pytest.approx(outcome.launch, abs=0.2e-12)
            assert t_output - t_capture == pytest.approx(outcome.delay, abs=0.2e-12)

    # the capture flop takes the launched value within 10% of the reference, read from the waveform
    (near, near_delay), (_, reference_delay) = readings["near"], readings["reference"]
    assert near.passed and reference_delay < near_delay <= 1.1 * reference_delay
    assert readings["hold"][0].passed


# each edge on its own

def edge_entries(values, launch):
    return [{"test": test, "direction": direction, "value": value, "launch": launch[direction]}
            for (test, direction), value in values.items()]


def timed_entries(values, constraints):
    return [{"test": test, "direction": direction, "value": value, "constraint": constraints[(test, direction)]}
            for (test, direction), value in values.items()]


SIMULATED = {("setup", "rise"): 521.71e-12, ("setup", "fall"): 625.28e-12,
             ("hold", "rise"): 500.40e-12, ("hold", "fall"): 544.09e-12}
LAUNCH = {"rise": 506.37e-12, "fall": 597.14e-12}
CONSTRAINTS = {("setup", "rise"): 13.38e-12, ("setup", "fall"): 27.77e-12,
               ("hold", "rise"): 7.87e-12, ("hold", "fall"): 53.00e-12}


def test_swapped_constraint_tables_pass_every_edge_and_miss_the_part():
    print("rise and fall constraints swapped, launch delays unchanged: every edge within 10%, parts beyond 2B")
    swapped = {("setup", "rise"): CONSTRAINTS[("setup", "fall")], ("setup", "fall"): CONSTRAINTS[("setup", "rise")],
               ("hold", "rise"): CONSTRAINTS[("hold", "fall")], ("hold", "fall"): CONSTRAINTS[("hold", "rise")]}
    simulated = edge_entries(SIMULATED, LAUNCH)

    # OpenSTA adds the swapped setup to the arrival, or takes the swapped hold from it
    values = {(test, direction): LAUNCH[direction] + (value if test == "setup" else -value)
              for (test, direction), value in swapped.items()}
    result = paths.judge(simulated, timed_entries(values, swapped))
    for row in result["edges"]:
        print(f"{row['test']} {row['direction']}: {row['percent']:+.2f}%, part {row['constraint_ngspice'] * 1e12:.2f} "
              f"against {row['constraint_library'] * 1e12:.2f} ps, bound {row['constraint_limit'] * 1e12:.2f} ps")
    assert all(row["passed"] for row in result["comparison"].values())
    assert all(row["passed"] for row in result["edges"])
    assert not any(row["constraint_passed"] for row in result["edges"])
    assert len(paths.misses(result)) == 4
    assert paths.misses(paths.judge(simulated, timed_entries(SIMULATED, CONSTRAINTS))) == []


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_each_edge_just_past_ten_percent(direction):
    simulated = edge_entries(SIMULATED, LAUNCH)
    for share, passed in ((0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)):
        values = dict(SIMULATED)
        values[("hold", direction)] *= 1 + share
        rows = {(row["test"], row["direction"]): row for row in
                paths.compare_edges(simulated, timed_entries(values, CONSTRAINTS))}
        print(f"hold {direction} {share:+.2%} off: {'pass' if rows[('hold', direction)]['passed'] else 'MISS'}")
        assert rows[("hold", direction)]["passed"] == passed
        assert all(row["passed"] for key, row in rows.items() if key != ("hold", direction))


# parts at 20, 50 and 100 ps and their negatives, with 2B of 4, 5 and 6 ps
@pytest.mark.parametrize("part, limit", [(20e-12, 4e-12), (-20e-12, 4e-12), (50e-12, 5e-12), (-50e-12, 5e-12),
                                         (100e-12, 6e-12), (-100e-12, 6e-12), (40e-12, 4e-12), (60e-12, 6e-12)])
def test_constraint_part_just_past_two_b(part, limit):
    assert paths.part_limit(part) == pytest.approx(limit, abs=1e-18)
    launch = {"rise": 500e-12, "fall": 600e-12}
    values = {(test, direction): launch[direction] + part if test == "setup" else launch[direction] - part
              for test in paths.FIGURES for direction in paths.DIRECTIONS}
    simulated = edge_entries(values, launch)
    for offset, passed in ((0.999, True), (1.001, False), (-0.999, True), (-1.001, False)):
        constraints = {key: part for key in values}
        constraints[("hold", "fall")] = part + offset * limit
        rows = {(row["test"], row["direction"]): row
                for row in paths.compare_edges(simulated, timed_entries(values, constraints))}
        row = rows[("hold", "fall")]
        print(f"part {part * 1e12:+.0f} ps, library {offset * limit * 1e12:+.3f} ps off: "
              f"{'pass' if row['constraint_passed'] else 'MISS'}, bound {row['constraint_limit'] * 1e12:.2f} ps")
        assert row["constraint_passed"] == passed
        assert all(other["constraint_passed"] for key, other in rows.items() if key != ("hold", "fall"))


def test_constraint_part_miss_is_named():
    simulated = edge_entries(SIMULATED, LAUNCH)
    constraints = dict(CONSTRAINTS)
    constraints[("setup", "rise")] += 6e-12
    found = paths.misses(paths.judge(simulated, timed_entries(SIMULATED, constraints)))
    print(found)
    assert found == ["the library setup time of the rise edge misses the ngspice constraint part by +4.04 ps, "
                     "bound 4.00 ps"]

    # a result without its edges, or an edge without its judged part
    result = paths.judge(simulated, timed_entries(SIMULATED, CONSTRAINTS))
    with pytest.raises(paths.PathError, match="0 edges rows, not 4"):
        paths.misses({"comparison": result["comparison"]})
    with pytest.raises(paths.PathError, match="3 edges rows, not 4"):
        paths.misses({"comparison": result["comparison"], "edges": result["edges"][1:]})
    with pytest.raises(paths.PathError, match="1 comparison rows, not 2"):
        paths.misses({"comparison": {"least_period": result["comparison"]["least_period"]},
                      "edges": result["edges"]})
    del result["edges"][2]["constraint_passed"]
    with pytest.raises(paths.PathError, match="no judged constraint part"):
        paths.misses(result)


def test_missing_or_garbled_edge_fails():
    simulated = edge_entries(SIMULATED, LAUNCH)
    timed = timed_entries(SIMULATED, CONSTRAINTS)
    with pytest.raises(paths.PathError, match="no hold path of the fall direction"):
        paths.compare_edges(simulated, [entry for entry in timed
                                        if (entry["test"], entry["direction"]) != ("hold", "fall")])
    timed[0]["constraint"] = "13.4"
    with pytest.raises(paths.PathError, match="not a number"):
        paths.compare_edges(simulated, timed)
    with pytest.raises(paths.PathError, match="3 edges were simulated"):
        paths.compare_edges(simulated[:3], timed_entries(SIMULATED, CONSTRAINTS))


def path_result(constraints):
    """A judged result of one path at the 0.5 ns clock from the edges above, as the command has it."""
    simulated = edge_entries(SIMULATED, LAUNCH)
    timed = timed_entries(SIMULATED, constraints)
    for entry in simulated:
        entry.update(reference=590e-12, launch_transition=46e-12, relaxed=1.4e-9, relax_probes=3,
                     trace=[None] * 16, probes=20, seconds=30.0)
    for entry in timed:
        entry.update(arrival=LAUNCH[entry["direction"]], launch_transition=46e-12)
    result = {"cell": DFRTP, "corner": TT, "run": {"command": "itwin paths", "commit": "case"},
              "library": f"lib/itwin_{TT}.lib", "library_hash": "case", "netlist": "case",
              "clock_transition": CLOCK * 1e-9, "load": LOAD * 1e-12, "degrade": 0.1, "wall_s": 120.0,
              "ngspice": simulated, "sta": timed}
    result.update(paths.judge(simulated, timed))
    return result


def test_report_shows_each_constraint_part(tmp_path):
    constraints = dict(CONSTRAINTS)
    constraints[("hold", "rise")] -= 4.5e-12
    text = paths.write_report(TT, [path_result(CONSTRAINTS), path_result(constraints)],
                              tmp_path / "paths.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("| hold-breaking skew | rise | 5.97 |")]
    print("\n".join(rows))
    assert rows == ["| hold-breaking skew | rise | 5.97 | 7.87 | +1.90 | 4.00 | pass |",
                    "| hold-breaking skew | rise | 5.97 | 3.37 | -2.60 | 4.00 | pass |"]
    constraints[("hold", "rise")] -= 1.5e-12
    text = paths.write_report(TT, [path_result(constraints)], tmp_path / "missed.md").read_text()
    assert "| hold-breaking skew | rise | 5.97 | 1.87 | -4.10 | 4.00 | MISS |" in text
    assert ("Missed: the library hold time of the rise edge misses the ngspice constraint part by -4.10 ps, "
            "bound 4.00 ps.") in text
    assert text.count("the straight ramp the tables were measured with") == 1


def test_constraint_part_miss_fails_the_command_after_its_report(tmp_path, monkeypatch):
    constraints = dict(CONSTRAINTS)
    constraints[("setup", "fall")] += 4.5e-12
    options = argparse.Namespace(cells=["dfrtp_4"], corners=[TT], cells_file=str(ROOT / "cells.toml"),
                                 netlists=str(FIXTURES), build=str(tmp_path / "build"), lib=str(ROOT / "lib"),
                                 reports=str(tmp_path / "reports"), jobs=1, study_point=False)
    monkeypatch.setattr(cli, "_pool", lambda function, tasks, jobs, label, *rest, **named: (
        [((DFRTP, TT, options, "itwin paths", CLOCK), path_result(constraints))], []))
    # the report of dfrtp_4 alone, without the other cells written at tt
    monkeypatch.setattr(cli, "_other_cells", lambda options, results, *rest: results)
    with pytest.raises(SystemExit, match=f"{TT} {DFRTP} clock 0.5 ns: the library setup time of the fall edge "
                                         "misses the ngspice constraint part by \\+4.13 ps, bound 4.00 ps"):
        cli.time_paths(options)
    report = (tmp_path / "reports" / TT / "paths.md").read_text()
    assert "| least clock period | fall | 28.14 | 32.27 | +4.13 | 4.00 | MISS |" in report
    print("the command fails on the constraint part after writing its report")


def test_a_path_at_every_clock_transition_of_the_kit_grid():
    options = argparse.Namespace(cells=["dfrtp_4"], corners=[TT, "ss_100C_1v60"], cells_file=str(ROOT / "cells.toml"),
                                 lib=str(ROOT / "lib"),
                                 study_point=False)
    found = [(corner, transition) for _, corner, _, _, transition in cli._path_tasks(options, "itwin paths")]
    print(f"path tasks: {found}")
    assert found == [(TT, 0.01), (TT, 0.5), (TT, 1.5), ("ss_100C_1v60", 0.01), ("ss_100C_1v60", 2.5),
                     ("ss_100C_1v60", 5.0)]
    options.study_point = True
    assert [task[4] for task in cli._path_tasks(options, "itwin paths")] == [None, None]


# rise and fall tables swapped in a copy of the written library, against the ngspice side of a committed run

NGSPICE_CASE = CASES / "paths" / "ngspice_dfrtp_4.toml"
SAMPLE = (TT, "ff_n40C_1v95")

# swaps not caught at a clock transition where a looked-up value moved by more than 2B, as
# (corner, clock transition in ns, timing type)
LISTED_MISSES = set()


def ngspice_case():
    """Every path of the case file by corner and clock transition in ns, with its ngspice entries in
    seconds."""
    case = tomllib.loads(NGSPICE_CASE.read_text())
    assert case["cell"] == DFRTP and case["command"].startswith("itwin paths") and case["commit"]
    found = {}
    for path in case["path"]:
        key = (path["corner"], path["clock_transition_ns"])
        assert key not in found, f"{key} twice in {NGSPICE_CASE.name}"
        edges = [{"test": edge["test"], "direction": edge["direction"], "value": edge["value_ps"] * 1e-12,
                  "launch": edge["launch_ps"] * 1e-12} for edge in path["edges"]]
        assert sorted((edge["test"], edge["direction"]) for edge in edges) == sorted(
            (test, direction) for test in paths.FIGURES for direction in paths.DIRECTIONS)
        found[key] = {**path, "edges": edges}
    return found


def swapped_library(library, timing_type, target):
    """A copy of a written library with the rise and fall constraint tables of one timing group
    exchanged."""
    groups = library.read_text().split("timing () {")
    chosen = [index for index, group in enumerate(groups) if f'timing_type : "{timing_type}";' in group]
    assert len(chosen) == 1, f"{library.name} has {len(chosen)} {timing_type} groups"
    group = groups[chosen[0]]
    groups[chosen[0]] = (group.replace("rise_constraint (", "\0").replace("fall_constraint (", "rise_constraint (")
                         .replace("\0", "fall_constraint ("))
    target.write_text("timing () {".join(groups))
    return target


def test_swapped_copy_exchanges_one_group(tmp_path):
    for timing_type in ("setup_rising", "hold_rising"):
        copy = swapped_library(TT_LIBRARY, timing_type, tmp_path / f"{timing_type}.lib")
        before, after = (kit.read_kit(TT, [DFRTP], path=path, design_rules=False).cell(DFRTP)
                         for path in (TT_LIBRARY, copy))
        for check in ("setup_rising", "hold_rising"):
            for kind, other in (("rise_constraint", "fall_constraint"), ("fall_constraint", "rise_constraint")):
                table, = after.tables("D", "CLK", check, kind)
                expected, = before.tables("D", "CLK", check, other if check == timing_type else kind)
                assert table.values == expected.values
        print(f"{timing_type}: rise and fall exchanged, the other group unchanged")


@pytest.mark.parametrize("corner", SAMPLE)
def test_case_covers_every_clock_transition(corner):
    cell = tt_cell()
    kit_cell = kit.read_kit(corner, [DFRTP]).cell(DFRTP)
    wanted = paths.kit_clock_transitions(kit_cell, cell)
    found = sorted(clock for case_corner, clock in ngspice_case() if case_corner == corner)
    print(f"{corner}: the case holds {found}, the kit's grid {wanted}")
    assert found == sorted(wanted)


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("corner", SAMPLE)
def test_swapped_tables_fail_the_path(tmp_path, corner, timing_type):
    cell = tt_cell()
    library = ROOT / "lib" / f"itwin_{corner}.lib"
    on_disk = hashlib.sha256(library.read_bytes()).hexdigest()
    swapped = swapped_library(library, timing_type, tmp_path / f"swapped_{corner}.lib")
    check = timing_type.split("_")[0]
    time_unit = kit.read_kit(corner, []).header.time_unit
    unlisted, listed, recovered, visited = [], [], [], []
    for (case_corner, clock), path in sorted(ngspice_case().items()):
        if case_corner != corner:
            continue
        visited.append(clock)
        assert path["load_pf"] * 1e-12 == pytest.approx(cell.load, rel=1e-9)
        transition = clock * time_unit
        original = paths.time_library(library, corner, cell, transition, tmp_path / f"original_{clock:g}")
        timed = paths.time_library(swapped, corner, cell, transition, tmp_path / f"swapped_{clock:g}")

        # the written library itself passes, and the swap moves only the constraints of its own check
        assert paths.misses(paths.judge(path["edges"], original)) == []
        before = {(entry["test"], entry["direction"]): entry["constraint"] for entry in original}
        after = {(entry["test"], entry["direction"]): entry["constraint"] for entry in timed}
        assert all(after[key] == before[key] for key in before if key[0] != check)
        assert all(after[key] != before[key] for key in before if key[0] == check)

        # the swap must be caught wherever a looked-up value moved by more than 2B
        result = paths.judge(path["edges"], timed)
        missed = paths.misses(result)
        beyond = []
        for row in result["edges"]:
            if row["test"] != check:
                continue
            edge = (check, row["direction"])
            moved = after[edge] - before[edge]
            print(f"{corner} clock {clock:g} ns {check} {row['direction']}: library {before[edge] * 1e12:.2f} ps, "
                  f"swapped {after[edge] * 1e12:.2f} ps, moved {moved * 1e12:+.2f} ps, ngspice part "
                  f"{row['constraint_ngspice'] * 1e12:.2f} ps, 2B {row['constraint_limit'] * 1e12:.2f} ps, "
                  f"{'pass' if row['constraint_passed'] else 'MISS'}")
            if abs(moved) > row["constraint_limit"]:
                beyond.append(row["direction"])
                if row["constraint_passed"]:
                    print(f"{corner} clock {clock:g} ns {check} {row['direction']}: moved beyond 2B, and this edge "
                          "passes on its own")
        key = (corner, clock, timing_type)
        if beyond and missed:
            print(f"{corner} clock {clock:g} ns: the swap of {timing_type} is caught: {'; '.join(missed)}")
        elif beyond and key in LISTED_MISSES:
            listed.append(key)
            print(f"LISTED MISS: {corner} clock {clock:g} ns, {timing_type} swapped, moved beyond 2B at the "
                  f"{' and '.join(beyond)} edge, and the path check still passes")
        elif beyond:
            unlisted.append(key)
            print(f"MISS: {corner} clock {clock:g} ns, {timing_type} swapped, moved beyond 2B at the "
                  f"{' and '.join(beyond)} edge, and the path check still passes")
        else:
            print(f"{corner} clock {clock:g} ns: the swap of {timing_type} moves no looked-up value by more than "
                  f"2B, so no miss is required ({'caught' if missed else 'not caught'})")
        if key in LISTED_MISSES and not (beyond and not missed):
            recovered.append(key)
    print(f"{corner} {timing_type} swapped: listed misses {listed or 'none'}, misses {unlisted or 'none'}")
    assert hashlib.sha256(library.read_bytes()).hexdigest() == on_disk
    assert visited == paths.kit_clock_transitions(kit.read_kit(corner, [DFRTP]).cell(DFRTP), cell)
    assert not unlisted, f"swaps not caught: {unlisted}"
    assert not recovered, f"listed misses that no longer miss: {recovered}"


def test_constraint_part_by_hand_from_the_case():
    # tt_025C_1v80 at the 0.5 ns clock, the falling launched value, setup
    path = ngspice_case()[(TT, CLOCK)]
    entry, = [edge for edge in path["edges"] if (edge["test"], edge["direction"]) == ("setup", "fall")]
    assert entry["value"] == pytest.approx(625.2777e-12, abs=1e-17)
    assert entry["launch"] == pytest.approx(597.1441e-12, abs=1e-17)
    part = 625.2777 - 597.1441

    # the written setup fall row at the 0.5 ns clock, between 0.01 and 0.07125 ns of data transition,
    # at the 0.056808 ns slew of the OpenSTA case
    library = 0.00777181 + (0.056808 - 0.01) / (0.07125 - 0.01) * (0.03394368 - 0.00777181)
    print(f"by hand: part 625.2777 - 597.1441 = {part:.4f} ps, library {library * 1e3:.4f} ps, "
          f"difference {library * 1e3 - part:+.4f} ps against 2B of 4 ps")

    timed = paths.parse_sta(STA_CASE.read_text(), paths.STA_PERIOD)
    for found in timed:
        for key in ("arrival", "launch_transition", "constraint", "slack", "value"):
            found[key] *= 1e-9
    rows = {(row["test"], row["direction"]): row for row in paths.compare_edges(path["edges"], timed)}
    row = rows[("setup", "fall")]
    print(f"itwin: part {row['constraint_ngspice'] * 1e12:.4f} ps, library {row['constraint_library'] * 1e12:.4f} ps")
    assert row["constraint_ngspice"] * 1e12 == pytest.approx(28.1336, abs=0.001)
    assert row["constraint_ngspice"] * 1e12 == pytest.approx(part, abs=0.001)
    assert row["constraint_library"] * 1e9 == pytest.approx(library, abs=1e-6)
    assert row["constraint_difference"] * 1e12 == pytest.approx(library * 1e3 - part, abs=0.002)
    assert row["constraint_limit"] == pytest.approx(4e-12) and row["constraint_passed"]


def test_largest_constraint_part_in_both_orders_and_signs():
    def result(*differences):
        return {"edges": [{"constraint_difference": value * 1e-12} for value in differences]}

    for order in ([result(1.0, -3.5), result(2.0)], [result(2.0), result(-3.5, 1.0)]):
        assert paths.largest_part(order) == pytest.approx(3.5e-12)
    for order in ([result(3.6, -3.5)], [result(-3.5, 3.6)]):
        assert paths.largest_part(order) == pytest.approx(3.6e-12)
    with pytest.raises(paths.PathError, match="not a number"):
        paths.largest_part([result(1.0), {"edges": [{"constraint_difference": "2"}]}])
    with pytest.raises(paths.PathError, match="no constraint part"):
        paths.largest_part([{"edges": []}])
    print("the largest constraint-part difference is taken by size, in either order and sign")


def test_report_states_its_own_largest_constraint_part(tmp_path):
    constraints = dict(CONSTRAINTS)
    constraints[("hold", "rise")] -= 4.5e-12
    text = paths.write_report(TT, [path_result(CONSTRAINTS), path_result(constraints)],
                              tmp_path / "paths.md").read_text()
    # the parts differ by -1.96, -0.37, +1.90 and -0.05 ps, and by -2.60 ps where the hold is 4.5 ps short
    assert "The largest difference in the runs of this report is 2.60 ps." in text
    text = paths.write_report(TT, [path_result(CONSTRAINTS)], tmp_path / "alone.md").read_text()
    assert "The largest difference in the runs of this report is 1.96 ps." in text


def test_paths_report_runs_nothing_and_takes_results_of_the_standing_library(tmp_path, monkeypatch):
    lib = tmp_path / "lib"
    lib.mkdir()
    library = lib / f"itwin_{TT}.lib"
    shutil.copy(ROOT / "lib" / f"itwin_{TT}.lib", library)
    options = argparse.Namespace(cells=["dfrtp_4"], corners=[TT], cells_file=str(ROOT / "cells.toml"),
                                 netlists=str(FIXTURES), build=str(tmp_path / "build"), lib=str(lib),
                                 reports=str(tmp_path / "reports"), jobs=1, study_point=True, report_only=True)
    monkeypatch.setattr(cli, "_pool", lambda *arguments, **named: pytest.fail("a report ran a path"))
    monkeypatch.setattr(cli, "_written", lambda options, action: [(DFRTP, TT)])
    folder = paths.run_folder(options.build, TT, DFRTP)
    folder.mkdir(parents=True)
    with pytest.raises(SystemExit, match="no paths result"):
        cli.time_paths(options)
    result = path_result(CONSTRAINTS)
    result["library_hash"] = hashlib.sha256(library.read_bytes()).hexdigest()[:16]
    (folder / "result.json").write_text(json.dumps(result))
    cli.time_paths(options)
    assert "| least clock period | fall |" in (tmp_path / "reports" / TT / "paths.md").read_text()
    print("the paths report takes the last result and runs nothing")
    result["library_hash"] = "0123456789abcdef"
    (folder / "result.json").write_text(json.dumps(result))
    with pytest.raises(SystemExit, match="was made on another"):
        cli.time_paths(options)

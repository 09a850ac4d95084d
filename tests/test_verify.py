"""Verification of written constraints: the bound, the sweep crossing, the worst pick and the report."""

import pytest

from itwin import modes, verify
from test_modes import FakeProbe

PS = 1e-12


def test_bound_limits():
    # 2 ps within 40 ps of zero, 5% between 40 and 60 ps, 3 ps above, either sign
    cases = [(0.0, 2.0), (39.9, 2.0), (40.0, 2.0), (40.2, 2.01), (50.0, 2.5), (-50.0, 2.5),
             (59.8, 2.99), (60.2, 3.0), (400.0, 3.0)]
    for value, expected in cases:
        assert verify.bound(value * PS) / PS == pytest.approx(expected)
    with pytest.raises(verify.VerifyError, match="not a number"):
        verify.bound("12")
    print("B is 2 ps to 40 ps, 5% to 60 ps and 3 ps above")


def test_sweep_skews():
    skews = verify.sweep_skews(100 * PS)
    assert len(skews) == 16
    assert skews[0] == pytest.approx(96.25 * PS) and skews[-1] == pytest.approx(103.75 * PS)
    assert all(abs(skew - 100 * PS) >= 0.25 * PS - 1e-18 for skew in skews)


def samples_with(limit, passing_from, delays):
    """A sweep around 100 ps that passes from passing_from on, with the given delays."""
    found = []
    for skew in verify.sweep_skews(100 * PS):
        passed = skew >= passing_from
        reason = "pass" if passed else "pushout"
        found.append((skew, passed, reason, delays(skew)))
    return found


def test_crossing_by_hand():
    # delay falls 2 ps per ps of skew through the limit of 330 ps at 99.4 ps
    def delays(skew):
        return 330 * PS + 2 * (99.4 * PS - skew)
    samples = samples_with(330 * PS, 99.4 * PS, delays)
    found = verify.crossing(samples, 330 * PS, "case")
    assert found == pytest.approx((99.4 * PS, 99.4 * PS), abs=1e-6 * PS)

    # the failing neighbour without a delay leaves the crossing anywhere between the two probes
    samples[6] = (samples[6][0], False, "no transition", None)
    assert verify.crossing(samples, 330 * PS, "case") == pytest.approx((99.25 * PS, 99.75 * PS))
    print("interpolated crossing at 99.40 ps; without a delay between 99.25 and 99.75 ps")


def test_judge_takes_the_far_end_of_a_span():
    # a value of 20 ps (B 2 ps) below a crossing known only between 21.9 and 22.4 ps
    found = verify.judge(20 * PS, (21.9 * PS, 22.4 * PS))
    assert found["difference"] == pytest.approx(-2.4 * PS) and not found["passed"]
    assert verify.judge(20 * PS, (21.4 * PS, 21.9 * PS))["passed"]
    assert verify.judge(20 * PS, (17.6 * PS, 18.1 * PS))["difference"] == pytest.approx(2.4 * PS)


def test_crossing_refusals():
    def delays(skew):
        return 330 * PS + 2 * (99.4 * PS - skew)
    good = samples_with(330 * PS, 99.4 * PS, delays)
    cases = {
        "no probe of the sweep passes": [(skew, False, "pushout", 400 * PS) for skew, *_ in good],
        "every probe of the sweep passes": [(skew, True, "pass", 300 * PS) for skew, *_ in good],
        "more than once": good[:9] + [(good[9][0], False, "pushout", 340 * PS)] + good[10:],
        "not pass or fail": good[:5] + [(good[5][0], "fail", "pushout", 340 * PS)] + good[6:],
        "not a number": good[:7] + [(good[7][0], True, "pass", "330")] + good[8:],
        "do not straddle": good[:6] + [(good[6][0], False, "pushout", 320 * PS)] + good[7:],
        "empty": [],
        "do not rise": list(reversed(good)),
    }
    for message, samples in cases.items():
        with pytest.raises(verify.VerifyError, match=message):
            verify.crossing(samples, 330 * PS, "case")
        print(f"refused: {message}")


def test_judge_just_past_the_bound():
    # B is 3 ps at 100 ps
    assert verify.judge(100 * PS, 97.01 * PS)["passed"]
    assert not verify.judge(100 * PS, 96.99 * PS)["passed"]
    assert verify.judge(100 * PS, 102.99 * PS)["passed"]
    assert not verify.judge(100 * PS, 103.01 * PS)["passed"]
    assert verify.judge(100 * PS, 103.01 * PS)["difference"] == pytest.approx(-3.01 * PS)
    print("3.01 ps off fails on either side, 2.99 ps passes")


def test_worst_both_orders():
    bound = 3 * PS
    entries = [{"difference": -2.0 * PS, "bound": bound, "name": "first"},
               {"difference": 1.5 * PS, "bound": bound, "name": "second"}]
    assert verify.worst(entries)["name"] == "first"
    assert verify.worst(list(reversed(entries)))["name"] == "first"
    entries = [{"difference": 0.5 * PS, "bound": bound, "name": "first"},
               {"difference": -2.5 * PS, "bound": bound, "name": "second"}]
    assert verify.worst(entries)["name"] == "second"
    assert verify.worst(list(reversed(entries)))["name"] == "second"

    # across the 40 ps step of B: 2.1 ps at 10 ps (B 2 ps) is worse than 2.5 ps at 100 ps (B 3 ps)
    entries = [{"difference": 2.5 * PS, "bound": 3 * PS, "name": "large"},
               {"difference": -2.1 * PS, "bound": 2 * PS, "name": "small"}]
    assert verify.worst(entries)["name"] == "small"
    assert verify.worst(list(reversed(entries)))["name"] == "small"
    with pytest.raises(verify.VerifyError):
        verify.worst([])
    with pytest.raises(verify.VerifyError, match="not a number"):
        verify.worst([{"difference": None, "bound": bound}])


def setup_limit(limit):
    """Delay of a synthetic flop whose setup is bound by pushout at limit."""
    def delay(setup, hold, integrator):
        if setup < limit - 30 * PS:
            return None
        return 300 * PS * (1 + 0.1 * min(5.0, 30 * PS / max(setup - limit + 30 * PS, 1e-15)))
    return delay


def placement_for(probe):
    probe.configure(0.01e-9, 0.01e-9, "A", 2e-9)
    return modes.Placement(0.01e-9, 0.01e-9, "A", 1e-9, 1e-9, 300 * PS, 0)


def test_sweep_and_sample_on_a_synthetic_flop():
    probe = FakeProbe(setup_limit(100 * PS))
    placement = placement_for(probe)
    found = verify.sweep_value(probe, placement, "setup", 101 * PS, "case")
    assert found["crossing"] == pytest.approx(100 * PS, abs=0.05 * PS)
    assert found["passed"] and found["difference"] == pytest.approx(1 * PS, abs=0.05 * PS)

    # the sample pair of a value within B passes, of one 4 ps long it does not
    assert verify.sample_value(probe, placement, "setup", 101 * PS, "case")["passed"]
    long = verify.sample_value(probe, placement, "setup", 104 * PS, "case")
    assert not long["passed"] and long["runs"]["minus"]["passed"]
    short = verify.sample_value(probe, placement, "setup", 96 * PS, "case")
    assert not short["passed"] and not short["runs"]["plus"]["passed"]
    print(f"crossing {found['crossing'] / PS:.3f} ps; a value 4 ps long or short is caught")


def test_report(tmp_path):
    entry = {"pin": "D", "timing_type": "setup_rising", "kind": "rise_constraint", "pairing": "A",
             "clock_transition": 0.5e-9, "data_transition": 0.5e-9, "edge": "setup"}
    values = [dict(entry, value=100 * PS, crossing=99.9 * PS, difference=0.1 * PS, bound=3 * PS, passed=True),
              dict(entry, clock_transition=1.5e-9, value=50 * PS, crossing=53 * PS, difference=-3 * PS,
                   bound=2.5 * PS, passed=False),
              dict(entry, data_transition=1.5e-9, value=80 * PS, bound=3 * PS, error="case session ended",
                   passed=False)]
    result = {"cell": "casecell_ff", "corner": "tt_025C_1v80", "library": "lib/case.lib",
              "library_hash": "0123", "wall_s": 12.0, "values": values,
              "run": {"command": "itwin verify", "commit": "abc", "started": "s", "finished": "f", "cores": 2}}
    text = verify.write_report("tt_025C_1v80", [result], tmp_path / "verify.md", "itwin verify").read_text()
    assert "| D | setup_rising | rise_constraint | A | 3 | -3.00 | (1.5, 0.5) | 2.50 | 1 | 1 |" in text
    assert "| D | setup_rising | rise_constraint | (1.5, 0.5) | 50.00 | 53.00 | -3.00 | 2.50 | MISS |" in text
    assert "ended in an error: case session ended" in text
    with pytest.raises(verify.VerifyError):
        verify.write_report("tt_025C_1v80", [], tmp_path / "none.md", "itwin verify")


def test_sweep_against_the_committed_value(tmp_path):
    # a second simulation of one written value: the sweep's crossing must lie within the bisection's
    # 0.1 ps of the committed tt setup of pairing A at the study point
    from pathlib import Path

    from conftest import DFRTP, flop_session
    from itwin import cells, kit

    cell = cells.load_cells()[DFRTP]
    path = Path(__file__).parent.parent / "lib" / "tt_025C_1v80" / f"{DFRTP}.lib"
    library = kit.read_kit("tt_025C_1v80", [DFRTP], path=path, design_rules=False)
    table = verify.written_tables(library, cell, "D")[("A", "setup")]
    row = min(range(len(table["index_1"])), key=lambda index: abs(table["index_1"][index] - 0.5e-9))
    column = min(range(len(table["index_2"])), key=lambda index: abs(table["index_2"][index] - 0.5e-9))
    value = table["values"][row][column]
    clock, data = table["index_1"][row], table["index_2"][column]
    assert (clock, data) == pytest.approx((0.5e-9, 0.5e-9))
    print(f"committed setup_rising rise_constraint at ({clock * 1e9:g}, {data * 1e9:g}) ns: {value / PS:.3f} ps")
    with flop_session("tt_025C_1v80", tmp_path) as (session, probe, electrical):
        placement = modes.place(probe, clock, data, "A", "sweep test")
        found = verify.sweep_value(probe, placement, "setup", value, "sweep test")
    print(f"crossing {found['crossing'] / PS:.3f} ps, difference {found['difference'] / PS:+.3f} ps")
    # the passing end lies up to 0.1 ps above the crossing, and the straight line between two probes
    # 0.5 ps apart moves the crossing by hundredths of a ps
    assert -0.05 * PS < found["difference"] < 0.15 * PS


def test_merge_of_pairing_runs():
    base = {"cell": "casecell_ff", "corner": "tt_025C_1v80", "library": "lib/case.lib", "library_hash": "0123",
            "wall_s": 10.0, "run": {"commit": "abc"}}
    first = dict(base, pairings=["A"], values=[{"pin": "D", "clock_transition": 1, "data_transition": 1,
                                                  "pairing": "A", "edge": "setup"}])
    second = dict(base, pairings=["B"], wall_s=12.0,
                  values=[{"pin": "D", "clock_transition": 0, "data_transition": 1, "pairing": "B", "edge": "hold"}])
    merged = verify.merge([first, second])
    assert len(merged) == 1 and merged[0]["pairings"] == ["A", "B"] and merged[0]["wall_s"] == 12.0
    assert [value["pairing"] for value in merged[0]["values"]] == ["B", "A"]
    with pytest.raises(verify.VerifyError, match="different libraries"):
        verify.merge([first, dict(second, library_hash="4567")])


def test_report_of_the_growth(tmp_path):
    def centre(clock, data, difference, passed):
        return {"pin": "D", "timing_type": "setup_rising", "kind": "rise_constraint", "pairing": "A",
                "clock_transition": clock, "data_transition": data, "difference": difference * PS,
                "bound": 3 * PS, "passed": passed}
    growth = {"cell": "sky130_fd_sc_hd__dfrtp_4", "corner": "tt_025C_1v80", "run": {"command": "itwin grow", "commit": "abc", "started": "s",
                                             "finished": "f", "cores": 2},
              "rounds": [{"round": 0, "pins": {"D": {
                  "grid": [[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]], "missed": [(0, 0)],
                  "checked": [centre(0.255e-9, 0.255e-9, 5.0, False), centre(1e-9, 1e-9, 1.0, True)],
                  "edges": [{}, {}, {}, {}], "grown": [[0.01, 0.255, 0.5, 1.5], [0.01, 0.5, 1.5]]}}},
                  {"round": 1, "pins": {"D": {
                      "grid": [[0.01, 0.255, 0.5, 1.5], [0.01, 0.5, 1.5]], "missed": [],
                      "checked": [centre(0.1325e-9, 0.255e-9, -1.5, True), centre(1e-9, 1e-9, 1.0, True)]}}}]}
    entry = {"pin": "D", "timing_type": "setup_rising", "kind": "rise_constraint", "pairing": "A",
             "clock_transition": 0.5e-9, "data_transition": 0.5e-9, "edge": "setup", "value": 100 * PS,
             "crossing": 99.9 * PS, "difference": 0.1 * PS, "bound": 3 * PS, "passed": True}
    result = {"cell": "casecell_ff", "corner": "tt_025C_1v80", "library": "lib/case.lib",
              "library_hash": "0123", "wall_s": 12.0, "values": [entry],
              "run": {"command": "itwin verify", "commit": "abc", "started": "s", "finished": "f", "cores": 2}}
    text = verify.write_report("tt_025C_1v80", [result], tmp_path / "verify.md", "itwin verify",
                               [growth]).read_text()
    assert "| 0 | D | 3 x 3 | 2 | 1 | 4 | clock 0.255; data  |" in text
    assert "The constraint grid of D is" in text
    assert "| 1 | D | 4 x 3 | 2 | 0 | 0 | none |" in text
    assert "| D | setup_rising | rise_constraint | A | 2 | -1.50 | (0.1325, 0.255) | 3.00 | 0 |" in text

    # two growths of one cell, given in either order, appear the earlier first
    later = dict(growth, run=dict(growth["run"], command="itwin grow --rounds 0", started="t"))
    for order in ([growth, later], [later, growth]):
        text = verify.write_report("tt_025C_1v80", [result], tmp_path / "verify.md", "itwin verify",
                                   order).read_text()
        assert text.index("`itwin grow` at commit") < text.index("`itwin grow --rounds 0` at commit")


def test_report_keeps_the_growth_section_of_a_cell_without_a_growth_result(tmp_path):
    entry = {"pin": "D", "timing_type": "setup_rising", "kind": "rise_constraint", "pairing": "A",
             "clock_transition": 0.5e-9, "data_transition": 0.5e-9, "edge": "setup", "value": 100 * PS,
             "crossing": 99.9 * PS, "difference": 0.1 * PS, "bound": 3 * PS, "passed": True}
    run = {"command": "itwin verify", "commit": "abc", "started": "s", "finished": "f", "cores": 2}
    results = [{"cell": cell, "corner": "tt_025C_1v80", "library": f"lib/{cell}.lib", "library_hash": "0123",
                "wall_s": 12.0, "values": [entry], "run": run} for cell in ("casecell_ff", "othercell_ff")]
    earlier = tmp_path / "verify.md"
    earlier.write_text("# Direct-run verification at tt_025C_1v80\n\n## casecell_ff\n\nvalues\n\n"
                       "## casecell_ff between grid points\n\nThe constraint grid of D is 4 x 3 points.\n\n"
                       "| Round | Pin |\n|---|---|\n| 0 | D |\n\n## othercell_ff\n\nvalues\n")

    # the earlier section of a named cell is kept and marked, a cell without one gets none
    carried = verify.carried_sections(earlier, {"casecell_ff", "othercell_ff"})
    assert list(carried) == ["casecell_ff"]
    text = verify.write_report("tt_025C_1v80", results, earlier, "itwin verify", [], carried).read_text()
    assert "## casecell_ff between grid points\n\n" + verify.KEPT + "\n\nThe constraint grid of D is 4 x 3" in text
    assert "| 0 | D |" in text
    assert ("## othercell_ff between grid points\n\nNo off-grid result of `itwin grow` was given" in text)
    print("a cell without a growth result keeps its earlier section, marked as kept")

    # kept a second time, the section carries one mark
    again = verify.write_report("tt_025C_1v80", results, earlier, "itwin verify", [],
                                verify.carried_sections(earlier, {"casecell_ff"})).read_text()
    assert again.count(verify.KEPT) == 1 and again == text
    print("a section kept twice is marked once")

    # an earlier wording of the mark gives way to the present one
    earlier.write_text(text.replace(verify.KEPT, "This section is kept from the previous report, because the "
                                                 "growth's result is not under the build folder of this run."))
    assert verify.write_report("tt_025C_1v80", results, earlier, "itwin verify", [],
                               verify.carried_sections(earlier, {"casecell_ff"})).read_text() == text
    print("an earlier mark is replaced")

    # no earlier report keeps nothing
    assert verify.carried_sections(tmp_path / "none.md", {"casecell_ff"}) == {}


class SidedProbe(FakeProbe):
    """A synthetic flop whose setup limit depends on its side state."""

    def __init__(self, limits):
        super().__init__(None)
        self.limits = limits

    def use(self, side):
        self.delay_of = setup_limit(self.limits[side.label])


class State:
    def __init__(self, label):
        self.label = label


def sided(limits, order):
    probe = SidedProbe(limits)
    placement = placement_for(probe)
    return probe, [(State(label), placement) for label in order]


@pytest.mark.parametrize("order", [("SCD = 0", "SCD = 1"), ("SCD = 1", "SCD = 0")])
def test_sweep_of_side_states_takes_the_largest_crossing(order):
    # one side far below the sweep, in both orders
    probe, placements = sided({"SCD = 0": 100 * PS, "SCD = 1": 90 * PS}, order)
    found = verify.sweep_sides(probe, placements, "setup", 101 * PS, "case")
    assert found["crossing"] == pytest.approx(100 * PS, abs=0.05 * PS) and found["passed"]
    assert found["binding"] == "SCD = 0"
    assert [entry.get("below", False) for entry in found["sides"]] == [label == "SCD = 1" for label in order]

    # both sides cross within the sweep, 1 ps apart, in both orders
    probe, placements = sided({"SCD = 0": 99 * PS, "SCD = 1": 100 * PS}, order)
    found = verify.sweep_sides(probe, placements, "setup", 101 * PS, "case")
    assert found["crossing"] == pytest.approx(100 * PS, abs=0.05 * PS) and found["binding"] == "SCD = 1"
    assert found["difference"] == pytest.approx(1 * PS, abs=0.05 * PS)

    # a value 4 ps below the binding side's constraint fails everywhere in that side
    probe, placements = sided({"SCD = 0": 100 * PS, "SCD = 1": 90 * PS}, order)
    with pytest.raises(verify.VerifyError, match=r"no probe of the sweep passes"):
        verify.sweep_sides(probe, placements, "setup", 96 * PS, "case")

    # a value far above both constraints passes everywhere in every side
    with pytest.raises(verify.VerifyError, match="passes in every side state"):
        verify.sweep_sides(probe, placements, "setup", 120 * PS, "case")


@pytest.mark.parametrize("order", [("SCD = 0", "SCD = 1"), ("SCD = 1", "SCD = 0")])
def test_sample_of_side_states(order):
    probe, placements = sided({"SCD = 0": 100 * PS, "SCD = 1": 90 * PS}, order)
    found = verify.sample_sides(probe, placements, "setup", 101 * PS, "case")
    assert found["passed"] and found["runs"]["plus"]["passed"] and not found["runs"]["minus"]["passed"]
    # minus B fails in the binding side only
    assert [not side["runs"]["minus"]["passed"] for side in found["sides"]] == [label == "SCD = 0" for label in order]

    # 4 ps long: minus B passes in every side; 4 ps short: plus B fails in the binding side
    long = verify.sample_sides(probe, placements, "setup", 104 * PS, "case")
    assert not long["passed"] and long["runs"]["minus"]["passed"]
    short = verify.sample_sides(probe, placements, "setup", 96 * PS, "case")
    assert not short["passed"] and not short["runs"]["plus"]["passed"]
    print(verify.describe({"pin": "SCD", "timing_type": "setup_rising", "kind": "rise_constraint",
                           "clock_transition": 0.5e-9, "data_transition": 0.5e-9, **short}))


def test_side_states_missing_or_garbled():
    with pytest.raises(verify.VerifyError, match="no side state"):
        verify.sweep_sides(FakeProbe(setup_limit(100 * PS)), [], "setup", 101 * PS, "case")
    with pytest.raises(verify.VerifyError, match="no side state"):
        verify.sample_sides(FakeProbe(setup_limit(100 * PS)), [], "setup", 101 * PS, "case")

    # a side state whose probe gives no verdict
    class Garbled(SidedProbe):
        def use(self, side):
            super().use(side)
            self.garbled = side.label == "SCD = 1"

        def passes(self, *arguments, **options):
            found = super().passes(*arguments, **options)
            return modes.Outcome("maybe", found.reason, found.delay) if self.garbled else found

    probe = Garbled({"SCD = 0": 100 * PS, "SCD = 1": 90 * PS})
    placement = placement_for(probe)
    placements = [(State("SCD = 0"), placement), (State("SCD = 1"), placement)]
    with pytest.raises(verify.VerifyError, match=r"gave 'maybe', not pass or fail"):
        verify.sweep_sides(probe, placements, "setup", 101 * PS, "case")


def test_a_probe_starts_in_the_first_side_state_of_every_pin(monkeypatch):
    from itwin import cells

    monkeypatch.setattr(modes, "set_idle", lambda *arguments: None)
    for cell in cells.load_cells().values():
        for pin in cell.constrained:
            first = verify.pin_sides(cell, pin)[0]
            probe = modes.FlipFlopProbe(None, cell, None, 0.1, pin, side=first)
            assert probe.side == cell.side_states(pin)[0]
            print(f"{cell.short} {pin}: starts in {probe.side.label or 'its one state'}")
    sdf = cells.load_cells()["sky130_fd_sc_hd__sdfxtp_1"]
    with pytest.raises(modes.ProbeError, match="no one of them was chosen"):
        modes.FlipFlopProbe(None, sdf, None, 0.1, "SCE")

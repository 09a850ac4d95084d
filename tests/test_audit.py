"""Audit of the kit's constraint tables: thresholds, worst picks, refusals, a hand calculation and a
pair judgement against a second simulation."""

import argparse
import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import DFRTP, flop_session
from itwin import audit, cells, contour, deck, kit, modes
from test_modes import FakeProbe

PS = 1e-12
ROOT = Path(__file__).parent.parent
WRITTEN = ROOT / "lib" / "tt_025C_1v80" / f"{DFRTP}.lib"
AT_HOLD = "Setup at the kit's hold"
FINDINGS = ROOT / "reports" / "tt_025C_1v80" / "findings.md"


def test_entry_just_past_each_threshold():
    # 3 ps up to an independent value of 60 ps, 5% above it, of either sign
    cases = [
        (40.0, 36.99, "optimistic"), (40.0, 37.0, "agrees"), (40.0, 43.0, "agrees"), (40.0, 43.01, "pessimistic"),
        (-40.0, -43.01, "optimistic"), (-40.0, -36.99, "pessimistic"),
        (200.0, 189.99, "optimistic"), (200.0, 190.0, "agrees"), (200.0, 210.0, "agrees"),
        (200.0, 210.01, "pessimistic"), (-200.0, -210.01, "optimistic"), (-200.0, -189.99, "pessimistic"),
        (60.0, 56.99, "optimistic"), (60.0, 63.01, "pessimistic"),
    ]
    for own, shipped, expected in cases:
        found = audit.judge_entry(shipped * PS, own * PS)
        print(f"own {own:g} ps, kit {shipped:g} ps: error {found['error'] / PS:+.2f} ps, threshold "
              f"{found['threshold'] / PS:.2f} ps, {found['verdict']}")
        assert found["verdict"] == expected
        assert found["error"] == pytest.approx((shipped - own) * PS)
    assert audit.threshold(200 * PS) == pytest.approx(10 * PS)
    assert audit.threshold(20 * PS) == pytest.approx(3 * PS)
    for value in ("12", None, math.nan, True):
        with pytest.raises(audit.AuditError, match="not a number"):
            audit.judge_entry(value, 40 * PS)


def test_pair_just_past_its_threshold():
    # a failing pair is optimistic whatever its sum
    found = audit.judge_pair(False, 400 * PS, 430 * PS)
    assert found["verdict"] == "optimistic" and found["shortfall"] == pytest.approx(30 * PS)
    assert audit.judge_pair(False, 500 * PS, 430 * PS)["shortfall"] == pytest.approx(-70 * PS)
    assert audit.judge_pair(False, 500 * PS, None)["shortfall"] is None

    # a passing pair: 5% of 200 ps is 10 ps, 3 ps below 60 ps
    assert audit.judge_pair(True, 210 * PS, 200 * PS)["verdict"] == "agrees"
    assert audit.judge_pair(True, 210.01 * PS, 200 * PS)["verdict"] == "pessimistic"
    assert audit.judge_pair(True, 43 * PS, 40 * PS)["verdict"] == "agrees"
    assert audit.judge_pair(True, 43.01 * PS, 40 * PS)["verdict"] == "pessimistic"
    assert audit.judge_pair(True, 43 * PS, None)["verdict"] == "not judged"
    with pytest.raises(audit.AuditError, match="not pass or fail"):
        audit.judge_pair("fails", 43 * PS, 40 * PS)
    print("a failing pair is optimistic, a passing one pessimistic just past the threshold of its least sum")


def test_worst_and_least_in_both_orders():
    # -5 ps against 3 ps is a larger share than +12 ps against 10 ps
    small = {"error": -5 * PS, "threshold": 3 * PS}
    large = {"error": 12 * PS, "threshold": 10 * PS}
    assert audit.worst([small, large]) is small and audit.worst([large, small]) is small
    with pytest.raises(audit.AuditError, match="no audited entry"):
        audit.worst([])

    first = [(464.9 * PS, "contour"), (None, "no pass"), (430.6 * PS, "pairs.csv")]
    assert audit.least_sum(first) == (430.6 * PS, "pairs.csv")
    assert audit.least_sum(list(reversed(first))) == (430.6 * PS, "pairs.csv")
    assert audit.least_sum([(None, "no pass")]) == (None, None)

    deep = {"verdict": "optimistic", "shortfall": 40 * PS}
    shallow = {"verdict": "optimistic", "shortfall": 4 * PS}
    unknown = {"verdict": "optimistic", "shortfall": None}
    passing = {"verdict": "pessimistic", "shortfall": -90 * PS}
    for order in ([deep, shallow, unknown, passing], [passing, unknown, shallow, deep]):
        assert audit.worst_pair(order) is deep
    assert audit.worst_pair([unknown, passing]) is unknown
    print("worst entry, least sum and worst pair picked the same in both orders")


def test_a_passing_kit_pair_is_a_measured_sum():
    def found(passed, setup_passes):
        return {"direct": {"runs": {"pair": {"passed": passed}}},
                "contour_setup": {"passes": setup_passes, "value": 420 * PS},
                "contour_hold": {"passes": False, "value": None}}

    kit_pair = {"setup": 300 * PS, "hold": 100 * PS}
    least, source = audit.least_sum(audit.pair_sums(found(True, True), kit_pair))
    print(f"a passing kit pair of 400 ps against a contour point of 520 ps: least {least / PS:.0f} ps "
          f"from {source}")
    assert (round(least / PS, 6), source) == (400, "the kit pair's direct run")
    assert audit.judge_pair(True, 400 * PS, least)["verdict"] == "agrees"
    assert audit.least_sum(audit.pair_sums(found(False, True), kit_pair))[0] == pytest.approx(520 * PS)
    assert audit.least_sum(audit.pair_sums(found(False, False), kit_pair)) == (None, None)



def side_result(direct_passes, setup, hold, reason="no transition"):
    """One side state's pair result: its direct run and its two contour placements."""
    def placement(value):
        return ({"passes": True, "value": value, "probes": 12, "seconds": 1.0} if value is not None else
                {"passes": False, "value": None, "reason": reason, "probes": 1, "seconds": 0.1})
    return {"direct": {"runs": {"pair": {"passed": direct_passes, "reason": "pass" if direct_passes else reason}},
                       "probes": 3, "seconds": 0.5},
            "contour_setup": placement(setup), "contour_hold": placement(hold)}


@pytest.mark.parametrize("order", [("D=0", "D=1"), ("D=1", "D=0")])
def test_side_states_of_a_pair(order):
    # the larger setup in one side state and the larger hold in the other
    results = {"D=0": side_result(True, 420 * PS, -30 * PS), "D=1": side_result(True, 400 * PS, -10 * PS)}
    combined = audit.combine_sides({label: results[label] for label in order})
    assert combined["direct"]["runs"]["pair"]["passed"] and combined["direct"]["probes"] == 6
    assert (combined["contour_setup"]["value"], combined["contour_setup"]["binding"]) == (420 * PS, "D=0")
    assert (combined["contour_hold"]["value"], combined["contour_hold"]["binding"]) == (-10 * PS, "D=1")
    kit_pair = {"setup": 300 * PS, "hold": 100 * PS}
    # the kit pair 400 ps, setup 420 + 100 and 300 + hold -10 ps
    assert audit.least_sum(audit.pair_sums(combined, kit_pair))[0] == pytest.approx(290 * PS)

    # the kit pair fails in one side state: it fails, and that state is named
    results["D=1"] = side_result(False, 400 * PS, None, reason="pushout")
    combined = audit.combine_sides({label: results[label] for label in order})
    assert not combined["direct"]["runs"]["pair"]["passed"]
    assert combined["direct"]["runs"]["pair"]["reason"] == "pushout (D=1)"
    assert not combined["contour_hold"]["passes"] and combined["contour_hold"]["reason"] == "pushout (D=1)"
    assert audit.least_sum(audit.pair_sums(combined, kit_pair))[0] == pytest.approx(420 * PS + 100 * PS)

    with pytest.raises(audit.AuditError, match="no side state"):
        audit.combine_sides({})


def table(values, index=(0.01, 0.5, 1.5)):
    return kit.Table(kind="rise_constraint", template="vio_3_3_1", variables=kit.CONSTRAINT_VARIABLES,
                     index_1=list(index), index_2=list(index), values=values)


def kit_cell(tables):
    """A dfrtp_4 with one setup and one hold timing group of D, holding the given tables."""
    timings = [kit.Timing(pin="D", related_pin="CLK", timing_type=check, timing_sense=None, when=None,
                          degrade=0.1, tables={kind: tables[(check, kind)] for kind in kit.CONSTRAINT_KINDS
                                               if (check, kind) in tables})
               for check in ("setup_rising", "hold_rising")]
    pin = kit.KitPin(name="D", direction="input", capacitance=None, rise_capacitance=None,
                     fall_capacitance=None, timings=timings)
    return kit.KitCell(name=DFRTP, area=1.0, pins={"D": pin}, pg_pins={})


def full_tables(value=0.1):
    return {(check, kind): table([[value] * 3] * 3) for check in ("setup_rising", "hold_rising")
            for kind in kit.CONSTRAINT_KINDS}


def test_missing_or_garbled_kit_table_fails():
    cell = cells.load_cells()[DFRTP]
    written = kit_cell(full_tables())
    cases = {
        "is missing": {key: item for key, item in full_tables().items()
                       if key != ("hold_rising", "fall_constraint")},
        "values per row": {**full_tables(), ("setup_rising", "rise_constraint"): table([[0.1] * 3, [0.1] * 2, [0.1] * 3])},
        "not a number": {**full_tables(), ("setup_rising", "fall_constraint"): table([[0.1, math.nan, 0.1]] + [[0.1] * 3] * 2)},
        "does not rise": {**full_tables(), ("hold_rising", "rise_constraint"): table([[0.1] * 3] * 3, (0.01, 1.5, 0.5))},
    }
    for message, tables in cases.items():
        with pytest.raises(audit.AuditError, match=message) as raised:
            audit.pin_tables(kit_cell(tables), 1e-9, written, 1e-9, cell, "D", "tt_025C_1v80", "own.lib",
                             pending=set())
        assert "the kit's" in str(raised.value)
        print(f"refused: {raised.value}")

    # two tables of one arc
    doubled = kit_cell(full_tables())
    doubled.pins["D"].timings.append(doubled.pins["D"].timings[0])
    with pytest.raises(audit.AuditError, match="2 tables"):
        audit.pin_tables(doubled, 1e-9, written, 1e-9, cell, "D", "tt_025C_1v80", "own.lib", pending=set())


def test_garbled_kit_file_fails(tmp_path):
    # a copy of the written library stands in for the kit, with one constraint row cut short
    text = WRITTEN.read_text()
    opening = text.index("{") + 1
    text = text[:opening] + "\n  default_max_transition : 1.5;" + text[opening:]
    start = text.index("rise_constraint")
    row = text.index('values ("', start) + len('values ("')
    garbled = text[:row] + "0.1, zero, " + text[text.index(",", row) + 1:]
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    cell = cells.load_cells()[DFRTP]
    run = audit.Audit(cell, "tt_025C_1v80", "none.spice", WRITTEN, "none.csv", kit_path=path)
    with pytest.raises(audit.AuditError, match="garbled values"):
        run.tables()
    run = audit.Audit(cell, "tt_025C_1v80", "none.spice", WRITTEN, "none.csv", kit_path=tmp_path / "nokit.lib")
    with pytest.raises(audit.AuditError, match="missing"):
        run.tables()
    print("a garbled and a missing kit file stop the audit")


def test_written_table_left_out():
    cell = cells.load_cells()[DFRTP]
    shipped = kit_cell(full_tables())
    written = kit_cell({key: item for key, item in full_tables().items()
                        if key != ("setup_rising", "rise_constraint")})
    key = f"spec:arc:{DFRTP}/D/setup_rising/rise_constraint/ss_100C_1v60"
    with pytest.raises(audit.AuditError, match="signoff/pending has no row"):
        audit.pin_tables(shipped, 1e-9, written, 1e-9, cell, "D", "ss_100C_1v60", "own.lib", pending=set())
    tables, left_out = audit.pin_tables(shipped, 1e-9, written, 1e-9, cell, "D", "ss_100C_1v60", "own.lib",
                                        pending={key})
    assert left_out == [key] and "not_audited" in tables[("A", "setup")]
    assert len(tables[("A", "hold")]["entries"]) == 9

    # the run fails on it unless the corner is reported as it stands
    result = {"corner": "ss_100C_1v60", "cell": DFRTP, "pairs": [], "not_audited": [
        {"pin": "D", "timing_type": "setup_rising", "kind": "rise_constraint",
         "not_audited": tables[("A", "setup")]["not_audited"]}]}
    assert len(audit.failures(result)) == 1 and audit.failures(result, as_it_stands=True) == []

    # a written grid without the kit's index point
    other = kit_cell({key: table([[0.1] * 3] * 3, (0.01, 0.6, 1.5)) for key in full_tables()})
    with pytest.raises(audit.AuditError, match="lacks the kit's index point 0.5 ns"):
        audit.pin_tables(shipped, 1e-9, other, 1e-9, cell, "D", "tt_025C_1v80", "own.lib", pending=set())
    print("a left-out table is not audited, and the run fails on it without --as-it-stands")


def test_flag_by_hand():
    # tt setup_rising rise_constraint at (0.5, 0.5) ns as the kit Liberty and
    # lib/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.lib print it: kit 0.0898906 ns, written 0.1040455 ns
    cell = cells.load_cells()[DFRTP]
    run = audit.Audit(cell, "tt_025C_1v80", "none.spice", WRITTEN, "none.csv")
    _, pins, left_out = run.tables()
    assert left_out == []
    entry = next(item for item in pins["D"][("A", "setup")]["entries"]
                 if (item["row"], item["column"]) == (1, 1))
    print(f"kit {entry['kit'] / PS:.4f} ps, written {entry['own'] / PS:.4f} ps, error {entry['error'] / PS:+.4f} ps")
    assert entry["kit"] == pytest.approx(89.8906 * PS, abs=1e-6 * PS)
    assert entry["own"] == pytest.approx(104.0455 * PS, abs=1e-6 * PS)
    assert entry["error"] == pytest.approx((89.8906 - 104.0455) * PS, abs=1e-6 * PS)
    assert entry["threshold"] == pytest.approx(0.05 * 104.0455 * PS)
    assert entry["verdict"] == "optimistic"
    assert pins["D"][("A", "setup")]["timing_type"] == "setup_rising"
    assert pins["D"][("A", "setup")]["kind"] == "rise_constraint"


def contour_delay(setup_limit, hold_limit):
    """Delay that grows as either edge nears its limit, and no capture inside a limit."""
    def delay(setup, hold, integrator):
        if setup <= setup_limit or hold <= hold_limit:
            return None
        return 300 * PS + 3 * PS * (20 * PS / (setup - setup_limit)) + 3 * PS * (20 * PS / (hold - hold_limit))
    return delay


def test_placement_with_no_passing_skew():
    # with the hold edge placed inside its own limit, no setup passes
    probe = FakeProbe(contour_delay(100 * PS, 10 * PS))
    placement = modes.place(probe, 0.5e-9, 0.5e-9, "A", "case")
    found = audit.contour_placement(probe, placement, "setup", 5 * PS, 90 * PS, None, "case")
    print(f"hold at 5 ps: {found}")
    assert found["passes"] is False and found["reason"] == "no transition" and "value" not in found

    # and with the hold edge clear of it, the setup is found on the contour
    found = audit.contour_placement(probe, placement, "setup", 60 * PS, 90 * PS, 100 * PS, "case")
    expected = probe.delay_of(1e-9, 60 * PS, None)
    assert found["passes"] is True
    assert probe.delay_of(found["value"], 60 * PS, None) <= 1.1 * placement.reference
    assert probe.delay_of(found["value"] - 0.1 * PS, 60 * PS, None) > 1.1 * placement.reference
    print(f"hold at 60 ps: setup {found['value'] / PS:.2f} ps in {found['probes']} probes "
          f"(relaxed delay {expected / PS:.2f} ps)")


def flagged_entries():
    """Nine entries of one table against 100 ps, whose threshold is 5 ps."""
    entries = [{"pin": "D", "pairing": "A", "edge": "setup", "timing_type": "setup_rising",
                "kind": "rise_constraint", "row": row, "column": column,
                "clock_transition": clock * 1e-9, "data_transition": data * 1e-9,
                **audit.judge_entry((100 + error) * PS, 100 * PS)}
               for (row, clock), (column, data), error in zip(
                   [(0, 0.01)] * 3 + [(1, 0.5)] * 3 + [(2, 1.5)] * 3, [(0, 0.01), (1, 0.5), (2, 1.5)] * 3,
                   [-12, -4, 0, 1, 2, 5.5, 6, -5, 3])]
    return entries


def test_histogram():
    rows = audit.histogram([(-12 * PS, "optimistic"), (0.0, "agrees"), (6 * PS, "pessimistic"),
                            (10 * PS, "pessimistic")])
    width = rows[0]["to"] - rows[0]["from"]
    assert width == pytest.approx(5 * PS)
    assert rows[0]["from"] == pytest.approx(-15 * PS) and rows[-1]["to"] == pytest.approx(10 * PS)
    assert sum(sum(row["counts"].values()) for row in rows) == 4
    assert rows[-1]["counts"]["pessimistic"] == 2
    assert rows[0]["counts"]["optimistic"] == 1 and rows[3]["counts"]["agrees"] == 1

    # every entry of a table lands in a bin, those on an edge and at either end too
    entries = flagged_entries()
    rows = audit.histogram([(entry["error"], entry["verdict"]) for entry in entries])
    assert sum(sum(row["counts"].values()) for row in rows) == len(entries)
    assert rows[0]["counts"]["optimistic"] == 1 and rows[-1]["counts"]["pessimistic"] >= 1
    with pytest.raises(audit.AuditError, match="no error"):
        audit.histogram([])


def test_report(tmp_path):
    entries = flagged_entries()
    result = {"cell": DFRTP, "corner": "ff_n40C_1v95", "run": {"command": "itwin audit", "commit": "abc",
                                                                "started": "s", "finished": "f", "cores": 8},
              "kit": "kit.lib", "library": "own.lib", "pairs_file": "pairs.csv", "wall_s": 1.0,
              "entries": entries, "not_audited": [], "pairs": []}
    path = audit.write_report("ff_n40C_1v95", [result], tmp_path / "findings.md", "itwin audit", "unlike")
    text = path.read_text()
    assert "findings, not a gate" in text
    assert "| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries | 1 | 2 | 0 | 6 |  |  |" in text
    assert "No `history.csv` was read at ff_n40C_1v95" in text
    assert (tmp_path / "dfrtp_4_D_setup_rising_rise_errors.png").is_file()
    print(text[:400])


def findings_row(pin, pairing, point, cell="sky130_fd_sc_hd__dfrtp_4"):
    """One row of a cell's pairs table in the committed findings report at tt_025C_1v80, by its header."""
    lines = FINDINGS.read_text().splitlines()
    opening = next(number for number, line in enumerate(lines)
                   if line.startswith(f"Every shipped pair of {cell}, once each."))
    start = next(number for number, line in enumerate(lines)
                 if number > opening and line.startswith("| Pin | Pairing | Point |"))
    header = [cell.strip() for cell in lines[start].strip("|").split("|")]
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        row = dict(zip(header, [cell.strip() for cell in line.strip("|").split("|")]))
        if (row["Pin"], row["Pairing"], row["Point"]) == (pin, pairing, point):
            return row
    raise AssertionError(f"{FINDINGS} has no pair row of {pin} pairing {pairing} at {point}")


def test_pair_judgement_against_a_second_simulation(tmp_path):
    row = findings_row("D", "A", "(0.5, 0.5) study point")
    setup, hold = float(row["Kit setup"]) * PS, float(row["Kit hold"]) * PS
    contour_setup = float(row[AT_HOLD]) * PS
    print(f"committed: kit pair {row['Kit setup']} + {row['Kit hold']} ps, direct run {row['Direct run']}, "
          f"setup at the kit's hold {row[AT_HOLD]} ps, flag {row['Flag']}")
    assert row["Direct run"].startswith("fails") and row["Flag"] == "optimistic"

    # t0 again in a fresh session, the kit pair, and the contour point at the kit's hold with its
    # setup 3 ps short
    with flop_session("tt_025C_1v80", tmp_path) as (session, probe, electrical):
        placement = modes.place(probe, 0.5e-9, 0.5e-9, "A", "audit test")
        placement.reference = modes.contour_reference(probe, placement, "audit test")
        direct = modes.pair_check(probe, placement, setup, hold, "setup", "audit test", short=contour.PAIR_SHORT)
        point = modes.pair_check(probe, placement, contour_setup, hold, "setup", "audit test",
                                 short=contour.PAIR_SHORT, integrator=deck.DEPENDENT)
        relaxed = audit.contour_placement(probe, placement, "hold", setup, hold, None, "audit test")
    print(f"hold relaxed to {relaxed['relaxed_end'] / PS:.1f} ps with the setup at the kit's: {relaxed['reason']}")
    assert row["Hold at the kit's setup"].startswith("none")
    assert relaxed["passes"] is False, "a hold passes with the setup edge at the kit's setup"
    for name, check in (("kit pair", direct), ("contour point", point)):
        for run, found in check["runs"].items():
            print(f"{name} {run}: setup {found['setup'] / PS:.2f} ps, hold {found['hold'] / PS:.2f} ps, "
                  f"{found['reason']}")
    assert not direct["runs"]["pair"]["passed"], "the kit pair passes a second direct run"
    assert point["runs"]["pair"]["passed"], "the contour point at the kit's hold fails a second run"
    assert not point["runs"]["setup_short"]["passed"], "the contour point passes with its setup 3 ps short"


def test_placement_far_beyond_the_warm_bracket():
    # at 5 ns ramps the hold edge 2 ps clear of its limit puts the setup about 12 ns out, past the
    # reach of the warm bracket's widenings, so the search goes on up to the relaxed end
    probe = FakeProbe(contour_delay(100 * PS, 10 * PS))
    placement = modes.place(probe, 5e-9, 5e-9, "A", "case")
    found = audit.contour_placement(probe, placement, "setup", 12 * PS, 90 * PS, None, "case")
    limit = 1.1 * placement.reference
    print(f"relaxed end {found['relaxed_end'] / PS:.0f} ps, setup {found['value'] / PS:.1f} ps in "
          f"{found['probes']} probes")
    assert found["passes"] is True and found["value"] > 10e-9
    assert probe.delay_of(found["value"], 12 * PS, None) <= limit
    assert probe.delay_of(found["value"] - 0.1 * PS, 12 * PS, None) > limit


def test_kit_path_named_from_the_kit_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk/")
    assert audit.kit_path("/opt/pdk/sky130A/libs.ref/x.lib") == "$PDK_ROOT/sky130A/libs.ref/x.lib"
    assert audit.kit_path("/elsewhere/x.lib") == "/elsewhere/x.lib"
    assert audit.kit_path("/opt/pdkother/x.lib") == "/opt/pdkother/x.lib"


def test_band_just_past_each_end():
    # (written, DC start, kit, flag against the band, flag against the written value alone), in ps
    cases = [
        # DC start below the written value: band 80 to 100, thresholds 4 and 5 ps
        (100.0, 80.0, 75.99, "optimistic", "optimistic"), (100.0, 80.0, 76.0, "history-dependent", "optimistic"),
        (100.0, 80.0, 94.99, "history-dependent", "optimistic"), (100.0, 80.0, 95.0, "agrees", "agrees"),
        (100.0, 80.0, 105.0, "agrees", "agrees"), (100.0, 80.0, 105.01, "pessimistic", "pessimistic"),
        # DC start above it: band 100 to 130, thresholds 5 and 6.5 ps
        (100.0, 130.0, 136.51, "pessimistic", "pessimistic"), (100.0, 130.0, 136.5, "history-dependent", "pessimistic"),
        (100.0, 130.0, 105.01, "history-dependent", "pessimistic"), (100.0, 130.0, 94.99, "optimistic", "optimistic"),
        (100.0, 130.0, 95.0, "agrees", "agrees"),
        # a negative hold whose DC start lies 24.6 ps below it: band -64.6 to -40, thresholds 3.23 and 3 ps
        (-40.0, -64.6, -67.84, "optimistic", "optimistic"), (-40.0, -64.6, -67.82, "history-dependent", "optimistic"),
        (-40.0, -64.6, -36.99, "pessimistic", "pessimistic"),
    ]
    for own, dc_start, shipped, expected, alone in cases:
        found = audit.judge_band(shipped * PS, own * PS, dc_start * PS)
        print(f"written {own:g} ps, DC start {dc_start:g} ps, kit {shipped:g} ps: {found['verdict']}, against the "
              f"written value alone {found['written_verdict']}")
        assert (found["verdict"], found["written_verdict"]) == (expected, alone)
        assert found["error"] == pytest.approx((shipped - own) * PS)
        assert found["band"]["width"] == pytest.approx(abs(dc_start - own) * PS)
        assert found["verdict"] == audit.judge_entry(shipped * PS, own * PS)["verdict"] or expected != alone
    with pytest.raises(audit.AuditError, match="a DC-start value is 'x', not a number"):
        audit.judge_band(100 * PS, 100 * PS, "x")


HISTORY_HEADER = ("# generated by itwin study\n"
                  "cell,pin,timing_type,kind,clock_transition_ns,data_transition_ns,written_ps,dc_start_ps\n")


def history_file(folder, rows):
    path = folder / "history.csv"
    path.write_text(HISTORY_HEADER + "".join(f"{row}\n" for row in rows))
    return path


def history_rows(dc_starts=None, written="100.00"):
    """Rows of D setup_rising rise_constraint over the 3 x 3 grid of flagged_entries, DC start 100 ps unless given."""
    dc_starts = dc_starts or {}
    return [f"{DFRTP},D,setup_rising,rise_constraint,{clock:g},{data:g},{written},"
            f"{dc_starts.get((clock, data), 100.0):.2f}"
            for clock in (0.01, 0.5, 1.5) for data in (0.01, 0.5, 1.5)]


def audit_result(entries=None):
    return {"cell": DFRTP, "corner": "ff_n40C_1v95", "run": {"command": "itwin audit", "commit": "abc",
                                                             "started": "s", "finished": "f", "cores": 8},
            "kit": "kit.lib", "library": "own.lib", "pairs_file": "pairs.csv", "wall_s": 1.0,
            "entries": entries or flagged_entries(), "not_audited": [], "pairs": []}


def test_history_file_missing_or_garbled(tmp_path):
    print("no file means no band")
    assert audit.read_history(tmp_path / "history.csv") is None
    result = audit.apply_history(audit_result(), tmp_path / "history.csv")
    assert result["history_file"] is None and result["bands"] == []
    assert [entry["verdict"] for entry in result["entries"]].count("optimistic") == 1

    print("a garbled file fails")
    good = history_rows()
    cases = {"is garbled": good[:3] + [good[3].rsplit(",", 1)[0]],
             "is garbled (could not convert": good[:3] + [good[3].replace(",100.00,", ",1OO.00,", 1)],
             "holds the error of its DC-start search": good[:3] + [good[3].rsplit(",", 2)[0] + ",error,error"],
             "stands twice": good + [good[4]],
             "holds no row": [],
             "not a number": good[:3] + [good[3].rsplit(",", 1)[0] + ",nan"]}
    for message, rows in cases.items():
        with pytest.raises(audit.AuditError, match=re.escape(message)):
            audit.read_history(history_file(tmp_path, rows))
        print(f"refused: {message}")
    (tmp_path / "history.csv").write_text("cell,pin,kind\n")
    with pytest.raises(audit.AuditError, match="the columns are"):
        audit.read_history(tmp_path / "history.csv")

    print("a pin named in the file must have a row at every audited entry, with the written library's value")
    with pytest.raises(audit.AuditError, match=re.escape("holds 0 rows of sky130_fd_sc_hd__dfrtp_4 D setup_rising "
                                                         "rise_constraint at (1.5, 1.5) ns")):
        audit.apply_history(audit_result(), history_file(tmp_path, good[:-1]))
    with pytest.raises(audit.AuditError, match=re.escape("+0.11 ps from the written library's 100.00 ps")):
        audit.apply_history(audit_result(), history_file(tmp_path, history_rows(written="100.11")))
    audit.apply_history(audit_result(), history_file(tmp_path, history_rows(written="100.10")))


def test_history_bands_in_the_findings(tmp_path):
    # the kit's -12 ps at (0.01, 0.01) lies inside a band down to 90 ps, its +5.5 ps at (0.5, 1.5) inside one
    # up to 103 ps, its +6 ps at (1.5, 0.01) stays pessimistic against a band of no width, and its -5 ps at
    # (1.5, 0.5) agrees at its threshold
    path = history_file(tmp_path, history_rows({(0.01, 0.01): 90.0, (0.5, 1.5): 103.0}))
    result = audit.apply_history(audit_result(), path)
    verdicts = {(entry["row"], entry["column"]): entry["verdict"] for entry in result["entries"]}
    print(verdicts)
    assert verdicts[(0, 0)] == "history-dependent" and verdicts[(1, 2)] == "history-dependent"
    assert verdicts[(2, 0)] == "pessimistic" and verdicts[(2, 1)] == "agrees"
    assert result["bands"] == [{"pin": "D", "timing_type": "setup_rising", "kind": "rise_constraint", "points": 9,
                                "width": pytest.approx(10 * PS), "clock_transition": pytest.approx(0.01e-9),
                                "data_transition": pytest.approx(0.01e-9), "written": pytest.approx(100 * PS),
                                "dc_start": pytest.approx(90 * PS)}]

    print("writing the findings with the bands")
    text = audit.write_report("ff_n40C_1v95", [result], tmp_path / "findings.md", "itwin audit", "unlike").read_text()
    assert "| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries | 0 | 1 | 2 | 6 |  |  |" in text
    assert "| D setup_rising rise_constraint | 9 | 10.00 | (0.01, 0.01) | 100.00 | 90.00 |" in text
    assert "| D setup_rising rise_constraint | (0.01, 0.01) | 88.00 | 100.00 | 90.00 | -12.00 | 5.00 | optimistic |" \
        in text
    assert "| D setup_rising rise_constraint | (0.5, 1.5) | 105.50 | 100.00 | 103.00 | +5.50 | 5.00 | pessimistic |" \
        in text
    assert "| D setup_rising rise_constraint | (1.5, 0.01) | 106.00 | 100.00 | 100.00 | +6.00 | 5.00 | pessimistic |" \
        in text
    assert "| 0.01 | -12.00 h | -4.00 |" in text
    assert "History bands | `" in text

    print("the same report again from the same result and file gives the same verdicts")
    again = audit.apply_history(result, path)
    assert {(entry["row"], entry["column"]): entry["verdict"] for entry in again["entries"]} == verdicts


def test_widest_band_in_both_orders():
    narrow = {"written": 100 * PS, "dc_start": 98 * PS}
    wide = {"written": 100 * PS, "dc_start": 104 * PS}
    for order in ([narrow, wide], [wide, narrow]):
        assert audit.widest_band(order) is wide
    with pytest.raises(audit.AuditError, match="no history row"):
        audit.widest_band([])
    print("the widest band is picked the same in both orders")


def test_report_only_run_reads_the_history_afresh(tmp_path, monkeypatch):
    import json
    from itwin import cli

    corner = "ff_n40C_1v95"
    folder = tmp_path / "build" / "audit" / corner / DFRTP
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(audit_result()))
    reports = tmp_path / "reports" / corner
    reports.mkdir(parents=True)
    monkeypatch.setattr(cli, "_written", lambda options, action: [(DFRTP, corner)])
    options = argparse.Namespace(build=str(tmp_path / "build"), reports=str(tmp_path / "reports"), report_only=True,
                                 as_it_stands=False, jobs=1)

    print("a garbled history.csv stops the run")
    history_file(reports, history_rows()[:4] + ["garbled"])
    with pytest.raises(SystemExit, match="is garbled"):
        cli.audit_tables(options)

    print("a good one judges the entries against its bands")
    history_file(reports, history_rows({(0.01, 0.01): 90.0}))
    cli.audit_tables(options)
    text = (reports / "findings.md").read_text()
    assert "| sky130_fd_sc_hd__dfrtp_4 | D setup_rising rise_constraint | entries | 0 | 2 | 1 | 6 |  |  |" in text

"""The committed least-sum pair at tt_025C_1v80 against a second simulation."""

import csv
from pathlib import Path

import pytest

from conftest import DFRTP, flop_session
from itwin import contour, deck, modes

PAIRS = Path(__file__).parent.parent / "reports" / "tt_025C_1v80" / "pairs.csv"


def committed_pair(pin, pairing):
    lines = [line for line in PAIRS.read_text().splitlines() if not line.startswith("#")]
    found = [row for row in csv.DictReader(lines)
             if (row["cell"], row["pin"], row["pairing"]) == (DFRTP, pin, pairing)]
    assert len(found) == 1, f"{PAIRS} holds {len(found)} rows of {DFRTP} {pin} pairing {pairing}"
    return found[0]


def test_pair_against_a_direct_run(tmp_path):
    row = committed_pair("D", "A")
    setup, hold = float(row["setup_ps"]) * 1e-12, float(row["hold_ps"]) * 1e-12
    clock, data = float(row["clock_transition_ns"]) * 1e-9, float(row["data_transition_ns"]) * 1e-9
    print(f"pair of {row['setup_constraint']} and {row['hold_constraint']} from {PAIRS.name}: "
          f"setup {setup * 1e12:.2f} ps, hold {hold * 1e12:.2f} ps at ({clock * 1e9:g}, {data * 1e9:g}) ns")
    assert float(row["sum_ps"]) == pytest.approx(float(row["setup_ps"]) + float(row["hold_ps"]), abs=0.011)

    # t0 again in a fresh session, with the contour's settings, then the pair and each edge 3 ps short
    with flop_session("tt_025C_1v80", tmp_path) as (session, probe, electrical):
        placement = modes.place(probe, clock, data, "A", "pair test")
        reference = modes.contour_reference(probe, placement, "pair test")
        placement.reference = reference
        check = modes.pair_check(probe, placement, setup, hold, row["searched_edge"], "pair test",
                                 short=contour.PAIR_SHORT, integrator=deck.DEPENDENT)
    for name, run in check["runs"].items():
        print(f"{name}: setup {run['setup'] * 1e12:.2f} ps, hold {run['hold'] * 1e12:.2f} ps, "
              f"{run['reason']}, delay {run['delay'] * 1e12 if run['delay'] else float('nan'):.2f} ps "
              f"against {(1 + probe.degrade) * reference * 1e12:.2f} ps")
    assert check["runs"]["pair"]["passed"], "the committed least-sum pair fails a direct run"
    assert not check["runs"]["setup_short"]["passed"], "the pair passes with its setup 3 ps short"
    assert not check["runs"]["hold_short"]["passed"], "the pair passes with its hold 3 ps short"

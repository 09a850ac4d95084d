"""Cell descriptions and the views they read."""

import re
from pathlib import Path

import pytest

from itwin import cells
from conftest import CASES, DFRTP, FIXTURES


def test_dfrtp_4_views():
    cell = cells.load_cells()[DFRTP]
    cells.attach_views(cell, FIXTURES / f"{DFRTP}.spice")
    print(f"{cell.short}: ports {cell.ports}, area {cell.area} um2")
    assert cell.ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cell.inputs == ["CLK", "D", "RESET_B"]
    assert cell.area == pytest.approx(10.58 * 2.72)
    assert cell.load == pytest.approx(0.5e-15)


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "no such cell file"),
    ("garbled.toml", "not valid TOML"),
    ("missing_load.toml", "lacks load_pf"),
])
def test_cell_file_refusals(case, message):
    with pytest.raises(cells.CellError, match=message):
        cells.load_cells(CASES / "cells" / case)


def test_view_refusals(tmp_path):
    cell = cells.load_cells()[DFRTP]
    with pytest.raises(cells.CellError, match="no such netlist"):
        cells.attach_views(cell, tmp_path / "absent.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt nokit_cell A Y\n.ends\n")
    with pytest.raises(cells.CellError, match="no .subckt"):
        cells.attach_views(cell, other)
    with pytest.raises(cells.CellError, match="no MACRO"):
        cells.lef_view("nokit_cell")


ENTRY = """[cell.casecell_ff]
kind = "flip_flop"
deck = "decks/flip_flop.sp"
clock = "CLK"
clock_edge = "rise"
output = "Q"
load_pf = 0.0005
fixed = { RESET_B = 1 }
constrained = ["D"]
ff = { names = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }
functions = { Q = "IQ" }
"""


@pytest.mark.parametrize("old, new, message", [
    ('clock = "CLK"', "clock = 1", "clock must be a string in quotes, not 1"),
    ('deck = "decks/flip_flop.sp"', 'deck = ""', "deck must be a string in quotes, not ''"),
    ('constrained = ["D"]', 'constrained = "D"', "constrained must be a list of pin names, not 'D'"),
    ('constrained = ["D"]', "constrained = []", "constrained must be a list of pin names, not []"),
    ('constrained = ["D"]', 'constrained = ["D", 2]', "constrained must be a list of pin names"),
    ("fixed = { RESET_B = 1 }", "fixed = 1", "fixed must be a table, not 1"),
    ("fixed = { RESET_B = 1 }", "fixed = { RESET_B = 2 }", "fixed level of RESET_B must be 0 or 1, not 2"),
    ('functions = { Q = "IQ" }', "functions = { Q = 1 }", "function of Q must be an expression in quotes"),
    ("ff = { names", 'ff = "D"\nunused = { names', "ff must be a table, not 'D'"),
    ('clock_edge = "rise"', 'clock_edge = "both"', "clock_edge must be rise or fall, not 'both'"),
    ("load_pf = 0.0005", "load_pf = inf", "load of Q must be a positive number of pF, not inf"),
    ("load_pf = 0.0005", "load_pf = nan", "load of Q must be a positive number of pF, not nan"),
    ("load_pf = 0.0005", 'load_pf = "0.0005"', "not '0.0005'; set load_pf to the load in pF"),
    ("load_pf = 0.0005", "outputs = { Q = -1 }", "not -1; set outputs.Q to the load in pF"),
    ('clock = "CLK"\n', "", "lacks clock; add it to [cell.casecell_ff]"),
    ('[cell.casecell_ff]', '[cell]\ncasecell_ff = 1\n[elsewhere]', "cell.casecell_ff is 1"),
    ('[cell.casecell_ff]', 'cell = 1\n[elsewhere]', "cell is 1"),
    ('[cell.casecell_ff]', '[elsewhere]', "no [cell.NAME] entries"),
])
def test_garbled_values_fail_on_loading(old, new, message, tmp_path):
    assert old in ENTRY
    path = tmp_path / "cells.toml"
    path.write_text(ENTRY.replace(old, new, 1))
    print(f"{new!r} in place of {old!r}: must fail with '{message}'")
    with pytest.raises(cells.CellError, match=re.escape(message)):
        cells.load_cells(path)


def test_the_unchanged_entry_loads(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(ENTRY)
    cell = cells.load_cells(path)["casecell_ff"]
    print(f"{cell.name}: clock {cell.clock}, fixed {cell.fixed}, load {cell.load} F")
    assert (cell.clock, cell.fixed, cell.constrained) == ("CLK", {"RESET_B": 1}, ["D"])


def test_a_garbled_window_fails(tmp_path):
    text = (Path(__file__).parent.parent / "cells.toml").read_text()
    good = 'window = { SCD = "dependent_setup", SCE = "dependent_setup" }'
    assert good in text
    assert cells.load_cells()["sky130_fd_sc_hd__sdfxtp_1"].window("SCD") == "dependent_setup"
    assert cells.load_cells()["sky130_fd_sc_hd__sdfxtp_1"].window("D") == "dependent_hold"
    for garbled, message in (('window = { SCD = "dependent_either" }', "must be one of"),
                             ('window = { Q = "dependent_setup" }', "is not a constrained pin"),
                             ('window = "dependent_setup"', "must map constrained pins")):
        path = tmp_path / "cells.toml"
        path.write_text(text.replace(good, garbled))
        with pytest.raises(cells.CellError, match=message):
            cells.load_cells(path)
    print("a garbled window entry stops the run")

"""Cell descriptions and the views they read."""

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

"""Shared test set-up."""

from pathlib import Path

import pytest

from itwin import cells, deck, kit
from itwin.job import corner_of
from itwin.modes import FlipFlopProbe
from itwin.session import Session

FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    """A session of dfrtp_4 at tt_025C_1v80 on the extracted fixture netlist."""
    library = kit.read_kit("tt_025C_1v80", [DFRTP])
    electrical = deck.Electrical.from_header(library.header)
    cell = cells.load_cells()[DFRTP]
    netlist = FIXTURES / f"{DFRTP}.spice"
    cells.attach_views(cell, netlist)
    text = deck.build_deck(cell, corner_of(library.header, "tt_025C_1v80"), netlist)
    print("loading the models, about 10 s")
    with Session(text, tmp_path_factory.mktemp("flop")) as session:
        probe = FlipFlopProbe(session, cell, electrical, 0.1, "D")
        yield session, probe, electrical

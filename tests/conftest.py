"""Shared test set-up."""

from contextlib import contextmanager
from pathlib import Path

import pytest

from itwin import cells, deck, kit
from itwin.job import corner_of
from itwin.modes import FlipFlopProbe
from itwin.session import Session

FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"


@contextmanager
def flop_session(corner, folder, name=DFRTP):
    """A session of a flop (dfrtp_4 unless named) at a corner on its extracted fixture netlist, with
    its D probe."""
    library = kit.read_kit(corner, [name])
    electrical = deck.Electrical.from_header(library.header)
    cell = cells.load_cells()[name]
    netlist = FIXTURES / f"{name}.spice"
    cells.attach_views(cell, netlist)
    text = deck.build_deck(cell, corner_of(library.header, corner), netlist)
    print(f"loading the {corner} models, about 10 s")
    with Session(text, folder) as session:
        yield session, FlipFlopProbe(session, cell, electrical, 0.1, "D"), electrical


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    """A session of dfrtp_4 at tt_025C_1v80."""
    with flop_session("tt_025C_1v80", tmp_path_factory.mktemp("flop")) as opened:
        yield opened

"""DC-start searches and the node figure of dfrtp_4 at ss_100C_1v60, on the extracted netlist."""

import pytest

from itwin import cells, deck, kit, modes
from itwin.job import corner_of
from itwin.session import Session
from conftest import DFRTP, FIXTURES, flop_session

SS = "ss_100C_1v60"
STUDY = (2.5e-9, 2.5e-9)


@pytest.fixture(scope="module")
def edge_start(tmp_path_factory):
    """Placements of both pairings at the study point, the edge-start hold of pairing A at F and the
    stored state of each pairing."""
    folder = tmp_path_factory.mktemp("edge_start")
    with flop_session(SS, folder) as (session, probe, electrical):
        nodes = cells.internal_nodes(FIXTURES / f"{DFRTP}.spice", DFRTP)
        placements = {pairing: modes.place(probe, *STUDY, pairing, f"pairing {pairing}") for pairing in ("A", "B")}
        print(f"placed: F {placements['A'].fixed * 1e9:.1f} ns, t0 {placements['A'].reference * 1e12:.3f} ps")
        found, _ = modes.independent(probe, placements["A"], "hold", None, "pairing A hold")
        print(f"edge-start hold of pairing A at F: {found.result * 1e12:.2f} ps")
        states = {pairing: modes.stored_state(probe, placements[pairing], nodes, f"pairing {pairing}")
                  for pairing in ("A", "B")}
        yield {"session": session, "probe": probe, "electrical": electrical, "nodes": nodes,
               "placements": placements, "hold": found.result, "states": states}


def dfrtp():
    return cells.attach_views(cells.load_cells()[DFRTP], FIXTURES / f"{DFRTP}.spice")


def dc_session(folder, nodesets):
    library = kit.read_kit(SS, [DFRTP])
    text = deck.build_deck(dfrtp(), corner_of(library.header, SS), FIXTURES / f"{DFRTP}.spice", nodesets=nodesets)
    print(f"opening a DC-start session on {len(nodesets)} node sets")
    return Session(text, folder)


def node_sets(edge_start, cell, pairing):
    return modes.start_nodesets(cell, edge_start["electrical"], "D", pairing, edge_start["states"][pairing])


def test_dc_start_hold_of_pairing_a(edge_start, tmp_path):
    cell = dfrtp()
    placement = edge_start["placements"]["A"]
    session = dc_session(tmp_path, node_sets(edge_start, cell, "A"))
    with session:
        probe = modes.FlipFlopProbe(session, cell, edge_start["electrical"], 0.1, "D", start="dc")
        found = modes.dc_start(probe, placement, "hold", edge_start["hold"], "pairing A DC-start hold")
    lower = edge_start["hold"] - found["value"]
    faster = placement.reference - found["reference"]
    print(f"DC-start hold {found['value'] * 1e12:.2f} ps, {lower * 1e12:.2f} ps below the edge start; "
          f"t0 {found['reference'] * 1e12:.3f} ps, {faster * 1e12:.3f} ps below; {found['probes']} probes")
    assert lower == pytest.approx(24.6e-12, abs=1e-12)
    assert faster == pytest.approx(3.3e-12, abs=0.5e-12)


def test_node_set_of_the_captured_level_raises(edge_start, tmp_path):
    cell = dfrtp()
    placement = edge_start["placements"]["A"]
    captured = node_sets(edge_start, cell, "B")
    assert captured["q"] == pytest.approx(1.6)
    session = dc_session(tmp_path / "captured", captured)
    with session:
        probe = modes.FlipFlopProbe(session, cell, edge_start["electrical"], 0.1, "D", start="dc")
        print("pairing A on the node set that stores its captured value")
        for edge in ("hold", "setup"):
            with pytest.raises(modes.ProbeError, match="before the capturing edge, not at its old level"):
                modes.dc_start(probe, placement, edge, edge_start["hold"], f"pairing A DC-start {edge}")

        print("the same session serves pairing B, whose old value it stores")
        other = edge_start["placements"]["B"]
        other.configure(probe)
        delay = probe.reference(None, other.fixed, "pairing B DC-start reference")
        print(f"pairing B DC-start t0 {delay * 1e12:.3f} ps against {other.reference * 1e12:.3f} ps from the edge")
        assert abs(delay - other.reference) < 0.1 * other.reference


def test_the_output_alone_does_not_hold_the_stored_value(edge_start, tmp_path):
    cell = dfrtp()
    session = dc_session(tmp_path / "output", {"q": 1.6})
    with session:
        probe = modes.FlipFlopProbe(session, cell, edge_start["electrical"], 0.1, "D", start="dc")
        placement = edge_start["placements"]["B"]
        print("pairing B with only Q set to its old level settles in the other state, which is refused")
        with pytest.raises(modes.ProbeError, match="before the capturing edge, not at its old level"):
            modes.dc_start(probe, placement, "hold", 0.0, "pairing B DC-start hold")


def test_node_figure_names_the_floating_node(edge_start):
    found = modes.node_figure(edge_start["probe"], edge_start["placements"]["A"], edge_start["nodes"],
                              "pairing A node figure")
    print(f"{found['node']}: {found['at_fixed']:.4f} V at F, {found['at_eight_fixed']:.4f} V at 8 F, "
          f"moved {found['move'] * 1e3:.1f} mV")
    assert found["node"] == "a_651_413"
    assert found["at_fixed"] > edge_start["electrical"].vdd + 0.1

"""Pin capacitance tests."""

from pathlib import Path

import pytest

from itwin import cells, deck, delay
from itwin.job import Corner
from itwin.session import Session

CASES = Path(__file__).parent / "cases" / "delay"
VDD = 1.8
CAPACITANCE = 10e-15
RESISTANCE = 100e3
TRANSITION = 0.3e-9


@pytest.fixture(scope="module")
def capacitor(tmp_path_factory):
    """A session of the capacitor case cell at 1.8 V."""
    cell = cells.Cell(name="casecell_cap", kind="flip_flop", deck=CASES / "capacitor.sp", clock="A",
                      clock_edge="rise", output="B", load=0.0, fixed={}, constrained=[], ff={},
                      functions={}, ports=["A", "B", "VGND", "VPWR"],
                      directions={"A": "input", "B": "input", "VGND": "inout", "VPWR": "inout"})
    electrical = deck.Electrical(vdd=VDD, input_threshold={"rise": 0.5, "fall": 0.5},
                                 output_threshold={"rise": 0.5, "fall": 0.5},
                                 slew_lower={"rise": 0.2, "fall": 0.2},
                                 slew_upper={"rise": 0.8, "fall": 0.8}, slew_derate=1.0)
    corner = Corner(name="casecorner", process="tt", vdd=VDD, temperature=25.0)
    text = deck.build_deck(cell, corner, CASES / "capacitor.spice")
    with Session(text, tmp_path_factory.mktemp("capacitor")) as session:
        yield session, cell, electrical


def test_plain_capacitor(capacitor):
    session, cell, electrical = capacitor
    found = delay.pin_capacitance(session, cell, electrical, "A", TRANSITION)
    print(f"pin A: rise {found['rise'] * 1e15:.4f} fF, fall {found['fall'] * 1e15:.4f} fF, "
          f"expected {CAPACITANCE * 1e15:.1f} fF")
    assert found["rise"] == pytest.approx(CAPACITANCE, rel=0.01)
    assert found["fall"] == pytest.approx(CAPACITANCE, rel=0.01)


def test_rise_and_fall_apart(capacitor):
    session, cell, electrical = capacitor

    # The resistor to VPWR supplies VDD T / 2R of the rising charge and adds as much to the
    # falling charge, T being the full ramp, so the two edges differ and a swap shows.
    ramp_time = electrical.full_ramp(TRANSITION, "rise")
    shared = ramp_time / (2 * RESISTANCE)
    found = delay.pin_capacitance(session, cell, electrical, "B", TRANSITION)
    print(f"pin B: rise {found['rise'] * 1e15:.4f} fF, expected {(CAPACITANCE - shared) * 1e15:.4f} fF; "
          f"fall {found['fall'] * 1e15:.4f} fF, expected {(CAPACITANCE + shared) * 1e15:.4f} fF")
    assert found["rise"] == pytest.approx(CAPACITANCE - shared, rel=0.01)
    assert found["fall"] == pytest.approx(CAPACITANCE + shared, rel=0.01)

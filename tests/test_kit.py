"""Kit reader tests."""

from pathlib import Path

import pytest

from itwin.kit import KitError, read_kit

CASES = Path(__file__).parent / "cases" / "kit"
FLIP_FLOP = "sky130_fd_sc_hd__dfrtp_4"
CASE_CELL = "casecell_ff"


@pytest.fixture(scope="module")
def typical():
    return read_kit("tt_025C_1v80", [FLIP_FLOP])


def refusal(call):
    with pytest.raises(KitError) as caught:
        call()
    print(f"  refused: {caught.value}")
    return str(caught.value)


def edited_case(tmp_path, old, new):
    text = (CASES / "valid.lib").read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def test_kit_header(typical):
    header = typical.header
    print(f"header of {header.library}: time {header.time_unit} s, load {header.capacitance_unit} F, "
          f"{header.voltage} V, {header.temperature} C")
    assert header.time_unit == pytest.approx(1e-9)
    assert header.capacitance_unit == pytest.approx(1e-12)
    assert header.voltage_unit == 1.0
    assert header.input_threshold == {"rise": 0.5, "fall": 0.5}
    assert header.output_threshold == {"rise": 0.5, "fall": 0.5}
    assert header.slew_lower == {"rise": 0.2, "fall": 0.2}
    assert header.slew_upper == {"rise": 0.8, "fall": 0.8}
    assert header.slew_derate == 1.0
    assert header.max_transition == pytest.approx(1.5e-9)
    assert header.operating_conditions == "tt_025C_1v80"
    assert (header.process, header.voltage, header.temperature) == (1.0, 1.8, 25.0)
    assert "cell (" not in header.text


@pytest.mark.parametrize("corner, expected", [
    ("tt_025C_1v80", [0.01, 0.5, 1.5]),
    ("ff_n40C_1v95", [0.01, 0.5, 1.5]),
    ("ss_100C_1v60", [0.01, 2.5, 5.0]),
])
def test_kit_constraint_grid(typical, corner, expected):
    library = typical if corner == typical.corner else read_kit(corner, [FLIP_FLOP])
    grid = library.cell(FLIP_FLOP).constraint_grid("D", "CLK")
    print(f"dfrtp_4 D against CLK at {corner}: {grid}")
    assert grid == (expected, expected)


def test_kit_delay_grid(typical):
    transition, load = typical.cell(FLIP_FLOP).delay_grid("Q", "CLK")
    print(f"dfrtp_4 Q against CLK: {len(transition)} transitions by {len(load)} loads")
    assert (len(transition), len(load)) == (7, 7)
    table = typical.cell(FLIP_FLOP).timing("Q", "CLK", "rising_edge").tables["cell_rise"]
    assert len(table.values) == 7 and all(len(row) == 7 for row in table.values)


def test_kit_sequential_cells():
    arcs = [("dfrtp_4", "D", "CLK"), ("sdfxtp_1", "D", "CLK"), ("edfxtp_1", "D", "CLK"),
            ("dfbbn_1", "D", "CLK_N"), ("dlxtn_2", "D", "GATE_N"), ("sdlclkp_2", "GATE", "CLK")]
    library = read_kit("tt_025C_1v80", [f"sky130_fd_sc_hd__{cell}" for cell, _, _ in arcs])
    for cell, pin, clock in arcs:
        related, constrained = library.cell(f"sky130_fd_sc_hd__{cell}").constraint_grid(pin, clock)
        print(f"{cell} {pin} against {clock}: {related} by {constrained}")
        assert len(related) == 3 and len(constrained) == 3
    dfbbn = library.cell("sky130_fd_sc_hd__dfbbn_1")
    assert dfbbn.timing("D", "CLK_N", "setup_falling").degrade == pytest.approx(0.1)
    assert dfbbn.timing("D", "CLK_N", "hold_falling").tables


def test_case_cell():
    library = read_kit("casekit_tt", [CASE_CELL], path=CASES / "valid.lib")
    cell = library.cell(CASE_CELL)
    print(f"case cell: area {cell.area}, pins {sorted(cell.pins)}, braces in a string and a comment")
    assert library.header.capacitance_unit == pytest.approx(1e-15)
    assert library.header.max_transition == pytest.approx(2.5e-9)
    assert library.header.text.rstrip().endswith("*/")
    assert cell.pins["D"].capacitance == 0.001
    assert cell.pg_pins == {"VPWR": "primary_power"}

    # map the swapped template back
    hold = cell.timing("D", "CLK", "hold_rising").tables["fall_constraint"]
    print(f"  swapped template {hold.template}: {hold.variables}")
    assert cell.constraint_grid("D", "CLK") == ([0.1, 0.2, 0.3], [0.4, 0.5, 0.6])
    assert cell.delay_grid("Q", "CLK") == ([0.1, 0.2], [0.003, 0.004])
    assert cell.timing("D", "CLK", "setup_rising").degrade == pytest.approx(0.1)


def test_refusals(tmp_path, monkeypatch):
    print("corner nokit")
    assert "tt_025C_1v80" in refusal(lambda: read_kit("nokit", [FLIP_FLOP]))
    print("missing file")
    assert "absent.lib" in refusal(lambda: read_kit("nokit", [], path=tmp_path / "absent.lib"))
    print("garbled file")
    assert "garbled.lib near line 28" in refusal(
        lambda: read_kit("casekit_tt", [CASE_CELL], path=CASES / "garbled.lib"))
    print("cell not in the file")
    assert "casecell_none" in refusal(
        lambda: read_kit("casekit_tt", ["casecell_none"], path=CASES / "valid.lib"))
    print("header without the input and output thresholds")
    assert "lacks input_threshold_pct_rise" in refusal(
        lambda: read_kit("casekit_tt", [CASE_CELL], path=CASES / "missing_thresholds.lib"))
    print("PDK_ROOT unset")
    with monkeypatch.context() as patch:
        patch.delenv("PDK_ROOT", raising=False)
        assert "PDK_ROOT" in refusal(lambda: read_kit("tt_025C_1v80", [FLIP_FLOP]))

    # refuse tables without own index or in disagreement
    print("template-only hold table")
    cell = read_kit("casekit_tt", [CASE_CELL], path=CASES / "template_only.lib").cell(CASE_CELL)
    assert "no own index" in refusal(lambda: cell.constraint_grid("D", "CLK"))
    print("setup and hold tables of D that differ on the related axis")
    cell = read_kit("casekit_tt", [CASE_CELL], path=CASES / "disagreeing.lib").cell(CASE_CELL)
    message = refusal(lambda: cell.constraint_grid("D", "CLK"))
    assert "hold_rising" in message and "setup_rising" in message
    print("rise and fall tables of E that differ on the constrained axis")
    message = refusal(lambda: cell.constraint_grid("E", "CLK"))
    assert "fall_constraint" in message and "rise_constraint" in message

    # refuse absent or repeated arcs
    print("absent and repeated timing groups, unread cell")
    library = read_kit("casekit_tt", [CASE_CELL], path=CASES / "valid.lib")
    assert "0 setup_falling" in refusal(lambda: library.cell(CASE_CELL).timing("D", "CLK", "setup_falling"))
    assert "casecell_other" in refusal(lambda: library.cell("casecell_other"))
    path = edited_case(tmp_path, '"hold_rising"', '"setup_rising"')
    cell = read_kit("casekit_tt", [CASE_CELL], path=path).cell(CASE_CELL)
    assert "2 setup_rising" in refusal(lambda: cell.timing("D", "CLK", "setup_rising"))


@pytest.mark.parametrize("old, new, refused", [
    ("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 0.0", "input_threshold_pct_rise"),
    ("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 0.1", None),
    ("output_threshold_pct_fall : 50.0", "output_threshold_pct_fall : 100.0", "output_threshold_pct_fall"),
    ("output_threshold_pct_fall : 50.0", "output_threshold_pct_fall : 99.9", None),
    ("slew_lower_threshold_pct_fall : 20.0", "slew_lower_threshold_pct_fall : 80.0",
     "slew_lower_threshold_pct_fall"),
    ("slew_lower_threshold_pct_fall : 20.0", "slew_lower_threshold_pct_fall : 79.9", None),
    ("slew_derate_from_library : 1.0", "slew_derate_from_library : 1.01", "slew_derate_from_library"),
    ("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.0", "slew_derate_from_library"),
    ("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.01", None),
    ("slew_derate_from_library : 1.0;", "", "lacks slew_derate_from_library"),
    ('capacitive_load_unit(1.0, "ff")', 'capacitive_load_unit(1.0, "nf")', "capacitive_load_unit"),
    ('"1.4, 1.5, 1.6"', '"1.4, 1.5x, 1.6"', "garbled values"),
    ('"1.4, 1.5, 1.6"', '"1.4, 1.5"', "expected [3, 3]"),
    ('fall_constraint ("vio_swapped")', 'fall_constraint ("vio_none")', "template vio_none"),
])
def test_case_edits(tmp_path, old, new, refused):
    print(f"case file with '{old}' made '{new}': {'refused' if refused else 'accepted'}")
    path = edited_case(tmp_path, old, new)
    if refused:
        assert refused in refusal(lambda: read_kit("casekit_tt", [CASE_CELL], path=path))
    else:
        read_kit("casekit_tt", [CASE_CELL], path=path)


@pytest.mark.parametrize("value, refused", [
    (None, "lacks default_max_transition"),
    ("0.0", "is 0.0, not positive"),
    ("-0.01", "is -0.01, not positive"),
    ('"fast"', 'is "fast", not a number'),
    ("0.01", None),
])
def test_max_transition_edits(tmp_path, value, refused):
    line = "default_max_transition : 2.5;"
    new = "" if value is None else f"default_max_transition : {value};"
    print(f"case file with default_max_transition {value or 'left out'}: {'refused' if refused else 'accepted'}")
    path = edited_case(tmp_path, line, new)
    if refused:
        message = refusal(lambda: read_kit("casekit_tt", [CASE_CELL], path=path))
        assert refused in message and str(path) in message
    else:
        header = read_kit("casekit_tt", [CASE_CELL], path=path).header
        assert header.max_transition == pytest.approx(0.01e-9)

"""Written Liberty of the scan flop sdfxtp_1 and the enable flop edfxtp_1 against the kit's Verilog
model, OpenSTA and Yosys."""

import copy
from pathlib import Path

import liberty.parser
import pytest

from itwin import cells, kit
from itwin.liberty import LibertyError, load_result, write_cell
from test_falling_liberty import evaluate
from test_liberty import name, read_with_sta, read_with_yosys, timing_groups
from conftest import simulate_model

SDF = "sky130_fd_sc_hd__sdfxtp_1"
EDF = "sky130_fd_sc_hd__edfxtp_1"
TT = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases" / "liberty"
COMMAND = "itwin liberty tt_025C_1v80"

# inputs of each step, so that every clause of the next state decides a capture
SEQUENCES = {
    SDF: (("D", "SCD", "SCE", "CLK"), [
        (0, 0, 0, 0),  # idle, state unknown
        (1, 0, 0, 0),
        (1, 0, 0, 1),  # captures D = 1
        (1, 0, 0, 0),
        (0, 1, 0, 0),
        (0, 1, 0, 1),  # captures D = 0, SCD = 1 unselected
        (0, 1, 1, 1),  # SCE rises while CLK is high, nothing captured
        (0, 1, 1, 0),
        (0, 1, 1, 1),  # captures SCD = 1
        (1, 0, 1, 0),
        (1, 0, 1, 1),  # captures SCD = 0, D = 1 unselected
        (1, 1, 1, 0),
        (1, 1, 1, 1),  # captures 1 with both sources at 1
        (0, 0, 0, 1),  # no edge, holds 1
        (0, 0, 0, 0),
        (0, 0, 0, 1),  # captures 0
        (1, 0, 0, 0),
        (1, 0, 0, 1),  # captures D = 1
    ]),
    EDF: (("D", "DE", "CLK"), [
        (0, 0, 0),  # idle, state unknown
        (0, 1, 0),
        (0, 1, 1),  # captures D = 0
        (1, 0, 0),
        (1, 0, 1),  # DE low keeps 0
        (1, 1, 0),
        (1, 1, 1),  # captures D = 1
        (0, 0, 0),
        (0, 0, 1),  # DE low keeps 1
        (0, 1, 0),
        (0, 1, 1),  # captures D = 0
        (1, 1, 1),  # no edge, holds 0
        (1, 1, 0),
        (1, 1, 1),  # captures D = 1
    ]),
}

# the scan flop in test mode off: SCE low, SCD moving against D
TEST_OFF = [
    (0, 1, 0, 0),
    (0, 1, 0, 1),  # captures D = 0
    (1, 0, 0, 0),
    (1, 0, 0, 1),  # captures D = 1
    (0, 0, 0, 0),
    (0, 0, 0, 1),  # captures D = 0
]


@pytest.fixture(scope="module")
def header():
    return kit.read_kit(TT, []).header


def case(cell):
    return load_result(CASES / TT / cell / "result.json")


def simulate(cell, inputs, sequence, folder):
    """Q of the kit's Verilog model at every step of a sequence."""
    return [outputs[0] for outputs in simulate_model(cell, inputs, ["Q"], sequence, folder)]


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    found = {}
    for cell, (inputs, sequence) in SEQUENCES.items():
        found[cell] = simulate(cell, inputs, sequence, tmp_path_factory.mktemp(cell))
    found["test_off"] = simulate(SDF, SEQUENCES[SDF][0], TEST_OFF, tmp_path_factory.mktemp("test_off"))
    return found


def written(result, header, folder):
    path = folder / f"{result['cell']}.lib"
    write_cell(result, header, path, COMMAND)
    return path, liberty.parser.parse_liberty(path.read_text()).get_groups("cell")[0]


def pins_of(group):
    return {name(pin.args[0]): pin for pin in group.get_groups("pin")}


def q_sequence(ff, function, inputs, sequence, clock="CLK"):
    """Q that a Liberty ff group and the function of Q give at every step, from an unknown state."""
    names = [name(argument) for argument in ff.args]
    clocked_on, next_state = name(ff["clocked_on"]), name(ff["next_state"])
    state = {names[0]: None, names[1]: None}
    before = None
    found = []
    for step in sequence:
        values = dict(zip(inputs, step))
        now = evaluate(clocked_on, values)
        if before == 0 and now == 1:
            value = evaluate(next_state, {**values, **state})
            state = {names[0]: value, names[1]: None if value is None else 1 - value}
        before = now
        found.append({None: "x", 0: "0", 1: "1"}[evaluate(function, {**values, **state})])
    return found


@pytest.mark.parametrize("cell", [SDF, EDF])
def test_ff_group_follows_the_kit_model(cell, header, models, tmp_path):
    result = case(cell)
    described = cells.load_cells()[cell]
    print(f"{cell}: the case carries the ff group of cells.toml, {described.ff}")
    assert result["ff"] == described.ff
    _, group = written(result, header, tmp_path)
    ff = group.get_groups("ff")
    assert len(ff) == 1
    function = name(pins_of(group)["Q"]["function"])
    inputs, sequence = SEQUENCES[cell]
    expected = q_sequence(ff[0], function, inputs, sequence)
    for step, (values, simulated, value) in enumerate(zip(sequence, models[cell], expected)):
        print(f"step {step:2d} {' '.join(inputs)} {values}: model Q {simulated}, Liberty {value}")
    assert expected == models[cell]
    assert "x" not in models[cell][2:]


@pytest.mark.parametrize("cell, next_state", [
    (SDF, "(D&SCE) | (SCD&!SCE)"),
    (SDF, "D"),
    (SDF, "SCD"),
    (EDF, "D&DE"),
    (EDF, "(D&DE) | (IQ_N&!DE)"),
    (EDF, "D"),
])
def test_a_wrong_next_state_misses_the_model(cell, next_state, header, models, tmp_path):
    result = copy.deepcopy(case(cell))
    result["ff"]["next_state"] = next_state
    _, group = written(result, header, tmp_path)
    inputs, sequence = SEQUENCES[cell]
    found = q_sequence(group.get_groups("ff")[0], name(pins_of(group)["Q"]["function"]), inputs, sequence)
    missed = [step for step, (simulated, value) in enumerate(zip(models[cell], found)) if simulated != value]
    print(f"{cell} next_state {next_state}: differs from the model at steps {missed}")
    assert missed


def test_test_cell_follows_the_model_with_scan_off(header, models, tmp_path):
    result = case(SDF)
    assert result["test_cell"] == cells.load_cells()[SDF].test_cell
    _, group = written(result, header, tmp_path)
    tests = group.get_groups("test_cell")
    assert len(tests) == 1
    test = tests[0]
    pins = pins_of(test)
    print(f"test_cell pins {sorted(pins)}")
    assert sorted(pins) == ["CLK", "D", "Q", "SCD", "SCE"]
    roles = {pin: name(group["signal_type"]) for pin, group in pins.items() if group["signal_type"] is not None}
    print(f"signal types {roles}")
    assert roles == {"Q": "test_scan_out", "SCD": "test_scan_in", "SCE": "test_scan_enable"}
    for pin, group in pins.items():
        assert name(group["direction"]) == ("output" if pin == "Q" else "input")

    # the test_cell ff gives the model's Q while the scan enable is low
    inputs, _ = SEQUENCES[SDF]
    found = q_sequence(test.get_groups("ff")[0], name(pins["Q"]["function"]), inputs, TEST_OFF)
    print(f"scan off: model {models['test_off']}, test_cell {found}")
    assert found == models["test_off"] and "x" not in found[1:]

    # with the scan enable high the model passes the scan input to the scan output
    scan_in = next(pin for pin, role in roles.items() if role == "test_scan_in")
    enable = next(pin for pin, role in roles.items() if role == "test_scan_enable")
    sequence = SEQUENCES[SDF][1]
    captures = [step for step in range(1, len(sequence))
                if sequence[step - 1][3] == 0 and sequence[step][3] == 1 and sequence[step][inputs.index(enable)] == 1]
    print(f"captures with {enable} high at steps {captures}")
    assert captures
    for step in captures:
        assert models[SDF][step] == str(sequence[step][inputs.index(scan_in)])


def test_edfxtp_1_has_no_test_cell(header, tmp_path):
    _, group = written(case(EDF), header, tmp_path)
    assert not group.get_groups("test_cell")


@pytest.mark.parametrize("change, message", [
    ({"signal_type": {"Q": "scan_out"}}, "not one of"),
    ({"signal_type": {"SE": "test_scan_enable"}}, "SE, which is not a pin"),
    ({"signal_type": {}}, "not a mapping of pins"),
    ({"ff": {"names": ["IQ", "IQ_N"], "clocked_on": "CLK"}}, "has no key 'next_state'"),
])
def test_test_cell_refusals(change, message, header, tmp_path):
    result = copy.deepcopy(case(SDF))
    result["test_cell"].update(change)
    print(f"{change}: must fail with '{message}'")
    with pytest.raises(LibertyError, match=message):
        write_cell(result, header, tmp_path / f"{SDF}.lib", COMMAND)


def test_test_cell_without_signal_types_fails(header, tmp_path):
    result = copy.deepcopy(case(SDF))
    del result["test_cell"]["signal_type"]
    with pytest.raises(LibertyError, match="has no key 'signal_type'"):
        write_cell(result, header, tmp_path / f"{SDF}.lib", COMMAND)


@pytest.mark.parametrize("cell, pins", [(SDF, ("D", "SCD", "SCE")), (EDF, ("D", "DE"))])
def test_four_tables_of_every_constrained_pin(cell, pins, header, tmp_path):
    result = case(cell)
    path, _ = written(result, header, tmp_path)
    library = liberty.parser.parse_liberty(path.read_text())
    for pin in pins:
        found = sorted((name(timing["timing_type"]), kind) for timing in timing_groups(library, pin)
                       for kind in ("rise_constraint", "fall_constraint") if timing.get_groups(kind))
        print(f"{cell} {pin}: {found}")
        assert found == [("hold_rising", "fall_constraint"), ("hold_rising", "rise_constraint"),
                         ("setup_rising", "fall_constraint"), ("setup_rising", "rise_constraint")]

    # each written table is the larger of its side states, entry by entry
    for arc in result["constraints"]:
        if "sides" not in arc:
            continue
        for row, line in enumerate(arc["values"]):
            for column, value in enumerate(line):
                assert value == max(side["values"][row][column] for side in arc["sides"])


@pytest.mark.parametrize("cell", [SDF, EDF])
def test_reads_in_sta_and_yosys(cell, header, tmp_path):
    path, _ = written(case(cell), header, tmp_path)
    print(f"reading the written {cell} library with OpenSTA")
    assert read_with_sta(path, tmp_path) == [cell]
    print("reading it with Yosys")
    read_with_yosys(path)

"""Written Liberty of the falling-edge flop dfbbn_1 against the kit's Verilog model, OpenSTA and Yosys."""

import copy
import re
import shutil
import subprocess
from pathlib import Path

import liberty.parser
import pytest

from itwin import cells, kit, tools
from itwin.liberty import LibertyError, load_result, write_cell
from test_liberty import name, read_with_sta, read_with_yosys, table, timing_groups
from conftest import simulate_model

DFBBN = "sky130_fd_sc_hd__dfbbn_1"
TT = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases" / "liberty"
CASE = CASES / TT / DFBBN / "result.json"
COMMAND = "itwin liberty tt_025C_1v80"
INPUTS = ("D", "CLK_N", "SET_B", "RESET_B")

# D, CLK_N, SET_B and RESET_B of each step, so that every clause of the ff group decides a step
SEQUENCE = [
    (0, 1, 1, 1),  # idle, state unknown
    (0, 0, 1, 1),  # falling CLK_N captures 0
    (1, 0, 1, 1),  # D moves while CLK_N is low
    (1, 1, 1, 1),  # rising CLK_N captures nothing
    (1, 0, 1, 1),  # falling CLK_N captures 1
    (0, 0, 1, 1),
    (0, 1, 1, 1),
    (0, 0, 1, 1),  # falling CLK_N captures 0
    (0, 1, 1, 1),
    (0, 1, 0, 1),  # SET_B sets 1
    (0, 1, 1, 1),
    (0, 1, 1, 0),  # RESET_B clears to 0
    (0, 1, 0, 0),  # both asserted, from 0
    (0, 1, 1, 0),  # SET_B released, RESET_B still clears
    (0, 1, 1, 1),
    (0, 1, 0, 1),  # SET_B sets 1
    (0, 1, 0, 0),  # both asserted, from 1
    (0, 1, 0, 1),  # RESET_B released, SET_B still sets
    (0, 1, 1, 1),
    (1, 1, 1, 1),
    (1, 0, 1, 1),  # falling CLK_N captures 1
    (1, 0, 1, 0),  # RESET_B clears while CLK_N is low
    (1, 0, 1, 1),  # released with no clock edge, holds 0
    (1, 1, 1, 1),
    (1, 0, 1, 1),  # falling CLK_N captures 1 again
]


@pytest.fixture(scope="module")
def header():
    return kit.read_kit(TT, []).header


@pytest.fixture
def result():
    return load_result(CASE)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """Q and Q_N of the kit's Verilog model at every step of the sequence."""
    return [tuple(outputs) for outputs in simulate_model(DFBBN, INPUTS, ["Q", "Q_N"], SEQUENCE,
                                                          tmp_path_factory.mktemp("model"))]


def written(result, header, folder):
    """The cell group of the written library."""
    path = folder / f"{DFBBN}.lib"
    write_cell(result, header, path, COMMAND)
    return path, liberty.parser.parse_liberty(path.read_text()).get_groups("cell")[0]


def evaluate(expression, values):
    """A written Liberty expression evaluated as itwin reads its own, a garbled one failing the test."""
    try:
        return cells.evaluate(expression, values)
    except cells.CellError as error:
        pytest.fail(str(error))


def storage_sequence(ff, functions):
    """Q and Q_N that a Liberty ff group and its output functions give at every step of the sequence."""
    names = [name(argument) for argument in ff.args]
    attributes = {key: name(ff[key]) for key in ("clocked_on", "next_state", "clear", "preset",
                                                 "clear_preset_var1", "clear_preset_var2") if ff[key] is not None}
    state = {names[0]: None, names[1]: None}
    clock = None
    found = []
    for step in SEQUENCE:
        inputs = dict(zip(INPUTS, step))
        clear = evaluate(attributes["clear"], inputs) if "clear" in attributes else 0
        preset = evaluate(attributes["preset"], inputs) if "preset" in attributes else 0
        now = evaluate(attributes["clocked_on"], inputs)
        if clear and preset:
            def variable(key, old):
                value = attributes.get(key)
                if value is None:
                    pytest.fail(f"the ff group has clear and preset but no {key}")
                return {"L": 0, "H": 1, "N": old, "T": None if old is None else 1 - old, "X": None}[value]
            state = {names[0]: variable("clear_preset_var1", state[names[0]]),
                     names[1]: variable("clear_preset_var2", state[names[1]])}
        elif clear:
            state = {names[0]: 0, names[1]: 1}
        elif preset:
            state = {names[0]: 1, names[1]: 0}
        elif clock == 0 and now == 1:
            value = evaluate(attributes["next_state"], inputs)
            state = {names[0]: value, names[1]: None if value is None else 1 - value}
        clock = now
        text = {None: "x", 0: "0", 1: "1"}
        found.append(tuple(text[evaluate(functions[output], {**inputs, **state})] for output in ("Q", "Q_N")))
    return found


def pins_of(cell):
    return {name(group.args[0]): group for group in cell.get_groups("pin")}


def test_ff_group_follows_the_kit_model(result, header, model, tmp_path):
    print("the case result carries the ff group and functions of cells.toml")
    cell = cells.load_cells()[DFBBN]
    assert result["ff"] == cell.ff
    assert {pin: entry.get("function") for pin, entry in result["pins"].items() if "function" in entry} == cell.functions

    _, group = written(result, header, tmp_path)
    ff = group.get_groups("ff")
    assert len(ff) == 1
    pins = pins_of(group)
    functions = {output: name(pins[output]["function"]) for output in ("Q", "Q_N")}
    print(f"ff ({', '.join(name(argument) for argument in ff[0].args)}): "
          + ", ".join(f"{attribute.name} {name(attribute.value)}" for attribute in ff[0].attributes)
          + f"; functions {functions}")
    expected = storage_sequence(ff[0], functions)
    for step, (inputs, simulated, written_value) in enumerate(zip(SEQUENCE, model, expected)):
        print(f"step {step:2d} D CLK_N SET_B RESET_B {inputs}: model Q Q_N {simulated}, Liberty {written_value}")
    assert expected == model
    assert all("x" not in outputs for outputs in model[1:])


@pytest.mark.parametrize("change, where", [
    ({"clocked_on": "CLK_N"}, "rising CLK_N"),
    ({"clear_preset_var1": "L"}, "both asserted"),
    ({"clear_preset_var1": "N"}, "both asserted from 0"),
    ({"clear_preset_var2": "H"}, "both asserted"),
    ({"clear_preset_var1": "T", "clear_preset_var2": "T"}, "both asserted"),
    ({"preset": "!RESET_B", "clear": "!SET_B"}, "set and reset swapped"),
])
def test_a_wrong_ff_group_misses_the_model(result, header, model, tmp_path, change, where):
    result = copy.deepcopy(result)
    result["ff"].update(change)
    _, group = written(result, header, tmp_path)
    pins = pins_of(group)
    found = storage_sequence(group.get_groups("ff")[0], {output: name(pins[output]["function"]) for output in ("Q", "Q_N")})
    missed = [step for step, (simulated, value) in enumerate(zip(model, found)) if simulated != value]
    print(f"{change} ({where}): differs from the model at steps {missed}")
    assert missed


def test_swapped_functions_miss_the_model(result, header, model, tmp_path):
    result = copy.deepcopy(result)
    result["pins"]["Q_N"]["function"] = "IQ"
    _, group = written(result, header, tmp_path)
    pins = pins_of(group)
    found = storage_sequence(group.get_groups("ff")[0], {output: name(pins[output]["function"]) for output in ("Q", "Q_N")})
    print("Q_N written as IQ must differ from the model")
    assert found != model


def test_q_n_pin_and_falling_timing(result, header, tmp_path):
    _, group = written(result, header, tmp_path)
    library = liberty.parser.parse_liberty((tmp_path / f"{DFBBN}.lib").read_text())
    pins = pins_of(group)
    print(f"pins {sorted(pins)}")
    assert sorted(pins) == ["CLK_N", "D", "Q", "Q_N", "RESET_B", "SET_B"]
    assert name(pins["CLK_N"]["clock"]) == "true"
    for pin in ("CLK_N", "D", "RESET_B", "SET_B"):
        assert name(pins[pin]["direction"]) == "input" and pins[pin]["max_transition"] is not None
        assert pins[pin]["capacitance"] > 0

    # each output has its function, load limit and a falling_edge arc from CLK_N
    kit_cell = kit.read_kit(TT, [DFBBN]).cell(DFBBN)
    for output, function in (("Q", "IQ"), ("Q_N", "IQ_N")):
        pin = pins[output]
        groups = timing_groups(library, output)
        print(f"{output}: function {name(pin['function'])}, max_capacitance {pin['max_capacitance']}, "
              f"timing {[(name(timing['related_pin']), name(timing['timing_type'])) for timing in groups]}")
        assert name(pin["direction"]) == "output" and name(pin["function"]) == function
        assert pin["max_capacitance"] is not None
        assert [(name(timing["related_pin"]), name(timing["timing_type"])) for timing in groups] == [
            ("CLK_N", "falling_edge")]
        _, loads = kit_cell.delay_grid(output, "CLK_N")
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            index_1, index_2, values = table(groups[0], kind)
            assert index_2 == pytest.approx(loads)
            assert all(value > 0 for row in values for value in row)

    # D has the four constraint tables of a falling clock and nothing rising
    found = sorted((name(timing["timing_type"]), kind) for timing in timing_groups(library, "D")
                   for kind in ("rise_constraint", "fall_constraint") if timing.get_groups(kind))
    print(f"D: {found}")
    assert found == [("hold_falling", "fall_constraint"), ("hold_falling", "rise_constraint"),
                     ("setup_falling", "fall_constraint"), ("setup_falling", "rise_constraint")]
    assert "rising" not in (tmp_path / f"{DFBBN}.lib").read_text()


@pytest.mark.parametrize("change, message", [
    ({"enable": "CLK_N"}, "has the attribute enable"),
    ({"preset": None}, "without both clear and preset"),
    ({"clear_preset_var1": "Q"}, "is 'Q', not one of"),
    ({"clocked_on": None}, "has no key 'clocked_on'"),
    ({"next_state": 1}, "is not a string"),
])
def test_ff_group_refusals(result, header, tmp_path, change, message):
    result = copy.deepcopy(result)
    for key, value in change.items():
        if value is None:
            result["ff"].pop(key)
        else:
            result["ff"][key] = value
    print(f"{change}: must fail with '{message}'")
    with pytest.raises(LibertyError, match=message):
        write_cell(result, header, tmp_path / f"{DFBBN}.lib", COMMAND)


def test_dfbbn_1_reads_in_sta_and_yosys(result, header, tmp_path):
    path, _ = written(result, header, tmp_path)
    print("reading the written dfbbn_1 library with OpenSTA")
    assert read_with_sta(path, tmp_path) == [DFBBN]
    print("reading it with Yosys")
    read_with_yosys(path)


def test_sta_checks_d_at_the_falling_clock(result, header, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not installed, so the falling-edge checks cannot be timed")
    path, _ = written(result, header, tmp_path)
    script = tmp_path / "falling.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog {CASES / 'dfbbn_1.v'}\nlink_design top\n"
                      "create_clock -name clk -period 10 [get_ports CLK_N]\n"
                      "set_input_delay 1 -clock clk [get_ports D]\n"
                      "set_input_transition 0.5 [all_inputs]\n"
                      "set_clock_transition 0.5 [all_clocks]\n"
                      "puts \"itwin: setup\"\n"
                      "report_checks -path_delay max -to [get_pins flop/D] -digits 4 -no_line_splits\n"
                      "puts \"itwin: hold\"\n"
                      "report_checks -path_delay min -to [get_pins flop/D] -digits 4 -no_line_splits\n"
                      "puts \"itwin: end\"\n")
    print("timing D of a dfbbn_1 against an ideal clock on CLK_N")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120,
                         env=tools.environment(tmp_path))
    output = run.stdout + run.stderr
    print(output)
    assert run.returncode == 0, output
    assert not re.search(r"\b(warning|error)\b", output, re.I), output
    if "itwin: end" not in output:
        pytest.fail(f"sta did not run the whole script:\n{output}")

    # both checks sit at the falling edge of the clock, with the larger of the two tables at (0.5, 0.5) ns
    for check in ("setup", "hold"):
        part = output.split(f"itwin: {check}")[1].split("itwin:")[0]
        assert re.search(r"clock clk \(fall edge\)", part), part
        found = re.search(rf"^\s*(-?[\d.]+)\s+-?[\d.]+\s+library {check} time$", part, re.M)
        edge = re.search(r"^\s*[\d.]+\s+[\d.]+ ([v^]) flop/D ", part, re.M)
        if not found or not edge:
            pytest.fail(f"no {check} time or data edge in the report:\n{part}")
        arcs = {arc["kind"]: arc for arc in result["constraints"] if arc["timing_type"] == f"{check}_falling"}
        assert all(arc["index_1"][1] == pytest.approx(0.5e-9) == arc["index_2"][1] for arc in arcs.values())
        values = {kind: arc["values"][1][1] * 1e9 for kind, arc in arcs.items()}
        kind = max(values, key=values.get)
        print(f"{check}: OpenSTA {abs(float(found.group(1))):.4f} ns for D {edge.group(1)}, written {values} ns")
        assert abs(float(found.group(1))) == pytest.approx(values[kind], abs=1e-4)
        assert edge.group(1) == {"rise_constraint": "^", "fall_constraint": "v"}[kind]

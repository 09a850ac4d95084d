"""The falling-edge flop dfbbn_1: clock levels, timing types and both outputs."""

import dataclasses
import threading

import pytest

from itwin import cells, deck, delay, kit, modes
from itwin.job import Job, edge_type, timing_type
from itwin.session import Session
from conftest import CASES, FIXTURES, flop_session

DFBBN = "sky130_fd_sc_hd__dfbbn_1"
TT = "tt_025C_1v80"
TRANSITION = 0.5e-9


@pytest.fixture(scope="module")
def falling(tmp_path_factory):
    """A session of dfbbn_1 at tt_025C_1v80 on the extracted fixture netlist."""
    with flop_session(TT, tmp_path_factory.mktemp("falling"), DFBBN) as (session, probe, electrical):
        yield session, FlipFlop(session, probe.cell, electrical)


@dataclasses.dataclass
class FlipFlop:
    session: Session
    cell: cells.Cell
    electrical: deck.Electrical

    def probe(self, cell=None):
        return modes.FlipFlopProbe(self.session, cell or self.cell, self.electrical, 0.1, "D")


def levels(session, nodes):
    """Operating point voltages of some nodes."""
    session.run("op")
    commands = [f"let level_{node} = v({node})\nprint level_{node}" for node in nodes]
    found = session.measure("\n".join(commands), [f"level_{node}" for node in nodes])
    return {node: found[f"level_{node}"] for node in nodes}


def test_dfbbn_1_views():
    cell = cells.load_cells()[DFBBN]
    cells.attach_views(cell, FIXTURES / f"{DFBBN}.spice")
    print(f"{cell.short}: ports {cell.ports}, outputs {cell.outputs}, area {cell.area} um2")
    assert cell.ports == ["CLK_N", "D", "RESET_B", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]
    assert cell.inputs == ["CLK_N", "D", "RESET_B", "SET_B"]
    assert list(cell.outputs) == ["Q", "Q_N"]
    assert cell.fixed == {"SET_B": 1, "RESET_B": 1}
    assert (cell.follows("Q"), cell.follows("Q_N")) == (True, False)


@pytest.mark.parametrize("name", list(cells.load_cells()))
def test_loads_are_the_least_load_index_of_the_kit(name):
    cell = cells.load_cells()[name]
    library = kit.read_kit(TT, [name])
    for output, load in cell.outputs.items():
        _, loads = library.cell(name).delay_grid(output, cell.clock)
        print(f"{cell.short} {output}: load {load * 1e15:g} fF, the kit's least load index {loads[0]:g} pF")
        assert load == pytest.approx(loads[0] * library.header.capacitance_unit, rel=1e-9)


@pytest.mark.parametrize("edge, setup, hold, arc, idle", [
    ("rise", "setup_rising", "hold_rising", "rising_edge", 0.0),
    ("fall", "setup_falling", "hold_falling", "falling_edge", 1.8),
])
def test_timing_types_and_idle_level(edge, setup, hold, arc, idle):
    cell = dataclasses.replace(cells.load_cells()[DFBBN], clock_edge=edge)
    electrical = deck.Electrical.from_header(kit.read_kit(TT, []).header)
    print(f"clock captures on {edge}: {timing_type(cell, 'setup')}, {timing_type(cell, 'hold')}, "
          f"{edge_type(cell)}, idle at {cell.clock_idle * electrical.vdd:g} V")
    assert (timing_type(cell, "setup"), timing_type(cell, "hold"), edge_type(cell)) == (setup, hold, arc)
    assert cell.clock_idle * electrical.vdd == pytest.approx(idle)

    # the clock starts idle and its last edge is the capturing one
    window = deck.flip_flop_window(electrical, TRANSITION, TRANSITION, 1e-9)
    points, capture = deck.clock_points(electrical, window, edge)
    assert points[0][1] == pytest.approx(idle)
    assert points[-2][1] == pytest.approx(idle) and points[-1][1] == pytest.approx(electrical.vdd - idle)
    assert points[-2][0] < capture < points[-1][0]


@pytest.mark.parametrize("edge, span", [("rise", 0.6), ("fall", 0.8)])
def test_clock_ramp_of_the_capturing_edge(edge, span):
    electrical = deck.Electrical(vdd=1.8, input_threshold={"rise": 0.5, "fall": 0.5},
                                 output_threshold={"rise": 0.5, "fall": 0.5},
                                 slew_lower={"rise": 0.2, "fall": 0.1}, slew_upper={"rise": 0.8, "fall": 0.9},
                                 slew_derate=1.0)
    window = deck.flip_flop_window(electrical, TRANSITION, TRANSITION, 1e-9, edge)
    print(f"clock capturing on {edge}: ramp {window.clock_ramp * 1e12:.1f} ps, thresholds {span:g} apart")
    assert window.clock_ramp == pytest.approx(TRANSITION / span)
    assert window.data_ramp == pytest.approx(TRANSITION / 0.6)


def test_clock_edge_garbled():
    electrical = deck.Electrical.from_header(kit.read_kit(TT, []).header)
    with pytest.raises(deck.DeckError, match="rise or fall"):
        deck.clock_levels(electrical, "both")


@pytest.mark.parametrize("case, message", [
    ("both_loads.toml", "gives both load_pf and outputs"),
    ("judged_output_unloaded.toml", "outputs must map every output"),
    ("zero_load.toml", "load of Q_N must be a positive number"),
    ("stray_function.toml", "neither storage variable"),
])
def test_output_refusals(case, message):
    print(f"{case}: must fail with '{message}'")
    with pytest.raises(cells.CellError, match=message):
        cells.load_cells(CASES / "cells" / case)


def test_least_positive_load():
    cell = cells.load_cells(CASES / "cells" / "least_load.toml")[DFBBN]
    print(f"least_load.toml: outputs {cell.outputs}")
    assert cell.outputs == {"Q": pytest.approx(0.5e-15), "Q_N": pytest.approx(1e-21)}


def test_idle_levels(falling):
    session, flop = falling
    flop.probe()
    found = levels(session, ["clk_n", "set_b", "reset_b", "d"])
    print(f"idle inputs: {found}")
    vdd = flop.electrical.vdd
    assert found == {"clk_n": pytest.approx(vdd), "set_b": pytest.approx(vdd), "reset_b": pytest.approx(vdd),
                     "d": pytest.approx(0.0, abs=1e-9)}


@pytest.mark.parametrize("pairing", ["A", "B"])
def test_capture_on_the_falling_edge(falling, pairing):
    session, flop = falling
    captured = deck.PAIRINGS[pairing][0]

    print(f"pairing {pairing}: relaxed edges around a falling CLK_N capture {captured}")
    probe = flop.probe()
    probe.configure(TRANSITION, TRANSITION, pairing, 3e-9)
    outcome = probe.measure(3e-9, 3e-9, apart=True)
    print(f"  {outcome.reason}, delay {outcome.delay * 1e12:.1f} ps")
    assert outcome.passed and 0 < outcome.delay < 2e-9

    print(f"pairing {pairing}: the same edges around a rising CLK_N capture nothing")
    rising = flop.probe(dataclasses.replace(flop.cell, clock_edge="rise"))
    rising.configure(TRANSITION, TRANSITION, pairing, 3e-9)
    try:
        outcome = rising.measure(3e-9, 3e-9, apart=True)
    finally:
        flop.probe()
    print(f"  {outcome.reason}")
    assert not outcome.passed and outcome.reason == "no transition"


def test_inverted_output_delays(falling):
    session, flop = falling
    found = {}
    for output in flop.cell.outputs:
        found[output], phase = delay.clock_to_output(session, flop.cell, flop.electrical, TRANSITION, 0.5e-15,
                                                     output=output)
        print(f"{output}: " + ", ".join(f"{kind} {value * 1e12:.1f} ps" for kind, value in found[output].items())
              + f", phase {phase * 1e9:g} ns")
        for value in found[output].values():
            assert 0 < value < 2e-9

    # an output measured with the other polarity never holds the level it is expected to
    for output in flop.cell.outputs:
        other = {"Q": "IQ_N", "Q_N": "IQ"}[output]
        swapped = dataclasses.replace(flop.cell, functions={**flop.cell.functions, output: other})
        print(f"{output} taken as {other}: must not settle")
        with pytest.raises(modes.ProbeError, match="does not settle"):
            delay.clock_to_output(session, swapped, flop.electrical, TRANSITION, 0.5e-15, output=output)


def output_loads(session, cell):
    commands = [f"let load_{pin.lower()} = @{deck.load_name(pin)}[capacitance]\nprint load_{pin.lower()}"
                for pin in cell.outputs]
    return session.measure("\n".join(commands), [f"load_{pin.lower()}" for pin in cell.outputs])


def test_each_output_keeps_its_own_load(falling):
    session, flop = falling
    print("Q_N measured at 2 fF and 8 fF, then both outputs back at their own load")
    tables = delay.delay_tables(session, flop.cell, flop.electrical, [TRANSITION], [2e-15, 8e-15], output="Q_N")
    print(f"Q_N cell_fall {[value * 1e12 for value in tables['cell_fall'][0]]} ps")
    assert tables["cell_fall"][0][1] > tables["cell_fall"][0][0]
    loads = output_loads(session, flop.cell)
    print(f"loads afterwards: {loads}")
    assert loads == {"load_q": pytest.approx(0.5e-15), "load_q_n": pytest.approx(0.5e-15)}

    print("Q_N tables that end in an error at 8 fF still leave Q_N at its own load")
    swapped = dataclasses.replace(flop.cell, functions={**flop.cell.functions, "Q_N": "IQ"})
    with pytest.raises(modes.ProbeError, match="does not settle"):
        delay.delay_tables(session, swapped, flop.electrical, [TRANSITION], [8e-15], output="Q_N")
    loads = output_loads(session, flop.cell)
    print(f"loads afterwards: {loads}")
    assert loads == {"load_q": pytest.approx(0.5e-15), "load_q_n": pytest.approx(0.5e-15)}

    print("an output that cells.toml does not name is refused")
    with pytest.raises(modes.ProbeError, match="not an output"):
        delay.delay_tables(session, flop.cell, flop.electrical, [TRANSITION], [2e-15], output="D")


def test_delay_arcs_of_every_output(monkeypatch):
    cell = cells.load_cells()[DFBBN]
    cells.attach_views(cell, FIXTURES / f"{DFBBN}.spice")
    library = kit.read_kit(TT, [DFBBN])
    kit_cell = library.cell(DFBBN)
    asked = []

    def tables(session, cell, electrical, transitions, loads, progress=None, output=None):
        asked.append(output)
        if output == "Q_N" and len(asked) > 2:
            raise modes.ProbeError("Q_N does not settle (case)")
        return {kind: [[len(asked) * 1e-12] * len(loads) for _ in transitions]
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

    monkeypatch.setattr(delay, "delay_tables", tables)
    job = Job.__new__(Job)
    job.cell, job.corner_name, job.workers = cell, TT, 1
    job.lock = threading.Lock()
    job.total, job.done, job.simulated, job.spent = 4, 0, 0, 0.0
    job.progress = print
    job.journal = type("Unjournalled", (), {"entries": {}, "step": staticmethod(lambda key, compute: compute())})()

    print("both outputs measured, each on the kit's delay grid of its own")
    unit, load_unit = library.header.time_unit, library.header.capacitance_unit
    arcs = job._output_delays(None, None, kit_cell, unit, load_unit)
    assert asked == ["Q", "Q_N"]
    assert [arc["pin"] for arc in arcs] == ["Q", "Q_N"]
    for arc in arcs:
        transitions, loads = kit_cell.delay_grid(arc["pin"], "CLK_N")
        print(f"{arc['pin']}: {arc['timing_type']} from {arc['related_pin']}, {arc['status']}, "
              f"loads {[round(value / load_unit, 8) for value in arc['index_2']]} pF")
        assert (arc["related_pin"], arc["timing_type"], arc["status"]) == ("CLK_N", "falling_edge", "ok")
        assert arc["index_1"] == pytest.approx([value * unit for value in transitions])
        assert arc["index_2"] == pytest.approx([value * load_unit for value in loads])
        assert len(arc["cell_rise"]) == len(transitions) and len(arc["cell_rise"][0]) == len(loads)
    assert arcs[0]["index_2"] != arcs[1]["index_2"]

    print("a failed Q_N leaves Q's arc standing")
    arcs = job._output_delays(None, None, kit_cell, unit, load_unit)
    assert [arc["status"] for arc in arcs] == ["ok", "error"]
    assert "does not settle" in arcs[1]["error"]

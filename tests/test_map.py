"""Register design mapped with Yosys onto the written libraries, and its netlist simulated."""

import os
import re
import shutil
from pathlib import Path

import pytest

from itwin import cli, mapping
from conftest import CASES

ROOT = Path(__file__).parent.parent
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
LIBRARY = ROOT / "lib/itwin_tt_025C_1v80.lib"
DESIGN = ROOT / mapping.DESIGN
SCRIPT = ROOT / mapping.SCRIPT
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
REGISTER_D = re.compile(rf"({DFRTP} \w+ \([^;]*?\.D\()([^()]+)\)")


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The counter mapped onto the committed tt_025C_1v80 library."""
    folder = tmp_path_factory.mktemp("mapped")
    print("mapping the counter onto the committed tt_025C_1v80 library")
    return mapping.map_design(LIBRARY, mapping.kit_liberty("tt_025C_1v80"), DESIGN, "counter", folder, SCRIPT)


def map_case(design, tmp_path, library=LIBRARY):
    return mapping.map_design(library, mapping.kit_liberty("tt_025C_1v80"), design, "counter", tmp_path, SCRIPT)


# the committed libraries

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_library_maps_and_simulates(corner, tmp_path):
    result = mapping.map_corner(corner, ROOT / "lib", tmp_path, DESIGN, script=SCRIPT)
    assert result["registers"] == {"$_DFF_PN0_": 4}
    assert result["written"] == {DFRTP: 4}
    assert result["comparisons"] == 2 * mapping.VECTORS and result["vectors"] == mapping.VECTORS
    assert result["resets"] >= 3
    netlist = result["netlist"].read_text()
    assert len(re.findall(rf"^\s*{DFRTP} ", netlist, re.M)) == 4
    assert "lpflow" not in netlist
    print(f"{corner}: 4 registers on {DFRTP}, {result['cells']} cells, {result['comparisons']} comparisons equal")


def test_command_maps_every_named_corner(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    cli.main(["map", "--corners", "tt_025C_1v80", "ff_n40C_1v95", "--build", str(tmp_path)])
    printed = capsys.readouterr().out
    assert f"tt_025C_1v80 Yosys counts 4 {DFRTP}" in printed and f"ff_n40C_1v95 Yosys counts 4 {DFRTP}" in printed
    assert (tmp_path / "map/ff_n40C_1v95/simulation/simulation.log").is_file()
    print("itwin map prints the count of written cells at each corner")


# registers that no written cell serves

@pytest.mark.parametrize("case, kind", [("sync_set.v", "$_SDFF_PP1_"), ("falling_edge.v", "$_DFF_NN0_")])
def test_register_without_written_cell_fails(case, kind, tmp_path):
    with pytest.raises(mapping.MappingError, match=re.escape(f"match no cell of {LIBRARY} directly (4 of type {kind})")):
        map_case(CASES / "map" / case, tmp_path)
    print(f"{case}: {kind} is refused, although Yosys could build it around {DFRTP}")


def test_latch_fails(tmp_path):
    # With dfbbn_1 written, Yosys builds the latch from its asynchronous set and reset and only warns
    # of the inferred latch, so the register type must still be named.
    with pytest.raises(mapping.MappingError, match=r"Latch inferred.*1 of type \$_DLATCH_P_"):
        map_case(CASES / "map" / "latch.v", tmp_path)
    print("a latch fails with Yosys's warning and the register type")


def test_design_without_register_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="has no register to map"):
        map_case(CASES / "map" / "combinational.v", tmp_path)
    print("a design with no register fails")


def test_garbled_design_fails(tmp_path):
    design = tmp_path / "garbled.v"
    design.write_text(DESIGN.read_text().replace("endmodule", ""))
    with pytest.raises(mapping.MappingError, match="Yosys ended with 1 .*ERROR: syntax error"):
        map_case(design, tmp_path / "run")
    print("a design Yosys cannot read fails")


def script_case(tmp_path, old, new):
    script = tmp_path / "map.tcl"
    text = SCRIPT.read_text()
    assert old in text
    script.write_text(text.replace(old, new))
    return script


def test_logic_left_unmapped_fails(tmp_path):
    script = script_case(tmp_path, "yosys abc -liberty", "# yosys abc -liberty")
    with pytest.raises(mapping.MappingError, match=r"Yosys left cells of .* unmapped: \d+ \$_"):
        mapping.map_design(LIBRARY, mapping.kit_liberty("tt_025C_1v80"), DESIGN, "counter", tmp_path / "run", script)
    print("logic that ABC did not map fails")


def test_register_lost_after_mapping_fails(tmp_path):
    script = script_case(tmp_path, "yosys opt_clean\n", f"yosys opt_clean\nyosys delete t:{DFRTP} %R1\n")
    with pytest.raises(mapping.MappingError, match=f"holds 3 {DFRTP} where the design's registers ask for 4"):
        mapping.map_design(LIBRARY, mapping.kit_liberty("tt_025C_1v80"), DESIGN, "counter", tmp_path / "run", script)
    print("a netlist with one written cell fewer than the design's registers fails")


# garbled and missing libraries

def test_truncated_library_fails(tmp_path):
    library = tmp_path / "itwin_tt_025C_1v80.lib"
    library.write_text(LIBRARY.read_text()[:4000])
    with pytest.raises(mapping.MappingError, match="Syntax error in liberty file") as raised:
        map_case(DESIGN, tmp_path / "run", library)
    assert "match no cell" not in str(raised.value)
    print("a truncated library fails on Yosys's syntax error alone")


def test_library_with_garbled_register_fails(tmp_path):
    # dfrtp_4's own library, so that no other written register stands in for it
    library = tmp_path / "itwin_tt_025C_1v80.lib"
    alone = LIBRARY.parent / "tt_025C_1v80" / f"{DFRTP}.lib"
    library.write_text(alone.read_text().replace('next_state : "D";', 'next_state : "D" @@;', 1))
    with pytest.raises(mapping.MappingError, match=r"serves no register type"):
        map_case(DESIGN, tmp_path / "run", library)
    print("a library whose register Yosys cannot read fails")


def test_missing_library_fails(tmp_path, monkeypatch):
    with pytest.raises(mapping.MappingError, match="no written library"):
        mapping.map_corner("tt_025C_1v80", tmp_path / "lib", tmp_path, DESIGN, script=SCRIPT)
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="tt_025C_1v80: no written library"):
        cli.main(["map", "--corners", "tt_025C_1v80", "--lib", str(tmp_path / "lib"), "--build", str(tmp_path)])
    print("a corner with no merged library fails")


def test_unknown_kit_corner_fails(tmp_path, monkeypatch):
    with pytest.raises(mapping.MappingError, match="no Liberty file sky130_fd_sc_hd__nokit.lib"):
        mapping.kit_liberty("nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(mapping.MappingError, match="PDK_ROOT is not set"):
        mapping.kit_liberty("tt_025C_1v80")
    with pytest.raises(mapping.MappingError, match="PDK_ROOT is not set"):
        mapping.kit_models()
    print("a kit corner or kit that is not there fails")


# missing tools

def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MappingError, match="yosys is not installed"):
        map_case(DESIGN, tmp_path / "run")
    print("no Yosys, no pass")


def fake_yosys(folder, body):
    folder.mkdir()
    tool = folder / "yosys"
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    return folder


def test_silent_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_yosys(tmp_path / 'bin', 'exit 0')}:{os.environ['PATH']}")
    with pytest.raises(mapping.MappingError, match="Yosys wrote no register count"):
        map_case(DESIGN, tmp_path / "run")
    print("a Yosys run that ends well but writes nothing fails")


def test_yosys_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_yosys(tmp_path / 'bin', 'exec sleep 5')}:{os.environ['PATH']}")
    monkeypatch.setattr(mapping, "TIMEOUT_S", 1)
    with pytest.raises(mapping.MappingError, match="did not finish .* within 1 s"):
        map_case(DESIGN, tmp_path / "run")
    print("a Yosys run that does not finish in time fails")


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_missing_simulator_fails(tool, mapped, tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    for other in {"iverilog", "vvp"} - {tool}:
        (tools / other).symlink_to(shutil.which(other))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(mapping.MappingError, match=f"{tool} is not installed"):
        mapping.simulate(DESIGN, mapped["netlist"], "counter", mapped["ports"], tmp_path / "run")
    print(f"no {tool}, no pass")


# the simulation against the source

def test_planted_inversion_fails(mapped, tmp_path):
    text = mapped["netlist"].read_text()
    planted = REGISTER_D.sub(r"\1~(\2))", text, count=1)
    assert planted != text
    netlist = tmp_path / "inverted.v"
    netlist.write_text(planted)
    with pytest.raises(mapping.MappingError, match=r"differs from the source at \d+ output comparisons: count at step \d+"):
        mapping.simulate(DESIGN, netlist, "counter", mapped["ports"], tmp_path / "run")
    print("an inverted D input of one register fails the comparison")


def test_unknown_value_fails(mapped, tmp_path):
    text = mapped["netlist"].read_text()
    planted = REGISTER_D.sub(r"\1)", text, count=1)
    assert planted != text
    netlist = tmp_path / "open.v"
    netlist.write_text(planted)
    with pytest.raises(mapping.MappingError, match=r"is [01]*x[01x]* in the mapped netlist"):
        mapping.simulate(DESIGN, netlist, "counter", mapped["ports"], tmp_path / "run")
    print("an open D input gives x, which fails")


def test_port_width_mismatch_fails(mapped, tmp_path):
    netlist = tmp_path / "wide.v"
    netlist.write_text(mapped["netlist"].read_text().replace("output [3:0] count;", "output [4:0] count;", 1)
                       .replace("wire [3:0] count;", "wire [4:0] count;", 1))
    with pytest.raises(mapping.MappingError, match=r"iverilog reported: .*warning: Port 4 \(count\)"):
        mapping.simulate(DESIGN, netlist, "counter", mapped["ports"], tmp_path / "run")
    print("a netlist whose port is wider than the testbench's fails on iverilog's warning")


def test_design_without_named_reset_fails(mapped, tmp_path):
    with pytest.raises(mapping.MappingError, match="no input rst_n to serve as the reset"):
        mapping.simulate(DESIGN, mapped["netlist"], "counter", mapped["ports"], tmp_path, reset="rst_n")
    print("a reset that is not an input fails")


OUTPUTS = [("count", 4), ("carry", 1)]


def lines(rows):
    return "\n".join(f"step {step} {phase} {source} {mapped}" for step, phase, source, mapped in rows) + "\n"


def equal_rows(steps):
    return [(step, phase, "01101", "01101") for step in range(steps) for phase in mapping.PHASES]


def test_equal_outputs_pass():
    text = lines(equal_rows(3)) + "bench.v:1010: $finish called at 60000 (1ps)\n"
    assert mapping.compare_outputs(text, OUTPUTS, 3) == 6
    print("equal outputs at every step pass")


@pytest.mark.parametrize("source, mapped, message", [
    ("01101", "01100", "carry at step 1 after the clock edge is 0 in the mapped netlist and 1 in the source"),
    ("01100", "01101", "carry at step 1 after the clock edge is 1 in the mapped netlist and 0 in the source"),
    ("01101", "0x101", "count at step 1 after the clock edge is 0x10 in the mapped netlist"),
    ("0z101", "01101", "count at step 1 after the clock edge is 0z10 in the source design"),
    ("0110z", "0110z", "carry at step 1 after the clock edge is z in the source design"),
])
def test_differing_or_unknown_output_fails(source, mapped, message):
    rows = equal_rows(3)
    rows[3] = (1, "after", source, mapped)
    with pytest.raises(mapping.MappingError, match=re.escape(message)):
        mapping.compare_outputs(lines(rows), OUTPUTS, 3)
    print(f"{source} against {mapped} fails")


@pytest.mark.parametrize("text, message", [
    (lines(equal_rows(3)[:-1]), "printed 5 comparisons, not the 6 of 3 steps"),
    (lines(equal_rows(3)[1:] + equal_rows(3)[:1]), "printed 6 comparisons, not the 6"),
    (lines(equal_rows(3)) + "VCD info: dumpfile\n", "unparsed line"),
    (lines(equal_rows(3)).replace("01101 01101\n", "0110 0110\n", 1), "unparsed line"),
    ("", "printed 0 comparisons"),
])
def test_garbled_simulation_output_fails(text, message):
    with pytest.raises(mapping.MappingError, match=re.escape(message)):
        mapping.compare_outputs(text, OUTPUTS, 3)
    print(f"a garbled simulation output fails: {message}")


# the vectors and Yosys's messages

def test_vectors_are_fixed_and_hold_reset_pulses():
    inputs = [("reset_n", 1), ("up", 1), ("value", 4)]
    vectors = mapping.input_vectors(inputs, "reset_n")
    assert vectors == mapping.input_vectors(inputs, "reset_n")
    assert vectors != mapping.input_vectors(inputs, "reset_n", seed=mapping.SEED + 1)
    assert len(vectors) == 200 and vectors[0]["reset_n"] == 0
    assert mapping.reset_pulses(vectors, "reset_n") >= 3
    assert {vector["up"] for vector in vectors} == {0, 1}
    assert {vector["value"] for vector in vectors} == set(range(16))
    print(f"200 vectors, {mapping.reset_pulses(vectors, 'reset_n')} reset pulses, every value drawn")


def test_reset_pulses_are_counted_once():
    vectors = [{"reset_n": value} for value in (0, 0, 1, 0, 1, 1, 0, 0)]
    assert mapping.reset_pulses(vectors, "reset_n") == 3
    print("a reset held over two steps is one pulse")


def test_known_abc_notes_pass_and_other_messages_fail():
    notes = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").\n'
             'ABC: Warning: Detected 9 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").\n')
    assert mapping.unaccounted(notes + "ABC RESULTS:   sky130_fd_sc_hd__nand2_1 cells:        1\n") == []
    for line in ("Warning: Latch inferred for signal `\\counter.\\count'",
                 "ABC: Warning: Detected 9 multi-output cells (for example, \"other_fa_1\").",
                 "ABC: Error: The library cannot be read.",
                 "ERROR: Can't open input file",
                 "Warnings: 1 unique messages, 1 total"):
        assert mapping.unaccounted(notes + line + "\n") == [line], line
    print("ABC's two known notes pass, any other warning or error fails")


def test_direct_matches_are_read():
    output = ("  cell sky130_fd_sc_hd__dfrtp_4 (noninv, pins=4, area=28.78) is a direct match for cell type "
              "$_DFF_PN0_.\n    unmapped dff/dlatch cell: $_DFF_N_\n")
    assert mapping.served_types(output) == {"$_DFF_PN0_": DFRTP}
    assert mapping.served_types("    unmapped dff/dlatch cell: $_DFF_N_\n") == {}
    print("dfflibmap's direct matches are read, and none when it lists none")


def test_register_types_are_told_from_logic():
    counts = {"$_DFF_PN0_": 4, "$_SDFFE_PP1P_": 1, "$_DLATCH_P_": 2, "$_XOR_": 3, "$_MUX_": 1, DFRTP: 1}
    assert mapping.registers_of(counts) == {"$_DFF_PN0_": 4, "$_SDFFE_PP1P_": 1, "$_DLATCH_P_": 2}
    print("registers are told from logic cells and library cells")

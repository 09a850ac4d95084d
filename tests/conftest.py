"""Shared test set-up."""

import os
import shutil
import subprocess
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


def simulate_model(cell, inputs, outputs, sequence, folder):
    """The outputs of the kit's Verilog model of a cell at every step of a sequence, as strings of
    0, 1, x or z, simulated by Icarus Verilog."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"Icarus Verilog ({tool}) is not installed, so the kit's model cannot be simulated")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's Verilog model cannot be read")
    source = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [source / "primitives.v", source / "sky130_fd_sc_hd.v"]
    for path in sources:
        if not path.is_file():
            pytest.fail(f"the kit's Verilog model {path} is missing")

    # drive the cell step by step and print its inputs and outputs after each one
    ports = ", ".join(f".{pin}({pin})" for pin in [*outputs, *inputs])
    shown = ", ".join([*inputs, *outputs])
    lines = ["`timescale 1ns / 1ps", "module bench;", f"  reg {', '.join(inputs)};",
             f"  wire {', '.join(outputs)};", f"  {cell} flop ({ports});", "  initial begin"]
    for step in sequence:
        lines.append("    " + " ".join(f"{pin} = {value};" for pin, value in zip(inputs, step)))
        lines.append(f'    #10 $display("step{" %b" * (len(inputs) + len(outputs))}", {shown});')
    lines += ["    $finish;", "  end", "endmodule"]
    folder = Path(folder)
    (folder / "bench.v").write_text("\n".join(lines) + "\n")

    # The functional model is simulated, because the timing model drives its inputs through delayed
    # copies that only a simulator with negative timing checks connects.
    print(f"simulating the kit's Verilog model of {cell} with Icarus Verilog")
    compiled = subprocess.run(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(folder / "bench.vvp"),
                               str(folder / "bench.v"), *map(str, sources)], capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = []
    for line in run.stdout.splitlines():
        if line.startswith("step "):
            words = line.split()[1:]
            if len(words) != len(inputs) + len(outputs) or any(word not in ("0", "1", "x", "z") for word in words):
                pytest.fail(f"unparsed line of the model's simulation: {line!r}")
            found.append(tuple(words))
        elif line.strip() and "$finish called" not in line:
            pytest.fail(f"unexpected line of the model's simulation: {line!r}")
    if [tuple(int(word) for word in words[:len(inputs)]) for words in found] != [tuple(step) for step in sequence]:
        pytest.fail(f"the model's simulation printed {len(found)} steps, not the {len(sequence)} driven")
    return [words[len(inputs):] for words in found]

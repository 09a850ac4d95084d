"""Register design mapping with Yosys."""

import json
import random
import re
import shutil
import subprocess
from pathlib import Path

from itwin import kit, tools

SCRIPT = Path("synth/map.tcl")
DESIGN = Path("synth/counter.v")
TOP = "counter"
CLOCK = "clk"
RESET = "reset_n"
VECTORS = 200
SEED = 130
RESET_CHANCE = 1 / 16
HALF_PERIOD_NS = 10
TIMEOUT_S = 300
PHASES = ("before", "after")

REGISTER = re.compile(r"\$_(FF|DFF|DFFE|ALDFF|ALDFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|DLATCH|DLATCHSR|SR)_\w*")
DIRECT_MATCH = re.compile(r"\s*cell (\S+) \(.*\) is a direct match for cell type (\$_\w+_)\.")
TROUBLE = re.compile(r"\b(warning|error)", re.I)
MAPPINGS_REPORTED = "final dff/dlatch cell mappings:"
STEP = re.compile(r"step (\d+) (before|after) ([01xz]+) ([01xz]+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")

# ABC prints these two notes on every run with the kit's Liberty. Its scorr step finds no register in
# the logic it is given, and the kit's full and half adders have two outputs, which ABC cannot use.
ACCOUNTED = (
    re.compile(r'ABC: Warning: The network is combinational \(run "fraig" or "fraig_sweep"\)\.'),
    re.compile(r'ABC: Warning: Detected \d+ multi-output cells \(for example, "sky130_fd_sc_hd__\w+"\)\.'),
)


class MappingError(Exception):
    """A mapping or its simulation failed or could not run."""


def kit_liberty(corner, directory=None):
    """The kit's Liberty file of a corner, which serves the combinational cells."""
    try:
        directory = Path(directory) if directory is not None else kit.kit_directory()
    except kit.KitError as error:
        raise MappingError(str(error)) from error
    path = directory / f"{kit.LIBRARY_NAME}__{corner}.lib"
    if not path.is_file():
        raise MappingError(f"the kit has no Liberty file {path.name} for corner {corner}")
    return path


def kit_models():
    """The kit's Verilog models: the primitives and the cells."""
    try:
        folder = kit.kit_directory().parent / "verilog"
    except kit.KitError as error:
        raise MappingError(str(error)) from error
    paths = [folder / "primitives.v", folder / f"{kit.LIBRARY_NAME}.v"]
    for path in paths:
        if not path.is_file():
            raise MappingError(f"the kit's Verilog model {path} is missing")
    return paths


def require(tools, purpose):
    for tool in tools:
        if shutil.which(tool) is None:
            raise MappingError(f"{tool} is not installed, so {purpose}")


def run_yosys(written, kit_library, design, top, folder, script=SCRIPT):
    """Run the mapping script and return Yosys's output and exit code."""
    require(["yosys"], "the design cannot be mapped")
    for path in (written, kit_library, design, script):
        if not Path(path).is_file():
            raise MappingError(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # clear the files of an earlier run, so that none of them is read as this run's
    for name in ("registers.json", "cells.json", "mapped.v", "mapped.json", "yosys.log"):
        (folder / name).unlink(missing_ok=True)

    wrapper = folder / "map.tcl"
    paths = {"design": design, "written": written, "kit": kit_library, "folder": folder}
    wrapper.write_text(f"set top {{{top}}}\n"
                       + "".join(f"set {name} {{{Path(path).resolve()}}}\n" for name, path in paths.items())
                       + f"source {{{Path(script).resolve()}}}\n")

    # Give ABC a short temporary folder and a terminal type, because yosys-abc can hang on a long
    # temporary path or on a dumb terminal. Yosys keeps its history in the run folder.
    environment = tools.environment(folder, TMPDIR="/tmp")
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    try:
        run = subprocess.run(["yosys", "-c", str(wrapper)], capture_output=True, text=True, timeout=TIMEOUT_S,
                             env=environment)
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"Yosys did not finish {wrapper} within {TIMEOUT_S} s") from error
    output = run.stdout + run.stderr
    (folder / "yosys.log").write_text(output)
    return output, run.returncode


def served_types(output):
    """Register types that a written cell serves directly, from dfflibmap's report: type to cell."""
    served = {}
    for line in output.splitlines():
        match = DIRECT_MATCH.fullmatch(line)
        if match:
            served[match.group(2)] = match.group(1)
    return served


def unaccounted(output):
    """Lines of Yosys's output that warn or report an error, other than ABC's known notes."""
    return [line.strip() for line in output.splitlines()
            if TROUBLE.search(line) and not any(note.fullmatch(line.strip()) for note in ACCOUNTED)]


def cell_counts(path, module):
    """Cells by type of one module in a stat -json report."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"Yosys wrote no statistics {path}")
    try:
        modules = json.loads(path.read_text())["modules"]
        return dict(modules[f"\\{module}"]["num_cells_by_type"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MappingError(f"the statistics {path} hold no cell count of module {module}: {error!r}") from error


def registers_of(counts):
    return {kind: count for kind, count in counts.items() if REGISTER.fullmatch(kind)}


def describe_unserved(unserved, served, written):
    offered = ", ".join(f"{kind} with {cell}" for kind, cell in sorted(served.items())) or "no register type"
    found = ", ".join(f"{count} of type {kind}" for kind, count in sorted(unserved.items()))
    return (f"the design has registers that match no cell of {written} directly ({found}); the library "
            f"serves {offered}, and a register that Yosys would build from another cell and added logic "
            "does not count")


def map_design(written, kit_library, design=DESIGN, top=TOP, folder="build/map", script=SCRIPT):
    """Map a design's registers onto a written library and its logic onto the kit's cells."""
    folder = Path(folder)
    output, code = run_yosys(written, kit_library, design, top, folder, script)
    served = served_types(output)
    registers = None
    if (folder / "registers.json").is_file():
        registers = registers_of(cell_counts(folder / "registers.json", top))
    unserved = {kind: count for kind, count in (registers or {}).items() if kind not in served}

    # report Yosys's own error first, and the registers that caused it where they are known
    if code != 0:
        errors = [line.strip() for line in output.splitlines() if "ERROR:" in line]
        message = f"Yosys ended with {code} mapping {design} onto {written}: " + (
            " | ".join(errors) if errors else output.strip()[-500:])
        if unserved and MAPPINGS_REPORTED in output:
            message += "; " + describe_unserved(unserved, served, written)
        raise MappingError(message)
    trouble = unaccounted(output)
    if trouble:
        message = f"Yosys warned mapping {design} onto {written}: " + " | ".join(trouble[:5])
        if unserved:
            message += "; " + describe_unserved(unserved, served, written)
        raise MappingError(message)

    # every register must match a written cell directly
    if registers is None:
        raise MappingError(f"Yosys wrote no register count of {design}")
    if not registers:
        raise MappingError(f"{design} has no register to map")
    if unserved:
        raise MappingError(describe_unserved(unserved, served, written))

    # every register is now a written cell and every other cell a kit cell
    cells = cell_counts(folder / "cells.json", top)
    left = {kind: count for kind, count in cells.items() if kind.startswith("$")}
    if left:
        raise MappingError(f"Yosys left cells of {design} unmapped: "
                           + ", ".join(f"{count} {kind}" for kind, count in sorted(left.items())))
    expected = {}
    for kind, count in registers.items():
        expected[served[kind]] = expected.get(served[kind], 0) + count
    mapped = {cell: cells.get(cell, 0) for cell in expected}
    if mapped != expected:
        raise MappingError("the mapped netlist holds " + ", ".join(
            f"{mapped[cell]} {cell} where the design's registers ask for {count}"
            for cell, count in sorted(expected.items())))
    netlist = folder / "mapped.v"
    if not netlist.is_file():
        raise MappingError(f"Yosys wrote no netlist {netlist}")
    return {"registers": registers, "written": mapped, "cells": sum(cells.values()), "netlist": netlist,
            "ports": ports_of(folder / "mapped.json", f"{top}_mapped")}


def ports_of(path, module):
    """Name, direction and width of each port of a module in Yosys's JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"Yosys wrote no JSON netlist {path}")
    try:
        ports = json.loads(path.read_text())["modules"][module]["ports"]
        return [(name, port["direction"], len(port["bits"])) for name, port in ports.items()]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MappingError(f"the JSON netlist {path} gives no ports of module {module}: {error!r}") from error


def input_vectors(inputs, reset, count=VECTORS, seed=SEED):
    """Value of every input at every step, drawn with a fixed seed. The active-low reset is asserted
    in the first step and then in about one step of 16."""
    draw = random.Random(seed)
    vectors = []
    for step in range(count):
        vector = {}
        for name, width in inputs:
            if name == reset:
                vector[name] = 0 if step == 0 or draw.random() < RESET_CHANCE else 1
            else:
                vector[name] = draw.getrandbits(width)
        vectors.append(vector)
    return vectors


def reset_pulses(vectors, reset):
    """Count the steps at which the reset is asserted after a step without it."""
    return sum(1 for step, vector in enumerate(vectors)
               if vector[reset] == 0 and (step == 0 or vectors[step - 1][reset] == 1))


def bench_text(top, ports, clock, vectors):
    """One testbench that drives the source design and its mapped netlist with the same vectors and
    prints both sides' outputs before and after each rising clock edge."""
    inputs = [(name, width) for name, direction, width in ports if direction == "input" and name != clock]
    outputs = [(name, width) for name, direction, width in ports if direction == "output"]

    def vector(width):
        return f"[{width - 1}:0] " if width > 1 else ""

    def connections(side):
        return ", ".join([f".{clock}({clock})"] + [f".{name}({name})" for name, _ in inputs]
                         + [f".{name}({side}_{name})" for name, _ in outputs])

    source = "{" + ", ".join(f"source_{name}" for name, _ in outputs) + "}"
    mapped = "{" + ", ".join(f"mapped_{name}" for name, _ in outputs) + "}"
    lines = ["`timescale 1ns / 1ps", "module bench;", f"  reg {clock};"]
    lines += [f"  reg {vector(width)}{name};" for name, width in inputs]
    lines += [f"  wire {vector(width)}{side}_{name};" for name, width in outputs for side in ("source", "mapped")]
    lines += [f"  {top} source ({connections('source')});", f"  {top}_mapped mapped ({connections('mapped')});",
              "  initial begin", f"    {clock} = 1'b0;"]
    for step, values in enumerate(vectors):
        lines.append("    " + " ".join(f"{name} = {width}'d{values[name]};" for name, width in inputs))
        lines.append(f'    #{HALF_PERIOD_NS} $display("step {step} before %b %b", {source}, {mapped});')
        lines.append(f"    {clock} = 1'b1;")
        lines.append(f'    #{HALF_PERIOD_NS} $display("step {step} after %b %b", {source}, {mapped});')
        lines.append(f"    {clock} = 1'b0;")
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def compare_outputs(text, outputs, steps):
    """Judge the printed outputs of both sides. Every line must be read, every step printed before
    and after its edge, and every bit must be 0 or 1 and equal on both sides."""
    width = sum(size for _, size in outputs)
    found = []
    for line in text.splitlines():
        match = STEP.fullmatch(line.strip())
        if match and len(match.group(3)) == width and len(match.group(4)) == width:
            found.append((int(match.group(1)), match.group(2), match.group(3), match.group(4)))
        elif line.strip() and not FINISH.fullmatch(line.strip()):
            raise MappingError(f"unparsed line of the simulation: {line!r}")
    expected = [(step, phase) for step in range(steps) for phase in PHASES]
    if [(step, phase) for step, phase, _, _ in found] != expected:
        raise MappingError(f"the simulation printed {len(found)} comparisons, not the {len(expected)} of "
                           f"{steps} steps")

    # name the output of each bit, the first output holding the leading bits
    problems = []
    for step, phase, source, mapped in found:
        start = 0
        for name, size in outputs:
            source_value, mapped_value = source[start:start + size], mapped[start:start + size]
            start += size
            where = f"{name} at step {step} {phase} the clock edge"
            unknown = [f"{where} is {value} in the {side}" for side, value in
                       (("source design", source_value), ("mapped netlist", mapped_value))
                       if set(value) - {"0", "1"}]
            problems += unknown
            if not unknown and source_value != mapped_value:
                problems.append(f"{where} is {mapped_value} in the mapped netlist and {source_value} in the source")
    if problems:
        raise MappingError(f"the mapped netlist differs from the source at {len(problems)} output comparisons: "
                           + "; ".join(problems[:5]))
    return len(found)


def simulate(design, netlist, top, ports, folder, clock=CLOCK, reset=RESET, count=VECTORS, seed=SEED):
    """Simulate the mapped netlist with the kit's functional models against the source design."""
    require(["iverilog", "vvp"], "the mapped netlist cannot be simulated")
    models = kit_models()
    for path in (design, netlist):
        if not Path(path).is_file():
            raise MappingError(f"{path} is missing")
    names = {name: direction for name, direction, _ in ports}
    for name, role in ((clock, "clock"), (reset, "reset")):
        if names.get(name) != "input":
            raise MappingError(f"the design has no input {name} to serve as the {role}")
    odd = [name for name, direction in names.items() if direction not in ("input", "output")]
    if odd:
        raise MappingError(f"the testbench drives inputs and reads outputs only, not {', '.join(odd)}")
    outputs = [(name, width) for name, direction, width in ports if direction == "output"]
    if not outputs:
        raise MappingError("the design has no output to compare")

    # draw the vectors and write the testbench
    inputs = [(name, width) for name, direction, width in ports if direction == "input" and name != clock]
    vectors = input_vectors(inputs, reset, count, seed)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.v"
    bench.write_text(bench_text(top, ports, clock, vectors))

    # Simulate the functional models, because the timing models drive their inputs through delayed
    # copies that only a simulator with negative timing checks connects.
    try:
        compiled = subprocess.run(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                                   "-o", str(folder / "bench.vvp"), str(bench), str(design), str(netlist),
                                   *map(str, models)], capture_output=True, text=True, timeout=TIMEOUT_S)
        printed = compiled.stdout + compiled.stderr
        (folder / "iverilog.log").write_text(printed)
        if compiled.returncode != 0:
            raise MappingError(f"iverilog ended with {compiled.returncode}: {printed[-500:]}")

        # A clean compile prints nothing, and a warning such as a port width mismatch can hide a difference.
        if printed.strip():
            raise MappingError(f"iverilog reported: {printed.strip()[-500:]}")
        run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"the simulation of {bench} did not finish within {TIMEOUT_S} s") from error
    (folder / "simulation.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MappingError(f"vvp ended with {run.returncode}: {(run.stdout + run.stderr)[-500:]}")
    if run.stderr.strip():
        raise MappingError(f"vvp reported: {run.stderr.strip()[-500:]}")
    comparisons = compare_outputs(run.stdout, outputs, count)
    return {"vectors": count, "comparisons": comparisons, "resets": reset_pulses(vectors, reset)}


def map_corner(corner, library_folder="lib", build="build", design=DESIGN, top=TOP, clock=CLOCK, reset=RESET,
               progress=print, script=SCRIPT):
    """Map the design onto the merged library of a corner and simulate the mapped netlist."""
    written = Path(library_folder) / f"itwin_{corner}.lib"
    if not written.is_file():
        raise MappingError(f"no written library {written}")
    kit_library = kit_liberty(corner)
    folder = Path(build) / "map" / corner
    progress(f"itwin: {corner} mapping {design} onto {written} and the kit's {kit_library.name}")
    mapped = map_design(written, kit_library, design, top, folder, script)
    for cell, count in sorted(mapped["written"].items()):
        progress(f"itwin: {corner} Yosys counts {count} {cell} of {written} among {mapped['cells']} cells")
    kinds = ", ".join(f"{count} {kind}" for kind, count in sorted(mapped["registers"].items()))
    progress(f"itwin: {corner} every register of the design is a written cell ({kinds})")

    progress(f"itwin: {corner} simulating {mapped['netlist']} against {design}")
    simulated = simulate(design, mapped["netlist"], top, mapped["ports"], folder / "simulation", clock, reset)
    progress(f"itwin: {corner} the mapped netlist matches the source at {simulated['comparisons']} comparisons "
             f"over {simulated['vectors']} vectors with {simulated['resets']} reset pulses")
    return {"corner": corner, **mapped, **simulated}

"""Cell descriptions."""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KINDS = ("flip_flop",)
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    kind: str
    deck: Path
    clock: str
    clock_edge: str
    output: str
    load: float
    fixed: dict
    constrained: list
    ff: dict
    functions: dict
    ports: list = field(default_factory=list)
    area: float = 0.0
    directions: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)

    @property
    def short(self):
        return self.name.removeprefix("sky130_fd_sc_hd__")

    @property
    def outputs(self):
        """Every characterised output with its load in farads, the judged output first."""
        found = {self.output: self.load}
        found.update((pin, load) for pin, load in self.loads.items() if pin != self.output)
        return found

    @property
    def clock_idle(self):
        """Level of the clock between capturing edges, as a fraction of VDD."""
        return 0 if self.clock_edge == "rise" else 1

    def follows(self, output):
        """True when an output takes the captured value, False when it takes its inverse."""
        names = self.ff.get("names", [])
        function = self.functions.get(output)
        if len(names) == 2 and function == names[0]:
            return True
        if len(names) == 2 and function == names[1]:
            return False
        raise CellError(f"{self.name}: output {output} has the function {function!r}, "
                        f"neither storage variable of {names}")

    @property
    def inputs(self):
        return [port for port in self.ports
                if self.directions.get(port) == "input" and port not in SUPPLY_NODES]


def load_cells(path="cells.toml"):
    path = Path(path)
    if not path.exists():
        raise CellError(f"{path}: no such cell file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: not valid TOML: {error}") from error

    cells = {}
    for name, entry in table.get("cell", {}).items():
        cells[name] = _cell(name, entry, path)
    if not cells:
        raise CellError(f"{path}: no [cell.NAME] entries")
    return cells


def _cell(name, entry, path):
    needed = ("kind", "deck", "clock", "clock_edge", "output", "constrained", "ff")
    missing = [key for key in needed if key not in entry]
    if missing:
        raise CellError(f"{path}: {name} lacks {', '.join(missing)}")

    # one output with load_pf, or every output with its own load
    if ("load_pf" in entry) == ("outputs" in entry):
        raise CellError(f"{path}: {name} " + ("gives both load_pf and outputs" if "load_pf" in entry
                                               else "lacks load_pf or outputs"))
    loads = entry.get("outputs", {entry["output"]: entry.get("load_pf")})
    if not isinstance(loads, dict) or entry["output"] not in loads:
        raise CellError(f"{path}: {name} outputs must map every output to its load, {entry['output']} included")
    for pin, load in loads.items():
        if isinstance(load, bool) or not isinstance(load, (int, float)) or not load > 0:
            raise CellError(f"{path}: {name} load of {pin} must be a positive number of pF, not {load!r}")
    if entry["kind"] not in KINDS:
        raise CellError(f"{path}: {name} has kind {entry['kind']!r}; known: {', '.join(KINDS)}")
    if entry["clock_edge"] not in ("rise", "fall"):
        raise CellError(f"{path}: {name} clock_edge must be rise or fall")
    cell = Cell(name=name, kind=entry["kind"], deck=Path(entry["deck"]), clock=entry["clock"],
                clock_edge=entry["clock_edge"], output=entry["output"],
                load=loads[entry["output"]] * 1e-12, fixed=dict(entry.get("fixed", {})),
                constrained=list(entry["constrained"]), ff=dict(entry["ff"]),
                functions=dict(entry.get("functions", {})),
                loads={pin: load * 1e-12 for pin, load in loads.items()})

    # every further output must say whether it takes the captured value or its inverse
    for pin in cell.loads:
        if pin != cell.output:
            cell.follows(pin)
    return cell


def subckt_ports(netlist, cell_name):
    """Port order of a cell's .subckt line."""
    netlist = Path(netlist)
    if not netlist.exists():
        raise CellError(f"{netlist}: no such netlist; run 'signoff extract signoff/itwin.toml'")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell_name)}\s+(.*)$", re.IGNORECASE)
    lines = netlist.read_text().splitlines()

    # join continuation lines
    for number, line in enumerate(lines):
        match = pattern.match(line)
        if match:
            ports = match.group(1).split()
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise CellError(f"{netlist}: no .subckt {cell_name}")


def lef_view(cell_name, lef=None):
    """Area and pin directions from the kit's LEF."""
    if lef is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CellError("PDK_ROOT is not set")
        lef = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    lef = Path(lef)
    if not lef.exists():
        raise CellError(f"{lef}: no such LEF")

    # cut the macro
    text = lef.read_text()
    start = text.find(f"MACRO {cell_name}\n")
    end = text.find(f"END {cell_name}\n", start)
    if start < 0 or end < 0:
        raise CellError(f"{lef}: no MACRO {cell_name}")
    macro = text[start:end]

    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro)
    if not size:
        raise CellError(f"{lef}: MACRO {cell_name} has no SIZE")
    directions = {pin.group(1): pin.group(2).lower()
                  for pin in re.finditer(r"PIN\s+(\S+)\s+DIRECTION\s+(\w+)", macro)}
    return round(float(size.group(1)) * float(size.group(2)), 6), directions


def attach_views(cell, netlist, lef=None):
    cell.ports = subckt_ports(netlist, cell.name)
    cell.area, cell.directions = lef_view(cell.name, lef)
    unknown = [port for port in cell.ports if port not in cell.directions]
    if unknown:
        raise CellError(f"{cell.name}: ports {unknown} of the netlist are not in the LEF")
    for pin in [cell.clock, *cell.outputs, *cell.constrained, *cell.fixed]:
        if pin not in cell.ports:
            raise CellError(f"{cell.name}: pin {pin} of cells.toml is not a port of the netlist")
    return cell

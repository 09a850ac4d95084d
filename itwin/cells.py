"""Cell descriptions."""

import hashlib
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KINDS = ("flip_flop",)
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Side:
    """Levels of the other inputs while one constrained pin is measured.

    prime holds the inputs, the constrained pin included, that take another level at the priming
    clock edge, so that the stored value before the capturing edge is set.
    """
    levels: tuple = ()
    prime: tuple = ()

    @property
    def label(self):
        text = ",".join(f"{pin}={level}" for pin, level in self.levels)
        if self.prime:
            text += " primed " + ",".join(f"{pin}={level}" for pin, level in self.prime)
        return text

    def describe(self):
        return {"levels": dict(self.levels), "prime": dict(self.prime)}


@dataclass(frozen=True)
class Capture:
    """Stored value before the capturing edge, after it, and after it with the pin's hold edge early."""
    old: int
    captured: int
    released: int

    @property
    def still(self):
        return self.captured == self.old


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
    sides: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    test_cell: dict = None
    entry: dict = field(default=None, repr=False)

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

    def window(self, pin):
        """The margin mode whose least sum is the pin's window: Dependent-Hold for a data input
        (equation 7 of the methodology paper), Dependent-Setup for a scan input (equation 8)."""
        return self.windows.get(pin, "dependent_hold")

    def side_states(self, pin):
        """Every side state a constrained pin is measured in, one empty state when it has none."""
        return self.sides.get(pin) or [Side()]

    def capture(self, pin, side, level):
        """Stored values of a probe in which the pin moves from 1 - level to level before the clock.

        The inputs sit at their fixed level, at the side state's level or low, and the priming edge
        stores the next state at the side state's priming levels.
        """
        where = f"{self.name} {pin} {side.label or 'without side inputs'}"
        names = self.ff.get("names", [])
        if len(names) != 2:
            raise CellError(f"{where}: the ff group needs two storage variables, not {names!r}")
        inputs = {name: 0 for name in self.inputs}
        inputs.update(self.fixed)
        inputs.update(side.levels)
        inputs[self.clock] = self.clock_idle

        # the priming edge, with the state unknown before it
        primed = {**inputs, pin: 1 - level, **dict(side.prime)}
        old = self._next_state(primed, None, f"{where} at the priming edge")
        if old is None:
            raise CellError(f"{where}: the priming edge leaves the stored value unknown; "
                            "give the side state prime levels that set it")
        captured = self._next_state({**inputs, pin: level}, old, f"{where} at the capturing edge")
        released = self._next_state({**inputs, pin: 1 - level}, old, f"{where} with the hold edge early")
        before = self._next_state({**inputs, pin: 1 - level}, old, f"{where} with the setup edge late")
        if None in (captured, released, before):
            raise CellError(f"{where}: the next state is unknown at the capturing edge")
        if captured == before:
            raise CellError(f"{where}: the edge of {pin} does not change the captured value, so it has "
                            "no setup or hold; set the other inputs so that it selects another value")
        return Capture(old, captured, released)

    def _next_state(self, inputs, stored, where):
        names = self.ff["names"]
        values = {**inputs, names[0]: stored, names[1]: None if stored is None else 1 - stored}
        for key in ("clear", "preset"):
            if key in self.ff and evaluate(self.ff[key], values, where) != 0:
                raise CellError(f"{where}: {key} {self.ff[key]!r} is not held inactive")
        return evaluate(self.ff["next_state"], values, where)

    @property
    def inputs(self):
        return [port for port in self.ports
                if self.directions.get(port) == "input" and port not in SUPPLY_NODES]


def evaluate(expression, values, where="expression"):
    """A Liberty boolean expression of !, &, *, |, +, ^ and parentheses: 1, 0, or None when unknown."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[!&*|+^()']|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CellError(f"{where}: {expression!r} ends early")
        position += 1
        return tokens[position - 1]

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            other = exclusive()
            value = 1 if 1 in (value, other) else (None if None in (value, other) else 0)
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            other = both()
            value = None if None in (value, other) else value ^ other
        return value

    def both():
        value = single()
        while peek() in ("&", "*"):
            take()
            other = single()
            value = 0 if 0 in (value, other) else (None if None in (value, other) else 1)
        return value

    def single():
        token = take()
        if token == "!":
            value = single()
        elif token == "(":
            value = either()
            if peek() != ")":
                raise CellError(f"{where}: {expression!r} has an unclosed parenthesis")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token in values:
            value = values[token]
        else:
            raise CellError(f"{where}: {expression!r} names {token}, which is neither an input nor a "
                            "storage variable")
        # a trailing quote inverts, as ! does before
        while peek() == "'":
            take()
            value = None if value is None else 1 - value
        return None if value is None else (1 - value if token == "!" else value)

    value = either()
    if position != len(tokens):
        raise CellError(f"{where}: {expression!r} has a stray {tokens[position]!r}")
    return value


def load_cells(path="cells.toml"):
    path = Path(path)
    if not path.exists():
        raise CellError(f"{path}: no such cell file; name the cell descriptions with --cells-file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: not valid TOML: {error}; correct that line") from error

    entries = table.get("cell", {})
    if not isinstance(entries, dict):
        raise CellError(f"{path}: cell is {entries!r}; describe each cell in a [cell.NAME] table")
    cells = {}
    for name, entry in entries.items():
        if not isinstance(entry, dict):
            raise CellError(f"{path}: cell.{name} is {entry!r}; describe the cell in a [cell.{name}] table")
        cells[name] = _cell(name, entry, path)
    if not cells:
        raise CellError(f"{path}: no [cell.NAME] entries; describe each cell in a [cell.NAME] table")
    return cells


def _cell(name, entry, path):
    needed = ("kind", "deck", "clock", "clock_edge", "output", "constrained", "ff")
    missing = [key for key in needed if key not in entry]
    if missing:
        raise CellError(f"{path}: {name} lacks {', '.join(missing)}; add {'it' if len(missing) == 1 else 'them'} "
                        f"to [cell.{name}]")

    # check the kind of every value before any is used
    for key in ("kind", "deck", "clock", "clock_edge", "output"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise CellError(f"{path}: {name} {key} must be a string in quotes, not {entry[key]!r}")
    constrained = entry["constrained"]
    if not isinstance(constrained, list) or not constrained or not all(
            isinstance(pin, str) and pin for pin in constrained):
        raise CellError(f"{path}: {name} constrained must be a list of pin names, not {constrained!r}")
    for key in ("ff", "fixed", "functions", "outputs"):
        if not isinstance(entry.get(key, {}), dict):
            raise CellError(f"{path}: {name} {key} must be a table, not {entry[key]!r}")
    for pin, level in entry.get("fixed", {}).items():
        _level(level, f"{path}: {name} fixed level of {pin}")
    for pin, function in entry.get("functions", {}).items():
        if not isinstance(function, str):
            raise CellError(f"{path}: {name} function of {pin} must be an expression in quotes, not {function!r}")

    # one output with load_pf, or every output with its own load
    if ("load_pf" in entry) == ("outputs" in entry):
        raise CellError(f"{path}: {name} " + ("gives both load_pf and outputs; keep one of them" if "load_pf" in entry
                                               else "lacks load_pf or outputs; give the output load in pF with one "
                                               "of them"))
    loads = entry.get("outputs", {entry["output"]: entry.get("load_pf")})
    if not isinstance(loads, dict) or entry["output"] not in loads:
        raise CellError(f"{path}: {name} outputs must map every output to its load, {entry['output']} included")
    for pin, load in loads.items():
        if isinstance(load, bool) or not isinstance(load, (int, float)) or not 0 < load < math.inf:
            key = "load_pf" if "load_pf" in entry else f"outputs.{pin}"
            raise CellError(f"{path}: {name} load of {pin} must be a positive number of pF, not {load!r}; "
                            f"set {key} to the load in pF")
    if entry["kind"] not in KINDS:
        raise CellError(f"{path}: {name} has kind {entry['kind']!r}; known: {', '.join(KINDS)}")
    if entry["clock_edge"] not in ("rise", "fall"):
        raise CellError(f"{path}: {name} clock_edge must be rise or fall, not {entry['clock_edge']!r}")
    cell = Cell(name=name, kind=entry["kind"], deck=Path(entry["deck"]), clock=entry["clock"],
                clock_edge=entry["clock_edge"], output=entry["output"],
                load=loads[entry["output"]] * 1e-12, fixed=dict(entry.get("fixed", {})),
                constrained=list(entry["constrained"]), ff=dict(entry["ff"]),
                functions=dict(entry.get("functions", {})),
                loads={pin: load * 1e-12 for pin, load in loads.items()},
                sides=_sides(name, entry, path), windows=_windows(name, entry, path),
                test_cell=_test_cell(name, entry, path), entry=entry)

    # every further output must say whether it takes the captured value or its inverse
    for pin in cell.loads:
        if pin != cell.output:
            cell.follows(pin)
    return cell


def entry_digest(cell):
    """Hash of the cell's own entry of the cells file."""
    if cell.entry is None:
        raise CellError(f"{cell.name} was not read from a cells file, so its entry cannot be hashed")
    text = json.dumps(cell.entry, sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _level(value, where):
    if isinstance(value, bool) or value not in (0, 1):
        raise CellError(f"{where} must be 0 or 1, not {value!r}")
    return value


WINDOWS = ("dependent_hold", "dependent_setup")


def _windows(name, entry, path):
    """The margin mode of each constrained pin's window, where it is not Dependent-Hold."""
    table = entry.get("window", {})
    if not isinstance(table, dict):
        raise CellError(f"{path}: {name} window must map constrained pins to a margin mode")
    for pin, mode in table.items():
        if pin not in entry["constrained"]:
            raise CellError(f"{path}: {name} window of {pin}: {pin} is not a constrained pin")
        if mode not in WINDOWS:
            raise CellError(f"{path}: {name} window of {pin} must be one of {', '.join(WINDOWS)}, not {mode!r}")
    return dict(table)


def _sides(name, entry, path):
    """Side states of each constrained pin: a list of tables of input levels, with prime levels."""
    table = entry.get("sides", {})
    if not isinstance(table, dict):
        raise CellError(f"{path}: {name} sides must map constrained pins to lists of side states")
    sides = {}
    for pin, states in table.items():
        where = f"{path}: {name} sides of {pin}"
        if pin not in entry["constrained"]:
            raise CellError(f"{where}: {pin} is not a constrained pin")
        if not isinstance(states, list) or not states:
            raise CellError(f"{where} must be a list of at least one side state")
        found = []
        for number, state in enumerate(states):
            place = f"{where}, state {number + 1}"
            if not isinstance(state, dict):
                raise CellError(f"{place} is not a table of input levels")
            prime = state.get("prime", {})
            if not isinstance(prime, dict):
                raise CellError(f"{place}: prime is not a table of input levels")
            levels = {other: _level(level, f"{place}: {other}") for other, level in state.items()
                      if other != "prime"}
            prime = {other: _level(level, f"{place}: prime {other}") for other, level in prime.items()}
            for other in levels:
                if other in (pin, entry["clock"]):
                    raise CellError(f"{place} sets {other}, which is the pin itself or the clock")
                if other in entry.get("fixed", {}):
                    raise CellError(f"{place} sets {other}, which is a fixed input")
            if entry["clock"] in prime:
                raise CellError(f"{place}: prime sets the clock {entry['clock']}")
            side = Side(tuple(sorted(levels.items())), tuple(sorted(prime.items())))
            if side in found:
                raise CellError(f"{place} repeats an earlier state")
            found.append(side)
        sides[pin] = found
    return sides


def _test_cell(name, entry, path):
    """The ff group and signal types of a scan cell's test_cell group, or None."""
    group = entry.get("test_cell")
    if group is None:
        return None
    where = f"{path}: {name} test_cell"
    if not isinstance(group, dict) or set(group) != {"ff", "signal_type"}:
        raise CellError(f"{where} must give exactly ff and signal_type")
    if not isinstance(group["ff"], dict) or "next_state" not in group["ff"]:
        raise CellError(f"{where} ff must be a table with next_state")
    types = group["signal_type"]
    if not isinstance(types, dict) or not types or not all(isinstance(value, str) for value in types.values()):
        raise CellError(f"{where} signal_type must map pins to signal types")
    return {"ff": dict(group["ff"]), "signal_type": dict(types)}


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


# count of the nodes of each two-terminal and four-terminal element
ELEMENT_NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}


def internal_nodes(netlist, cell_name):
    """Nodes of a cell's .subckt that are not its ports, in the order they first appear.

    A subcircuit instance (X) takes every word up to its last one without an equals sign, which is
    the name of its subcircuit. An element of another kind cannot be read, so it is an error.
    """
    netlist = Path(netlist)
    if not netlist.exists():
        raise CellError(f"{netlist}: no such netlist")

    # join continuation lines
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # cut the subcircuit
    start = next((number for number, line in enumerate(lines) if re.match(
        rf"^\.subckt\s+{re.escape(cell_name)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise CellError(f"{netlist}: no .subckt {cell_name}")
    ports = {port.lower() for port in lines[start].split()[2:] if "=" not in port}
    found = []
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if words[0].lower().startswith(".ends"):
            break
        if kind == "x":
            named = [word for word in words[1:] if "=" not in word]
            if len(named) < 2:
                raise CellError(f"{netlist} line {number}: instance {words[0]} has no nodes")
            nodes = named[:-1]
        elif kind in ELEMENT_NODES and len(words) > ELEMENT_NODES[kind]:
            nodes = words[1:1 + ELEMENT_NODES[kind]]
        else:
            raise CellError(f"{netlist} line {number}: cannot read the nodes of {line.strip()!r}")
        found += [node for node in nodes if node.lower() not in ports and node != "0" and node not in found]
    else:
        raise CellError(f"{netlist}: .subckt {cell_name} has no .ends")
    if not found:
        raise CellError(f"{netlist}: .subckt {cell_name} has no internal node")
    return found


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

    # every side input is an input, and every side state gives each pairing a known capture
    for pin in cell.constrained:
        for side in cell.side_states(pin):
            for other, _ in side.levels + side.prime:
                if other not in cell.inputs:
                    raise CellError(f"{cell.name}: side input {other} of {pin} is not an input of the netlist")
            for level in (0, 1):
                cell.capture(pin, side, level)
    if cell.test_cell:
        for pin in cell.test_cell["signal_type"]:
            if pin not in cell.ports:
                raise CellError(f"{cell.name}: test_cell pin {pin} is not a port of the netlist")
    return cell

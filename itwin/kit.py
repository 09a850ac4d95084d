"""Kit Liberty reader."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, WithUnit


class KitError(Exception):
    """A kit file is missing, garbled or lacks what itwin needs."""


LIBRARY_NAME = "sky130_fd_sc_hd"
TABLE_KINDS = ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall",
               "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
TIME_SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE_SCALES = {"ff": 1e-15, "pf": 1e-12}
VOLTAGE_SCALES = {"v": 1.0, "mv": 1e-3}
THRESHOLDS = {
    "input_threshold": "input_threshold_pct",
    "output_threshold": "output_threshold_pct",
    "slew_lower": "slew_lower_threshold_pct",
    "slew_upper": "slew_upper_threshold_pct",
}

# Read strings and comments as the liberty-parser lexer does, so that
# braces inside them are never counted.
LEXICAL_TOKEN = re.compile(
    r'"[^"\\]*(?:\\.[^"\\]*)*"'
    r"|'[^'\\]*(?:\\.[^'\\]*)*'"
    r"|/\*.*?(?:\*/|\Z)"
    r"|//[^\n]*|#[^\n]*"
    r"|\bcell\s*\("
    r"|[{}]",
    re.S,
)
CELL_OPENING = re.compile(r"\bcell\s*\(\s*([\"']?)\Z")
CELL_CLOSING = re.compile(r"([\"']?)\s*\)\s*\{")


@dataclass
class Header:
    library: str
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    input_threshold: dict[str, float]
    output_threshold: dict[str, float]
    slew_lower: dict[str, float]
    slew_upper: dict[str, float]
    slew_derate: float
    max_transition: float
    operating_conditions: str
    process: float
    voltage: float
    temperature: float
    attributes: dict
    text: str


@dataclass
class Table:
    kind: str
    template: str
    variables: tuple
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


def in_seconds(table, unit):
    """The index and values of a time table, scaled from the library's time unit to seconds."""
    return {"index_1": [value * unit for value in table.index_1],
            "index_2": [value * unit for value in table.index_2],
            "values": [[value * unit for value in row] for row in table.values]}


@dataclass
class Timing:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    degrade: float | None
    tables: dict[str, Table]

    def describe(self):
        """Name the arc in messages."""
        return f"{self.timing_type} timing of pin {self.pin} against {self.related_pin}"


@dataclass
class KitPin:
    name: str
    direction: str
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    timings: list[Timing]


@dataclass
class KitCell:
    name: str
    area: float
    pins: dict[str, KitPin]
    pg_pins: dict[str, str]

    def timing(self, pin, related_pin, timing_type) -> Timing:
        """Return the one timing group of that arc."""
        found = [timing for timing in self._timings(pin, related_pin)
                 if timing.timing_type == timing_type]
        if len(found) != 1:
            raise KitError(f"{self.name} has {len(found)} {timing_type} timing groups of pin "
                           f"{pin} against {related_pin}, expected exactly one")
        return found[0]

    def tables(self, pin, related_pin, timing_type, kind) -> list:
        """Every table of one kind in the timing groups of one pin, related pin and timing type."""
        found = self.pins.get(pin)
        return [timing.tables[kind] for timing in (found.timings if found else [])
                if related_pin in timing.related_pin.split()
                and timing.timing_type == timing_type and kind in timing.tables]

    def constraint_grid(self, pin, related_pin) -> tuple[list, list]:
        """Return (related_pin_transition, constrained_pin_transition) of setup and hold."""
        timings = [timing for timing in self._timings(pin, related_pin)
                   if timing.timing_type.startswith(("setup_", "hold_"))]
        return self._common_grid(pin, related_pin, timings, CONSTRAINT_KINDS,
                                 CONSTRAINT_VARIABLES, "setup or hold")

    def delay_grid(self, pin, related_pin) -> tuple[list, list]:
        """Return (input_net_transition, total_output_net_capacitance) of the delays."""
        timings = self._timings(pin, related_pin)
        return self._common_grid(pin, related_pin, timings, DELAY_KINDS,
                                 DELAY_VARIABLES, "delay")

    def _timings(self, pin, related_pin):
        if pin not in self.pins:
            raise KitError(f"{self.name} has no pin {pin}")
        return [timing for timing in self.pins[pin].timings
                if related_pin in timing.related_pin.split()]

    def _common_grid(self, pin, related_pin, timings, kinds, variables, purpose):
        first = None
        for timing in timings:
            for kind in kinds:
                if kind not in timing.tables:
                    continue
                table = timing.tables[kind]
                name = f"{kind} of the {timing.describe()}"
                grid = _table_grid(self.name, name, table, variables)
                if first is None:
                    first = (name, grid)
                elif grid != first[1]:
                    raise KitError(f"{self.name}: the {name} has the grid {grid}, "
                                   f"but the {first[0]} has {first[1]}")
        if first is None:
            raise KitError(f"{self.name} has no {purpose} table of pin {pin} against {related_pin}")
        return first[1]


@dataclass
class KitLibrary:
    corner: str
    path: Path
    header: Header
    cells: dict[str, KitCell]

    def cell(self, name) -> KitCell:
        """Return a cell that was read."""
        if name not in self.cells:
            raise KitError(f"cell {name} was not read from {self.path}")
        return self.cells[name]


def kit_directory() -> Path:
    """Return the folder of the kit Liberty files."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit Liberty files cannot be found; set PDK_ROOT to the "
                       "folder that holds sky130A")
    directory = Path(root) / "sky130A" / "libs.ref" / LIBRARY_NAME / "lib"
    if not directory.is_dir():
        raise KitError(f"the kit Liberty folder {directory} is missing; set PDK_ROOT to the folder that holds "
                       f"sky130A, not {root}")
    return directory


def kit_corners(directory=None) -> list[str]:
    """Return the corner names of the kit Liberty files."""
    directory = Path(directory) if directory is not None else kit_directory()
    prefix = f"{LIBRARY_NAME}__"
    corners = sorted(path.name[len(prefix):-len(".lib")]
                     for path in directory.glob(f"{prefix}*.lib"))
    corners = [corner for corner in corners if not corner.endswith("_ccsnoise")]
    if not corners:
        raise KitError(f"the kit Liberty folder {directory} holds no {prefix}CORNER.lib file; install the "
                       "sky130A Liberty files there, or set PDK_ROOT to the folder that holds them")
    return corners


def read_kit(corner: str, cells: list[str], directory=None, path=None, design_rules=True) -> KitLibrary:
    """Read the header and the named cells of one corner.

    A library written here gives its design rules per pin, so it is read with design_rules off.
    """
    if path is None:
        directory = Path(directory) if directory is not None else kit_directory()
        known = kit_corners(directory)
        if corner not in known:
            raise KitError(f"unknown corner {corner}, the kit has {', '.join(known)}")
        path = directory / f"{LIBRARY_NAME}__{corner}.lib"
    path = Path(path)
    if not path.is_file():
        raise KitError(f"the Liberty file {path} of corner {corner} is missing")
    text = path.read_text()

    # cut the header and the cells
    names = list(dict.fromkeys(cells))
    header_end = _header_end(text, path)
    pieces = [(0, text[:header_end])]
    for name in names:
        start, end = _cell_span(text, header_end, name, path)
        pieces.append((start, text[start:end]))
    pieces.sort()

    # parse the cut text
    cut = "\n".join(piece for _, piece in pieces) + "\n}\n"
    try:
        library = parse_liberty(cut)
    except LibertyParserError as error:
        # The parser counts lines of the cut text, so map them back to the file
        line = _file_line(text, pieces, getattr(error, "line_num", None))
        raise KitError(f"liberty-parser cannot read {path}{line}: "
                       f"{getattr(error, 'e', error)!r}") from error

    # read the header and the cells
    header = _read_header(library, text[:header_end], path, design_rules)
    templates = _templates(library)
    read = {}
    for group in library.get_groups("cell"):
        name = _name(group.args[0])
        read[name] = _read_cell(group, name, templates, path)
    return KitLibrary(corner=corner, path=path, header=header, cells=read)


def _header_end(text, path):
    depth = 0
    closing = None
    for match in LEXICAL_TOKEN.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            closing = match.start()
        elif token.startswith("cell") and depth == 1:
            return match.start()
    if depth != 0 or closing is None:
        raise KitError(f"the braces of {path} do not balance")
    return closing


def _cell_span(text, header_end, name, path):
    # Find the name with str.find and test the text around it, because a
    # regular expression search through the whole file takes about 0.4 s.
    spans = []
    position = text.find(name, header_end)
    while position >= 0:
        before = CELL_OPENING.search(text, max(header_end, position - 200), position)
        after = CELL_CLOSING.match(text, position + len(name))
        if (before and after and before.group(1) == after.group(1)
                and not _in_comment(text, before.start())):
            spans.append((before.start(), _group_end(text, after.end() - 1, name, path)))
        position = text.find(name, position + len(name))
    if not spans:
        raise KitError(f"cell {name} is not in {path}")
    if len(spans) > 1:
        raise KitError(f"cell {name} appears {len(spans)} times in {path}")
    return spans[0]


def _in_comment(text, position):
    # A cell header found by search may sit inside a comment, which only the
    # text before it tells.
    if text.rfind("/*", 0, position) > text.rfind("*/", 0, position):
        return True
    line = text[text.rfind("\n", 0, position) + 1:position]
    return "//" in line or "#" in line


def _group_end(text, open_brace, name, path):
    depth = 0
    for match in LEXICAL_TOKEN.finditer(text, open_brace):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise KitError(f"the group of cell {name} in {path} is not closed")


def _file_line(text, pieces, cut_line):
    if cut_line is None:
        return ""
    for start, piece in pieces:
        lines = piece.count("\n") + 1
        if cut_line < lines:
            return f" near line {text.count(chr(10), 0, start) + cut_line + 1}"
        cut_line -= lines
    return " at its end"


def _read_header(library, text, path, design_rules=True):
    def attribute(name):
        value = library.get_attributes(name)
        if not value:
            raise KitError(f"the header of {path} lacks {name}")
        if len(value) > 1:
            raise KitError(f"the header of {path} has {len(value)} {name} attributes")
        return value[0]

    def number(name, value):
        if isinstance(value, (int, float)):
            return float(value)
        raise KitError(f"{name} in the header of {path} is {value}, not a number")

    # read the units
    time_unit = _unit(attribute("time_unit"), TIME_SCALES, "time_unit", path)
    voltage_unit = _unit(attribute("voltage_unit"), VOLTAGE_SCALES, "voltage_unit", path)
    load = attribute("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"capacitive_load_unit in the header of {path} is {load}")
    capacitance_unit = number("capacitive_load_unit", load[0]) * _scale(
        _name(load[1]), CAPACITANCE_SCALES, "capacitive_load_unit", path)

    # read the thresholds
    fractions = {}
    for field, stem in THRESHOLDS.items():
        fractions[field] = {}
        for edge in ("rise", "fall"):
            name = f"{stem}_{edge}"
            percent = number(name, attribute(name))
            if not 0.0 < percent < 100.0:
                raise KitError(f"{name} in the header of {path} is {percent}, "
                               "outside 0 to 100 percent")
            fractions[field][edge] = percent / 100.0
    for edge in ("rise", "fall"):
        lower, upper = fractions["slew_lower"][edge], fractions["slew_upper"][edge]
        if lower >= upper:
            raise KitError(f"slew_lower_threshold_pct_{edge} {100 * lower:g} is not below "
                           f"slew_upper_threshold_pct_{edge} {100 * upper:g} in the header of {path}")
    derate = number("slew_derate_from_library", attribute("slew_derate_from_library"))
    if not 0.0 < derate <= 1.0:
        raise KitError(f"slew_derate_from_library in the header of {path} is {derate}, "
                       "outside 0 to 1")

    # read the design rule in seconds
    max_transition = None
    if design_rules:
        max_transition = number("default_max_transition", attribute("default_max_transition"))
        if not max_transition > 0.0:
            raise KitError(f"default_max_transition in the header of {path} is {max_transition}, "
                           "not positive")
        max_transition *= time_unit

    # read the operating conditions
    conditions = _name(attribute("default_operating_conditions"))
    groups = library.get_groups("operating_conditions", conditions)
    if len(groups) != 1:
        raise KitError(f"the header of {path} has {len(groups)} operating_conditions "
                       f"groups named {conditions}, expected one")
    values = {}
    for name in ("process", "voltage", "temperature"):
        found = groups[0].get_attributes(name)
        if len(found) != 1:
            raise KitError(f"operating_conditions {conditions} in {path} has no single {name}")
        values[name] = number(f"{name} of operating_conditions", found[0])

    simple = {item.name: item.value for item in library.attributes
              if not isinstance(item.value, list)}
    return Header(library=_name(library.args[0]), time_unit=time_unit,
                  capacitance_unit=capacitance_unit, voltage_unit=voltage_unit,
                  input_threshold=fractions["input_threshold"],
                  output_threshold=fractions["output_threshold"],
                  slew_lower=fractions["slew_lower"], slew_upper=fractions["slew_upper"],
                  slew_derate=derate, max_transition=max_transition,
                  operating_conditions=conditions,
                  process=values["process"], voltage=values["voltage"],
                  temperature=values["temperature"], attributes=simple, text=text)


def _unit(value, scales, name, path):
    if isinstance(value, WithUnit):
        return float(value.value) * _scale(value.unit, scales, name, path)
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([A-Za-z]+)\s*", _name(value))
    if match is None:
        raise KitError(f"{name} in the header of {path} is {value}, not a number with a unit")
    return float(match.group(1)) * _scale(match.group(2), scales, name, path)


def _scale(unit, scales, name, path):
    if unit.lower() not in scales:
        raise KitError(f"{name} in the header of {path} has the unit {unit}, "
                       f"expected one of {', '.join(scales)}")
    return scales[unit.lower()]


def _templates(library):
    templates = {}
    for group in library.get_groups("lu_table_template"):
        variables = tuple(_name(group.get_attributes(f"variable_{axis}")[0])
                          for axis in (1, 2, 3) if group.get_attributes(f"variable_{axis}"))
        templates[_name(group.args[0])] = (variables, group)
    return templates


def _read_cell(group, name, templates, path):
    area = group.get_attributes("area")
    if len(area) != 1 or not isinstance(area[0], (int, float)):
        raise KitError(f"cell {name} in {path} has no single numeric area")

    pg_pins = {}
    for pg_pin in group.get_groups("pg_pin"):
        pg_type = _optional_name(pg_pin, "pg_type", name, path)
        if pg_type is None:
            raise KitError(f"pg_pin {_name(pg_pin.args[0])} of cell {name} in {path} has no pg_type")
        pg_pins[_name(pg_pin.args[0])] = pg_type

    pins = {}
    for pin in group.get_groups("pin"):
        for argument in pin.args:
            pin_name = _name(argument)
            direction = _optional_name(pin, "direction", name, path)
            if direction is None:
                raise KitError(f"pin {pin_name} of cell {name} in {path} has no direction")
            timings = [_read_timing(timing, pin_name, name, templates, path)
                       for timing in pin.get_groups("timing")]
            pins[pin_name] = KitPin(
                name=pin_name, direction=direction,
                capacitance=_optional_number(pin, "capacitance", name, path),
                rise_capacitance=_optional_number(pin, "rise_capacitance", name, path),
                fall_capacitance=_optional_number(pin, "fall_capacitance", name, path),
                timings=timings)
    return KitCell(name=name, area=float(area[0]), pins=pins, pg_pins=pg_pins)


def _read_timing(group, pin, cell, templates, path):
    related_pin = _optional_name(group, "related_pin", cell, path)
    if related_pin is None:
        raise KitError(f"a timing group of pin {pin} of cell {cell} in {path} has no related_pin")

    # Liberty defines combinational as the timing_type of a group without one
    timing_type = _optional_name(group, "timing_type", cell, path) or "combinational"

    degrade = _optional_number(group, "violation_delay_degrade_pct", cell, path)
    timing = Timing(pin=pin, related_pin=related_pin, timing_type=timing_type,
                    timing_sense=_optional_name(group, "timing_sense", cell, path),
                    when=_optional_name(group, "when", cell, path),
                    degrade=None if degrade is None else degrade / 100.0, tables={})
    for kind in TABLE_KINDS:
        tables = group.get_groups(kind)
        if len(tables) > 1:
            raise KitError(f"the {timing.describe()} of cell {cell} in {path} has "
                           f"{len(tables)} {kind} tables")
        if tables:
            timing.tables[kind] = _read_table(tables[0], kind, timing, cell, templates, path)
    return timing


def _read_table(group, kind, timing, cell, templates, path):
    where = f"{kind} of the {timing.describe()} of cell {cell} in {path}"
    template = _name(group.args[0]) if group.args else ""
    if template == "scalar":
        variables, template_group = (), None
    elif template in templates:
        variables, template_group = templates[template]
    else:
        raise KitError(f"the {where} uses the template {template}, which the header lacks")

    index_1 = _numbers(group, "index_1", where)
    index_2 = _numbers(group, "index_2", where)
    values = _numbers(group, "values", where, rows=True)

    # check the table shape
    axes = [len(own or _numbers(template_group, f"index_{axis}", f"template {template}"))
            for axis, own in enumerate((index_1, index_2), start=1) if axis <= len(variables)]
    expected = ([1, 1] + axes)[-2:]
    found = [len(values)] + sorted({len(row) for row in values})
    if found != expected:
        raise KitError(f"the {where} has values of {found} rows by columns, expected {expected}")
    return Table(kind=kind, template=template, variables=variables, index_1=index_1,
                 index_2=index_2, values=values)


def _numbers(group, name, where, rows=False):
    found = group.get_attributes(name)
    if not found:
        return []
    if len(found) > 1:
        raise KitError(f"the {where} has {len(found)} {name} attributes")
    parsed = []
    for text in found[0]:
        try:
            row = re.sub(r"\\\r?\n", "", _name(text))
            parsed.append([float(item) for item in row.split(",")])
        except ValueError as error:
            raise KitError(f"the {where} has a garbled {name}: {error}") from error
    if rows:
        return parsed
    if len(parsed) != 1:
        raise KitError(f"the {where} has an {name} of {len(parsed)} rows")
    return parsed[0]


def _table_grid(cell, name, table, variables):
    if set(table.variables) != set(variables) or len(table.variables) != 2:
        raise KitError(f"{cell}: the {name} has the variables {table.variables}, "
                       f"expected {variables}")
    if not table.index_1 or not table.index_2:
        raise KitError(f"{cell}: the {name} has no own index, and the template "
                       f"{table.template} holds placeholders only")
    if table.variables == variables:
        return (table.index_1, table.index_2)
    return (table.index_2, table.index_1)


def _optional_name(group, name, cell, path):
    found = group.get_attributes(name)
    if len(found) > 1:
        raise KitError(f"a {group.group_name} group of cell {cell} in {path} has {len(found)} "
                       f"{name} attributes")
    return _name(found[0]) if found else None


def _optional_number(group, name, cell, path):
    found = group.get_attributes(name)
    if not found:
        return None
    if len(found) > 1 or not isinstance(found[0], (int, float)):
        raise KitError(f"{name} of a {group.group_name} group of cell {cell} in {path} "
                       f"is {found}, not one number")
    return float(found[0])


def _name(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)

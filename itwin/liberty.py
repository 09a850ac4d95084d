"""Liberty writer."""

import hashlib
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import liberty.parser
import numpy
from liberty.parser import LibertyParserError

from itwin import kit

INDENT = "    "

# copy these kit header attributes
HEADER_ATTRIBUTES = (
    "technology",
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "default_operating_conditions",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
)
OPTIONAL_HEADER_ATTRIBUTES = ("technology", "current_unit", "pulling_resistance_unit", "leakage_power_unit")

DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
EDGE_TIMING_TYPES = ("rising_edge", "falling_edge")
STORAGE_ATTRIBUTES = {
    "ff": ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
    "latch": ("enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
}
STORAGE_NEEDED = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
CLEAR_PRESET_VALUES = ("L", "H", "N", "T", "X")
SIGNAL_TYPES = ("test_scan_in", "test_scan_in_inverted", "test_scan_out", "test_scan_out_inverted",
                "test_scan_enable", "test_scan_enable_inverted", "test_scan_clock", "test_scan_clock_a",
                "test_scan_clock_b", "test_clock")


class LibertyError(Exception):
    """A result or Liberty file that cannot be written or merged."""


@dataclass
class LeftOut:
    """An arc whose characterisation ended in an error."""

    cell: str
    corner: str
    pin: str
    related_pin: str
    timing_type: str
    kind: str
    error: str

    def __str__(self):
        return (f"arc left out: {self.pin} related to {self.related_pin}, {self.timing_type} "
                f"{self.kind}, error: {self.error}")


@dataclass
class Statement:
    """One library-level statement of a Liberty text."""

    name: str
    argument: str
    text: str


def load_result(path: Path) -> dict:
    """Read build/runs/CORNER/CELL/result.json."""
    path = Path(path)
    place = f"cell {path.parent.name} at corner {path.parent.parent.name}"
    if not path.is_file():
        raise LibertyError(f"{place}: result file {path} is missing")

    # parse the file
    try:
        result = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"{place}: result file {path} is not valid JSON ({error})") from error
    if not isinstance(result, dict):
        raise LibertyError(f"{place}: result file {path} does not hold a JSON object")

    # check it sits in its own folder
    for key, folder in (("cell", path.parent.name), ("corner", path.parent.parent.name)):
        if result.get(key) != folder:
            raise LibertyError(f"{place}: result file {path} gives {key} {result.get(key)!r}, "
                               f"which does not match its folder {folder}")
    return result


def write_cell(result: dict, header: kit.Header, path: Path, command: str) -> list[LeftOut]:
    """Write one characterised cell as a library of its own and return the arcs left out."""
    cell = result.get("cell", "unknown cell")
    corner = result.get("corner", "unknown corner")
    checker = Checker(f"cell {cell} at corner {corner}")
    for key in ("cell", "corner", "netlist", "run", "area", "pins", "pg_pins", "capacitance",
                "delays", "constraints"):
        checker.require(result, key, "result")
    for key in ("cell", "corner", "netlist"):
        if not isinstance(result[key], str) or not result[key]:
            checker.fail(f"{key} is not a name ({result[key]!r})")
    if corner != header.operating_conditions:
        checker.fail(f"the kit header given is of corner {header.operating_conditions}")
    statements = header_statements(header, checker)

    # build the cell group
    templates = {}
    left_out = []
    voltages = {statement.argument for statement in statements if statement.name == "voltage_map"}
    cell_text = format_cell(result, header, voltages, checker, templates, left_out)

    # assemble the library
    lines = [comment_block(command, [describe_cell(result, checker)])]
    lines.append(f'library ("itwin_{corner}_{cell}") {{')
    lines += [indent(statement.text) for statement in statements]
    lines += [indent(templates[name]) for name in sorted(templates)]
    lines.append(indent(cell_text))
    lines.append("}")
    write_text(path, "\n".join(lines) + "\n")
    return left_out


def merge(corner: str, cell_paths: list[Path], header: kit.Header, path: Path, command: str) -> None:
    """Join the per-cell libraries of one corner into one library."""
    checker = Checker(f"library itwin_{corner}")
    if corner != header.operating_conditions:
        checker.fail(f"the kit header given is of corner {header.operating_conditions}")
    if not cell_paths:
        checker.fail("no cell files were given")
    header_part = header_statements(header, checker)
    expected = [normalise(statement.text) for statement in header_part]

    cells = {}
    templates = {}
    descriptions = []
    for cell_path in cell_paths:
        cell_path = Path(cell_path)
        if not cell_path.is_file():
            checker.fail(f"cell file {cell_path} is missing")
        text = cell_path.read_text()

        # check the file parses
        try:
            liberty.parser.parse_liberty(text)
        except LibertyParserError as error:
            raise LibertyError(f"library itwin_{corner}: cell file {cell_path} does not parse as "
                               f"Liberty ({error})") from error

        # split it into header, templates and cell
        library, statements = split_library(text, f"cell file {cell_path} at corner {corner}")
        found = [statement for statement in statements if statement.name == "cell"]
        if len(found) != 1:
            checker.fail(f"cell file {cell_path} holds {len(found)} cells instead of one")
        name = found[0].argument
        where = f"cell {name} at corner {corner}"
        if library != f"itwin_{corner}_{name}":
            raise LibertyError(f"{where}: cell file {cell_path} holds library {library}, "
                               f"not itwin_{corner}_{name}")
        if name in cells:
            raise LibertyError(f"{where}: cell file {cell_path} repeats a cell already merged")
        kit_part = [normalise(statement.text) for statement in statements
                    if statement.name != "cell" and not is_own_template(statement)]
        if kit_part != expected:
            raise LibertyError(f"{where}: the header of cell file {cell_path} differs from the "
                               f"kit header of corner {corner}")
        for statement in statements:
            if is_own_template(statement):
                if templates.get(statement.argument, statement.text) != statement.text:
                    raise LibertyError(f"{where}: template {statement.argument} in {cell_path} "
                                       "differs from the one of another cell")
                templates[statement.argument] = statement.text
        cells[name] = found[0].text

        # keep the run lines of its comment
        lines = [line for line in text.split("*/", 1)[0].splitlines()
                 if line.startswith((" * Cell ", " * Run"))]
        if not lines:
            raise LibertyError(f"{where}: cell file {cell_path} has no run comment of itwin")
        descriptions.append((name, lines))

    # assemble the library
    run_lines = [line[3:] for name, lines in sorted(descriptions) for line in lines]
    lines = [comment_block(command, run_lines)]
    lines.append(f'library ("itwin_{corner}") {{')
    lines += [indent(statement.text) for statement in header_part]
    lines += [indent(templates[name]) for name in sorted(templates)]
    lines += [indent(cells[name]) for name in sorted(cells)]
    lines.append("}")
    text = "\n".join(lines) + "\n"
    try:
        liberty.parser.parse_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"library itwin_{corner}: the merged text does not parse as Liberty "
                           f"({error})") from error
    write_text(path, text)


class Checker:
    """Raises LibertyError with a message that names its subject."""

    def __init__(self, subject):
        self.subject = subject

    def fail(self, message):
        raise LibertyError(f"{self.subject}: {message}")

    def require(self, mapping, key, where):
        if not isinstance(mapping, dict):
            self.fail(f"{where} is not a mapping")
        if key not in mapping:
            self.fail(f"{where} has no key '{key}'")
        return mapping[key]

    def number(self, value, where):
        if value is None:
            self.fail(f"{where} is None")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{where} is not a number ({value!r})")
        if not math.isfinite(value):
            self.fail(f"{where} is {value}, not a finite number")
        return float(value)

    def index(self, values, where):
        if not isinstance(values, list) or not values:
            self.fail(f"{where} is not a list of numbers")
        numbers = [self.number(value, f"{where}[{i}]") for i, value in enumerate(values)]
        if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
            self.fail(f"{where} does not rise strictly ({numbers})")
        return numbers

    def grid(self, rows, count_1, count_2, where):
        if not isinstance(rows, list) or len(rows) != count_1:
            self.fail(f"{where} has {len(rows) if isinstance(rows, list) else 'no'} rows "
                      f"for an index_1 of {count_1} values")
        grid = []
        for i, row in enumerate(rows):
            if not isinstance(row, list) or len(row) != count_2:
                self.fail(f"{where} row {i} has {len(row) if isinstance(row, list) else 'no'} "
                          f"values for an index_2 of {count_2} values")
            grid.append([self.number(value, f"{where}[{i}][{j}]") for j, value in enumerate(row)])
        return grid


def format_cell(result, header, voltages, checker, templates, left_out):
    """Return the cell group text."""
    cell = result["cell"]
    pins = checker.require(result, "pins", "result")
    pg_pins = checker.require(result, "pg_pins", "result")
    if not isinstance(pins, dict) or not pins:
        checker.fail("pins is not a mapping of pin names")
    for name, pin in pins.items():
        if not isinstance(pin, dict):
            checker.fail(f"pin {name} is not a mapping")
    if not isinstance(pg_pins, dict) or not pg_pins:
        checker.fail("pg_pins is not a mapping of pin names")

    # find the supply pins
    power = [name for name, kind in pg_pins.items() if kind == "primary_power"]
    ground = [name for name, kind in pg_pins.items() if kind == "primary_ground"]
    if len(power) != 1 or len(ground) != 1:
        checker.fail(f"pg_pins must name exactly one primary_power and one primary_ground pin ({pg_pins})")

    # collect the timing groups of each pin
    for key in ("delays", "constraints"):
        if not isinstance(result[key], list):
            checker.fail(f"{key} is not a list of arcs")
    timings = {name: [] for name in pins}
    for number, arc in enumerate(result["delays"]):
        text = format_delay(arc, f"delay {number}", result, header, checker, templates, left_out)
        if text:
            timings[arc["pin"]].append(text)
    for text, pin in format_constraints(result, header, checker, templates, left_out):
        timings[pin].append(text)

    # find the slew and load limits from the written arcs
    transition_limits = max_transitions(result, header)
    capacitance_limits = max_capacitances(result, header, transition_limits, checker)
    limits = {name: [f"max_transition : {number_text(value)};"] for name, value in transition_limits.items()}
    for name, pin in pins.items():
        if pin.get("direction") not in ("output", "inout"):
            continue
        if name in capacitance_limits:
            limits.setdefault(name, []).append(f"max_capacitance : {number_text(capacitance_limits[name])};")
        else:
            limits.setdefault(name, []).append(f"/* no max_capacitance, no delay arc of {name} is written */")

    lines = [f'cell ("{cell}") {{']
    lines += [f"{INDENT}/* {comment_text(str(arc))} */" for arc in left_out]
    area = checker.number(checker.require(result, "area", "result"), "area")
    if area <= 0:
        checker.fail(f"area is {area}")
    lines.append(f"{INDENT}area : {number_text(area)};")

    # write the storage group
    for storage in ("ff", "latch"):
        if storage in result:
            lines += indent_lines(format_storage(storage, result[storage], checker))

    # write the supply pins
    for name in sorted(pg_pins):
        kind = pg_pins[name]
        if not isinstance(kind, str):
            checker.fail(f"pg_pin {name} has pg_type {kind!r}")
        if name not in voltages:
            checker.fail(f"pg_pin {name} has no voltage_map entry in the kit header")
        lines += [f'{INDENT}pg_pin ("{name}") {{', f'{INDENT * 2}pg_type : "{kind}";',
                  f'{INDENT * 2}voltage_name : "{name}";', f"{INDENT}}}"]

    # write the signal pins
    capacitances = checker.require(result, "capacitance", "result")
    for name in capacitances:
        if name not in pins:
            checker.fail(f"capacitance is given for {name}, which is not a pin")
    for name in sorted(pins):
        lines += indent_lines(format_pin(name, pins[name], capacitances, power[0], ground[0],
                                         timings[name], limits.get(name, []), header, checker))

    # write the function of a scan cell in test mode
    if "test_cell" in result:
        lines += indent_lines(format_test_cell(result["test_cell"], pins, checker))
    lines.append("}")
    return "\n".join(lines)


def format_test_cell(group, pins, checker):
    """Return the test_cell group: its ff group, and every signal pin with its direction, the
    function of each output and the scan role of each pin that has one."""
    if not isinstance(group, dict):
        checker.fail("test_cell is not a mapping")
    storage = checker.require(group, "ff", "test_cell")
    types = checker.require(group, "signal_type", "test_cell")
    if not isinstance(types, dict) or not types:
        checker.fail("test_cell signal_type is not a mapping of pins to signal types")
    for name, kind in types.items():
        if name not in pins:
            checker.fail(f"test_cell gives a signal_type for {name}, which is not a pin")
        if kind not in SIGNAL_TYPES:
            checker.fail(f"test_cell signal_type of {name} is {kind!r}, not one of {', '.join(SIGNAL_TYPES)}")
    lines = ["test_cell () {"]
    lines += indent_lines(format_storage("ff", storage, checker))
    for name in sorted(pins):
        pin = pins[name]
        lines.append(f'{INDENT}pin ("{name}") {{')
        lines.append(f'{INDENT * 2}direction : "{pin["direction"]}";')
        if pin["direction"] in ("output", "inout"):
            if not isinstance(pin.get("function"), str):
                checker.fail(f"test_cell output {name} has no function")
            lines.append(f'{INDENT * 2}function : "{pin["function"]}";')
        if name in types:
            lines.append(f'{INDENT * 2}signal_type : "{types[name]}";')
        lines.append(f"{INDENT}}}")
    lines.append("}")
    return lines


def format_storage(storage, group, checker):
    """Return the ff or latch group lines."""
    names = checker.require(group, "names", storage)
    if not isinstance(names, list) or len(names) != 2 or not all(isinstance(name, str) for name in names):
        checker.fail(f"{storage} names must be two strings ({names!r})")
    for key in STORAGE_NEEDED[storage]:
        checker.require(group, key, storage)
    lines = [f'{storage} ("{names[0]}", "{names[1]}") {{']
    for key, value in group.items():
        if key == "names":
            continue
        if key not in STORAGE_ATTRIBUTES[storage]:
            checker.fail(f"{storage} has the attribute {key}, not one of {', '.join(STORAGE_ATTRIBUTES[storage])}")
        if not isinstance(value, str):
            checker.fail(f"{storage} {key} is not a string ({value!r})")
        lines.append(f'{INDENT}{key} : "{value}";')

    # the state with clear and preset both asserted exists only when both do
    for key in ("clear_preset_var1", "clear_preset_var2"):
        if key not in group:
            continue
        if "clear" not in group or "preset" not in group:
            checker.fail(f"{storage} gives {key} without both clear and preset")
        if group[key] not in CLEAR_PRESET_VALUES:
            checker.fail(f"{storage} {key} is {group[key]!r}, not one of {', '.join(CLEAR_PRESET_VALUES)}")
    lines.append("}")
    return lines


def format_pin(name, pin, capacitances, power, ground, timings, limits, header, checker):
    """Return the lines of one signal pin."""
    direction = checker.require(pin, "direction", f"pin {name}")
    if direction not in ("input", "output", "inout"):
        checker.fail(f"pin {name} has direction {direction!r}")
    lines = [f'pin ("{name}") {{', f'{INDENT}direction : "{direction}";']
    if pin.get("clock"):
        lines.append(f'{INDENT}clock : "true";')

    # write the input capacitance
    if direction in ("input", "inout"):
        capacitance = checker.require(capacitances, name, "capacitance")
        rise = checker.number(checker.require(capacitance, "rise", f"capacitance of {name}"),
                              f"rise capacitance of {name}") / header.capacitance_unit
        fall = checker.number(checker.require(capacitance, "fall", f"capacitance of {name}"),
                              f"fall capacitance of {name}") / header.capacitance_unit
        lines += [f"{INDENT}capacitance : {number_text((rise + fall) / 2)};",
                  f"{INDENT}rise_capacitance : {number_text(rise)};",
                  f"{INDENT}fall_capacitance : {number_text(fall)};"]

    lines += [f"{INDENT}{line}" for line in limits]

    if "function" in pin:
        if not isinstance(pin["function"], str):
            checker.fail(f"pin {name} has function {pin['function']!r}")
        lines.append(f'{INDENT}function : "{pin["function"]}";')
    lines += [f'{INDENT}related_power_pin : "{power}";', f'{INDENT}related_ground_pin : "{ground}";']
    for timing in timings:
        lines += indent_lines(timing.splitlines())
    lines.append("}")
    return lines


def format_delay(arc, where, result, header, checker, templates, left_out):
    """Return the timing group of one delay arc, or None when it is left out."""
    pin = checker.require(arc, "pin", where)
    related = checker.require(arc, "related_pin", where)
    timing_type = checker.require(arc, "timing_type", where)
    where = f"delay of {pin} from {related} ({timing_type})"
    check_pins(result, pin, related, "output", where, checker)
    if arc_failed(arc, where, checker):
        left_out.append(LeftOut(result["cell"], result["corner"], pin, related, timing_type,
                                "delay", arc["error"]))
        return None
    sense = checker.require(arc, "timing_sense", where)

    # pick the tables it carries
    if timing_type in EDGE_TIMING_TYPES:
        kinds = DELAY_KINDS
    else:
        kinds = [kind for kind in DELAY_KINDS if kind in arc]
        for cell_kind, transition_kind in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if (cell_kind in arc) != (transition_kind in arc):
                checker.fail(f"{where} gives only one of {cell_kind} and {transition_kind}")
        if not kinds:
            checker.fail(f"{where} has no delay table")

    # convert the grid
    index_1 = [value / header.time_unit for value in checker.index(checker.require(arc, "index_1", where),
                                                                   f"{where} index_1")]
    index_2 = [value / header.capacitance_unit
               for value in checker.index(checker.require(arc, "index_2", where), f"{where} index_2")]
    template = add_template(templates, "delay", ("input_net_transition", "total_output_net_capacitance"),
                            index_1, index_2)

    lines = ["timing () {", f'{INDENT}related_pin : "{related}";', f'{INDENT}timing_type : "{timing_type}";',
             f'{INDENT}timing_sense : "{sense}";']
    for kind in kinds:
        grid = checker.grid(checker.require(arc, kind, where), len(index_1), len(index_2), f"{where} {kind}")
        grid = [[value / header.time_unit for value in row] for row in grid]
        lines += indent_lines(format_table(kind, template, index_1, index_2, grid))
    lines.append("}")
    return "\n".join(lines)


def format_constraints(result, header, checker, templates, left_out):
    """Yield the timing group text and constrained pin of each constraint pair."""
    groups = {}
    for number, arc in enumerate(checker.require(result, "constraints", "result")):
        where = f"constraint {number}"
        pin = checker.require(arc, "pin", where)
        related = checker.require(arc, "related_pin", where)
        timing_type = checker.require(arc, "timing_type", where)
        kind = checker.require(arc, "kind", where)
        where = f"{kind} of {pin} against {related} ({timing_type})"
        check_pins(result, pin, related, "input", where, checker)
        if kind not in CONSTRAINT_KINDS:
            checker.fail(f"{where} has kind {kind!r}, not one of {', '.join(CONSTRAINT_KINDS)}")
        group = groups.setdefault((pin, related, timing_type), {})
        if kind in group:
            checker.fail(f"{where} is given twice")
        group[kind] = arc
        if arc_failed(arc, where, checker):
            left_out.append(LeftOut(result["cell"], result["corner"], pin, related, timing_type,
                                    kind, arc["error"]))
            group[kind] = None

    for (pin, related, timing_type), group in groups.items():
        arcs = {kind: arc for kind, arc in group.items() if arc is not None}
        if not arcs:
            continue
        where = f"constraint of {pin} against {related} ({timing_type})"

        # check the pair agrees on the degrade
        degrades = {arc.get("degrade_pct") for arc in arcs.values()}
        if len(degrades) != 1:
            checker.fail(f"{where} gives different degrade_pct values {sorted(map(str, degrades))}")
        degrade = degrades.pop()

        lines = ["timing () {", f'{INDENT}related_pin : "{related}";', f'{INDENT}timing_type : "{timing_type}";']
        if degrade is not None:
            lines.append(f"{INDENT}violation_delay_degrade_pct : "
                         f"{number_text(checker.number(degrade, f'{where} degrade_pct'))};")
        for kind in CONSTRAINT_KINDS:
            if kind not in arcs:
                continue
            arc = arcs[kind]
            index_1 = [value / header.time_unit for value in
                       checker.index(checker.require(arc, "index_1", where), f"{where} {kind} index_1")]
            index_2 = [value / header.time_unit for value in
                       checker.index(checker.require(arc, "index_2", where), f"{where} {kind} index_2")]
            grid = checker.grid(checker.require(arc, "values", where), len(index_1), len(index_2),
                                f"{where} {kind} values")
            grid = [[value / header.time_unit for value in row] for row in grid]
            template = add_template(templates, "constraint",
                                    ("related_pin_transition", "constrained_pin_transition"), index_1, index_2)
            lines += indent_lines(format_table(kind, template, index_1, index_2, grid))
        lines.append("}")
        yield "\n".join(lines), pin


def max_transitions(result, header):
    """Return the max_transition of every input pin, in the library's time unit.

    The limit is the kit's default_max_transition, capped by the last transition index of every
    written table of the pin: index_1 of a delay arc or constraint that it is the related pin of,
    and index_2 of a constraint on the pin itself. STA extrapolates a table past its last index
    without a message, so a transition beyond it must be reported as a violation. A pin without a
    written table gets the kit value alone. Call it after the arcs have been checked.
    """
    unit = header.time_unit
    limits = {name: [header.max_transition / unit] for name, pin in result["pins"].items()
              if pin.get("direction") in ("input", "inout")}
    for arc in written_arcs(result["delays"]):
        if arc["related_pin"] in limits:
            limits[arc["related_pin"]].append(arc["index_1"][-1] / unit)
    for arc in written_arcs(result["constraints"]):
        if arc["related_pin"] in limits:
            limits[arc["related_pin"]].append(arc["index_1"][-1] / unit)
        if arc["pin"] in limits:
            limits[arc["pin"]].append(arc["index_2"][-1] / unit)
    return {name: written(min(values)) for name, values in limits.items()}


def max_capacitances(result, header, transition_limits, checker):
    """Return the max_capacitance of every output with a written delay arc, in the load unit.

    The limit of an output is the least over its written delay arcs of capacitance_limit, taken on
    the tables as written, with the kit's default_max_transition as the limit of the output's own
    transition. An output whose every delay arc was left out gets no max_capacitance, because no
    measured table is left to take it from. Call it after the arcs have been checked.
    """
    time_unit, load_unit = header.time_unit, header.capacitance_unit
    limit = written(header.max_transition / time_unit)
    limits = {}
    for arc in written_arcs(result["delays"]):
        pin, related = arc["pin"], arc["related_pin"]
        where = f"max_capacitance of {pin} from the delay of {pin} from {related} ({arc['timing_type']})"
        tables = {kind: [[written(value / time_unit) for value in row] for row in arc[kind]]
                  for kind in ("rise_transition", "fall_transition") if kind in arc}
        transitions = [written(value / time_unit) for value in arc["index_1"]]
        loads = [written(value / load_unit) for value in arc["index_2"]]
        value = capacitance_limit(transitions, loads, tables, transition_limits.get(related, limit),
                                  limit, checker, where)
        limits[pin] = min(limits.get(pin, value), value)
    return limits


def capacitance_limit(transitions, loads, tables, related_limit, limit, checker, where):
    """Return the least load at which an output transition table reaches limit.

    The rows are every input transition up to the related pin's max_transition, and the row at
    that max_transition, interpolated linearly between its neighbours. A larger input transition
    already breaks the related pin's own limit, and within the rows that remain the worst case lies
    on one of them, because STA interpolates linearly between rows. Along each row the load is
    interpolated linearly, as STA reads the table, so the result is never past the last load index,
    and a row that never reaches the limit gives the last load index. A row that already exceeds
    the limit at the first load index is an error, because any limit below it would be unmeasured.
    """
    within = min(max(related_limit, transitions[0]), transitions[-1])
    least = loads[-1]
    for kind, grid in tables.items():
        rows = [(f"row {index:g}", row) for index, row in zip(transitions, grid) if index <= within]
        rows.append((f"row {within:g}", [float(numpy.interp(within, transitions, column))
                                         for column in zip(*grid)]))
        for name, row in rows:
            if row[0] > limit:
                checker.fail(f"{where}: the {kind} {name} is {row[0]:g} at the first load index "
                             f"{loads[0]:g}, above the limit {limit:g}")
            for column, value in enumerate(row):
                if value >= limit:
                    crossing = loads[0]
                    if column > 0:
                        fraction = (limit - row[column - 1]) / (value - row[column - 1])
                        crossing = loads[column - 1] + fraction * (loads[column] - loads[column - 1])
                    least = min(least, crossing)
                    break
    return least


def written_arcs(arcs):
    """Return the arcs that a library writes."""
    return [arc for arc in arcs if arc.get("status") == "ok"]


def written(value):
    """Return a number as the library text gives it."""
    return float(number_text(value))


def check_pins(result, pin, related, direction, where, checker):
    """Check that both pins of an arc exist and the first has the direction."""
    pins = result["pins"]
    for name in (pin, related):
        if name not in pins:
            checker.fail(f"{where} names pin {name}, which is not among the pins")
    if pins[pin].get("direction") not in (direction, "inout"):
        checker.fail(f"{where} sits on pin {pin}, which is not an {direction}")


def arc_failed(arc, where, checker):
    """Tell whether an arc ended in an error."""
    status = checker.require(arc, "status", where)
    if status == "error":
        if not isinstance(checker.require(arc, "error", where), str):
            checker.fail(f"{where} has an error that is not a string")
        return True
    if status != "ok":
        checker.fail(f"{where} has status {status!r}, not ok or error")
    return False


def add_template(templates, role, variables, index_1, index_2):
    """Return the name of a template for the grid, adding it when new."""
    index_texts = [index_text(index_1), index_text(index_2)]

    # name it by its contents so that equal grids of different cells share one template
    digest = hashlib.sha1("\n".join(list(variables) + index_texts).encode()).hexdigest()[:8]
    name = f"itwin_{role}_{len(index_1)}x{len(index_2)}_{digest}"
    templates[name] = "\n".join([
        f'lu_table_template ("{name}") {{',
        f'{INDENT}variable_1 : "{variables[0]}";',
        f'{INDENT}variable_2 : "{variables[1]}";',
        f'{INDENT}index_1 ("{index_texts[0]}");',
        f'{INDENT}index_2 ("{index_texts[1]}");',
        "}"])
    return name


def format_table(kind, template, index_1, index_2, grid):
    """Return the lines of one two-axis table."""
    rows = [f'"{index_text(row)}"' for row in grid]
    lines = [f'{kind} ("{template}") {{', f'{INDENT}index_1 ("{index_text(index_1)}");',
             f'{INDENT}index_2 ("{index_text(index_2)}");']
    if len(rows) == 1:
        lines.append(f"{INDENT}values ({rows[0]});")
    else:
        lines.append(f"{INDENT}values ({rows[0]}, \\")
        lines += [f"{INDENT * 2}{row}, \\" for row in rows[1:-1]]
        lines.append(f"{INDENT * 2}{rows[-1]});")
    lines.append("}")
    return lines


def number_text(value):
    """Format a number with seven significant digits and no exponent."""
    text = numpy.format_float_positional(value, precision=7, unique=False, fractional=False, trim="-")
    return "0" if text == "-0" else text


def index_text(values):
    """Format a list of numbers for an index or values row."""
    return ", ".join(number_text(value) for value in values)


def header_statements(header, checker):
    """Return the kit header statements that a written library keeps."""
    library, statements = split_library(header.text, f"kit header of {header.library}")
    kept = []
    for statement in statements:
        keep = statement.name in HEADER_ATTRIBUTES
        keep |= statement.name in ("operating_conditions", "voltage_map")
        keep |= statement.name == "define" and statement.argument == "violation_delay_degrade_pct"
        if keep:
            kept.append(statement)

    # check nothing needed is missing
    names = {statement.name for statement in kept}
    needed = [name for name in HEADER_ATTRIBUTES if name not in OPTIONAL_HEADER_ATTRIBUTES]
    needed += ["operating_conditions", "voltage_map"]
    missing = [name for name in needed if name not in names]
    if missing:
        checker.fail(f"the kit header of {header.library} lacks {', '.join(missing)}")
    return sorted(kept, key=statements.index)


def split_library(text, source):
    """Return the library name and the statements of its body."""
    match = re.match(r'library\s*\(\s*"?([^")]*?)"?\s*\)\s*\{', skip_comments(text))
    if not match:
        raise LibertyError(f"{source} has no library group")
    body = skip_comments(text)[match.end():]
    statements = []
    start = 0
    depth = 0
    for position, character in structure(body, source):
        if character == "{":
            depth += 1
        elif character == "}" and depth == 0:
            break
        elif character == "}" or (character == ";" and depth == 0):
            if character == "}":
                depth -= 1
            if depth == 0:
                statement = make_statement(body, start, position + 1)
                if statement:
                    statements.append(statement)
                start = position + 1
    return match.group(1), statements


def structure(text, source):
    """Yield the positions of braces and semicolons outside strings and comments."""
    position = 0
    length = len(text)
    while position < length:
        character = text[position]
        if text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{source} has a comment that is never closed")
            position = end + 2
            continue
        if character == '"':
            position += 1
            while position < length and text[position] != '"':
                position += 2 if text[position] == "\\" else 1
            if position >= length:
                raise LibertyError(f"{source} has a string that is never closed")
        elif character in "{};":
            yield position, character
        position += 1


def make_statement(body, start, end):
    """Return the statement between two positions without its leading comments."""
    text = skip_comments(body[start:end])
    if not text or text == ";":
        return None
    offset = end - len(text)

    # drop the indentation the first line had from the lines below it
    column = offset - (body.rfind("\n", 0, offset) + 1)
    lines = text.splitlines()
    lines[1:] = [line[column:] if line[:column].strip() == "" else line.lstrip() for line in lines[1:]]
    match = re.match(r'([A-Za-z_]\w*)\s*(?:\(\s*"?([^",)]*)"?)?', text)
    return Statement(match.group(1) if match else "", (match.group(2) or "").strip() if match else "",
                     "\n".join(lines))


def skip_comments(text):
    """Return text without the white space and comments that lead it."""
    text = text.lstrip()
    while text.startswith("/*") and "*/" in text:
        text = text[text.index("*/") + 2:].lstrip()
    return text


def is_own_template(statement):
    """Tell whether a statement is a template written by itwin."""
    return statement.name == "lu_table_template" and statement.argument.startswith("itwin_")


def describe_cell(result, checker):
    """Return the comment lines that name a cell and its run."""
    run = checker.require(result, "run", "result")
    for key in ("commit", "started", "finished", "cores"):
        checker.require(run, key, "run")
    lines = [f"Cell {result['cell']} at corner {result['corner']} from the {result['netlist']} netlist",
             f"Run: commit {run['commit']}, started {run['started']}, finished {run['finished']}, "
             f"{run['cores']} cores"]
    if "command" in run:
        lines.append(f"Run command: {run['command']}")
    return "\n".join(lines)


# what the setup and hold tables hold, the same in every written library
HISTORY_NOTE = (
    " * Setup and hold are the independent values, each searched with the other data edge at F after a",
    " * priming clock edge, and the most restrictive over every relaxed distance from F outward. Each hold",
    " * is the larger of two searches: with the setup edge after the opposite clock edge, and with it",
    " * before that edge, which then comes F before the capturing edge. Where the cell remembers the",
    " * data's last edge, the study report of the corner gives the history band.",
)


def comment_block(command, descriptions):
    """Return the comment that opens a written file."""
    lines = ["/*", " * Generated by itwin, do not edit.", *HISTORY_NOTE, f" * Command: {comment_text(command)}"]
    for description in descriptions:
        lines += [f" * {comment_text(line)}" for line in description.splitlines()]
    lines.append(" */")
    return "\n".join(lines)


def comment_text(text):
    """Make text safe inside a one-line comment."""
    return " ".join(str(text).replace("*/", "* /").replace("/*", "/ *").split())


def normalise(text):
    """Collapse the white space of a statement for comparison."""
    return " ".join(text.split())


def indent(text):
    """Indent every line of a text by one level."""
    return "\n".join(INDENT + line if line else line for line in text.splitlines())


def indent_lines(lines):
    """Indent a list of lines by one level."""
    return [INDENT + line for line in lines]


def write_text(path, text):
    """Write a file through a temporary name so that readers never see half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    os.replace(temporary, path)

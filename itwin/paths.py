"""Timed register-to-register paths."""

import hashlib
import math
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from itwin import deck, kit, modes, tools
from itwin.cells import SUPPLY_NODES
from itwin.delay import DATA_RAMP
from itwin.job import run_info, setting, timing_type
from itwin.search import search
from itwin.session import Session
from itwin.verify import bound as constraint_bound, degrade_of

TEMPLATE = Path("decks/path.sp")
STA_SCRIPT = Path("sta/path.tcl")
BOUND = 0.10
PART_CLASS = 2
SETTLE = 1.5e-9
STA_DIGITS = 6
CONSISTENCY_STEPS = 2

# The clock period stays near the figure because OpenSTA keeps its times in single precision. One
# float step is 0.06 fs below 1 ns and 1.9 fs at 20 ns, against the consistency limit of 2 fs.
STA_PERIOD = 1.0

# launched value before and after the launch edge, per edge of the launch flop's output
DIRECTIONS = {"rise": (0, 1), "fall": (1, 0)}

# figure of each test, and which of the two directions is the worse
FIGURES = {"setup": ("least_period", max), "hold": ("breaking_skew", min)}
FIGURE_NAMES = {"least_period": "least clock period", "breaking_skew": "hold-breaking skew"}

LAUNCH_NODES = {"clock": "clk_launch", "data": "d_launch", "output": "q_launch"}
CAPTURE_NODES = {"clock": "clk_capture", "data": "q_launch", "output": "q_capture"}
SOURCES = {"clk_launch": "vclk_launch", "clk_capture": "vclk_capture", "d_launch": "vd_launch"}


class PathError(Exception):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PathError(f"{what} is {value!r}, not a number")
    return float(value)


def data_pin(cell):
    if len(cell.constrained) != 1:
        raise PathError(f"{cell.name} has the constrained pins {cell.constrained}; a path needs exactly one")
    return cell.constrained[0]


def instance_nodes(cell, nodes, role):
    """Nodes of one flop in the netlist's port order, with the fixed pins on their own nodes and each
    other output on a node of this flop's own."""
    pins = {cell.clock: nodes["clock"], data_pin(cell): nodes["data"], cell.output: nodes["output"]}
    found = []
    for port in cell.ports:
        if port in SUPPLY_NODES:
            found.append(SUPPLY_NODES[port])
        elif port in pins:
            found.append(pins[port])
        elif port in cell.fixed:
            found.append(port.lower())
        elif port in cell.outputs:
            found.append(f"{port.lower()}_{role}")
        else:
            raise PathError(f"{cell.name}: port {port} is neither the clock, the data pin, an output, "
                            "a supply nor a fixed pin of cells.toml")
    return found


def sta_netlist(cell):
    """Verilog of the two registers of a path, for OpenSTA. The launch register's output drives the
    capture register's data pin, the fixed pins are inputs, and the other outputs are left open."""
    data = data_pin(cell)
    inputs = [cell.clock, data, *sorted(cell.fixed)]
    for port in inputs + [cell.output]:
        if port not in cell.ports:
            raise PathError(f"{cell.name} has no port {port}")

    def instance(name, data_net, output_net):
        nets = {cell.clock: cell.clock, data: data_net, **{pin: pin for pin in cell.fixed},
                cell.output: output_net}
        ports = [f".{port}({nets.get(port, '')})" for port in cell.ports if port not in SUPPLY_NODES]
        return f"  {cell.name} {name} ({', '.join(ports)});"

    return "\n".join([
        f"// Two {cell.short} registers, the launch register's {cell.output} driving the capture register's {data}",
        f"module path ({', '.join(inputs + [cell.output])});",
        *[f"  input {port};" for port in inputs],
        f"  output {cell.output};",
        "  wire launched;", "",
        instance("launch", data, "launched"),
        instance("capture", "launched", cell.output),
        "endmodule", ""])


def build_deck(cell, corner, netlist, template=TEMPLATE):
    """Deck text of two flops of one cell, the launch flop's output on the capture flop's data pin."""
    template = Path(template)
    if not template.exists():
        raise deck.DeckError(f"{template}: no such deck template")
    if not Path(netlist).exists():
        raise deck.DeckError(f"{netlist}: no such netlist")

    # clocks and launch data at 0 V until a probe alters them, fixed pins at their level
    sources = [f"{name} {node} 0 pwl(0 0)" for node, name in SOURCES.items()]
    for pin, level in sorted(cell.fixed.items()):
        sources.append(f"vfixed_{pin.lower()} {pin.lower()} 0 {corner.vdd * level:g}")

    # each output of the capture flop with its load of the constraint tables
    loads = [f"cload {CAPTURE_NODES['output']} 0 {cell.load:.6e}"]
    loads += [f"cload_{pin.lower()} {pin.lower()}_capture 0 {load:.6e}" for pin, load in cell.outputs.items()
              if pin != cell.output]
    return template.read_text().format(
        models=deck.models_file(), process=corner.process, netlist=Path(netlist).resolve(),
        temperature=corner.temperature, vdd=corner.vdd, sources="\n".join(sources),
        launch=" ".join(instance_nodes(cell, LAUNCH_NODES, "launch")),
        capture=" ".join(instance_nodes(cell, CAPTURE_NODES, "capture")), cell=cell.name,
        loads="\n".join(loads))


@dataclass
class PathWindow:
    """Timing of one path probe: the priming edges, then the launch edge and the capture edge."""
    clock_ramp: float
    reach: float
    gap: float
    step: float
    first: float

    @property
    def capture_priming(self):
        return self.first + 2 * self.gap

    @property
    def old(self):
        return self.first + 4 * self.gap

    @property
    def launch(self):
        return self.first + 6 * self.gap + self.reach

    @property
    def stop(self):
        return self.launch + self.reach + self.gap


def path_window(electrical, clock_transition, reach, clock_edge="rise"):
    """Window for capture edges within reach of the launch edge."""
    clock_ramp = electrical.full_ramp(clock_transition, "rise")
    gap = SETTLE + clock_ramp
    step = min(2.5e-12, max(1e-12, min(clock_ramp, DATA_RAMP) / 8))
    idle, active = (0.0, 1.0) if clock_edge == "rise" else (1.0, 0.0)
    fraction = (electrical.input_threshold[clock_edge] - idle) / (active - idle)
    return PathWindow(clock_ramp, reach, gap, step, 0.05e-9 + fraction * clock_ramp)


def clock_edges(electrical, window, clock_edge, actives):
    """PWL points of a clock with an active edge at each time and the idle edge one gap after each
    but the last; times are threshold crossings."""
    vdd = electrical.vdd
    idle, active = (0.0, vdd) if clock_edge == "rise" else (vdd, 0.0)
    back = "fall" if clock_edge == "rise" else "rise"
    ramps = []
    for index, crossing in enumerate(actives):
        ramps.append(deck.ramp(crossing, window.clock_ramp, idle, active, electrical.input_level(clock_edge)))
        if index < len(actives) - 1:
            ramps.append(deck.ramp(crossing + window.gap, window.clock_ramp, active, idle,
                                   electrical.input_level(back)))
    return deck.pwl(idle, ramps)


@dataclass
class PathOutcome(modes.Outcome):
    launch: float = None
    launch_transition: float = None


class PathProbe:
    """One transient run of the path at one capture skew, judged at the capture flop's output."""

    def __init__(self, session, cell, electrical, degrade, clock_transition, integrator=deck.PRODUCTION):
        self.session = session
        self.cell = cell
        self.electrical = electrical
        self.degrade = degrade
        self.clock_transition = clock_transition
        self.integrator = integrator
        self.count = 0
        self.window = None

    def configure(self, reach):
        self.window = path_window(self.electrical, self.clock_transition, reach, self.cell.clock_edge)

    def stimulus(self, test, direction, skew):
        """Sources of one probe, the times of the launch and capture edges and the captured value.

        In the setup test the capture flop is primed with the old value and captures the new one.
        In the hold test it is primed with the new value and captures the old one.
        """
        if test not in FIGURES:
            raise PathError(f"unknown test {test!r}")
        if direction not in DIRECTIONS:
            raise PathError(f"unknown direction {direction!r}")
        window, electrical = self.window, self.electrical
        if abs(skew) > window.reach:
            raise deck.DeckError(f"capture skew {skew * 1e12:.1f} ps is outside the window's reach "
                                 f"of {window.reach * 1e12:.1f} ps")
        old, new = DIRECTIONS[direction]
        primed = old if test == "setup" else new
        vdd = electrical.vdd
        edge = self.cell.clock_edge
        t_capture = window.launch + skew
        launch_clock = clock_edges(electrical, window, edge, [window.first, window.old, window.launch])
        capture_clock = clock_edges(electrical, window, edge, [window.capture_priming, t_capture])

        # launch data: the primed value, then the old one, then the new one, each moved between edges
        levels = [primed, old, new]
        moves = [window.first + 1.5 * window.gap, window.old + 1.5 * window.gap]
        ramps = []
        for before, after, at in zip(levels, levels[1:], moves):
            if before != after:
                swing = "rise" if after > before else "fall"
                ramps.append(deck.ramp(at, DATA_RAMP, before * vdd, after * vdd,
                                       electrical.input_level(swing)))
        data = deck.pwl(primed * vdd, ramps)
        sources = {SOURCES["clk_launch"]: launch_clock, SOURCES["clk_capture"]: capture_clock,
                   SOURCES["d_launch"]: data}
        captured = new if test == "setup" else old
        return sources, window.launch, t_capture, captured

    def measure(self, test, direction, skew):
        """Run one probe; the outcome at the capture flop, without a criterion, and the launch delay."""
        sources, t_launch, t_capture, captured = self.stimulus(test, direction, skew)
        electrical, window = self.electrical, self.window
        where = f"{self.cell.short} path {test} {direction} at {skew * 1e12:.2f} ps"
        self.count += 1
        commands = deck.transient(sources, window.step, window.stop, self.integrator)
        outcome = modes.judge(self.session, electrical, self.degrade, CAPTURE_NODES["output"], captured,
                              t_capture, window, commands, where)

        # the launch flop must have launched the new value at the launch edge
        old, new = DIRECTIONS[direction]
        vdd = electrical.vdd
        band = self.degrade * vdd
        node = LAUNCH_NODES["output"]
        at = deck.time_text
        lower, upper = (electrical.slew_lower[direction] * vdd, electrical.slew_upper[direction] * vdd)
        values = self.session.measure("\n".join([
            f"meas tran lstart find v({node}) at={at(t_launch)}",
            f"meas tran lend find v({node}) at={at(window.stop - window.step)}",
        ]), ["lstart", "lend"])
        if abs(values["lstart"] - old * vdd) > band or abs(values["lend"] - new * vdd) > band:
            raise modes.ProbeError(f"{where}: the launch flop's output is {values['lstart']:.3f} V at the "
                                   f"launch edge and {values['lend']:.3f} V at the end, not {old * vdd:.2f} V "
                                   f"and then {new * vdd:.2f} V")
        times = self.session.measure("\n".join([
            f"meas tran tlaunch trig at={at(t_launch)} targ v({node}) "
            f"val={electrical.output_level(direction):.6g} cross=last",
            f"meas tran tlower when v({node})={lower:.6g} cross=last",
            f"meas tran tupper when v({node})={upper:.6g} cross=last",
        ]), ["tlaunch", "tlower", "tupper"])
        transition = abs(times["tupper"] - times["tlower"]) / electrical.slew_derate
        return PathOutcome(outcome.passed, outcome.reason, outcome.delay, launch=times["tlaunch"],
                           launch_transition=transition)

    def passes(self, test, direction, skew, reference):
        outcome = self.measure(test, direction, skew)
        if outcome.passed and outcome.delay > (1 + self.degrade) * reference:
            outcome.passed, outcome.reason = False, "pushout"
        return outcome


def skew_of(test, margin, launch):
    """Capture skew at which the launched value arrives margin before (setup) or after (hold) the
    capture edge."""
    return launch + margin if test == "setup" else launch - margin


def relax(probe, test, direction, launch, where):
    """Capture skew at which a further doubling of the margin at D moves the capture flop's
    clock-to-output by less than 0.05 ps, with its outcome and the probes spent."""
    clock_ramp = probe.electrical.full_ramp(probe.clock_transition, probe.cell.clock_edge)
    margin, previous, count = max(modes.RELAX_START, 0.5 * clock_ramp), None, 0
    for _ in range(modes.RELAX_DOUBLINGS + 1):
        skew = skew_of(test, margin, launch)
        probe.configure(abs(skew))
        outcome = probe.measure(test, direction, skew)
        count += 1
        if not outcome.passed:
            raise modes.ProbeError(f"{where}: fails with the launched value {margin * 1e12:.0f} ps "
                                   f"clear of the capture edge ({outcome.reason})")
        if previous is not None and abs(outcome.delay - previous[1].delay) < modes.RELAX_TOLERANCE:
            return previous[0], previous[1], count
        previous = (skew, outcome)
        margin *= 2
    raise modes.ProbeError(f"{where}: the capture delay still moves after {modes.RELAX_DOUBLINGS} "
                           f"doublings of the margin, to {margin * 1e12:.0f} ps")


def path_search(probe, test, direction, launch, where):
    """Least passing period (setup) or greatest passing skew (hold) of one direction, from its
    relaxed reference down to a capture edge that meets the launched value on the wrong side."""
    started, start = time.monotonic(), probe.count
    relaxed, first, relax_probes = relax(probe, test, direction, launch, where)

    # The hold search runs on the negated skew, so that larger values pass in both tests. Its failing
    # end places the capture edge one clock ramp on the wrong side of the launched value.
    sign = 1.0 if test == "setup" else -1.0
    margin = max(modes.RELAX_START, probe.window.clock_ramp)
    passing = sign * relaxed
    failing = sign * skew_of(test, -margin, first.launch)
    width = passing - failing
    probe.configure(max(abs(passing), abs(failing) + width))

    # t0 again in the window of the search
    reference = probe.measure(test, direction, relaxed)
    if not reference.passed:
        raise modes.ProbeError(f"{where}: the reference probe at {relaxed * 1e12:.1f} ps fails "
                               f"({reference.reason})")
    trace = []

    def passes(value):
        outcome = probe.passes(test, direction, sign * value, reference.delay)
        trace.append([sign * value, outcome.reason, outcome.delay, outcome.launch, outcome.launch_transition])
        return outcome.passed

    found = search(passes, failing, passing, known={passing: True}, where=where)
    value = sign * found.result
    at_value = next((step for step in reversed(trace) if step[0] == value), None)
    return {"test": test, "direction": direction, "value": value, "reference": reference.delay,
            "relaxed": relaxed, "reach": probe.window.reach,
            "launch": at_value[3] if at_value else reference.launch,
            "launch_transition": at_value[4] if at_value else reference.launch_transition,
            "reference_launch": reference.launch, "reference_launch_transition": reference.launch_transition,
            "relax_probes": relax_probes, "probes": probe.count - start,
            "seconds": round(time.monotonic() - started, 2), "trace": trace}


def worst(results, test):
    """The direction that gives the figure of a test: the largest least period, the least breaking
    skew."""
    _, pick = FIGURES[test]
    found = [entry for entry in results if entry.get("test") == test]
    directions = sorted(entry.get("direction") for entry in found)
    if directions != sorted(DIRECTIONS):
        raise PathError(f"the {test} test has the directions {directions}, expected {sorted(DIRECTIONS)}")
    values = {entry["direction"]: number(entry.get("value"), f"the {test} value of {entry['direction']}")
              for entry in found}
    chosen = pick(values, key=lambda direction: (values[direction], direction))
    return chosen, values[chosen]


def figures(results):
    """Least clock period and hold-breaking skew, each with the direction that gives it."""
    found = {}
    for test, (figure, _) in FIGURES.items():
        direction, value = worst(results, test)
        found[figure] = {"value": value, "direction": direction}
    return found


def compare(simulated, timed, bound=BOUND):
    """Each figure of OpenSTA against ngspice, within bound of the ngspice value."""
    rows = {}
    for figure in FIGURE_NAMES:
        if figure not in simulated or figure not in timed:
            raise PathError(f"the {FIGURE_NAMES[figure]} is missing from "
                            f"{'ngspice' if figure not in simulated else 'OpenSTA'}")
        reference = number(simulated[figure]["value"], f"the ngspice {FIGURE_NAMES[figure]}")
        value = number(timed[figure]["value"], f"the OpenSTA {FIGURE_NAMES[figure]}")
        difference = value - reference
        limit = bound * abs(reference)
        rows[figure] = {"ngspice": reference, "sta": value, "difference": difference,
                        "percent": 100 * difference / reference if reference else math.inf,
                        "limit": limit, "passed": abs(difference) <= limit}
    return rows


def part_limit(part):
    """2B of an ngspice constraint part: 4 ps within 40 ps of zero, 6 ps above 60 ps."""
    return PART_CLASS * constraint_bound(part)


def compare_edges(simulated, timed, bound=BOUND):
    """Each edge of each test, OpenSTA against ngspice within bound, and its constraint part
    within 2B.

    The constraint part is the figure less the launch delay of its own side (the least period less
    the launch delay, or the launch delay less the breaking skew), against the library constraint
    that OpenSTA looked up. A whole edge is mostly the launch clock-to-Q, so 10% of it passes a
    library whose rise and fall tables are swapped, and the part is held to a bound of its own.
    """
    found = {(entry.get("test"), entry.get("direction")): entry for entry in timed}
    rows = []
    for entry in simulated:
        key = (entry.get("test"), entry.get("direction"))
        if key not in found:
            raise PathError(f"OpenSTA reported no {key[0]} path of the {key[1]} direction")
        name = f"{key[0]} {key[1]}"
        reference = number(entry.get("value"), f"the ngspice {name} value")
        value = number(found[key].get("value"), f"the OpenSTA {name} value")
        launch = number(entry.get("launch"), f"the ngspice {name} launch delay")
        constraint = number(found[key].get("constraint"), f"the OpenSTA {name} library constraint")
        part = reference - launch if key[0] == "setup" else launch - reference
        difference = value - reference
        limit = bound * abs(reference)
        rows.append({"test": key[0], "direction": key[1], "ngspice": reference, "sta": value,
                     "difference": difference, "percent": 100 * difference / reference if reference else math.inf,
                     "limit": limit, "passed": abs(difference) <= limit,
                     "constraint_ngspice": part, "constraint_library": constraint,
                     "constraint_difference": constraint - part, "constraint_limit": part_limit(part),
                     "constraint_passed": abs(constraint - part) <= part_limit(part)})
    if len(rows) != len(FIGURES) * len(DIRECTIONS):
        raise PathError(f"{len(rows)} edges were simulated, not {len(FIGURES) * len(DIRECTIONS)}")
    return rows


def judge(simulated, timed):
    """Figures, their comparison and every edge of one path, ngspice against OpenSTA."""
    found = {"figures": {"ngspice": figures(simulated), "sta": figures(timed)}}
    found["comparison"] = compare(found["figures"]["ngspice"], found["figures"]["sta"])
    found["edges"] = compare_edges(simulated, timed)
    return found


def misses(result):
    """Every check of a judged path that missed its bound, one line each."""
    for key, count in (("comparison", len(FIGURES)), ("edges", len(FIGURES) * len(DIRECTIONS))):
        if len(result.get(key, [])) != count:
            raise PathError(f"the path result has {len(result.get(key, []))} {key} rows, not {count}")
    found = []
    for figure, row in result["comparison"].items():
        if not row["passed"]:
            found.append(f"the OpenSTA {FIGURE_NAMES[figure]} misses ngspice by {row['percent']:+.2f}%, "
                         f"bound {BOUND * 100:g}%")
    for row in result["edges"]:
        if not row["passed"]:
            found.append(f"the OpenSTA {row['test']} path of the {row['direction']} edge misses ngspice by "
                         f"{row['percent']:+.2f}%, bound {BOUND * 100:g}%")
        if "constraint_passed" not in row:
            raise PathError(f"the {row['test']} {row['direction']} edge has no judged constraint part")
        if not row["constraint_passed"]:
            found.append(f"the library {row['test']} time of the {row['direction']} edge misses the ngspice "
                         f"constraint part by {row['constraint_difference'] * 1e12:+.2f} ps, bound "
                         f"{row['constraint_limit'] * 1e12:.2f} ps")
    return found


# OpenSTA side

def library_cell(path, corner, cell):
    """The cell of a written library, which must hold every table that the path needs."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"the written library {path} is missing")
    library = kit.read_kit(corner, [cell.name], path=path, design_rules=False)
    written = library.cell(cell.name)
    pin = data_pin(cell)
    missing = []
    for check in ("setup", "hold"):
        for kind in kit.CONSTRAINT_KINDS:
            if len(written.tables(pin, cell.clock, timing_type(cell, check), kind)) != 1:
                missing.append(f"{timing_type(cell, check)} {kind} of {pin}")
    edge = "rising_edge" if cell.clock_edge == "rise" else "falling_edge"
    for kind in kit.DELAY_KINDS:
        if len(written.tables(cell.output, cell.clock, edge, kind)) != 1:
            missing.append(f"{edge} {kind} of {cell.output}")
    if missing:
        raise PathError(f"{path} lacks the table{'s' if len(missing) > 1 else ''} {', '.join(missing)} "
                        f"of {cell.name}, so the path cannot be timed")
    return library


STA_ROW = re.compile(r"^((?:-?\d+\.\d+\s+)+)(?:([v^])\s+)?([^\d\s.+-].*)$")
STA_HEADINGS = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.+)$")
STA_COLUMNS = re.compile(r"^(Slew\s+)?Delay\s+Time\s+Description$")
STA_REPORTS = [f"itwin: {test} {direction}" for test in FIGURES for direction in DIRECTIONS]


def parse_sta(text, period):
    """Arrival, library constraint, slack and launch slew of each report of sta/path.tcl; every line
    between the first report and the end must be read."""
    lines = [line.strip() for line in text.splitlines()]
    if "itwin: end" not in lines:
        raise PathError("OpenSTA did not reach the end of sta/path.tcl")
    begin = next((index for index, line in enumerate(lines) if line in STA_REPORTS), None)
    if begin is None:
        raise PathError("OpenSTA printed no path report")
    reports, current = {}, None
    for line in lines[begin:lines.index("itwin: end")]:
        if line in STA_REPORTS:
            _, test, direction = line.split()
            if (test, direction) in reports:
                raise PathError(f"OpenSTA printed the {test} {direction} report twice")
            current = reports[(test, direction)] = {"test": test, "direction": direction, "rows": []}
            continue
        if not line or STA_COLUMNS.match(line) or set(line) == {"-"}:
            continue
        heading = STA_HEADINGS.match(line)
        row = STA_ROW.match(line)
        if heading:
            current[heading.group(1)] = heading.group(2)
        elif row:
            current["rows"].append(([float(value) for value in row.group(1).split()], row.group(2),
                                    row.group(3)))
        else:
            raise PathError(f"unparsed line of OpenSTA: {line!r}")
    found = [_report(reports.get((test, direction)), test, direction, period)
             for test in FIGURES for direction in DIRECTIONS]
    return found


def _report(report, test, direction, period):
    where = f"the OpenSTA {test} report of the {direction} direction"
    if report is None:
        raise PathError(f"{where} is missing")
    for name, wanted in (("Startpoint", "launch"), ("Endpoint", "capture"),
                         ("Path Type", "max" if test == "setup" else "min")):
        if report.get(name, "").split(" ")[0] != wanted:
            raise PathError(f"{where} has the {name.lower()} {report.get(name)!r}, expected {wanted}")

    def row(description, count, mark=None):
        found = [(values, edge) for values, edge, text in report["rows"]
                 if text == description or text.startswith(description + " (")]
        if not found:
            raise PathError(f"{where} has no row {description!r}")
        values, edge = found[0]
        if len(values) != count:
            raise PathError(f"{where} has {len(values)} numbers in the row {description!r}, expected {count}")
        if mark is not None and edge != mark:
            raise PathError(f"{where} has the edge {edge!r} at {description}, expected {mark!r}")
        return values

    # the launch edge is at 0 for a rising clock and half a period on for a falling one
    edges = [values for values, _, text in report["rows"] if re.fullmatch(r"clock \S+ \((rise|fall) edge\)", text)]
    if not edges:
        raise PathError(f"{where} has no clock edge row")
    launch_edge = edges[0][-1]

    check = "setup" if test == "setup" else "hold"
    arrival = row("data arrival time", 1)[0] - launch_edge
    constraint = row(f"library {check} time", 2)[0]
    slack_rows = [(values, text) for values, _, text in report["rows"] if text.startswith("slack (")]
    if len(slack_rows) != 1 or len(slack_rows[0][0]) != 1:
        raise PathError(f"{where} has no single slack row")
    slack = slack_rows[0][0][0]
    launched = row("launch/Q", 3, "^" if direction == "rise" else "v")
    row("capture/D", 3, "^" if direction == "rise" else "v")

    # the data is due a setup time before the next edge, or a hold time after this one
    if test == "setup":
        value = arrival - constraint
        apart = (period - slack) - value
    else:
        value = slack
        apart = (arrival - constraint) - slack

    # every printed time is a whole step of the last digit, so the sum is compared in steps
    if round(abs(apart) * 10 ** STA_DIGITS) >= CONSISTENCY_STEPS:
        raise PathError(f"{where}: arrival {arrival}, library {check} time {constraint} and slack {slack} "
                        "do not agree")
    return {"test": test, "direction": direction, "arrival": arrival, "launch_transition": launched[0],
            "constraint": -constraint if test == "setup" else constraint, "slack": slack, "value": value}


def run_sta(library, netlist, transition, load, folder, script=STA_SCRIPT, period=STA_PERIOD,
            pins=("CLK", "D", "Q")):
    """Run sta/path.tcl on a written library and read its reports, in the library's time unit.

    pins are the clock, data and output pins of the registers of the netlist."""
    if shutil.which("sta") is None:
        raise PathError("OpenSTA (sta) is not installed")
    for path in (library, netlist, script):
        if not Path(path).is_file():
            raise PathError(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "path.tcl"
    clock, data, output = pins
    wrapper.write_text(f"set liberty {Path(library).resolve()}\nset netlist {Path(netlist).resolve()}\n"
                       f"set transition {transition:.6g}\nset load {load:.6g}\nset period {period:g}\n"
                       f"set clock {clock}\nset data {data}\nset output {output}\n"
                       f"set digits {STA_DIGITS}\nsource {Path(script).resolve()}\n")
    try:
        run = subprocess.run(["sta", "-no_init", "-exit", str(wrapper)], capture_output=True, text=True,
                             timeout=300, env=tools.environment(folder))
    except subprocess.TimeoutExpired as error:
        raise PathError(f"OpenSTA did not finish {wrapper} within 300 s") from error
    output = run.stdout + run.stderr
    (folder / "sta.log").write_text(output)
    if run.returncode != 0:
        raise PathError(f"OpenSTA ended with {run.returncode}: {output[-500:]}")
    trouble = [line for line in output.splitlines() if re.search(r"\b(warning|error)\b", line, re.I)]
    if trouble:
        raise PathError("OpenSTA: " + " | ".join(trouble[:5]))
    return parse_sta(run.stdout, period)


def time_library(library, corner, cell, transition, folder):
    """OpenSTA's reports of one cell's path on a written library, the clock transition and every
    time in seconds."""
    written = library_cell(library, corner, cell).header
    netlist = Path(folder) / "path.v"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(sta_netlist(cell))
    timed = run_sta(library, netlist, transition / written.time_unit, cell.load / written.capacitance_unit,
                    folder, pins=(cell.clock, data_pin(cell), cell.output))
    for entry in timed:
        for key in ("arrival", "launch_transition", "constraint", "slack", "value"):
            entry[key] *= written.time_unit
    return timed


# the run of one corner

def study_clock_transition(kit_cell, cell):
    """The clock transition of the study point: the centre of the kit's own constraint grid."""
    related, _ = kit_cell.constraint_grid(data_pin(cell), cell.clock)
    return related[len(related) // 2]


def kit_clock_transitions(kit_cell, cell):
    """Every clock transition of the kit's own constraint grid, in the kit's time unit."""
    related, _ = kit_cell.constraint_grid(data_pin(cell), cell.clock)
    return list(related)


def run_folder(build, corner, cell, clock_transition=None):
    folder = Path(build) / "paths" / corner / cell
    return folder if clock_transition is None else folder / f"clock_{clock_transition:g}"


class PathRun:
    """One cell's path at one corner: OpenSTA on the written library against ngspice."""

    def __init__(self, cell, corner_name, netlist, library_path, build="build", command="", progress=print,
                 clock_transition=None):
        self.cell = cell
        self.corner_name = corner_name
        self.netlist = Path(netlist)
        self.library_path = Path(library_path)
        self.command = command
        self.progress = progress
        self.clock_transition = clock_transition
        self.folder = run_folder(build, corner_name, cell.name, clock_transition)

    def say(self, text):
        where = "" if self.clock_transition is None else f" clock {self.clock_transition:g} ns"
        self.progress(f"[paths {self.corner_name} {self.cell.short}{where}] {text}")

    def run(self):
        started = time.monotonic()
        info = run_info(self.command)
        kit_library = kit.read_kit(self.corner_name, [self.cell.name])
        kit_cell = kit_library.cell(self.cell.name)
        electrical, corner = setting(kit_library, self.corner_name, self.cell, self.netlist)
        pin = data_pin(self.cell)
        degrade = degrade_of(kit_cell, self.cell, pin)
        transition = (self.clock_transition if self.clock_transition is not None
                      else study_clock_transition(kit_cell, self.cell)) * kit_library.header.time_unit

        # the written library and OpenSTA first, which take seconds
        timed = time_library(self.library_path, self.corner_name, self.cell, transition, self.folder / "sta")
        library_hash = hashlib.sha256(self.library_path.read_bytes()).hexdigest()[:16]
        for entry in timed:
            self.say(f"OpenSTA {entry['test']} {entry['direction']}: {entry['value'] * 1e12:.2f} ps")

        # ngspice, every search in one session
        text = build_deck(self.cell, corner, self.netlist)
        simulated = []
        with Session(text, self.folder / "ngspice") as session:
            probe = PathProbe(session, self.cell, electrical, degrade, transition)
            # The hold search starts with the capture edge before the launch edge, so it needs no
            # launch delay. The setup search starts from the launch delay that the hold search measured.
            launch = {}
            for direction in DIRECTIONS:
                for test in ("hold", "setup"):
                    where = (f"{self.cell.name} {self.corner_name} path {test} {direction} at a clock "
                             f"transition of {transition * 1e9:g} ns")
                    found = path_search(probe, test, direction, launch.get(direction, 0.0), where)
                    launch[direction] = found["reference_launch"]
                    simulated.append(found)
                    self.say(f"ngspice {test} {direction}: {found['value'] * 1e12:.2f} ps, "
                             f"{found['probes']} probes in {found['seconds']:.0f} s")
            notes = sorted(session.notes)

        info["finished"] = datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
        result = {"cell": self.cell.name, "corner": self.corner_name, "run": info,
                  "library": str(self.library_path),
                  "library_hash": library_hash,
                  "netlist": str(self.netlist), "clock_transition": transition, "load": self.cell.load,
                  "degrade": degrade, "integrator": deck.PRODUCTION.describe(), "model_notes": notes,
                  "ngspice": simulated, "sta": timed}
        result.update(judge(simulated, timed))
        result["wall_s"] = round(time.monotonic() - started, 1)
        return result


# report

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def _ps(value, sign=False):
    return f"{value * 1e12:+.2f}" if sign else f"{value * 1e12:.2f}"


def largest_part(results):
    """The largest constraint-part difference, either sign, over every edge of every result."""
    found = [abs(number(row.get("constraint_difference"), "a constraint-part difference"))
             for result in results for row in result.get("edges", [])]
    if not found:
        raise PathError("no constraint part in the path results")
    return max(found)


def write_report(corner, results, path):
    """reports/CORNER/paths.md from the path runs of one corner."""
    if not results:
        raise PathError(f"no path result of corner {corner}")
    commands = sorted({result["run"].get("command", "") for result in results})
    lines = [f"# Timed register-to-register path at {corner}", "",
             "Two flops of one cell form the path, the launch flop's Q driving the capture flop's D "
             "directly, with both clocks at one clock transition of the kit's constraint grid and the capture "
             "flop's Q at the load of the constraint tables. OpenSTA timed the path with the written "
             "library named below. Its least clock period is the arrival at D plus the library setup "
             "time, and its hold-breaking skew is the hold slack at zero skew, which is how far the capture "
             "clock may come after the launch clock. ngspice simulated the same path on the extracted "
             "netlists in one session. Its least period is the least capture edge time, with the launch "
             "edge at 0, at which the capture flop's clock-to-output stays within the kit's "
             "violation_delay_degrade_pct of its relaxed reference t0. Its breaking skew is the greatest "
             "capture edge time after the launch edge at which the capture flop still takes the old value "
             "by the same criterion. Each was found by bisection to 0.1 ps for both edges of the launched "
             "value, and the worse edge gives the figure. Each OpenSTA figure, and each edge, must lie within "
             f"{BOUND * 100:g}% of the ngspice figure. The report was written by "
             + " and ".join(f"`{command}`" for command in commands) + ".", "",
             "A whole path is mostly the launch flop's clock-to-Q, so 10% of it passes a library whose rise "
             "and fall constraint tables are swapped. The constraint part of each edge is therefore held on "
             "its own. It is the least period less the launch delay to D, or the launch delay less the "
             "breaking skew, in ngspice, and the setup or hold time that OpenSTA looked up must lie within "
             f"{PART_CLASS}B of it, twice the constraint bound B taken at the ngspice part (4 ps within 40 ps "
             "of zero, 10% between 40 and 60 ps, and 6 ps above). The part carries the table's own error (up "
             "to B), the error of the data slew that OpenSTA takes from the transition table, and the "
             "difference between the launch flop's real Q waveform and the straight ramp the tables were "
             "measured with, so a bound of B would fail a correct library near zero, where B is 2 ps. The "
             "largest difference in the runs of this report is "
             f"{largest_part(results) * 1e12:.2f} ps.", ""]
    for result in sorted(results, key=lambda item: (item["cell"], item["clock_transition"])):
        lines += _section(result)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path


def _section(result):
    run = result["run"]
    lines = [f"## {result['cell']}, clock transition {result['clock_transition'] * 1e9:g} ns", ""]
    lines += _table(["Run", "Value"], [
        ["Command", f"`{run.get('command', '')}`"], ["Commit", run.get("commit")], ["Started", run.get("started")],
        ["Finished", run.get("finished")], ["Cores", run.get("cores")]])
    lines += _table(["Checked", "Value"], [
        ["Library", f"`{result['library']}` (sha256 {result['library_hash']})"],
        ["Netlist", f"`{result['netlist']}`"],
        ["Clock transition", f"{result['clock_transition'] * 1e9:g} ns"],
        ["Capture load", f"{result['load'] * 1e12:g} pF"],
        ["Criterion", f"{result['degrade'] * 100:g}% pushout"],
        ["Wall time", f"{result['wall_s']:.0f} s"]])

    lines += ["The figures, in ps.", ""]
    rows = []
    for figure, row in result["comparison"].items():
        rows.append([FIGURE_NAMES[figure], _ps(row["ngspice"]),
                     result["figures"]["ngspice"][figure]["direction"], _ps(row["sta"]),
                     result["figures"]["sta"][figure]["direction"], _ps(row["difference"], True),
                     f"{row['percent']:+.2f}%", _ps(row["limit"]), "pass" if row["passed"] else "MISS"])
    lines += _table(["Figure", "ngspice", "Launched edge", "OpenSTA", "Launched edge", "Difference",
                     "Share", "Bound", "Result"], rows)

    lines += ["Each edge of the launched value, in ps, each held to the same bound. The launch delay and "
              "transition are those of the launch flop's Q at D, from the ngspice probe at the found value "
              "and from OpenSTA's arrival and slew.", ""]
    timed = {(entry["test"], entry["direction"]): entry for entry in result["sta"]}
    edges = {(row["test"], row["direction"]): row for row in result.get("edges", [])}
    rows = []
    for entry in result["ngspice"]:
        other = timed[(entry["test"], entry["direction"])]
        edge = edges.get((entry["test"], entry["direction"]))
        rows.append([FIGURE_NAMES[FIGURES[entry["test"]][0]], entry["direction"], _ps(entry["value"]),
                     _ps(other["value"]), f"{100 * (other['value'] - entry['value']) / entry['value']:+.2f}%",
                     ("pass" if edge["passed"] else "MISS") if edge else "not compared",
                     _ps(entry["launch"]), _ps(other["arrival"]), _ps(entry["launch_transition"]),
                     _ps(other["launch_transition"]), _ps(entry["reference"])])
    lines += _table(["Figure", "Launched edge", "ngspice", "OpenSTA", "Share", "Result", "ngspice launch delay",
                     "OpenSTA arrival", "ngspice launch transition", "OpenSTA slew at D", "ngspice t0"], rows)

    if edges:
        lines += ["The constraint part of each edge, in ps, from ngspice against the setup or hold time "
                  f"that OpenSTA looked up, each held to {PART_CLASS}B.", ""]
        lines += _table(["Figure", "Launched edge", "ngspice", "Library", "Difference", "Bound", "Result"], [
            [FIGURE_NAMES[FIGURES[row["test"]][0]], row["direction"], _ps(row["constraint_ngspice"]),
             _ps(row["constraint_library"]), _ps(row["constraint_difference"], True), _ps(row["constraint_limit"]),
             "pass" if row["constraint_passed"] else "MISS"]
            for row in result["edges"]])

    lines += ["The ngspice searches. Each relaxed its reference by doubling the margin at D until the "
              "capture delay moved by less than 0.05 ps, simulated t0 again in the window of the search, "
              "and then bisected from there.", ""]
    rows = []
    for entry in result["ngspice"]:
        rows.append([FIGURE_NAMES[FIGURES[entry["test"]][0]], entry["direction"], _ps(entry["relaxed"]),
                     entry["relax_probes"], len(entry["trace"]), entry["probes"], f"{entry['seconds']:.1f}",
                     f"{entry['seconds'] / entry['probes']:.2f}"])
    lines += _table(["Figure", "Launched edge", "Relaxed skew (ps)", "Relaxation probes", "Search probes",
                     "All probes", "Time (s)", "Time per probe (s)"], rows)
    missed = misses(result)
    if missed:
        lines += ["Missed: " + "; ".join(missed) + ".", ""]
    else:
        lines += [f"Both OpenSTA figures, and each edge, lie within {BOUND * 100:g}% of ngspice, and every "
                  f"constraint part within {PART_CLASS}B.", ""]
    return lines

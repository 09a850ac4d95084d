"""Decks and probe waveforms."""

import hashlib
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from itwin.cells import SUPPLY_NODES

SKEW_MARGIN = 0.3e-9

# instance of the cell in every deck template
INSTANCE = "xcell"

# ramp of the level changes after the priming edge, which no measurement sees
PRIME_RAMP = 50e-12

# PWL times are written to 1 fs, so ramps that touch within it are apart
OVERLAP_TOLERANCE = 1e-15

# most model files read through .include and .lib lines, one inside the other
INCLUDE_DEPTH = 16
INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
LIBRARY = re.compile(r'^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$', re.IGNORECASE)

PAIRINGS = {
    # captured value, setup edge, hold edge
    "A": (1, "rise", "fall"),
    "B": (0, "fall", "rise"),
}


class DeckError(Exception):
    pass


@dataclass
class Electrical:
    """Supply, thresholds and slew convention of one corner."""
    vdd: float
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    slew_derate: float

    @classmethod
    def from_header(cls, header):
        return cls(vdd=header.voltage, input_threshold=dict(header.input_threshold),
                   output_threshold=dict(header.output_threshold),
                   slew_lower=dict(header.slew_lower), slew_upper=dict(header.slew_upper),
                   slew_derate=header.slew_derate)

    def full_ramp(self, transition, edge):
        """Full-swing time of a straight ramp with this Liberty transition."""
        span = self.slew_upper[edge] - self.slew_lower[edge]
        if not span > 0:
            raise DeckError(f"slew thresholds of {edge} edges do not span: {span}")
        return transition * self.slew_derate / span

    def input_level(self, edge):
        return self.input_threshold[edge] * self.vdd

    def output_level(self, edge):
        return self.output_threshold[edge] * self.vdd


def models_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.exists():
        raise DeckError(f"{path}: no such model file")
    return path


def models_digest(process, path=None):
    """Hash of the kit's model section that a deck loads: the process section of the model file
    and every file that it includes, read as ngspice reads them."""
    path = Path(path or models_file())
    digest = hashlib.sha256(process.encode() + b"\n")
    _digest_lines(section_lines(path, process), path.parent, digest, 0)
    return digest.hexdigest()[:16]


def section_lines(path, name):
    """Lines of one .lib section of a model file, from its .lib line to its .endl line."""
    lines = Path(path).read_bytes().split(b"\n")
    text = [line.decode(errors="replace") for line in lines]
    starts = [index for index, line in enumerate(text)
              if re.fullmatch(rf"\s*\.lib\s+{re.escape(name)}\s*", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise DeckError(f"{path} holds {len(starts)} sections named {name}, not one")
    for end in range(starts[0] + 1, len(text)):
        if re.fullmatch(rf"\s*\.endl(\s+{re.escape(name)})?\s*", text[end], re.IGNORECASE):
            return lines[starts[0]:end + 1]
    raise DeckError(f"{path}: the section {name} has no .endl line")


def _digest_lines(lines, folder, digest, depth):
    if depth > INCLUDE_DEPTH:
        raise DeckError(f"model files under {folder} include each other more than {INCLUDE_DEPTH} deep")
    for line in lines:
        digest.update(line + b"\n")
        text = line.decode(errors="replace")
        include, library = INCLUDE.match(text), LIBRARY.match(text)
        if not include and not library:
            continue

        # ngspice reads a relative path from the folder of the file that names it
        target = folder / (include or library).group(1)
        if not target.is_file():
            raise DeckError(f"{target}: no such model file, named in {folder}")
        found = target.read_bytes().split(b"\n") if include else section_lines(target, library.group(2))
        _digest_lines(found, target.parent, digest, depth + 1)


def source_names(pin):
    pin = pin.lower()
    return f"vs_{pin}", f"vh_{pin}"


def load_name(pin):
    return f"cload_{pin.lower()}"


def build_deck(cell, corner, netlist, template=None, nodesets=None):
    """Deck text for one cell at one corner, every input at 0 V until a probe alters it.

    nodesets maps node names to volts, written as .nodeset lines before .end, so that every
    operating point of the session starts from them.
    """
    template = Path(template or cell.deck)
    if not template.exists():
        raise DeckError(f"{template}: no such deck template")
    if not Path(netlist).exists():
        raise DeckError(f"{netlist}: no such netlist")

    # two series sources per input
    sources = []
    for pin in cell.inputs:
        first, second = source_names(pin)
        node = pin.lower()
        sources.append(f"{first} {node} {node}_mid pwl(0 0)")
        sources.append(f"{second} {node}_mid 0 pwl(0 0)")

    # ports in the netlist's order
    nodes = [SUPPLY_NODES.get(port, port.lower()) for port in cell.ports]
    text = template.read_text().format(
        models=models_file(), process=corner.process, netlist=Path(netlist).resolve(),
        temperature=corner.temperature, vdd=corner.vdd, sources="\n".join(sources),
        nodes=" ".join(nodes), cell=cell.name,
        loads="\n".join(f"{load_name(pin)} {pin.lower()} 0 {load:.6e}" for pin, load in cell.outputs.items()))
    return with_nodesets(text, nodesets, template) if nodesets else text


def with_nodesets(text, nodesets, where="deck"):
    """Deck text with a .nodeset line for each node, just before its .end line."""
    lines = []
    for node, volts in nodesets.items():
        if not isinstance(node, str) or not re.fullmatch(r"[A-Za-z_][\w.]*", node):
            raise DeckError(f"{where}: {node!r} is not a node name for .nodeset")
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise DeckError(f"{where}: the node set of {node} is {volts!r}, not a voltage")
        lines.append(f".nodeset v({node})={volts:.6g}")

    # the last line of a deck is its .end
    body = text.rstrip("\n").split("\n")
    if body[-1].strip().lower() != ".end":
        raise DeckError(f"{where}: the deck does not end with .end, so no node set can be placed")
    return "\n".join(body[:-1] + lines + body[-1:]) + text[len(text.rstrip("\n")):]


def ramp(t_cross, full, start_level, end_level, cross_level):
    """Two PWL points of a straight ramp that passes cross_level at t_cross."""
    if not full > 0:
        raise DeckError(f"ramp time must be positive, got {full}")
    fraction = (cross_level - start_level) / (end_level - start_level)
    begin = t_cross - fraction * full
    return [(begin, start_level), (begin + full, end_level)]


def pwl(initial, ramps):
    """PWL points of one source: a level, then ramps that each start where the last ended."""
    points = [(0.0, initial)]
    for ramp_points in ramps:
        begin = ramp_points[0][0]
        if begin <= points[-1][0]:
            raise DeckError(f"ramp at {begin:.4e} s does not follow the point at {points[-1][0]:.4e} s")
        points += ramp_points
    return points


def time_text(value):
    """A time in seconds to 1 fs up to 10 us."""
    return f"{value:.9e}"


def alter_command(source, points):
    values = " ".join(f"{time_text(time)} {level:.6g}" for time, level in points)
    return f"alter @{source}[pwl] = [ {values} ]"


@dataclass(frozen=True)
class Integrator:
    """Transient settings of a probe: tolerances, and TMAX or a fixed step."""
    reltol: float = 1e-4
    chgtol: float = 1e-17
    trtol: float = 1.0
    tmax: float = 100e-12
    fixed: bool = False

    def tighter(self):
        """Every knob twice as tight."""
        return Integrator(self.reltol / 2, self.chgtol / 2, self.trtol, self.tmax / 2, self.fixed)

    def option(self):
        return f"option reltol={self.reltol:g} chgtol={self.chgtol:g} trtol={self.trtol:g}"

    def tran(self, step, stop):
        # a fixed step sets TMAX to the step, which is how the first landing ran
        tmax = step if self.fixed else self.tmax
        return f"tran {step:.4e} {time_text(stop)} 0 {tmax:.4e}"

    def describe(self):
        return {"reltol": self.reltol, "chgtol": self.chgtol, "trtol": self.trtol,
                "tmax": None if self.fixed else self.tmax, "fixed_step": self.fixed}


PRODUCTION = Integrator()

# The dependent limits sit where the delay barely moves with the skew, so each 0.05 ps of delay
# error moves them by about 0.5 ps. They need tolerances 20 times tighter to converge.
DEPENDENT = Integrator(reltol=5e-6, chgtol=5e-19)

# ngspice's default tolerances with TMAX at the step, as the first landing ran
FIXED_STEP = Integrator(reltol=1e-3, chgtol=1e-14, trtol=7.0, tmax=None, fixed=True)


def transient(sources, step, stop, integrator=PRODUCTION):
    """Commands of one probe: drop the last results, set the sources and tolerances, simulate."""
    return (["destroy all"] + [alter_command(source, points) for source, points in sources.items()]
            + [integrator.option(), integrator.tran(step, stop)])


@dataclass
class Window:
    """Timing of one flip-flop probe: a priming edge, then the capturing edge."""
    clock_ramp: float
    data_ramp: float
    reach: float
    settle: float
    step: float

    @property
    def priming_start(self):
        return 0.05e-9

    @property
    def clock_fall(self):
        return self.priming_start + self.clock_ramp + self.settle

    @property
    def capture_start(self):
        return self.clock_fall + self.clock_ramp + self.reach + self.data_ramp

    @property
    def stop(self):
        return self.capture_start + self.clock_ramp + self.reach + self.data_ramp + self.settle


def flip_flop_window(electrical, clock_transition, data_transition, reach, clock_edge="rise"):
    """Window for skews within reach of the capturing edge at one grid point.

    The clock transition is the one of the capturing edge, so its slew thresholds set every clock ramp.
    """
    clock_ramp = electrical.full_ramp(clock_transition, clock_edge)
    data_ramp = electrical.full_ramp(data_transition, "rise")
    reach = max(reach, 1.1 * (clock_ramp + data_ramp + SKEW_MARGIN))
    settle = 1.5e-9 + 0.5 * clock_ramp

    # print step, and the fixed step of the first landing's settings
    step = min(2.5e-12, max(1e-12, min(clock_ramp, data_ramp) / 8))
    return Window(clock_ramp, data_ramp, reach, settle, step)


def clock_levels(electrical, clock_edge):
    """Idle and active level of a clock that captures on this edge."""
    if clock_edge not in ("rise", "fall"):
        raise DeckError(f"a clock captures on rise or fall, not {clock_edge!r}")
    return (0.0, electrical.vdd) if clock_edge == "rise" else (electrical.vdd, 0.0)


def capture_time(electrical, window, clock_edge):
    """Time at which the capturing clock edge crosses its input threshold."""
    start, end = clock_levels(electrical, clock_edge)
    fraction = (electrical.input_level(clock_edge) - start) / (end - start)
    return window.capture_start + fraction * window.clock_ramp


def opposite_edge(clock_edge):
    """Direction of the clock edge that returns the clock to its idle level."""
    return "fall" if clock_edge == "rise" else "rise"


def opposite_start(electrical, window, clock_edge, opposite=None):
    """Start of the opposite clock ramp: right after the priming edge has settled, or, with opposite
    given, where it crosses its input threshold that far before the capturing edge crosses its own."""
    if opposite is None:
        return window.clock_fall
    idle, active = clock_levels(electrical, clock_edge)
    fraction = (electrical.input_level(opposite_edge(clock_edge)) - active) / (idle - active)
    start = capture_time(electrical, window, clock_edge) - opposite - fraction * window.clock_ramp
    if start < window.clock_fall:
        raise DeckError(f"an opposite clock edge {opposite * 1e12:.1f} ps before the capturing edge starts "
                        f"before the priming edge has settled (window reach {window.reach * 1e12:.1f} ps)")
    if start + window.clock_ramp > window.capture_start:
        raise DeckError(f"an opposite clock edge {opposite * 1e12:.1f} ps before the capturing edge "
                        "overlaps the capturing ramp")
    return start


def clock_points(electrical, window, clock_edge, priming=True, opposite=None):
    """Priming edge, opposite edge, then the capturing edge; without priming, the clock stays idle
    until the capturing edge, which keeps its time.

    The opposite edge follows the priming edge once it has settled, so that the storing latch is
    open for every data edge of the window. With opposite given it crosses its threshold that far
    before the capturing edge instead, so that an earlier data edge comes while the latch is closed.
    """
    idle, active = clock_levels(electrical, clock_edge)
    ramp_time = window.clock_ramp
    t_capture = capture_time(electrical, window, clock_edge)
    capturing = [(window.capture_start, idle), (window.capture_start + ramp_time, active)]
    if not priming:
        if opposite is not None:
            raise DeckError("a clock without a priming edge has no opposite edge to place")
        return pwl(idle, [capturing]), t_capture
    start = opposite_start(electrical, window, clock_edge, opposite)
    return pwl(idle, [
        [(window.priming_start, idle), (window.priming_start + ramp_time, active)],
        [(start, active), (start + ramp_time, idle)],
        capturing,
    ]), t_capture


def closed_distance(electrical, window, pairing, clock_edge, opposite):
    """Setup skew of the data's previous edge in the closed phase: its ramp ends SKEW_MARGIN before
    the opposite clock ramp starts, which crosses its threshold opposite before the capturing edge."""
    if pairing not in PAIRINGS:
        raise DeckError(f"unknown pairing {pairing!r}")
    _, setup_edge, _ = PAIRINGS[pairing]
    idle, active = clock_levels(electrical, clock_edge)
    clock_before = (electrical.input_level(opposite_edge(clock_edge)) - active) / (idle - active)
    data_before = electrical.input_threshold[setup_edge]
    data_before = data_before if setup_edge == "rise" else 1 - data_before
    return opposite + clock_before * window.clock_ramp + (1 - data_before) * window.data_ramp + SKEW_MARGIN


def prime_time(window):
    """Time of the level changes that follow the priming edge, halfway through its settling."""
    return window.priming_start + window.clock_ramp + 0.5 * window.settle


def side_points(electrical, window, level, prime=None):
    """An input held at level, or at prime through the priming edge and then at level."""
    vdd = electrical.vdd
    if prime is None or prime == level:
        return level_points(level * vdd)
    return pwl(prime * vdd, [ramp(prime_time(window), PRIME_RAMP, prime * vdd, level * vdd, 0.5 * vdd)])


def data_points(electrical, window, t_capture, pairing, setup, hold, apart=False, prime=None):
    """The two series sources of the constrained pin: setup ramp, then the opposite hold ramp.

    With apart set, ramps that overlap are refused, because the pulse between them would never
    reach the rail. With prime given, the pin sits at that level through the priming edge. With
    setup None there is no setup edge, and the pin sits at the captured level from the start.
    """
    if pairing not in PAIRINGS:
        raise DeckError(f"unknown pairing {pairing!r}")
    if setup is None and prime is not None:
        raise DeckError("a pin without a setup edge has no priming level")
    for name, skew in (("setup", setup), ("hold", hold)):
        if skew is None and name == "setup":
            continue
        if abs(skew) > window.reach:
            raise DeckError(f"{name} skew {skew * 1e12:.1f} ps is outside the window's reach "
                            f"of {window.reach * 1e12:.1f} ps")

    vdd = electrical.vdd
    captured, setup_edge, hold_edge = PAIRINGS[pairing]
    start = 0.0 if captured else vdd

    # hold ramp, the opposite swing, on the second source from 0 V
    swing = -vdd if captured else vdd
    hold_cross = electrical.input_level(hold_edge) - (vdd - start)
    hold_ramp = ramp(t_capture + hold, window.data_ramp, 0.0, swing, hold_cross)
    if setup is None:
        return level_points(vdd - start), pwl(0.0, [hold_ramp])

    # setup ramp from the old level to the captured one
    setup_ramp = ramp(t_capture - setup, window.data_ramp, start, vdd - start,
                      electrical.input_level(setup_edge))
    if apart and setup_ramp[-1][0] - hold_ramp[0][0] > OVERLAP_TOLERANCE:
        raise DeckError(f"data ramps overlap by {(setup_ramp[-1][0] - hold_ramp[0][0]) * 1e12:.3f} ps "
                        f"at setup {setup * 1e12:.2f} ps and hold {hold * 1e12:.2f} ps "
                        f"(ramp {window.data_ramp * 1e12:.1f} ps, pairing {pairing})")
    if prime is None or prime * vdd == start:
        return pwl(start, [setup_ramp]), pwl(0.0, [hold_ramp])
    priming = ramp(prime_time(window), PRIME_RAMP, prime * vdd, start, 0.5 * vdd)
    return pwl(prime * vdd, [priming, setup_ramp]), pwl(0.0, [hold_ramp])


def clearance(electrical, pairing, data_ramp):
    """Least setup plus hold skew at which the two data ramps do not overlap."""
    if pairing not in PAIRINGS:
        raise DeckError(f"unknown pairing {pairing!r}")
    _, setup_edge, hold_edge = PAIRINGS[pairing]

    # share of each ramp before its threshold crossing
    def before(edge):
        threshold = electrical.input_threshold[edge]
        return threshold if edge == "rise" else 1 - threshold

    return (1 - before(setup_edge) + before(hold_edge)) * data_ramp


def level_points(level):
    return [(0.0, level)]

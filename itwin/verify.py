"""Direct-run verification of the written constraints."""

import hashlib
import math
import time
from datetime import datetime, timezone
from pathlib import Path

from itwin import cells as cells_module
from itwin import deck, grids, kit, modes
from itwin.job import ARCS, FAILURES, journal_inputs, run_info, setting, timing_type, write_result
from itwin.journal import Journal
from itwin.session import Session, Workers, side_by_side
from itwin.study import interpolate

SPAN = 4e-12
STEP = 0.5e-12
OFFSET = 0.25e-12


class VerifyError(Exception):
    pass


def pending_keys(path=Path("signoff/pending")):
    """Keys of the rows of signoff/pending."""
    if not path.exists():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"{what} is {value!r}, not a number")
    return float(value)


def bound(value):
    """B: the tighter of 3 ps and the larger of 5% and 2 ps."""
    value = number(value, "a written constraint")
    return min(3e-12, max(0.05 * abs(value), 2e-12))


def sweep_skews(value, span=SPAN, step=STEP, offset=OFFSET):
    """Skews from span below to span above a written value, offset by a quarter step from it."""
    count = int(round(2 * span / step))
    return [value - span + offset + index * step for index in range(count)]


def crossing(samples, threshold, where):
    """Skews between which a sweep turns from failing to passing, as (low, high).

    samples are (skew, passed, reason, delay) in rising skew order. Below the crossing every
    sample must fail and above it every sample must pass. Where the failing neighbour is a
    pushout, the delay is interpolated to its limit and both ends are that skew. Otherwise no delay
    reaches the limit between the two probes, and the crossing can lie anywhere between them.
    """
    if not samples:
        raise VerifyError(f"{where}: the sweep is empty")
    skews = [number(sample[0], f"{where}: a sweep skew") for sample in samples]
    if any(later <= earlier for earlier, later in zip(skews, skews[1:])):
        raise VerifyError(f"{where}: the sweep skews do not rise")
    verdicts = []
    for skew, passed, *_ in samples:
        if not isinstance(passed, bool):
            raise VerifyError(f"{where}: the probe at {skew * 1e12:.2f} ps gave {passed!r}, not pass or fail")
        verdicts.append(passed)
    if True not in verdicts:
        raise VerifyError(f"{where}: no probe of the sweep passes, up to {skews[-1] * 1e12:.2f} ps")
    first = verdicts.index(True)
    if first == 0:
        raise VerifyError(f"{where}: every probe of the sweep passes, down to {skews[0] * 1e12:.2f} ps")
    if not all(verdicts[first:]):
        raise VerifyError(f"{where}: the sweep passes and fails more than once")

    # interpolate the delay to the limit
    low, _, reason, low_delay = samples[first - 1]
    high, _, _, high_delay = samples[first]
    high_delay = number(high_delay, f"{where}: the delay of the passing probe at {high * 1e12:.2f} ps")
    if reason != "pushout":
        return low, high
    low_delay = number(low_delay, f"{where}: the delay of the failing probe at {low * 1e12:.2f} ps")
    if not low_delay > threshold >= high_delay:
        raise VerifyError(f"{where}: the delays {low_delay * 1e12:.3f} and {high_delay * 1e12:.3f} ps "
                          f"do not straddle the limit {threshold * 1e12:.3f} ps")
    found = low + (high - low) * (low_delay - threshold) / (low_delay - high_delay)
    return found, found


def judge(value, found):
    """Difference of a written value from the crossing of its sweep, and whether it lies within B.

    Where the crossing is known only between two skews, the end farther from the value is taken.
    """
    value = number(value, "a written value")
    ends = found if isinstance(found, (tuple, list)) else (found, found)
    ends = [number(end, "a crossing") for end in ends]
    farthest = max(ends, key=lambda end: abs(value - end))
    difference = value - farthest
    limit = bound(value)
    return {"value": value, "crossing": farthest, "crossing_span": ends, "difference": difference,
            "bound": limit, "passed": abs(difference) <= limit}


def worst(entries):
    """The entry whose difference is the largest share of its own bound."""
    if not entries:
        raise VerifyError("no verified value to pick the worst of")
    chosen, share = None, None
    for entry in entries:
        size = abs(number(entry.get("difference"), "a difference")) / number(entry.get("bound"), "a bound")
        if chosen is None or size > share:
            chosen, share = entry, size
    return chosen


def written_tables(library, cell, pin):
    """(pairing, edge) -> the written constraint table of one pin, in seconds."""
    kit_cell = library.cell(cell.name)
    unit = library.header.time_unit
    tables = {}
    for (pairing, edge), (check, kind) in ARCS.items():
        found = kit_cell.tables(pin, cell.clock, timing_type(cell, check), kind)
        if len(found) > 1:
            raise VerifyError(f"{cell.name} {pin}: {len(found)} written {kind} tables of "
                              f"{timing_type(cell, check)}")
        if found:
            table = found[0]
            if tuple(table.variables) != kit.CONSTRAINT_VARIABLES:
                raise VerifyError(f"{cell.name} {pin}: the written {kind} table of {timing_type(cell, check)} "
                                  f"has the variables {table.variables}, expected {kit.CONSTRAINT_VARIABLES}")
            tables[(pairing, edge)] = {"timing_type": timing_type(cell, check), "kind": kind,
                                       **kit.in_seconds(table, unit)}
    return tables


def degrade_of(kit_cell, cell, pin):
    found = {kit_cell.timing(pin, cell.clock, timing_type(cell, check)).degrade for check in ("setup", "hold")}
    if len(found) != 1 or None in found:
        raise kit.KitError(f"{cell.name} {pin}: the kit's setup and hold arcs give the degrades {found}")
    return found.pop()


def sweep(probe, placement, edge, value):
    """Probes from 4 ps below to 4 ps above a written value with the other edge at F, and the
    pushout limit they are judged against."""
    placement.configure(probe)
    threshold = (1 + probe.degrade) * placement.reference
    samples = []
    for skew in sweep_skews(value):
        outcome = probe.passes(*placement.skews(edge, skew), placement.reference, apart=True)
        samples.append((skew, outcome.passed, outcome.reason, outcome.delay))
    return samples, threshold


def sweep_value(probe, placement, edge, value, where):
    """A fresh sweep around one written value with the other edge at F, judged against t0."""
    samples, threshold = sweep(probe, placement, edge, value)
    found = crossing(samples, threshold, where)
    return {**judge(value, found), "samples": [list(sample) for sample in samples]}


def sample_value(probe, placement, edge, value, where):
    """The CI probe pair: the written value plus B must pass, and minus B must fail."""
    placement.configure(probe)
    limit = bound(value)
    runs = {}
    for name, skew in (("plus", value + limit), ("minus", value - limit)):
        outcome = probe.passes(*placement.skews(edge, skew), placement.reference, apart=True)
        runs[name] = {"skew": skew, "passed": outcome.passed, "reason": outcome.reason,
                      "delay": outcome.delay}
    return {"value": value, "bound": limit, "runs": runs,
            "passed": runs["plus"]["passed"] and not runs["minus"]["passed"]}


def pin_sides(cell, pin):
    """The side states a pin is measured in, or None alone for a pin with none."""
    states = cell.side_states(pin)
    return states if len(states) > 1 or states[0].label else [None]


def _label(side, placement=None):
    """The side state and the phase of the data's previous edge that a sweep ran in."""
    parts = [side.label if side is not None else ""]
    if placement is not None and placement.phase == "closed":
        parts.append("previous edge in the closed phase")
    return ", ".join(part for part in parts if part)


def _checked(probe, placements, where):
    """The placements of every side state, with the probe put in the only one where there is one."""
    if not placements:
        raise VerifyError(f"{where}: no side state to probe")
    if len(placements) == 1 and placements[0][0] is not None:
        probe.use(placements[0][0])
    return placements


def sweep_sides(probe, placements, edge, value, where):
    """A fresh sweep around one written value in each side state of its pin.

    placements holds (side, placement) pairs, side None for a pin with no side states, and a hold
    has a pair in each phase of the data's previous edge. The written value is the larger of the
    constraints of every pair, so its crossing is the largest of theirs: a pair whose sweep passes
    throughout lies below the sweep and does not bind, but one pair at least must cross it. With one
    pair this is sweep_value.
    """
    if len(_checked(probe, placements, where)) == 1:
        return sweep_value(probe, placements[0][1], edge, value, where)
    swept, spans = [], []
    for side, placement in placements:
        probe.use(side)
        samples, threshold = sweep(probe, placement, edge, value)
        label = _label(side, placement)
        entry = {"side": label, "samples": [list(sample) for sample in samples]}
        if samples and all(passed is True for _, passed, *_ in samples):
            entry["below"] = True
        else:
            span = crossing(samples, threshold, f"{where} ({label})")
            entry["crossing_span"] = list(span)
            spans.append((span, label))
        swept.append(entry)
    if not spans:
        raise VerifyError(f"{where}: every probe of the sweep passes in every side state, down to "
                          f"{sweep_skews(value)[0] * 1e12:.2f} ps")
    # the largest of values known between two ends lies between the largest lows and highs
    combined = (max(span[0] for span, _ in spans), max(span[1] for span, _ in spans))
    binding = max(spans, key=lambda found: (found[0][1], found[0][0]))[1]
    return {**judge(value, combined), "sides": swept, "binding": binding}


def sample_sides(probe, placements, edge, value, where):
    """The CI probe pair in each side state and phase: the written value plus B must pass in every
    one, and minus B must fail in at least one, the one whose constraint the value is."""
    if len(_checked(probe, placements, where)) == 1:
        return sample_value(probe, placements[0][1], edge, value, where)
    found = []
    for side, placement in placements:
        probe.use(side)
        found.append({"side": _label(side, placement), **sample_value(probe, placement, edge, value, where)})
    plus = all(entry["runs"]["plus"]["passed"] for entry in found)
    minus = any(not entry["runs"]["minus"]["passed"] for entry in found)
    # the pair as a whole: plus B passes in every side state, minus B passes only if in every one
    runs = {"plus": {"passed": plus}, "minus": {"passed": not minus}}
    return {"value": value, "bound": bound(value), "runs": runs, "sides": found, "passed": plus and minus}


def run_folder(build, corner, cell, sample=False, pairings=("A", "B")):
    folder = Path(build) / ("verify-sample" if sample else "verify") / corner / cell
    return folder if tuple(pairings) == ("A", "B") else folder / "".join(pairings)


class Verification:
    """The written constraints of one cell at one corner against fresh direct runs."""

    def __init__(self, cell, corner_name, netlist, library_path, build="build", sample=False,
                 command="", progress=print, resume=False, pairings=("A", "B"), workers=1):
        self.cell = cell
        self.corner_name = corner_name
        self.netlist = Path(netlist)
        self.library_path = Path(library_path)
        self.sample = sample
        self.command = command
        self.progress = progress
        self.resume = resume
        self.pairings = tuple(pairings)
        self.workers = workers
        self.folder = run_folder(build, corner_name, cell.name, sample, self.pairings)

    def say(self, text):
        self.progress(f"[verify {self.corner_name} {self.cell.short}] {text}")

    def run(self):
        started = time.monotonic()
        info = run_info(self.command)
        library = kit.read_kit(self.corner_name, [self.cell.name], path=self.library_path, design_rules=False)
        kit_library = kit.read_kit(self.corner_name, [self.cell.name])
        electrical, corner = setting(kit_library, self.corner_name, self.cell, self.netlist)
        text = deck.build_deck(self.cell, corner, self.netlist)
        written = hashlib.sha256(self.library_path.read_bytes()).hexdigest()[:16]
        inputs, names = journal_inputs(self.cell, corner, self.netlist, text)
        settings = {"commit": info["commit"], **inputs, "integrator": deck.PRODUCTION.describe(),
                    "library": written}
        journal = Journal(self.folder / "journal.jsonl", settings, self.resume, names)
        result = {"cell": self.cell.name, "corner": self.corner_name, "run": info,
                  "library": str(self.library_path), "library_hash": written, "sample": self.sample,
                  "pairings": list(self.pairings), "values": []}

        kit_cell = kit_library.cell(self.cell.name)
        self.kit_grids = {pin: kit_cell.constraint_grid(pin, self.cell.clock) for pin in self.cell.constrained}
        self.time_unit = kit_library.header.time_unit
        with Session(text, self.folder) as session:
            modes.set_idle(session, self.cell, electrical)
            for pin in self.cell.constrained:
                tables = written_tables(library, self.cell, pin)
                missing = [f"spec:arc:{self.cell.name}/{pin}/{timing_type(self.cell, check)}/{kind}/{self.corner_name}"
                           for arc, (check, kind) in ARCS.items() if arc not in tables]
                unlisted = [key for key in missing if key not in pending_keys()]
                if unlisted:
                    raise VerifyError(f"{self.library_path} lacks the constraint tables {', '.join(unlisted)}, "
                                      "which signoff/pending does not list")
                for key in missing:
                    self.say(f"{key} is left out of the library and listed in signoff/pending, so it is not verified")
                if not tables:
                    continue
                degrade = degrade_of(kit_library.cell(self.cell.name), self.cell, pin)
                first = pin_sides(self.cell, pin)[0]
                probe = modes.FlipFlopProbe(session, self.cell, electrical, degrade, pin, side=first)
                with Workers(text, self.folder, self.workers - 1, lambda worker: modes.FlipFlopProbe(
                        worker, self.cell, electrical, degrade, pin, side=first)) as others:
                    result["values"] += self._pin([probe] + others.workers, pin, tables, journal)

        info["finished"] = datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
        result["wall_s"] = round(time.monotonic() - started, 1)
        write_result(self.folder / "result.json", result)
        return result

    def _pin(self, probes, pin, tables, journal):
        index_1, index_2 = next(iter(tables.values()))["index_1"], next(iter(tables.values()))["index_2"]
        for table in tables.values():
            if table["index_1"] != index_1 or table["index_2"] != index_2:
                raise VerifyError(f"{self.cell.name} {pin}: the written constraint tables of one pin "
                                  "do not share their grid")

        # a library on another grid than the kit's or the grown one is stale
        expected = grids.grid_for(self.kit_grids[pin], self.corner_name, self.cell.name, pin)
        for axis, values, wanted in zip(grids.AXES, (index_1, index_2), expected):
            if len(values) != len(wanted) or any(abs(value / self.time_unit - point) > 1e-6
                                                 for value, point in zip(values, wanted)):
                raise VerifyError(f"{self.library_path}: the {axis} index of {pin} "
                                  f"{[round(value / self.time_unit, 6) for value in values]} is not the grid "
                                  f"{wanted} of {grids.GRIDS} or the kit, so the library is stale")
        # every grid point, or in a sample the study point and the centre of the last cell
        def at_grid(row, column):
            return lambda table: table["values"][row][column]

        def between(clock, data):
            return lambda table: interpolate(table["index_1"], table["index_2"], table["values"], clock, data)

        points = [(index_1[row], index_2[column], at_grid(row, column), "grid point")
                  for row in range(len(index_1)) for column in range(len(index_2))]
        if self.sample:
            kit_1, kit_2 = self.kit_grids[pin]
            unit = self.time_unit
            clock = kit_1[len(kit_1) // 2] * unit
            data = kit_2[len(kit_2) // 2] * unit
            row = min(range(len(index_1)), key=lambda index: abs(index_1[index] - clock))
            column = min(range(len(index_2)), key=lambda index: abs(index_2[index] - data))
            if abs(index_1[row] - clock) > 1e-15 or abs(index_2[column] - data) > 1e-15:
                raise VerifyError(f"{self.cell.name} {pin}: the written grid lacks the study point")
            last = (0.5 * (index_1[-2] + index_1[-1]), 0.5 * (index_2[-2] + index_2[-1]))
            points = [(clock, data, at_grid(row, column), "study point"),
                      (*last, between(*last), "off the grid in the last interval")]
        # a pin measured in side states is swept in each, and its written value is the larger
        sides = pin_sides(self.cell, pin)
        items = [(clock, data, value_of, label, pairing) for clock, data, value_of, label in points
                 for pairing in self.pairings if any((pairing, edge) in tables for edge in ("setup", "hold"))]

        def measure_item(probe, item):
            clock, data, value_of, label, pairing = item
            grid = f"({clock * 1e9:g} ns, {data * 1e9:g} ns)"
            edges = [edge for edge in ("setup", "hold") if (pairing, edge) in tables]
            where = f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} at {grid}"

            def measure():
                start = probe.count
                entries = []
                placements, failure = [], None
                for side in sides:
                    try:
                        if side is not None:
                            probe.use(side)
                        placements.append((side, modes.place(probe, clock, data, pairing, where + (
                            f" ({side.label})" if side is not None else ""))))
                    except FAILURES as error:
                        failure = f"{where}: {error}"
                        break
                # a hold is probed in both phases of the data's previous edge
                closed = []
                if failure is None and "hold" in edges:
                    try:
                        for side, placement in placements:
                            if side is not None:
                                probe.use(side)
                            closed.append((side, modes.closed(probe, placement, where + (
                                f" ({side.label})" if side is not None else ""))))
                    except FAILURES as error:
                        failure = f"{where} closed phase: {error}"
                for edge in edges:
                    value = value_of(tables[(pairing, edge)])
                    check = sample_sides if self.sample else sweep_sides
                    try:
                        if failure is not None:
                            raise VerifyError(failure)
                        entry = check(probe, placements + (closed if edge == "hold" else []), edge, value,
                                      f"{where} {edge}")
                    except (VerifyError, *FAILURES) as error:
                        entry = {"value": value, "bound": bound(value), "error": str(error),
                                 "passed": False}
                    entries.append({"edge": edge, **entry})
                found = {"entries": entries, "probes": probe.count - start}
                failed = [entry["error"] for entry in entries if "error" in entry]
                if failed:
                    # an entry holding an error is not kept by the journal
                    found["error"] = failed[0]
                return found

            found = journal.step(f"{pin}/{pairing}/{clock * 1e9:g}/{data * 1e9:g}", measure)
            entries = []
            for entry in found["entries"]:
                table = tables[(pairing, entry["edge"])]
                entry.update(pin=pin, pairing=pairing, timing_type=table["timing_type"],
                             kind=table["kind"], clock_transition=clock, data_transition=data,
                             where=label)
                entries.append(entry)
                self.say(describe(entry))
            return entries

        return [entry for found in side_by_side(probes, measure_item, items) for entry in found]


def describe(entry):
    where = (f"{entry['pin']} {entry['timing_type']} {entry['kind']} at "
             f"({entry['clock_transition'] * 1e9:g}, {entry['data_transition'] * 1e9:g}) ns"
             + (f", {entry['where']}" if entry.get("where", "grid point") != "grid point" else ""))
    if "error" in entry:
        return f"{where}: ERROR {entry['error']}"
    if "runs" in entry:
        return (f"{where}: {entry['value'] * 1e12:.2f} ps, plus B {'passes' if entry['runs']['plus']['passed'] else 'FAILS'}, "
                f"minus B {'fails' if not entry['runs']['minus']['passed'] else 'PASSES'}")
    return (f"{where}: written {entry['value'] * 1e12:.2f} ps, crossing {entry['crossing'] * 1e12:.2f} ps, "
            f"difference {entry['difference'] * 1e12:+.2f} ps, bound {entry['bound'] * 1e12:.2f} ps"
            + (f", bound by {entry['binding']}" if entry.get("binding") else "")
            + ("" if entry["passed"] else " MISS"))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def picoseconds(value):
    return f"{value * 1e12:.2f}"


def verdict(entry):
    if "error" in entry:
        return "error"
    return "pass" if entry["passed"] else "MISS"


def placement_lines(pin, placement, limit):
    """The line scans of one pin, the demand they measured and the index it placed."""
    names = ("clock transition", "data transition")
    lines = [f"### Placement of {pin}", "",
             "Each axis was scanned at the first and last index of the other axis, at points spaced "
             "geometrically from the fastest ramp, with the independent setup and hold of both pairings "
             "searched to 0.01 ps. At every inner scan point the demand is the largest |f''| / B over the "
             "four tables and both lines, where f'' is the second difference of neighbouring results and "
             "B the bound of the least of them. Points were placed between the kit's own index points so "
             "that h^2 |f''| / 8 stays below B / 2 in every interval of length h, with the demand linear "
             "between scan points, as few as that allows and spread evenly"
             + (f", at most {limit} points per axis." if limit else "."), ""]
    for axis, (name, found) in enumerate(zip(names, placement["axes"])):
        along = [line for line in placement["lines"] if line["axis"] == axis]
        others = ", ".join(f"{line['at']:g}" for line in along)
        spent = sum(line.get("probes", 0) for line in along)
        rows = [[f"{point:g}", f"{demand:.1f}", "any" if demand == 0 else f"{2 / demand ** 0.5:.4f}"]
                for point, demand in zip(found["inner"], found["demand"])]
        lines += [f"Along the {name} at {others} ns of the other axis ({spent} probes). The largest step "
                  "that the rule allows at a point is 2 / sqrt(demand).", ""]
        lines += table(["Scan point (ns)", "Demand (1/ns^2)", "Largest step (ns)"], rows)
        lines += [f"Placed {name} index ({len(found['placed'])} points, kit's own and added): "
                  + ", ".join(f"{value:g}" for value in found["placed"]) + " ns.", ""]
    return lines


KEPT = ("This section is kept from the previous report, because the growth's result is not under the "
        "build folder of this run. Its off-grid values were compared with the tables that the growth wrote, "
        "not with the library checked above.")

# every wording of the mark that a kept section has carried
KEPT_OPENING = "This section is kept from the previous report"


def growth_section(result, library_path=None):
    """The line scans, placement and off-grid checks of itwin grow for one cell, round by round, and
    the last round's worst."""
    run = result["run"]
    lines = [f"## {result['cell']} between grid points", "",
             f"`{run.get('command', '')}` at commit {run.get('commit')} ({run.get('started')} to "
             f"{run.get('finished')}, {run.get('cores')} cores) placed the index points of each axis from line "
             "scans, characterised the cell on them, then ran the independent searches at the centre of "
             "every cell of the grid and compared them with the written table interpolated bilinearly. "
             "Where a centre missed B, the midpoints of that cell's four edges were searched as well, and "
             "each interval whose edge midpoint missed was split, or the axis with the larger edge error "
             "where none missed, and the cell was characterised again on the grown grid in a full pass.", ""]
    for pin, placement in sorted(result.get("placement", {}).items()):
        lines += placement_lines(pin, placement, result.get("limit"))
    # the grid as it now stands against the kit's own
    kit_cell = kit.read_kit(result["corner"], [result["cell"]]).cell(result["cell"])
    cell = cells_module.load_cells()[result["cell"]]
    for pin in cell.constrained:
        kit_grid = kit_cell.constraint_grid(pin, cell.clock)
        grid = grids.grid_for(kit_grid, result["corner"], result["cell"], pin)
        added = grids.added(kit_grid, grid)
        lines += [f"The constraint grid of {pin} is {len(grid[0])} x {len(grid[1])} points. The points added to "
                  f"the kit's own are {', '.join(f'{value:g}' for value in added[0]) or 'none'} ns of clock "
                  f"transition and {', '.join(f'{value:g}' for value in added[1]) or 'none'} ns of data "
                  "transition.", ""]
    rows, last = [], None
    for entry in result["rounds"]:
        for pin, found in sorted(entry["pins"].items()):
            grid = found["grid"]
            split = found.get("grown")
            added = ("" if not split else
                     "clock " + ", ".join(f"{value:g}" for value in split[0] if value not in grid[0])
                     + "; data " + ", ".join(f"{value:g}" for value in split[1] if value not in grid[1]))
            rows.append([entry["round"], pin, f"{len(grid[0])} x {len(grid[1])}", len(found["checked"]),
                         len(found["missed"]), len(found.get("edges", [])), added or "none"])
            last = (pin, found)
    lines += ["Each round of this run, with the index points it added (ns).", ""]
    lines += table(["Round", "Pin", "Grid", "Off-grid values", "Cells missed", "Edge midpoint values", "Added"], rows)
    for entry in result["rounds"]:
        for text in entry.get("left_out", []):
            lines += [f"Left out of the library after round {entry['round']}, and listed in `signoff/pending`: "
                      f"{text}.", ""]

    # the last round's checks, worst per table
    for pin, found in [item for item in [last] if item]:
        lines += ["The worst difference of each table at the cell centres of the last round, the table "
                  "interpolated minus the search. Values are in ps, points in ns.", ""]
        lines += worst_table(pin, found["checked"], "Centres")
        lines += scan_lines(result, pin, found, library_path)
    return lines


def worst_table(pin, entries, counted):
    """The worst difference of each table among off-grid entries, with its point and the misses."""
    groups = {}
    for entry in entries:
        groups.setdefault((entry["timing_type"], entry["kind"], entry["pairing"]), []).append(entry)
    rows = []
    for (timing, kind, pairing), grouped in sorted(groups.items()):
        chosen = worst(grouped)
        rows.append([pin, timing, kind, pairing, len(grouped), picoseconds(chosen["difference"]),
                     f"({chosen['clock_transition'] * 1e9:g}, {chosen['data_transition'] * 1e9:g})",
                     picoseconds(chosen["bound"]), sum(1 for entry in grouped if not entry["passed"])])
    return table(["Pin", "Timing type", "Table", "Pairing", counted, "Worst difference", "At", "Bound there",
                  "Misses"], rows)


def scan_lines(result, pin, found, library_path):
    """The line-scan values of a pin against the written table, from the last round of the growth or,
    for a growth that did not compare them, against the library this report checked."""
    from itwin import grow

    placement = result.get("placement", {}).get(pin)
    if placement is None:
        return []
    entries, source = found.get("scan"), "the table of the last round"
    if entries is None:
        if library_path is None:
            raise VerifyError(f"the growth of {result['cell']} did not compare its line scans, and no library "
                              "was given to compare them with")
        library = kit.read_kit(result["corner"], [result["cell"]], path=library_path, design_rules=False)
        cell = cells_module.load_cells()[result["cell"]]
        entries = grow.scan_entries(placement, written_tables(library, cell, pin), library.header.time_unit)
        source = f"the written library `{library_path}`, which this report checked"
    lines = [f"The line-scan values lie on the outer grid lines, where a curvature that the cell centres hide "
             f"(the two axes bending opposite ways) still shows. The worst difference of each table against "
             f"{source}, the table interpolated minus the scan. Values are in ps, points in ns.", ""]
    return lines + worst_table(pin, entries, "Scan values")


def write_report(corner, results, path, command, growth=None, carried=None):
    """reports/CORNER/verify.md from the results of the verification runs of one corner. carried maps
    a cell without a growth result to its between-grid-points section of the previous report."""
    if not results:
        raise VerifyError(f"no verification result of corner {corner}")
    lines = [f"# Direct-run verification at {corner}", "",
             "Every written setup and hold value was compared with a fresh sweep of direct ngspice "
             f"runs from {SPAN * 1e12:g} ps below to {SPAN * 1e12:g} ps above it in {STEP * 1e12:g} ps "
             f"steps, offset by {OFFSET * 1e12:g} ps from the value itself. The other data edge sat at F "
             "and the criterion was the 10% pushout against t0, both simulated again for the sweep. A hold "
             "was swept in both phases of the data's previous edge, with the setup edge after and before the "
             "opposite clock edge, each against its own t0, and its crossing is the larger of the two. "
             "The crossing is where the output delay reaches its limit, interpolated between the last "
             "failing and the first passing probe. The difference is the written value minus the "
             "crossing, so a negative difference is optimistic. The bound B is the tighter of 3 ps and "
             f"the larger of 5% and 2 ps. It was written by `{command}` from the runs named below.", ""]
    for result in sorted(results, key=lambda item: item["cell"]):
        lines += [f"## {result['cell']}", ""]
        for run in result.get("runs", [result["run"]]):
            lines += table(["Run", "Value"], [
                ["Command", f"`{run.get('command', '')}`"], ["Commit", run.get("commit")],
                ["Started", run.get("started")], ["Finished", run.get("finished")], ["Cores", run.get("cores")]])
        lines += table(["Checked", "Value"], [
            ["Library", f"`{result['library']}` (sha256 {result['library_hash']})"],
            ["Pairings", ", ".join(sorted(result.get("pairings", ["A", "B"])))],
            ["Longest wall time of a run", f"{result['wall_s']:.0f} s"]])

        # worst per table
        groups = {}
        for entry in result["values"]:
            groups.setdefault((entry["pin"], entry["timing_type"], entry["kind"], entry["pairing"]), []).append(entry)
        rows = []
        for (pin, timing, kind, pairing), entries in sorted(groups.items()):
            measured = [entry for entry in entries if "error" not in entry]
            failed = len(entries) - len(measured)
            misses = sum(1 for entry in measured if not entry["passed"])
            if measured:
                chosen = worst(measured)
                rows.append([pin, timing, kind, pairing, len(entries), picoseconds(chosen["difference"]),
                             f"({chosen['clock_transition'] * 1e9:g}, {chosen['data_transition'] * 1e9:g})",
                             picoseconds(chosen["bound"]), misses, failed])
            else:
                rows.append([pin, timing, kind, pairing, len(entries), "error", "", "", misses, failed])
        lines += ["The worst difference of each written table. Values are in ps, points in ns.", ""]
        lines += table(["Pin", "Timing type", "Table", "Pairing", "Values", "Worst difference", "At",
                        "Bound there", "Misses", "Errors"], rows)

        # every value
        rows = []
        for entry in result["values"]:
            point = f"({entry['clock_transition'] * 1e9:g}, {entry['data_transition'] * 1e9:g})"
            if "error" in entry:
                rows.append([entry["pin"], entry["timing_type"], entry["kind"], point,
                             picoseconds(entry["value"]), "error", "", picoseconds(entry["bound"]), "error"])
                continue
            rows.append([entry["pin"], entry["timing_type"], entry["kind"], point, picoseconds(entry["value"]),
                         picoseconds(entry["crossing"]), picoseconds(entry["difference"]),
                         picoseconds(entry["bound"]), verdict(entry)])
        lines += ["Every written value. Values are in ps, points in ns.", ""]
        lines += table(["Pin", "Timing type", "Table", "Point", "Written", "Crossing", "Difference", "Bound",
                        "Result"], rows)
        for entry in result["values"]:
            if "error" in entry:
                lines += [f"The sweep of {entry['pin']} {entry['timing_type']} {entry['kind']} ended in an "
                          f"error: {entry['error']}", ""]
    libraries = {result["cell"]: result["library"] for result in results}
    grown = {result["cell"] for result in growth or []}
    for result in sorted(growth or [], key=lambda item: (item["cell"], item["run"].get("started", ""))):
        lines += growth_section(result, libraries.get(result["cell"]))
    for cell in sorted(set(libraries) - grown):
        if cell in (carried or {}):
            lines += carried[cell]
        else:
            lines += [f"## {cell} between grid points", "",
                      "No off-grid result of `itwin grow` was given, so no point between grid points is "
                      "reported here.", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
    return Path(path)


def carried_sections(path, cells):
    """The between-grid-points section of each named cell in an earlier report, marked as kept."""
    path = Path(path)
    if not path.is_file():
        return {}
    found, current = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            current = None
            heading = line[3:].removesuffix(" between grid points")
            if heading != line[3:] and heading in cells:
                current = found.setdefault(heading, [line, "", KEPT, ""])
            continue
        if current is not None and not line.startswith(KEPT_OPENING) and not (line == "" and current[-1] == ""):
            current.append(line)
    for lines in found.values():
        if lines[-1] != "":
            lines.append("")
    return found


def merge(results):
    """One result per cell and corner from runs that each took some pairings of the same library."""
    merged = {}
    for result in results:
        key = (result["cell"], result["corner"])
        if key not in merged:
            merged[key] = {**result, "values": list(result["values"]), "runs": [result["run"]],
                           "pairings": list(result.get("pairings", []))}
            continue
        entry = merged[key]
        if entry["library_hash"] != result["library_hash"]:
            raise VerifyError(f"{result['cell']} at {result['corner']}: the runs checked different libraries")
        entry["values"] += result["values"]
        entry["runs"].append(result["run"])
        entry["pairings"] += result.get("pairings", [])
        entry["wall_s"] = max(entry["wall_s"], result["wall_s"])
    for entry in merged.values():
        entry["values"].sort(key=lambda value: (value["pin"], value["clock_transition"], value["data_transition"],
                                                value["pairing"], value["edge"]))
    return list(merged.values())

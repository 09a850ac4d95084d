"""Off-grid checks and grid growth."""

import bisect
import fcntl
import hashlib
import itertools
import json
import time
from datetime import datetime, timezone
from pathlib import Path

from itwin import deck, grids, kit, modes
from itwin.job import ARCS, FAILURES, journal_inputs, run_info, setting, write_result
from itwin.journal import Journal
from itwin.session import Session, Workers, side_by_side
from itwin.study import interpolate
from itwin.verify import VerifyError, bound, degrade_of, pin_sides, written_tables



def centres(index_1, index_2):
    """The centre of every cell of a grid, with the intervals it lies in."""
    return [(first, second, 0.5 * (index_1[first] + index_1[first + 1]),
             0.5 * (index_2[second] + index_2[second + 1]))
            for first in range(len(index_1) - 1) for second in range(len(index_2) - 1)]


def compare(found, table, clock, data):
    """An off-grid search result against the written table interpolated as OpenSTA does."""
    interpolated = interpolate(table["index_1"], table["index_2"], table["values"], clock, data)
    difference = interpolated - found
    limit = bound(found)
    return {"value": found, "interpolated": interpolated, "difference": difference, "bound": limit,
            "passed": abs(difference) <= limit}


def in_sides(probe, sides, clock, data, pairing, where, search):
    """Search setup and hold in each side state and keep the larger of each, as the written table
    does. search(placement, where) gives the value of each edge; the probe is placed afresh in each."""
    if not sides:
        raise VerifyError(f"{where}: no side state to search")
    found = {}
    for side in sides:
        label = ""
        if side is not None:
            probe.use(side)
            label = f" ({side.label})"
        placement = modes.place(probe, clock, data, pairing, where + label)
        for edge, value in search(placement, where + label).items():
            found[edge] = value if edge not in found else max(found[edge], value)
    return found


def larger_hold(probe, placement, opened, where, **limits):
    """The hold searched again in the closed phase from the open one, and the larger of the two, as
    the written table keeps it."""
    closed = modes.closed(probe, placement, where)
    found = modes.independent(probe, closed, "hold", opened, f"{where} hold closed phase", **limits)[0].result
    return max(opened, found)


def check_point(probe, tables, clock, data, pairing, where, sides=(None,)):
    """Independent setup and hold at one point between grid points, against the tables."""
    edges = [edge for edge in ("setup", "hold") if (pairing, edge) in tables]

    def search(placement, where):
        found = {}
        for edge in edges:
            table = tables[(pairing, edge)]
            estimate = interpolate(table["index_1"], table["index_2"], table["values"], clock, data)
            found[edge] = modes.independent(probe, placement, edge, estimate, f"{where} {edge}")[0].result
            if edge == "hold":
                found[edge] = larger_hold(probe, placement, found[edge], where)
        return found

    found = in_sides(probe, sides, clock, data, pairing, where, search)
    entries = []
    for edge in edges:
        table = tables[(pairing, edge)]
        entries.append({"edge": edge, "timing_type": table["timing_type"], "kind": table["kind"],
                        **compare(found[edge], table, clock, data)})
    return entries


def scan_lines(grid):
    """Line scans of a grid: along each axis at the first and last index of the other axis."""
    lines = []
    for axis in (0, 1):
        points = grids.scan_axis(grid[axis][0], grid[axis][-1])
        for other in (grid[1 - axis][0], grid[1 - axis][-1]):
            lines.append({"axis": axis, "at": other, "points": points})
    return lines


def line_point(line, point):
    """Clock and data transition of one point of a line."""
    return (point, line["at"]) if line["axis"] == 0 else (line["at"], point)


def scan_point(probe, clock, data, pairing, estimates, where, sides=(None,)):
    """Independent setup and hold at one point of a line scan, searched to 0.01 ps, because the
    second difference of neighbouring results magnifies the search's own tolerance."""
    start = probe.count

    def search(placement, where):
        found = {edge: modes.independent(probe, placement, edge, estimates.get(edge), f"{where} {edge}",
                                         tolerance=modes.FINE_TOLERANCE)[0].result for edge in ("setup", "hold")}
        found["hold"] = larger_hold(probe, placement, found["hold"], where, tolerance=modes.FINE_TOLERANCE)
        return found

    found = in_sides(probe, sides, clock, data, pairing, where, search)
    return {**found, "probes": probe.count - start}


def line_estimate(values, points, index):
    """A bracket estimate from the last two results of a line before index, extrapolated to it."""
    known = [(points[earlier], values[earlier]) for earlier in range(index) if values[earlier] is not None][-2:]
    if len(known) == 2:
        (first, first_value), (second, second_value) = known
        return second_value + (second_value - first_value) / (second - first) * (points[index] - second)
    return known[0][1] if known else None


def scan_entries(placement, tables, unit):
    """Every line-scan value of a pin against the written table at its point.

    The scan lines lie on the outer grid lines, where the table is linear between grid points, so a
    curvature that the cell centres hide, where the two axes bend opposite ways, still shows here.
    """
    entries = []
    for line in placement["lines"]:
        axis_points = [value / unit for value in tables[("A", "setup")][f"index_{line['axis'] + 1}"]]
        for index, point in enumerate(line["points"]):
            clock, data = line_point(line, point)
            interval = min(max(bisect.bisect_right(axis_points, point + 1e-9) - 1, 0), len(axis_points) - 2)
            for pairing in ("A", "B"):
                for edge in ("setup", "hold"):
                    value = line["values"][pairing][edge][index]
                    if value is None:
                        raise VerifyError(f"the line scan at ({clock:g}, {data:g}) ns holds no {pairing} {edge}")
                    table = tables[(pairing, edge)]
                    entry = compare(value, table, clock * unit, data * unit)
                    entry.update(pairing=pairing, edge=edge, timing_type=table["timing_type"], kind=table["kind"],
                                 clock_transition=clock * unit, data_transition=data * unit,
                                 axis=line["axis"] + 1, interval=interval)
                    entries.append(entry)
    return entries


def placed_grid(kit_grid, lines):
    """The index of each axis placed from the scanned lines along it, with the demand it met."""
    axes = []
    for axis in (0, 1):
        along = [line for line in lines if line["axis"] == axis]
        points = along[0]["points"]
        values = [line["values"][pairing][edge] for line in along for pairing, edge in ARCS]
        inner, demands = grids.demand(points, values, bound)
        axes.append({"inner": inner, "demand": demands,
                     "placed": grids.place(kit_grid[axis], inner, demands)})
    return axes


def edges(index_1, index_2, interval_1, interval_2):
    """The midpoints of the four edges of one cell: two along each axis, on the grid lines."""
    middle_1 = 0.5 * (index_1[interval_1] + index_1[interval_1 + 1])
    middle_2 = 0.5 * (index_2[interval_2] + index_2[interval_2 + 1])
    return [(1, middle_1, index_2[interval_2]), (1, middle_1, index_2[interval_2 + 1]),
            (2, index_1[interval_1], middle_2), (2, index_1[interval_1 + 1], middle_2)]


def intervals_to_split(missed, edge_entries):
    """Intervals of each axis to split, from the edge midpoints of every cell whose centre missed.

    An interval is split where an edge midpoint on it misses. Where the centre misses but no edge
    midpoint does, the errors of the two axes add up at the centre, and the axis with the larger
    edge error is split, or both where they are equal.
    """
    first, second = set(), set()
    for interval_1, interval_2 in missed:
        found = [entry for entry in edge_entries
                 if (entry["interval_1"], entry["interval_2"]) == (interval_1, interval_2)]
        if not found:
            raise VerifyError(f"no edge midpoint of the cell ({interval_1}, {interval_2}) was checked")
        worst = {axis: max((abs(entry["difference"]) for entry in found if entry["axis"] == axis), default=None)
                 for axis in (1, 2)}
        if None in worst.values():
            raise VerifyError(f"the cell ({interval_1}, {interval_2}) lacks the edge midpoints of an axis")
        misses = {entry["axis"] for entry in found if not entry["passed"]}
        if not misses:
            misses = {axis for axis in (1, 2) if worst[axis] == max(worst.values())}
        if 1 in misses:
            first.add(interval_1)
        if 2 in misses:
            second.add(interval_2)
    return sorted(first), sorted(second)


def split(grid, first, second):
    """The grid with the midpoint of each listed interval inserted."""
    return grids.midpoints(grid[0], first), grids.midpoints(grid[1], second)


def run_folder(build, corner, cell):
    return Path(build) / "grow" / corner / cell


def keep_earlier(folder):
    """Keep the result of an earlier growth beside the new one, named by the time it started."""
    earlier = Path(folder) / "result.json"
    if not earlier.exists():
        return None
    started = json.loads(earlier.read_text()).get("run", {}).get("started")
    if not started:
        raise VerifyError(f"{earlier} names no start time, so it cannot be kept beside a new growth")
    kept = earlier.with_name(f"result-{started.replace(':', '')}.json")
    earlier.replace(kept)
    return kept


def update_grid(corner, cell, pin, grid, path=grids.GRIDS):
    """Store one grown grid in grids.toml under a lock, since several corners grow at once."""
    path = Path(path)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        found = grids.load(path)
        found[(corner, cell, pin)] = {"axes": grid}
        grids.save(found, path)


def leave_out(result, entries):
    """Mark every constraint arc of a result whose off-grid checks missed B as an error.

    The Liberty writer then leaves the arc out, and it must stand in signoff/pending by name.
    """
    marked = []
    for arc in result["constraints"]:
        missed = [entry for entry in entries if not entry["passed"] and entry["pin"] == arc["pin"]
                  and (entry["timing_type"], entry["kind"]) == (arc["timing_type"], arc["kind"])]
        if not missed or arc.get("status") != "ok":
            continue
        chosen = max(missed, key=lambda entry: abs(entry["difference"]) / entry["bound"])
        arc["status"] = "error"
        arc["error"] = (f"off the grid the table misses B at {len(missed)} points, worst "
                        f"{chosen['difference'] * 1e12:+.2f} ps against {chosen['bound'] * 1e12:.2f} ps at "
                        f"({chosen['clock_transition'] * 1e9:g}, {chosen['data_transition'] * 1e9:g}) ns")
        arc.pop("values", None)
        marked.append(arc)
    return marked


class Growth:
    """Check one cell at one corner between its grid points, and grow the grid where it misses."""

    def __init__(self, cell, corner_name, netlist, library_folder="lib", build="build", command="",
                 progress=print, grid_file=grids.GRIDS, characterise=None, settle=None, workers=1,
                 resume=False, limit=grids.AXIS_LIMIT):
        self.cell = cell
        self.corner_name = corner_name
        self.netlist = Path(netlist)
        self.library_folder = Path(library_folder)
        self.build = Path(build)
        self.command = command
        self.progress = progress
        self.grid_file = Path(grid_file)
        self.characterise = characterise
        self.settle = settle
        self.workers = workers
        self.resume = resume
        self.limit = limit
        self.folder = run_folder(self.build, corner_name, cell.name)

    def say(self, text):
        self.progress(f"[grow {self.corner_name} {self.cell.short}] {text}")

    def library(self):
        return self.library_folder / self.corner_name / f"{self.cell.name}.lib"

    def runs(self, number):
        """Run folder of the characterisation of one round, so that every round is a full pass."""
        return self.build / "grown" / f"round{number}"

    def run(self):
        started = time.monotonic()
        info = run_info(self.command)
        kit_library = kit.read_kit(self.corner_name, [self.cell.name])
        kit_cell = kit_library.cell(self.cell.name)
        electrical, corner = setting(kit_library, self.corner_name, self.cell, self.netlist)
        text = deck.build_deck(self.cell, corner, self.netlist)
        inputs, names = journal_inputs(self.cell, corner, self.netlist, text)
        settings = {"commit": info["commit"], **inputs, "integrator": deck.PRODUCTION.describe()}
        journal = Journal(self.folder / "journal.jsonl", settings, resume=self.resume, names=names)
        result = {"cell": self.cell.name, "corner": self.corner_name, "run": info, "limit": self.limit,
                  "placement": {}, "rounds": []}
        unit = kit_library.header.time_unit

        keep_earlier(self.folder)

        # place each pin's index from line scans, then characterise on it
        with Session(text, self.folder / "scan") as session:
            modes.set_idle(session, self.cell, electrical)
            for pin in self.cell.constrained:
                degrade = degrade_of(kit_cell, self.cell, pin)
                start = pin_sides(self.cell, pin)[0]
                probe = modes.FlipFlopProbe(session, self.cell, electrical, degrade, pin, side=start)
                with Workers(text, self.folder / "scan", self.workers - 1, lambda worker: modes.FlipFlopProbe(
                        worker, self.cell, electrical, degrade, pin, side=start)) as others:
                    kit_grid = kit_cell.constraint_grid(pin, self.cell.clock)
                    placement = self._place([probe] + others.workers, pin, kit_grid, journal, unit)
                result["placement"][pin] = placement
                update_grid(self.corner_name, self.cell.name, pin, placement["grid"], self.grid_file)
        write_result(self.folder / "result.json", result)
        self.say("characterising on the placed grid")
        self.characterise(self.cell.name, self.corner_name, self.runs(0))

        # check every cell centre, and insert the midpoints of the intervals that miss
        for number in itertools.count():
            library = kit.read_kit(self.corner_name, [self.cell.name], path=self.library(), design_rules=False)
            written = hashlib.sha256(self.library().read_bytes()).hexdigest()[:16]
            round_entry = {"round": number, "library_hash": written, "runs": str(self.runs(number)), "pins": {}}
            result["rounds"].append(round_entry)
            grown = False
            folder = self.folder / f"round{number}"
            with Session(text, folder) as session:
                modes.set_idle(session, self.cell, electrical)
                for pin in self.cell.constrained:
                    degrade = degrade_of(kit_cell, self.cell, pin)
                    tables = written_tables(library, self.cell, pin)
                    if not tables:
                        raise VerifyError(f"{self.library()} holds no constraint table of {self.cell.name} {pin}")
                    first = next(iter(tables.values()))
                    grid = ([value / unit for value in first["index_1"]], [value / unit for value in first["index_2"]])
                    start = pin_sides(self.cell, pin)[0]
                    probe = modes.FlipFlopProbe(session, self.cell, electrical, degrade, pin, side=start)
                    others = Workers(text, folder, self.workers - 1, lambda worker: modes.FlipFlopProbe(
                        worker, self.cell, electrical, degrade, pin, side=start))
                    with others:
                        probes = [probe] + others.workers
                        points = [(interval_1, interval_2, None, clock, data) for interval_1, interval_2, clock, data
                                  in centres(first["index_1"], first["index_2"])]
                        entries = self._check(probes, pin, tables, journal, points)
                        missed = sorted({(entry["interval_1"], entry["interval_2"]) for entry in entries
                                         if not entry["passed"]})
                        scanned = scan_entries(result["placement"][pin], tables, unit)
                        scan_missed = {axis: sorted({entry["interval"] for entry in scanned
                                                     if entry["axis"] == axis and not entry["passed"]})
                                       for axis in (1, 2)}
                        pin_entry = {"grid": grid, "checked": entries, "missed": missed, "scan": scanned}
                        round_entry["pins"][pin] = pin_entry
                        self.say(f"round {number} {pin}: {len(entries)} off-grid values on a "
                                 f"{len(grid[0])} x {len(grid[1])} grid, {len(missed)} cells miss, "
                                 f"{sum(1 for entry in scanned if not entry['passed'])} of {len(scanned)} "
                                 "line-scan values miss")
                        if not missed and not any(scan_missed.values()):
                            continue

                        # the edge midpoints of the cells that missed tell which axis to split
                        points = [(interval_1, interval_2, axis, clock, data)
                                  for interval_1, interval_2 in missed
                                  for axis, clock, data in edges(first["index_1"], first["index_2"],
                                                                 interval_1, interval_2)]
                        pin_entry["edges"] = self._check(probes, pin, tables, journal, points)
                        split_1, split_2 = intervals_to_split(missed, pin_entry["edges"]) if missed else ([], [])
                        split_1 = sorted(set(split_1) | set(scan_missed[1]))
                        split_2 = sorted(set(split_2) | set(scan_missed[2]))
                        new_grid = split(grid, split_1, split_2)
                        if max(len(axis) for axis in new_grid) > self.limit:
                            pin_entry["limit"] = (f"splitting would give {len(new_grid[0])} x {len(new_grid[1])} "
                                                  f"points, more than the {self.limit} an axis may hold")
                            self.say(f"round {number} {pin}: {pin_entry['limit']}, so the grid stops growing")
                            continue
                        self.say(f"round {number} {pin}: splitting intervals {split_1} of the clock "
                                 f"transition and {split_2} of the data transition")
                        pin_entry["grown"] = new_grid
                        update_grid(self.corner_name, self.cell.name, pin, new_grid, self.grid_file)
                        grown = True

            # keep every finished round, so that a stopped growth can still be settled and reported
            write_result(self.folder / "result.json", result)
            if not grown:
                # arcs that still miss are left out of the library
                last = [{**entry, "pin": pin} for pin, found in round_entry["pins"].items()
                        for entry in found["checked"] + found["scan"]]
                if any(not entry["passed"] for entry in last):
                    round_entry["left_out"] = self.settle(self.cell.name, self.corner_name, last,
                                                          self.runs(number))
                break

            # characterise again on the grown grid, a full pass that writes the library
            self.say(f"round {number}: characterising again on the grown grid")
            self.characterise(self.cell.name, self.corner_name, self.runs(number + 1))

        info["finished"] = datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
        result["wall_s"] = round(time.monotonic() - started, 1)
        write_result(self.folder / "result.json", result)
        return result

    def _place(self, probes, pin, kit_grid, journal, unit):
        """Line scans of one pin, the second differences along them, and the index they place."""
        lines = scan_lines(kit_grid)

        # the ends of each data line are the ends of the clock lines, so those lines leave them out
        tasks = [(line, pairing) for line in lines for pairing in ("A", "B")]

        def scan(probe, task):
            line, pairing = task
            points = line["points"]
            skip = 1 if line["axis"] == 1 else 0
            values = {"setup": [None] * len(points), "hold": [None] * len(points)}
            spent = 0
            for index in range(skip, len(points) - skip):
                clock, data = line_point(line, points[index])
                where = (f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} line scan at "
                         f"({clock:g} ns, {data:g} ns)")
                estimates = {edge: line_estimate(values[edge], points, index) for edge in values}

                def measure(clock=clock, data=data, where=where, estimates=estimates):
                    try:
                        return scan_point(probe, clock * unit, data * unit, pairing, estimates, where,
                                          pin_sides(self.cell, pin))
                    except FAILURES as error:
                        return {"error": f"{where}: {error}"}

                found = journal.step(f"scan/{pin}/{pairing}/{clock:.6g}/{data:.6g}", measure)
                if "error" in found:
                    raise VerifyError(found["error"])
                for edge in values:
                    values[edge][index] = found[edge]
                spent += found["probes"]
                self.say(f"{pin} {pairing} line scan at ({clock:g}, {data:g}) ns: setup "
                         f"{found['setup'] * 1e12:.2f} ps, hold {found['hold'] * 1e12:.2f} ps")
            return {"values": values, "probes": spent}

        scanned = side_by_side(probes, scan, tasks)
        for line in lines:
            line["values"] = {pairing: found["values"] for (task_line, pairing), found in zip(tasks, scanned)
                              if task_line is line}
            line["probes"] = sum(found["probes"] for (task_line, _), found in zip(tasks, scanned)
                                 if task_line is line)

        # the data lines take their ends from the clock lines
        for line in lines:
            if line["axis"] != 1:
                continue
            for index in (0, -1):
                clock, data = line_point(line, line["points"][index])
                source = next(other for other in lines if other["axis"] == 0 and other["at"] == data)
                position = source["points"].index(clock)
                for pairing in ("A", "B"):
                    for edge in ("setup", "hold"):
                        line["values"][pairing][edge][index] = source["values"][pairing][edge][position]

        axes = placed_grid(kit_grid, lines)
        grid = tuple(axis["placed"] for axis in axes)
        self.say(f"{pin}: the line scans place {len(grid[0])} x {len(grid[1])} points")
        return {"kit": [list(axis) for axis in kit_grid], "lines": lines, "axes": axes, "grid": grid,
                "added": grids.added(kit_grid, grid)}

    def _check(self, probes, pin, tables, journal, points):
        def measure_point(probe, place):
            clock, data = place
            found = {}
            for pairing in ("A", "B"):
                where = (f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} off the grid at "
                         f"({clock * 1e9:g} ns, {data * 1e9:g} ns)")

                def measure(clock=clock, data=data, pairing=pairing, where=where):
                    start = probe.count
                    try:
                        entries = check_point(probe, tables, clock, data, pairing, where,
                                              pin_sides(self.cell, pin))
                    except FAILURES as error:
                        return {"error": f"{where}: {error}"}
                    return {"entries": entries, "probes": probe.count - start}

                found[pairing] = journal.step(f"{pin}/{pairing}/{clock * 1e9:.6g}/{data * 1e9:.6g}", measure)
                if "error" in found[pairing]:
                    raise VerifyError(found[pairing]["error"])
            self.say(f"{pin} checked at ({clock * 1e9:g}, {data * 1e9:g}) ns")
            return found

        # an edge midpoint shared by two cells is searched once
        places = list(dict.fromkeys((clock, data) for *_, clock, data in points))
        measured = dict(zip(places, side_by_side(probes, measure_point, places)))
        entries = []
        for interval_1, interval_2, axis, clock, data in points:
            found = measured[(clock, data)]
            for pairing in ("A", "B"):
                for entry in found[pairing]["entries"]:
                    # judge against the table as it is now written
                    table = tables[(pairing, entry["edge"])]
                    entry = {**entry, **compare(entry["value"], table, clock, data)}
                    entry.update(pin=pin, pairing=pairing, clock_transition=clock, data_transition=data,
                                 interval_1=interval_1, interval_2=interval_2, axis=axis,
                                 probes=found[pairing]["probes"])
                    entries.append(entry)
                    self.say(f"{pin} {entry['timing_type']} {entry['kind']} at ({clock * 1e9:g}, "
                             f"{data * 1e9:g}) ns: search {entry['value'] * 1e12:.2f} ps, table "
                             f"{entry['interpolated'] * 1e12:.2f} ps, difference "
                             f"{entry['difference'] * 1e12:+.2f} ps" + ("" if entry["passed"] else " MISS"))
        return entries

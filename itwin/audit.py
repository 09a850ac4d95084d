"""Audit of the kit's constraint tables."""

import csv
import dataclasses
import hashlib
import math
import os
import time
from datetime import datetime, timezone
from pathlib import Path

from itwin import contour, deck, kit, liberty, modes, plots, study
from itwin.job import ARCS, FAILURES, journal_inputs, run_info, setting, timing_type, write_result
from itwin.journal import Journal
from itwin.search import TOLERANCE, SearchError
from itwin.session import Session
from itwin.verify import degrade_of, pending_keys, pin_sides

THRESHOLD_LEAST = 3e-12
THRESHOLD_SHARE = 0.05
PAIR_SHORT = contour.PAIR_SHORT
VERDICTS = ("optimistic", "pessimistic", "history-dependent", "agrees")
PAIRINGS = {"A": (("A", "setup"), ("A", "hold")), "B": (("B", "setup"), ("B", "hold"))}
PLACEMENT_NAMES = {"setup": "setup searched, hold at the kit's hold",
                   "hold": "hold searched, setup at the kit's setup"}

# The written value of history.csv must match the written library's entry to within the search
# tolerance and the rounding of the file to 0.01 ps, or the band belongs to another run
WRITTEN_MATCH = TOLERANCE + 0.005e-12
GRID_MATCH = 1e-15

# A value exactly at its threshold agrees. The comparison allows this share of the threshold for
# the rounding of values read in ns and subtracted in seconds, and nothing more.
ROUNDING = 1e-9


class AuditError(Exception):
    """An input of the audit is missing or garbled."""


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AuditError(f"{what} is {value!r}, not a number")
    return float(value)


def threshold(own):
    """The larger of 3 ps and 5% of the independent value."""
    return max(THRESHOLD_LEAST, THRESHOLD_SHARE * abs(number(own, "an independent value")))


def judge_entry(kit_value, own):
    """Signed error of a shipped entry against its own independent value, and its verdict."""
    kit_value = number(kit_value, "a kit entry")
    own = number(own, "an independent value")
    error = kit_value - own
    limit = threshold(own)
    if abs(error) <= limit * (1 + ROUNDING):
        verdict = "agrees"
    else:
        verdict = "optimistic" if error < 0 else "pessimistic"
    return {"kit": kit_value, "own": own, "error": error, "threshold": limit, "verdict": verdict}


def judge_band(kit_value, own, dc_start):
    """Verdict of a shipped entry against the history band from its written value to its DC-start
    value, beside its verdict against the written value alone.

    The entry is optimistic only below the band's lower end by more than that end's threshold, and
    pessimistic only above its upper end by more than that end's threshold. An entry flagged against
    the written value alone but not against the band is history-dependent.
    """
    written = judge_entry(kit_value, own)
    dc_start = number(dc_start, "a DC-start value")
    low, high = min(written["own"], dc_start), max(written["own"], dc_start)
    if low - written["kit"] > threshold(low) * (1 + ROUNDING):
        verdict = "optimistic"
    elif written["kit"] - high > threshold(high) * (1 + ROUNDING):
        verdict = "pessimistic"
    elif written["verdict"] != "agrees":
        verdict = "history-dependent"
    else:
        verdict = "agrees"
    return {**written, "verdict": verdict, "written_verdict": written["verdict"],
            "band": {"dc_start": dc_start, "low": low, "high": high, "width": high - low}}


def share(entry):
    return abs(number(entry.get("error"), "an error")) / number(entry.get("threshold"), "a threshold")


def worst(entries):
    """The entry whose error is the largest share of its own threshold."""
    chosen, largest = None, None
    for entry in entries:
        size = share(entry)
        if chosen is None or size > largest:
            chosen, largest = entry, size
    if chosen is None:
        raise AuditError("no audited entry to pick the worst of")
    return chosen


def least_sum(candidates):
    """The least of the measured sums, as (sum, source); candidates without a sum are skipped."""
    chosen = None
    for total, source in candidates:
        if total is None:
            continue
        total = number(total, f"the sum of {source}")
        if chosen is None or total < chosen[0]:
            chosen = (total, source)
    return chosen or (None, None)


def judge_pair(passed, kit_sum, least):
    """Verdict of a shipped pair from its direct run and the least measured sum at its point.

    A pair that fails is optimistic. A pair that passes is pessimistic when its sum lies above the
    least measured sum by more than the larger of 3 ps and 5% of that sum.
    """
    if not isinstance(passed, bool):
        raise AuditError(f"the direct run gave {passed!r}, not pass or fail")
    kit_sum = number(kit_sum, "the sum of a kit pair")
    if least is not None:
        least = number(least, "the least measured sum")
    shortfall = None if least is None else least - kit_sum
    limit = None if least is None else threshold(least)
    if not passed:
        verdict = "optimistic"
    elif least is None:
        verdict = "not judged"
    elif -shortfall > limit * (1 + ROUNDING):
        verdict = "pessimistic"
    else:
        verdict = "agrees"
    return {"verdict": verdict, "shortfall": shortfall, "threshold": limit}


def worst_pair(pairs):
    """The optimistic pair with the largest shortfall; a pair without a measured sum comes last."""
    chosen = None
    for pair in pairs:
        if pair.get("verdict") != "optimistic":
            continue
        if chosen is None or (pair.get("shortfall") is not None
                              and (chosen.get("shortfall") is None or pair["shortfall"] > chosen["shortfall"])):
            chosen = pair
    return chosen


def median(values):
    return study.median(values) if values else None


def relative(error, own):
    """Signed error over the independent value, at least 1 fs, so an entry near zero stays finite."""
    return error / max(abs(own), 1e-15)


# tables of the kit and of the written library

def constraint_table(cell_tables, name, unit):
    """One constraint table in seconds from the tables a library holds for an arc, or None.

    More than one table, other variables, an index that does not rise or a value that is not a
    finite number stop the audit with the table's name.
    """
    if len(cell_tables) > 1:
        raise AuditError(f"{name}: {len(cell_tables)} tables, expected one")
    if not cell_tables:
        return None
    table = cell_tables[0]
    if tuple(table.variables) != kit.CONSTRAINT_VARIABLES:
        raise AuditError(f"{name}: the variables are {table.variables}, expected {kit.CONSTRAINT_VARIABLES}")
    for axis, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        if not index:
            raise AuditError(f"{name}: no own {axis}")
        for value in index:
            number(value, f"{name}: a value of {axis}")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise AuditError(f"{name}: the {axis} {index} does not rise")
    if len(table.values) != len(table.index_1) or any(len(row) != len(table.index_2) for row in table.values):
        raise AuditError(f"{name}: {[len(row) for row in table.values]} values per row, expected "
                         f"{len(table.index_1)} rows of {len(table.index_2)}")
    for row in table.values:
        for value in row:
            number(value, f"{name}: an entry")
    return kit.in_seconds(table, unit)


def point_index(index, value, name, axis):
    found = [position for position, point in enumerate(index) if abs(point - value) <= 1e-15]
    if len(found) != 1:
        raise AuditError(f"{name}: the {axis} lacks the kit's index point {value * 1e9:g} ns")
    return found[0]


def entry_errors(kit_table, own_table, name):
    """Every entry of a kit table against the written table at the same index point."""
    entries = []
    for row, clock in enumerate(kit_table["index_1"]):
        for column, data in enumerate(kit_table["index_2"]):
            own_row = point_index(own_table["index_1"], clock, name, "related_pin_transition")
            own_column = point_index(own_table["index_2"], data, name, "constrained_pin_transition")
            entry = judge_entry(kit_table["values"][row][column], own_table["values"][own_row][own_column])
            entries.append({"row": row, "column": column, "clock_transition": clock,
                            "data_transition": data, **entry})
    return entries


def pin_tables(kit_cell, kit_unit, written_cell, written_unit, cell, pin, corner, written_path,
               pending=None):
    """Kit and written tables of one pin, with the entry errors of each arc, and the arcs not audited.

    A kit table must be there. A written table that is left out must stand in signoff/pending,
    or the audit stops with its key.
    """
    pending = pending_keys() if pending is None else pending
    tables, left_out = {}, []
    for (pairing, edge), (check, kind) in ARCS.items():
        kind_of = timing_type(cell, check)
        arc = f"{cell.name} {pin} {kind_of} {kind}"
        kit_table = constraint_table(kit_cell.tables(pin, cell.clock, kind_of, kind), f"the kit's {arc} at {corner}",
                                     kit_unit)
        if kit_table is None:
            raise AuditError(f"the kit's {arc} at {corner} is missing")
        own_table = None
        if written_cell is not None:
            own_table = constraint_table(written_cell.tables(pin, cell.clock, kind_of, kind),
                                         f"the {arc} of {written_path}", written_unit)
        entry = {"pin": pin, "pairing": pairing, "edge": edge, "timing_type": kind_of, "kind": kind,
                 "kit": kit_table}
        if own_table is None:
            key = f"spec:arc:{cell.name}/{pin}/{kind_of}/{kind}/{corner}"
            if key not in pending:
                raise AuditError(f"the {arc} is missing from {written_path}, and signoff/pending has no row {key}")
            entry["not_audited"] = f"left out of {written_path} and listed in signoff/pending as {key}"
            left_out.append(key)
        else:
            entry["own"] = own_table
            entry["entries"] = entry_errors(kit_table, own_table, f"the {arc} of {written_path}")
        tables[(pairing, edge)] = entry
    grids = {(tuple(entry["kit"]["index_1"]), tuple(entry["kit"]["index_2"])) for entry in tables.values()}
    if len(grids) != 1:
        raise AuditError(f"the kit's constraint tables of {cell.name} {pin} at {corner} do not share their grid")
    return tables, left_out


def study_pair(path, cell, pin, pairing, clock, data):
    """The least-sum pair of pairs.csv at the study point, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise AuditError(f"{path} is missing, so the least-sum pair of {cell} {pin} pairing {pairing} cannot be read")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines)
            if (row.get("cell"), row.get("pin"), row.get("pairing")) == (cell, pin, pairing)]
    if len(rows) != 1:
        raise AuditError(f"{path} holds {len(rows)} rows of {cell} {pin} pairing {pairing}, expected one")
    row = rows[0]
    try:
        found = {name: float(row[name]) for name in ("setup_ps", "hold_ps", "sum_ps",
                                                     "clock_transition_ns", "data_transition_ns")}
    except (KeyError, TypeError, ValueError) as error:
        raise AuditError(f"{path}: the row of {cell} {pin} pairing {pairing} is garbled ({error})") from error
    for name, value in found.items():
        number(value, f"{path}: {name} of {cell} {pin} pairing {pairing}")
    if abs(found["clock_transition_ns"] * 1e-9 - clock) > 1e-15 or abs(found["data_transition_ns"] * 1e-9 - data) > 1e-15:
        raise AuditError(f"{path}: the pair of {cell} {pin} pairing {pairing} is at "
                         f"({found['clock_transition_ns']:g}, {found['data_transition_ns']:g}) ns, not at the "
                         f"study point ({clock * 1e9:g}, {data * 1e9:g}) ns")
    if abs(found["setup_ps"] + found["hold_ps"] - found["sum_ps"]) > 0.011:
        raise AuditError(f"{path}: the sum of {cell} {pin} pairing {pairing} is not its setup plus hold")
    return {"setup": found["setup_ps"] * 1e-12, "hold": found["hold_ps"] * 1e-12, "sum": found["sum_ps"] * 1e-12}


def read_history(path):
    """The rows of history.csv in seconds, or None where the file does not exist.

    A garbled or repeated row, or a row that holds the error of its DC-start search, fails.
    """
    path = Path(path)
    if not path.exists():
        return None
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != study.HISTORY_COLUMNS:
        raise AuditError(f"{path}: the columns are {reader.fieldnames}, expected {', '.join(study.HISTORY_COLUMNS)}")
    rows, seen = [], set()
    for count, row in enumerate(reader, 1):
        if None in row or None in row.values() or not all(row[name] for name in study.HISTORY_COLUMNS[:4]):
            raise AuditError(f"{path}: row {count} is garbled ({lines[count]!r})")
        what = (f"{path}: the row of {row['cell']} {row['pin']} {row['timing_type']} {row['kind']} at "
                f"({row['clock_transition_ns']}, {row['data_transition_ns']}) ns")
        if "error" in (row["written_ps"], row["dc_start_ps"]):
            raise AuditError(f"{what} holds the error of its DC-start search, so its band is unknown")
        try:
            values = {name: float(row[name]) for name in study.HISTORY_COLUMNS[4:]}
        except ValueError as error:
            raise AuditError(f"{what} is garbled ({error})") from error
        for name, value in values.items():
            number(value, f"{what}: {name}")
        key = tuple(row[name] for name in study.HISTORY_COLUMNS[:4]) + (values["clock_transition_ns"],
                                                                         values["data_transition_ns"])
        if key in seen:
            raise AuditError(f"{what} stands twice")
        seen.add(key)
        rows.append({"cell": row["cell"], "pin": row["pin"], "timing_type": row["timing_type"], "kind": row["kind"],
                     "clock_transition": values["clock_transition_ns"] * 1e-9,
                     "data_transition": values["data_transition_ns"] * 1e-9,
                     "written": values["written_ps"] * 1e-12, "dc_start": values["dc_start_ps"] * 1e-12})
    if not rows:
        raise AuditError(f"{path} holds no row, and itwin study writes no history.csv without one")
    return rows


def widest_band(rows):
    """The history row with the widest band, the first of equal ones."""
    chosen = None
    for row in rows:
        if chosen is None or abs(row["dc_start"] - row["written"]) > abs(chosen["dc_start"] - chosen["written"]):
            chosen = row
    if chosen is None:
        raise AuditError("no history row to pick the widest band of")
    return chosen


def apply_history(result, path):
    """Judge the entries of an audit result against the history bands of history.csv, and keep the
    largest width of each table's band.

    Without the file every entry is judged against its written value alone. Every audited entry of a
    pin that the file names must have its row, whose written value must match the written library.
    """
    rows = read_history(path)
    result["history_file"] = None if rows is None else str(path)
    own = [row for row in rows or [] if row["cell"] == result["cell"]]
    pins = {row["pin"] for row in own}
    for entry in result["entries"]:
        for key in ("band", "written_verdict"):
            entry.pop(key, None)
        if entry["pin"] not in pins:
            entry.update(judge_entry(entry["kit"], entry["own"]))
            continue
        where = (f"{result['cell']} {arc_name(entry)} at ({entry['clock_transition'] * 1e9:g}, "
                 f"{entry['data_transition'] * 1e9:g}) ns")
        found = [row for row in own if (row["pin"], row["timing_type"], row["kind"]) ==
                 (entry["pin"], entry["timing_type"], entry["kind"])
                 and abs(row["clock_transition"] - entry["clock_transition"]) <= GRID_MATCH
                 and abs(row["data_transition"] - entry["data_transition"]) <= GRID_MATCH]
        if len(found) != 1:
            raise AuditError(f"{path} holds {len(found)} rows of {where}, expected one, because it gives the "
                             f"history of pin {entry['pin']}")
        apart = found[0]["written"] - entry["own"]
        if abs(apart) > WRITTEN_MATCH:
            raise AuditError(f"{path}: the written value of {where} is {found[0]['written'] * 1e12:.2f} ps, "
                             f"{apart * 1e12:+.2f} ps from the written library's {entry['own'] * 1e12:.2f} ps, "
                             f"beyond the search tolerance of {TOLERANCE * 1e12:g} ps, so its band was searched "
                             "in another run")
        entry.update(judge_band(entry["kit"], entry["own"], found[0]["dc_start"]))

    # the largest width of each table's band over every grid point of the file
    groups = {}
    for row in own:
        groups.setdefault((row["pin"], row["timing_type"], row["kind"]), []).append(row)
    result["bands"] = []
    for (pin, timing_type, kind), found in sorted(groups.items()):
        chosen = widest_band(found)
        result["bands"].append({"pin": pin, "timing_type": timing_type, "kind": kind, "points": len(found),
                                "width": abs(chosen["dc_start"] - chosen["written"]),
                                **{key: chosen[key] for key in ("clock_transition", "data_transition", "written",
                                                                "dc_start")}})
    return result


# simulation of one shipped pair

def contour_placement(probe, placement, edge, restrained, guess, floor, where):
    """The searched edge's contour value with the other edge at a kit entry, or no pass at all.

    The relaxed end of the searched edge is probed first. Where it fails, the restrained edge alone
    pushes the output out, so no skew of the searched edge passes and no number is returned.
    """
    start, started = probe.count, time.monotonic()
    with modes.settings(probe, deck.DEPENDENT):
        end = modes.restrained_window(probe, placement, restrained)
        skews = (end, restrained) if edge == "setup" else (restrained, end)
        outcome = probe.passes(*skews, placement.reference)
    if not outcome.passed:
        return {"passes": False, "restrained": restrained, "relaxed_end": end, "reason": outcome.reason,
                "delay": outcome.delay, "probes": probe.count - start,
                "seconds": round(time.monotonic() - started, 2)}

    # start from the written independent value, or from the kit's entry
    failing = floor - 1e-12 if floor is not None else guess - 10e-12
    passing = max(guess, failing + 10e-12) + 10e-12
    try:
        found = modes.contour_point(probe, placement, edge, restrained, (failing, passing), where)
    except SearchError:
        # The warm bracket widens from 20 ps and stops about 5 ns on, short of a contour value
        # that lies farther out at the slowest ramps, so search again up to the relaxed end.
        found = modes.contour_point(probe, placement, edge, restrained, (failing, None), where)
    return {"passes": True, **found, "probes": probe.count - start,
            "seconds": round(time.monotonic() - started, 2)}


def simulate_pair(probe, step, clock, data, pairing, kit_pair, own_pair, where):
    """Direct run at a kit pair and the two contour placements of the modes table.

    step(name, label, compute) runs one search through the journal.
    """
    placed = step("place", "placement", lambda: dataclasses.asdict(modes.place(probe, clock, data, pairing, where)))
    placement = modes.Placement(**placed)
    reference = step("reference", "t0 with the contour's settings",
                     lambda: modes.contour_reference(probe, placement, where))
    placement = dataclasses.replace(placement, reference=reference)

    def direct():
        start, started = probe.count, time.monotonic()
        found = modes.pair_check(probe, placement, kit_pair["setup"], kit_pair["hold"], "setup",
                                 f"{where} kit pair", short=PAIR_SHORT)
        return {**found, "probes": probe.count - start, "seconds": round(time.monotonic() - started, 2)}

    found = {"placement": placed, "reference": reference,
             "direct": step("direct", "direct run at the kit pair", direct)}
    for edge in contour.EDGES:
        restrained = kit_pair[contour.other(edge)]
        found[f"contour_{edge}"] = step(
            f"contour_{edge}", f"contour, {PLACEMENT_NAMES[edge]}",
            lambda edge=edge, restrained=restrained: contour_placement(
                probe, placement, edge, restrained, kit_pair[edge], own_pair.get(edge),
                f"{where} contour {edge} at the kit's {contour.other(edge)}"))
    return found


def simulate_sides(probe, step, sides, clock, data, pairing, kit_pair, own_pair, where):
    """simulate_pair in each side state of a pin, combined as combine_sides does; a pin with no
    side states (sides [None]) is simulated once, as before."""
    if not sides:
        raise AuditError(f"{where}: no side state to simulate")
    if sides == [None]:
        return simulate_pair(probe, step, clock, data, pairing, kit_pair, own_pair, where)
    found = {}
    for side in sides:
        probe.use(side)

        def side_step(name, label, compute, side=side):
            return step(f"{side.label}/{name}", f"{label} ({side.label})", compute)

        found[side.label] = simulate_pair(probe, side_step, clock, data, pairing, kit_pair, own_pair,
                                          f"{where} ({side.label})")
    return combine_sides(found)


def combine_sides(found):
    """One pair result from the results of every side state, keyed by label.

    The kit pair passes only where its direct run passes in every side state. A contour placement
    passes only where it passes in every side state, and its value is the largest of theirs, the
    searched edge that works in all of them.
    """
    if not found:
        raise AuditError("no side state to combine")
    labels = list(found)

    def total(searches, key):
        return sum(search[key] for search in searches)

    directs = [found[label]["direct"] for label in labels]
    failing = [label for label in labels if not found[label]["direct"]["runs"]["pair"]["passed"]]
    pair = ({"passed": True, "reason": "pass"} if not failing else
            {"passed": False, "reason": f"{found[failing[0]]['direct']['runs']['pair']['reason']} "
                                        f"({failing[0]})"})
    combined = {"sides": found, "direct": {"runs": {"pair": pair}, "passed": not failing,
                                           "probes": total(directs, "probes"), "seconds": total(directs, "seconds")}}
    for edge in contour.EDGES:
        searches = [found[label][f"contour_{edge}"] for label in labels]
        entry = {"probes": total(searches, "probes"), "seconds": total(searches, "seconds")}
        stopped = [label for label, search in zip(labels, searches) if not search["passes"]]
        if stopped:
            entry.update(passes=False, value=None,
                         reason=f"{found[stopped[0]][f'contour_{edge}']['reason']} ({stopped[0]})")
        else:
            binding = max(labels, key=lambda label: found[label][f"contour_{edge}"]["value"])
            entry.update(passes=True, value=found[binding][f"contour_{edge}"]["value"], binding=binding)
        combined[f"contour_{edge}"] = entry
    return combined


def pair_sums(found, kit_pair, pairs_entry=None):
    """Measured sums at one point: each contour placement that passes, the kit pair itself when its
    direct run passes, and the least-sum pair.

    A kit pair that passes is a measured pair, so it can never lie below the least measured sum.
    """
    candidates = []
    if found["direct"]["runs"]["pair"]["passed"]:
        candidates.append((kit_pair["setup"] + kit_pair["hold"], "the kit pair's direct run"))
    for edge in contour.EDGES:
        placement = found[f"contour_{edge}"]
        total = (placement["value"] + kit_pair[contour.other(edge)]) if placement["passes"] else None
        candidates.append((total, f"contour, {PLACEMENT_NAMES[edge]}"))
    if pairs_entry is not None:
        candidates.append((pairs_entry["sum"], "least-sum pair of pairs.csv"))
    return candidates


def run_folder(build, corner, cell):
    return Path(build) / "audit" / corner / cell


class Audit:
    """Every shipped setup and hold entry and pair of one cell at one corner."""

    def __init__(self, cell, corner_name, netlist, library_path, pairs_path, build="build", command="",
                 progress=print, resume=False, kit_path=None, pending=None, history_path=None):
        self.cell = cell
        self.corner_name = corner_name
        self.netlist = Path(netlist)
        self.library_path = Path(library_path)
        self.pairs_path = Path(pairs_path)
        self.history_path = None if history_path is None else Path(history_path)
        self.command = command
        self.progress = progress
        self.resume = resume
        self.kit_path = kit_path
        self.pending = pending
        self.folder = run_folder(build, corner_name, cell.name)

    def say(self, text):
        self.progress(f"[audit {self.corner_name} {self.cell.short}] {text}")

    def tables(self):
        """Kit library, tables of every constrained pin and the arcs not audited, without simulating."""
        try:
            kit_library = kit.read_kit(self.corner_name, [self.cell.name], path=self.kit_path)
            written = kit.read_kit(self.corner_name, [self.cell.name], path=self.library_path, design_rules=False)
        except kit.KitError as error:
            raise AuditError(str(error)) from error
        kit_cell = kit_library.cell(self.cell.name)
        written_cell = written.cell(self.cell.name)
        pins, left_out = {}, []
        for pin in self.cell.constrained:
            pins[pin], missing = pin_tables(kit_cell, kit_library.header.time_unit, written_cell,
                                            written.header.time_unit, self.cell, pin, self.corner_name,
                                            self.library_path, self.pending)
            left_out += missing
        return kit_library, pins, left_out

    def run(self):
        started = time.monotonic()
        info = run_info(self.command)
        kit_library, pins, left_out = self.tables()
        for key in left_out:
            self.say(f"{key} is left out of the library and listed in signoff/pending, so its entries are not audited")
        kit_cell = kit_library.cell(self.cell.name)
        electrical, corner = setting(kit_library, self.corner_name, self.cell, self.netlist)
        text = deck.build_deck(self.cell, corner, self.netlist)

        # journal kept only under the same commit, inputs, settings and kit tables
        shipped = hashlib.sha256(repr(sorted((pin, arc, entry["kit"]["values"]) for pin, tables in pins.items()
                                             for arc, entry in tables.items())).encode()).hexdigest()[:16]
        inputs, names = journal_inputs(self.cell, corner, self.netlist, text)
        settings = {"commit": info["commit"], **inputs, "integrator": deck.PRODUCTION.describe(),
                    "integrator_dependent": deck.DEPENDENT.describe(), "kit_tables": shipped}
        journal = Journal(self.folder / "journal.jsonl", settings, self.resume, names)

        # keep the entry errors, which need no simulation
        result = {"cell": self.cell.name, "corner": self.corner_name, "run": info,
                  "library": str(self.library_path), "kit": str(kit_library.path), "pairs_file": str(self.pairs_path),
                  "entries": [], "not_audited": [], "pairs": []}
        for pin, tables in pins.items():
            for entry in tables.values():
                if "not_audited" in entry:
                    result["not_audited"].append({key: entry[key] for key in
                                                  ("pin", "pairing", "edge", "timing_type", "kind", "not_audited")})
                for item in entry.get("entries", []):
                    result["entries"].append({"pin": pin, "pairing": entry["pairing"], "edge": entry["edge"],
                                              "timing_type": entry["timing_type"], "kind": entry["kind"], **item})

        # judge the entries against the history bands before any simulation
        if self.history_path is not None:
            apply_history(result, self.history_path)
            if result["history_file"]:
                self.say(f"entries judged against the history bands of {self.history_path}")

        # judge every shipped pair in one session
        with Session(text, self.folder) as session:
            modes.set_idle(session, self.cell, electrical)
            for pin, tables in pins.items():
                degrade = degrade_of(kit_cell, self.cell, pin)
                probe = modes.FlipFlopProbe(session, self.cell, electrical, degrade, pin,
                                            side=pin_sides(self.cell, pin)[0])
                result["pairs"] += self._pin(probe, pin, tables, kit_cell, journal)

        info["finished"] = datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
        result["wall_s"] = round(time.monotonic() - started, 1)
        result["journal_reused"] = journal.reused
        write_result(self.folder / "result.json", result)
        return result

    def _pin(self, probe, pin, tables, kit_cell, journal):
        kit_grid = next(iter(tables.values()))["kit"]
        index_1, index_2 = kit_grid["index_1"], kit_grid["index_2"]
        centre = (len(index_1) // 2, len(index_2) // 2)
        pairs = []
        total = len(index_1) * len(index_2) * len(PAIRINGS)
        for row, clock in enumerate(index_1):
            for column, data in enumerate(index_2):
                for pairing, arcs in PAIRINGS.items():
                    grid = f"({clock * 1e9:g} ns, {data * 1e9:g} ns)"
                    where = f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} at {grid}"
                    kit_pair = {edge: tables[(pairing, edge)]["kit"]["values"][row][column] for _, edge in arcs}
                    own_pair = {edge: tables[(pairing, edge)]["own"]["values"][
                                    point_index(tables[(pairing, edge)]["own"]["index_1"], clock, where, "index_1")][
                                    point_index(tables[(pairing, edge)]["own"]["index_2"], data, where, "index_2")]
                                for _, edge in arcs if "own" in tables[(pairing, edge)]}
                    entry = {"pin": pin, "pairing": pairing, "row": row, "column": column, "clock_transition": clock,
                             "data_transition": data, "study_point": (row, column) == centre,
                             "setup_table": f"{tables[(pairing, 'setup')]['timing_type']} {tables[(pairing, 'setup')]['kind']}",
                             "hold_table": f"{tables[(pairing, 'hold')]['timing_type']} {tables[(pairing, 'hold')]['kind']}",
                             "kit_setup": kit_pair["setup"], "kit_hold": kit_pair["hold"],
                             "kit_sum": kit_pair["setup"] + kit_pair["hold"]}
                    key = f"{pin}/{pairing}/{clock * 1e9:g}/{data * 1e9:g}"

                    def step(name, label, compute, key=key, grid=grid, pairing=pairing):
                        value = journal.step(f"{key}/{name}", compute)
                        self.say(f"{len(pairs) + 1}/{total} {pin} {pairing} at {grid}: {label} done")
                        return value

                    try:
                        pairs_entry = (study_pair(self.pairs_path, self.cell.name, pin, pairing, clock, data)
                                       if entry["study_point"] else None)
                        found = simulate_sides(probe, step, pin_sides(self.cell, pin), clock, data,
                                               pairing, kit_pair, own_pair, where)
                        least, source = least_sum(pair_sums(found, kit_pair, pairs_entry))
                        direct = found["direct"]["runs"]["pair"]
                        entry.update(found, least_sum=least, least_source=source, study_pair=pairs_entry,
                                     direct_passed=direct["passed"], direct_reason=direct["reason"],
                                     **judge_pair(direct["passed"], entry["kit_sum"], least))
                    except (AuditError, *FAILURES) as error:
                        entry["error"] = f"{where}: {error}"
                    pairs.append(entry)
                    self.say(describe_pair(entry))
        return pairs


def kit_path(path):
    """A kit file named from $PDK_ROOT, so that a report does not depend on where the kit lies."""
    root = os.environ.get("PDK_ROOT")
    if root and str(path).startswith(root.rstrip("/") + "/"):
        return "$PDK_ROOT/" + str(path)[len(root.rstrip("/")) + 1:]
    return str(path)


def picoseconds(value, digits=2):
    return "" if value is None else f"{value * 1e12:.{digits}f}"


def describe_pair(entry):
    where = f"{entry['pin']} pairing {entry['pairing']} at ({entry['clock_transition'] * 1e9:g}, {entry['data_transition'] * 1e9:g}) ns"
    if "error" in entry:
        return f"{where}: ERROR {entry['error']}"
    return (f"{where}: kit pair {picoseconds(entry['kit_setup'])} + {picoseconds(entry['kit_hold'])} = "
            f"{picoseconds(entry['kit_sum'])} ps, direct run {'passes' if entry['direct_passed'] else 'fails (' + entry['direct_reason'] + ')'}, "
            f"least measured sum {picoseconds(entry['least_sum']) or 'none'} ps, {entry['verdict']}")


# report

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def histogram(errors, bins=None):
    """Bin edges of a step of 1, 2 or 5 times a power of ten, with 0 on an edge, and the count in each bin.

    errors are (value, verdict) in seconds; the counts are per verdict.
    """
    values = [number(value, "an error") for value, _ in errors]
    if not values:
        raise AuditError("no error to bin")
    low, high = min(values + [0.0]), max(values + [0.0])
    span = max(high - low, 1e-12)
    width = None
    for power in range(-15, -6):
        for mantissa in (1, 2, 5):
            candidate = mantissa * 10.0 ** power
            if span / candidate <= (bins or 10):
                width = candidate
                break
        if width:
            break
    first = math.floor(low / width + 1e-9)
    last = math.ceil(high / width - 1e-9)
    if last == first:
        last += 1
    counts = {index: {verdict: 0 for verdict in VERDICTS} for index in range(first, last)}
    for value, verdict in errors:
        # a value on an edge goes to the bin above it, and the largest value to the last bin
        index = min(max(math.floor(value / width + 1e-9), first), last - 1)
        counts[index][verdict] += 1
    rows = [{"from": index * width, "to": (index + 1) * width, "counts": counts[index]}
            for index in range(first, last)]
    return rows


def histogram_lines(rows):
    lines = ["| From (ps) | To (ps) | Optimistic | Agree | History-dependent | Pessimistic | |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        counts = row["counts"]
        bar = ("-" * counts["optimistic"] + "=" * counts["agrees"] + "~" * counts["history-dependent"]
               + "+" * counts["pessimistic"])
        lines.append(f"| {row['from'] * 1e12:g} | {row['to'] * 1e12:g} | {counts['optimistic']} | "
                     f"{counts['agrees']} | {counts['history-dependent']} | {counts['pessimistic']} | `{bar}` |")
    return lines + ["", "In the bar, `-` is an optimistic entry, `=` one that agrees, `~` a history-dependent one "
                        "and `+` a pessimistic one. A bin holds its lower edge, and the last bin its upper edge "
                        "too.", ""]


def arc_name(entry):
    return f"{entry['pin']} {entry['timing_type']} {entry['kind']}"


def image_name(cell, entry):
    short = cell.split("__")[-1]
    return f"{short}_{entry['pin']}_{entry['timing_type']}_{entry['kind'].split('_')[0]}_errors.png"


def count_row(items):
    counts = {verdict: 0 for verdict in VERDICTS + ("not judged",)}
    for item in items:
        counts[item["verdict"]] += 1
    return counts


def point_text(entry):
    return f"({entry['clock_transition'] * 1e9:g}, {entry['data_transition'] * 1e9:g})"


def history_lines(result, corner):
    """The band of each table with its largest width, and every history-dependent entry, of one cell."""
    cell = result["cell"]
    if not result.get("history_file"):
        return [f"No `history.csv` was read at {corner}, so every entry of {cell} is judged against its written "
                "value alone.", ""]
    if not result.get("bands"):
        return [f"`{result['history_file']}` gives no band of {cell}, so every entry of it is judged against its "
                "written value alone.", ""]
    lines = [f"The history band of each table of {cell}, over every grid point of `{result['history_file']}`, "
             "with its largest width and where it lies. Values are in ps, points in ns.", ""]
    lines += table(["Arc", "Points", "Largest width", "At", "Written", "DC start"], [
        [f"{band['pin']} {band['timing_type']} {band['kind']}", band["points"], picoseconds(band["width"]),
         point_text(band), picoseconds(band["written"]), picoseconds(band["dc_start"])]
        for band in result["bands"]])
    depend = [entry for entry in result["entries"] if entry["verdict"] == "history-dependent"]
    if not depend:
        return lines + [f"No entry of {cell} is history-dependent at {corner}.", ""]
    lines += [f"Every history-dependent entry of {cell}, which is flagged against its written value alone but "
              "lies within the threshold of its history band. Values are in ps, points in ns.", ""]
    lines += table(["Arc", "Point", "Kit", "Written", "DC start", "Error against written", "Threshold",
                    "Flag against written"], [
        [arc_name(entry), point_text(entry), picoseconds(entry["kit"]), picoseconds(entry["own"]),
         picoseconds(entry["band"]["dc_start"]), f"{entry['error'] * 1e12:+.2f}", picoseconds(entry["threshold"]),
         entry["written_verdict"]] for entry in depend])
    return lines


def write_report(corner, results, path, command, reason=None):
    """reports/CORNER/findings.md and the histogram plots beside it.

    reason is the specification's reason why the corner is unlike the kit, or None.
    """
    if not results:
        raise AuditError(f"no audit result of corner {corner}")
    path = Path(path)
    folder = path.parent
    folder.mkdir(parents=True, exist_ok=True)
    results = sorted(results, key=lambda item: item["cell"])
    lines = [f"# Audit of the kit's constraint tables at {corner}", "",
             "Each shipped setup and hold entry of the kit is judged against its own independent value, "
             "the entry of the written library at the same index point, which is the limit of the measured "
             "contour with the partner edge relaxed. The signed error is the kit's entry minus the "
             "independent value. An entry is optimistic when its error lies below minus the larger of "
             "3 ps and 5% of the independent value, pessimistic when it lies above that, and it agrees "
             "otherwise, a value exactly at the threshold included.", "",
             "Where the relaxation check of a pin saw a permissive move, the cell remembers the data's last "
             "edge, and `history.csv` of the corner gives the DC-start value at every grid point of its "
             "tables. The history band of an entry runs from its written value to its DC-start value. The "
             "entry is then optimistic only when it lies below the band's lower end by more than the larger "
             "of 3 ps and 5% of that end, and pessimistic only when it lies above the upper end by more than "
             "the larger of 3 ps and 5% of that end. An entry that would be flagged against the written value "
             "alone but not against the band is history-dependent, because a direct run with the data settled "
             "for microseconds lands near the DC-start end of the band.", "",
             "The two entries of each shipped pair (pairing A: setup rise with hold fall, pairing B: setup "
             "fall with hold rise) are judged once more as a pair at every grid point of the kit. A direct "
             "run places both data edges at the kit's pair and judges it against t0 at F, simulated again "
             "with the contour's integrator settings, as the direct run at a least-sum pair is. The pair "
             "is optimistic when that run fails. Two contour placements are searched at the same point, "
             "one with the hold edge at the kit's hold and the setup searched, and one with the setup "
             "edge at the kit's setup and the hold searched. The least measured sum is the least of the "
             "sums of those contour points, of the kit pair itself when its direct run passes, and at "
             "the study point also of the least-sum pair of `pairs.csv`. The shortfall is the least measured sum minus the kit's sum, so a positive "
             "shortfall is a kit sum below every measured one. A pair that passes is pessimistic when "
             "its sum lies above the least measured sum by more than the larger of 3 ps and 5% of it. "
             "A slow data ramp makes most shipped pairs fail, because a pulse narrower than the ramp "
             "never reaches the rail, so pair flags are reported once per pair and apart from the "
             "entry flags.", "",
             f"This report was written by `{command}` at commit {run_info(command)['commit']} from the "
             "results of the runs named below.", ""]

    # count the flags per cell and arc
    rows = []
    for result in results:
        groups = {}
        for entry in result["entries"]:
            groups.setdefault(arc_name(entry), []).append(entry)
        for name, entries in sorted(groups.items()):
            counts = count_row(entries)
            rows.append([result["cell"], name, "entries", counts["optimistic"], counts["pessimistic"],
                         counts["history-dependent"], counts["agrees"], "", ""])
        for item in result["not_audited"]:
            rows.append([result["cell"], arc_name(item), "entries", "", "", "", "", "not audited", ""])
        pairs = {}
        for pair in result["pairs"]:
            pairs.setdefault((pair["pin"], pair["pairing"], pair["setup_table"], pair["hold_table"]), []).append(pair)
        for (pin, pairing, setup_table, hold_table), found in sorted(pairs.items()):
            judged = [pair for pair in found if "error" not in pair]
            counts = count_row(judged)
            rows.append([result["cell"], f"{pin} pairing {pairing} ({setup_table} with {hold_table})", "pairs",
                         counts["optimistic"], counts["pessimistic"], "", counts["agrees"],
                         counts["not judged"] or "", len(found) - len(judged) or ""])
    lines += [f"## Summary at {corner}", ""]
    lines += table(["Cell", "Arc", "Judged", "Optimistic", "Pessimistic", "History-dependent", "Agree",
                    "Not judged", "Errors"], rows)

    # name the runs
    lines += ["## Runs", ""]
    for result in results:
        run = result["run"]
        probes = [search for pair in result["pairs"] if "error" not in pair
                  for search in [pair["direct"]] + [pair[f"contour_{edge}"] for edge in contour.EDGES]]
        contours = [pair[f"contour_{edge}"] for pair in result["pairs"] if "error" not in pair
                    for edge in contour.EDGES if pair[f"contour_{edge}"]["passes"]]
        counts = sorted(search["probes"] for search in contours)
        seconds = sum(search["seconds"] for search in probes)
        total = sum(search["probes"] for search in probes)
        lines += table(["Run", "Value"], [
            ["Cell", result["cell"]], ["Command", f"`{run.get('command', '')}`"], ["Commit", run.get("commit")],
            ["Started", run.get("started")], ["Finished", run.get("finished")], ["Cores", run.get("cores")],
            ["Kit library", f"`{kit_path(result['kit'])}`"], ["Written library", f"`{result['library']}`"],
            ["Least-sum pairs", f"`{result['pairs_file']}`"],
            ["History bands", f"`{result['history_file']}`" if result.get("history_file") else "none"],
            ["Wall time", f"{result['wall_s']:.0f} s" + (f", {result['journal_reused']} searches from the journal"
                                                         if result.get("journal_reused") else "")],
            ["Probes per contour search that found a value (least, median, most)",
             f"{counts[0]}, {study.median(counts):g}, {counts[-1]} over {len(counts)} searches" if counts else "none"],
            ["Probes per contour placement whose relaxed end failed",
             ", ".join(sorted({str(search["probes"]) for pair in result["pairs"] if "error" not in pair
                               for search in [pair[f"contour_{edge}"] for edge in contour.EDGES]
                               if not search["passes"]})) or "none"],
            ["Time per probe of the direct runs and contour searches",
             f"{seconds / total:.2f} s over {total} probes" if total else "none"]])

    # name the tables not audited
    for result in results:
        for item in result["not_audited"]:
            lines += [f"The {arc_name(item)} table of {result['cell']} is not audited: {item['not_audited']}.", ""]

    # give the kit medians
    lines += ["## Kit medians", ""]
    rows = []
    for result in results:
        groups = {}
        for entry in result["entries"]:
            groups.setdefault(arc_name(entry), []).append(entry)
        every = []
        for name, entries in sorted(groups.items()):
            errors = [relative(entry["error"], entry["own"]) for entry in entries]
            every += errors
            rows.append([result["cell"], name, len(entries), f"{100 * median(errors):+.1f}",
                         f"{100 * median([abs(error) for error in errors]):.1f}",
                         picoseconds(median([entry["error"] for entry in entries]))])
        if every:
            rows.append([result["cell"], "every entry", len(every), f"{100 * median(every):+.1f}",
                         f"{100 * median([abs(error) for error in every]):.1f}",
                         picoseconds(median([entry["error"] for entry in result["entries"]]))])
        sums = [pair for pair in result["pairs"] if "error" not in pair and pair["least_sum"] is not None]
        if sums:
            errors = [relative(-pair["shortfall"], pair["least_sum"]) for pair in sums]
            rows.append([result["cell"], "pair sums against the least measured sum", len(sums),
                         f"{100 * median(errors):+.1f}", f"{100 * median([abs(error) for error in errors]):.1f}",
                         picoseconds(median([-pair["shortfall"] for pair in sums]))])
    lines += ["The relative error of an entry is its signed error over its independent value, and that of a "
              "pair sum is the kit's sum minus the least measured sum, over the least measured sum. A "
              "denominator below 1 fs is taken as 1 fs. Entries near zero give large relative errors, so "
              "the medians of the signed errors in ps are given beside them.", ""]
    lines += table(["Cell", "Entries", "Count", "Median relative error (%)", "Median of its size (%)",
                    "Median signed error (ps)"], rows)
    if reason:
        lines += [f"At {corner} these medians are findings, not a gate, because the locked specification marks "
                  f"the corner unlike the kit ({reason}).", ""]
    else:
        lines += [f"At {corner} the kit is gated by signoff's own constraint median, which interpolates the kit "
                  "at the written entries and divides by the kit's value. The medians here are findings.", ""]

    # the history bands and the entries that depend on them
    lines += ["## History bands", ""]
    for result in results:
        lines += history_lines(result, corner)

    # list the entry flags
    lines += ["## Entry flags", ""]
    for result in results:
        flags = [entry for entry in result["entries"] if entry["verdict"] in ("optimistic", "pessimistic")]
        depend = [entry for entry in result["entries"] if entry["verdict"] == "history-dependent"]
        if not result["entries"]:
            lines += [f"No entry of {result['cell']} was audited at {corner}.", ""]
            continue
        if not flags and not depend:
            lines += [f"Every audited entry of {result['cell']} agrees with its independent value.", ""]
            continue
        if flags:
            lines += [f"Every optimistic and pessimistic entry of {result['cell']}, with the DC-start end of its "
                      "history band where it has one. Values are in ps, points in ns.", ""]
            lines += table(["Arc", "Point", "Kit", "Independent", "DC start", "Error", "Threshold", "Flag"], [
                [arc_name(entry), point_text(entry), picoseconds(entry["kit"]), picoseconds(entry["own"]),
                 picoseconds(entry["band"]["dc_start"]) if "band" in entry else "",
                 f"{entry['error'] * 1e12:+.2f}", picoseconds(entry["threshold"]), entry["verdict"]]
                for entry in flags])
        else:
            lines += [f"No audited entry of {result['cell']} is optimistic or pessimistic, and {len(depend)} "
                      "are history-dependent (see History bands).", ""]

        # give the table of each flag, with its histogram
        groups = {}
        for entry in result["entries"]:
            groups.setdefault(arc_name(entry), []).append(entry)
        for name, entries in sorted(groups.items()):
            flagged = [entry for entry in entries if entry["verdict"] != "agrees"]
            if not flagged:
                continue
            first = entries[0]
            clocks = sorted({entry["clock_transition"] for entry in entries})
            datas = sorted({entry["data_transition"] for entry in entries})
            lines += [f"### {result['cell']} {name}", "",
                      f"{len(flagged)} of its {len(entries)} entries are flagged or history-dependent. The "
                      "signed error of every entry against its written value, in ps, by clock transition (rows) "
                      "and data transition (columns) in ns, with the flag of each entry after it (o optimistic, "
                      "p pessimistic, h history-dependent).", ""]
            grid = []
            for clock in clocks:
                cells = []
                for data in datas:
                    entry = next(item for item in entries if item["clock_transition"] == clock
                                 and item["data_transition"] == data)
                    mark = {"optimistic": " o", "pessimistic": " p", "history-dependent": " h",
                            "agrees": ""}[entry["verdict"]]
                    cells.append(f"{entry['error'] * 1e12:+.2f}{mark}")
                grid.append([f"{clock * 1e9:g}"] + cells)
            lines += table(["Clock \\ data"] + [f"{data * 1e9:g}" for data in datas], grid)
            chosen = worst(entries)
            lines += [f"The worst entry, the largest share of its own threshold, is at "
                      f"({chosen['clock_transition'] * 1e9:g}, {chosen['data_transition'] * 1e9:g}) ns: kit "
                      f"{picoseconds(chosen['kit'])} ps against {picoseconds(chosen['own'])} ps, error "
                      f"{chosen['error'] * 1e12:+.2f} ps, threshold {picoseconds(chosen['threshold'])} ps.", ""]
            bins = histogram([(entry["error"], entry["verdict"]) for entry in entries])
            image = image_name(result["cell"], first)
            plots.errors_plot(bins, [entry["error"] for entry in entries],
                              f"{result['cell'].split('__')[-1]} {name} at {corner}", folder / image)
            lines += ["The histogram of those errors.", ""] + histogram_lines(bins)
            lines += [f"![{name} errors]({image})", ""]

    # list the pairs, once each
    lines += ["## Pairs", ""]
    for result in results:
        lines += [f"Every shipped pair of {result['cell']}, once each. The contour columns give the searched "
                  "edge's value at the kit's partner entry, or none where no skew of the searched edge passes. "
                  "Values are in ps, points in ns.", ""]
        rows = []
        for pair in result["pairs"]:
            point = f"({pair['clock_transition'] * 1e9:g}, {pair['data_transition'] * 1e9:g})" + (
                " study point" if pair["study_point"] else "")
            if "error" in pair:
                rows.append([pair["pin"], pair["pairing"], point, picoseconds(pair["kit_setup"]),
                             picoseconds(pair["kit_hold"]), picoseconds(pair["kit_sum"]), "error", "", "", "", "", "",
                             "error"])
                continue
            contours = []
            for edge in contour.EDGES:
                found = pair[f"contour_{edge}"]
                contours.append(picoseconds(found["value"]) if found["passes"] else f"none ({found['reason']})")
            direct = "passes" if pair["direct_passed"] else f"fails ({pair['direct_reason']})"
            rows.append([pair["pin"], pair["pairing"], point, picoseconds(pair["kit_setup"]),
                         picoseconds(pair["kit_hold"]), picoseconds(pair["kit_sum"]), direct, *contours,
                         picoseconds(pair["least_sum"]) or "none", pair["least_source"] or "",
                         picoseconds(pair["shortfall"]), pair["verdict"]])
        lines += table(["Pin", "Pairing", "Point", "Kit setup", "Kit hold", "Kit sum", "Direct run",
                        "Setup at the kit's hold", "Hold at the kit's setup", "Least measured sum", "Least from",
                        "Shortfall", "Flag"], rows)
        errors = [pair for pair in result["pairs"] if "error" in pair]
        for pair in errors:
            lines += [f"The judgement of {pair['pin']} pairing {pair['pairing']} at ({pair['clock_transition'] * 1e9:g}, "
                      f"{pair['data_transition'] * 1e9:g}) ns ended in an error: {pair['error']}", ""]
        flagged = [pair for pair in result["pairs"] if pair.get("verdict") in ("optimistic", "pessimistic")]
        lines += [f"{len(flagged)} of the {len(result['pairs'])} pairs of {result['cell']} are flagged: "
                  f"{sum(1 for pair in flagged if pair['verdict'] == 'optimistic')} optimistic and "
                  f"{sum(1 for pair in flagged if pair['verdict'] == 'pessimistic')} pessimistic.", ""]
        chosen = worst_pair(result["pairs"])
        if chosen is not None:
            lines += [f"The optimistic pair with the largest shortfall is {chosen['pin']} pairing {chosen['pairing']} "
                      f"at ({chosen['clock_transition'] * 1e9:g}, {chosen['data_transition'] * 1e9:g}) ns, "
                      + (f"{picoseconds(chosen['shortfall'])} ps below the least measured sum."
                         if chosen["shortfall"] is not None else "with no measured sum at its point."), ""]
    liberty.write_text(path, "\n".join(lines).rstrip() + "\n")
    return path


def failures(result, as_it_stands=False):
    """What makes an audit run fail: a judgement that ended in an error, and an arc not audited
    unless the corner is reported as it stands."""
    found = [f"{result['corner']} {pair['error']}" for pair in result["pairs"] if "error" in pair]
    if not as_it_stands:
        found += [f"{result['corner']} {result['cell']} {arc_name(item)} is not audited ({item['not_audited']})"
                  for item in result["not_audited"]]
    return found

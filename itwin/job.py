"""One cell at one corner."""

import json
import os
import subprocess
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from itwin import cells as cells_module
from itwin import deck, delay, kit, modes
from itwin.search import SearchError
from itwin.session import Session, SessionError

FAILURES = (SearchError, modes.ProbeError, SessionError, deck.DeckError)
FINE_TOLERANCE = 0.01e-12

# Liberty table of each pairing's setup and hold result
ARCS = {
    ("A", "setup"): ("setup", "rise_constraint"),
    ("B", "setup"): ("setup", "fall_constraint"),
    ("B", "hold"): ("hold", "rise_constraint"),
    ("A", "hold"): ("hold", "fall_constraint"),
}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


def corner_of(header, name):
    """Voltage and temperature from the kit's operating conditions, process from the name."""
    return Corner(name=name, process=name[:2], vdd=header.voltage, temperature=header.temperature)


def run_info(command):
    def git(*arguments):
        done = subprocess.run(["git", *arguments], capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    commit = git("rev-parse", "--short=12", "HEAD") or "none"
    if git("status", "--porcelain", "--", "itwin", "decks", "cells.toml"):
        commit += "-modified"
    return {"command": command, "commit": commit, "cores": os.cpu_count(),
            "started": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")}


def result_path(build, corner, cell):
    return Path(build) / "runs" / corner / cell / "result.json"


def timing_type(cell, check):
    return f"{check}_{'rising' if cell.clock_edge == 'rise' else 'falling'}"


class Job:
    """Characterise one cell at one corner in its own ngspice session."""

    def __init__(self, cell, corner_name, netlist, build="build", study=False, plain=None,
                 command="", progress=print, lef=None):
        self.cell = cell
        self.corner_name = corner_name
        self.netlist = Path(netlist)
        self.build = Path(build)
        self.study = study
        self.plain = plain
        self.command = command
        self.progress = progress
        self.lef = lef
        self.folder = self.build / "runs" / corner_name / cell.name

    def say(self, text):
        self.progress(f"[{self.corner_name} {self.cell.short}] {text}")

    def run(self):
        started = time.monotonic()
        info = run_info(self.command)
        library = kit.read_kit(self.corner_name, [self.cell.name])
        kit_cell = library.cell(self.cell.name)
        header = library.header
        electrical = deck.Electrical.from_header(header)
        corner = corner_of(header, self.corner_name)
        cells_module.attach_views(self.cell, self.netlist, self.lef)

        result = {
            "cell": self.cell.name, "corner": self.corner_name, "netlist": "extracted",
            "run": info, "area": self.cell.area,
            "pins": self._pins(), "pg_pins": dict(kit_cell.pg_pins), "ff": self.cell.ff,
            "capacitance": {}, "delays": [], "constraints": [], "points": [], "budget": {},
        }

        # one session for the whole job
        text = deck.build_deck(self.cell, corner, self.netlist)
        with Session(text, self.folder) as session:
            self.say(f"session open in {self.folder}")
            modes.set_idle(session, self.cell, electrical)

            # pin capacitances at the middle transition of the delay grid
            transitions, loads = kit_cell.delay_grid(self.cell.output, self.cell.clock)
            unit, load_unit = header.time_unit, header.capacitance_unit
            middle = transitions[len(transitions) // 2] * unit
            for pin in self.cell.inputs:
                result["capacitance"][pin] = delay.pin_capacitance(
                    session, self.cell, electrical, pin, middle)
            self.say("pin capacitances done")

            # clock-to-output tables on the kit's own grid
            result["delays"].append(self._delays(session, electrical, transitions, loads,
                                                 unit, load_unit))

            # constraint tables of each constrained pin
            for pin in self.cell.constrained:
                degrade = self._degrade(kit_cell, pin)
                related, constrained = (
                    [value * unit for value in axis]
                    for axis in kit_cell.constraint_grid(pin, self.cell.clock))
                probe = modes.FlipFlopProbe(session, self.cell, electrical, degrade, pin)
                points, tables = self._constraints(probe, pin, related, constrained)
                for table in tables:
                    table["degrade_pct"] = round(degrade * 100, 6)
                result["points"] += points
                result["constraints"] += tables
                if self.study:
                    result.setdefault("study", []).extend(
                        self._study(probe, pin, points, related, constrained))
            result["budget"]["exchanges"] = session.commands
            result["model_notes"] = sorted(session.notes)

        # plain kit netlist at the study point, for comparison only
        if self.study and self.plain:
            result["plain"] = self._plain(corner, electrical, kit_cell, unit, result["points"])

        info["finished"] = datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
        result["budget"]["wall_s"] = round(time.monotonic() - started, 1)
        self._write(result)
        self.say(f"done in {result['budget']['wall_s']:.0f} s")
        return result

    def _pins(self):
        pins = {}
        for port in self.cell.ports:
            if port in cells_module.SUPPLY_NODES:
                continue
            entry = {"direction": self.cell.directions[port]}
            if port == self.cell.clock:
                entry["clock"] = True
            if port in self.cell.functions:
                entry["function"] = self.cell.functions[port]
            pins[port] = entry
        return pins

    def _degrade(self, kit_cell, pin):
        """The kit's violation_delay_degrade_pct of the pin's setup and hold arcs, as a fraction."""
        degrades = {}
        for check in ("setup", "hold"):
            timing = kit_cell.timing(pin, self.cell.clock, timing_type(self.cell, check))
            if timing.degrade is None:
                raise kit.KitError(f"{self.cell.name} {pin}: the kit's {check} arc has no "
                                   "violation_delay_degrade_pct")
            degrades[check] = timing.degrade
        if degrades["setup"] != degrades["hold"]:
            raise kit.KitError(f"{self.cell.name} {pin}: the kit's setup and hold arcs give "
                               f"different violation_delay_degrade_pct: {degrades}")
        return degrades["setup"]

    def _delays(self, session, electrical, transitions, loads, unit, load_unit):
        entry = {"pin": self.cell.output, "related_pin": self.cell.clock,
                 "timing_type": "rising_edge" if self.cell.clock_edge == "rise" else "falling_edge",
                 "timing_sense": "non_unate",
                 "index_1": [v * unit for v in transitions], "index_2": [v * load_unit for v in loads]}
        try:
            tables = delay.delay_tables(session, self.cell, electrical, entry["index_1"],
                                        entry["index_2"], progress=self.say)
            entry.update(tables, status="ok")
        except FAILURES as error:
            entry.update(status="error", error=str(error))
            self.say(f"delay tables failed: {error}")
        return entry

    def _constraints(self, probe, pin, related, constrained):
        """Relaxed skew, reference delay, independent setup and hold at every grid point."""
        check_type = {check: timing_type(self.cell, check) for check in ("setup", "hold")}
        values = {arc: [[None] * len(constrained) for _ in related] for arc in ARCS}
        errors = {}
        points = []
        for row, clock_transition in enumerate(related):
            for column, data_transition in enumerate(constrained):
                for pairing in ("A", "B"):
                    where = (f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} at "
                             f"({clock_transition * 1e9:g} ns, {data_transition * 1e9:g} ns)")
                    point = {"pin": pin, "pairing": pairing, "row": row, "column": column,
                             "clock_transition": clock_transition,
                             "data_transition": data_transition}
                    points.append(point)
                    pending = [edge for edge in ("setup", "hold") if (pairing, edge) not in errors]
                    if not pending:
                        continue
                    try:
                        relaxed = modes.relax(probe, clock_transition, data_transition, pairing, where)
                    except FAILURES as error:
                        for edge in pending:
                            errors[(pairing, edge)] = f"{where}: {error}"
                        self.say(f"relaxed skew failed: {error}")
                        continue
                    point.update(relaxed=relaxed.skew, reference=relaxed.reference,
                                 relax_probes=relaxed.probes, step=probe.window.step)
                    for edge in pending:
                        estimate = _extrapolate(values[(pairing, edge)], row, column,
                                                related, constrained)
                        failing, passing, known = modes.bracket_guess(estimate, relaxed.skew, probe)
                        started = time.monotonic()
                        count = probe.count
                        try:
                            found, trace = modes.searched(probe, edge, relaxed.skew, relaxed.reference,
                                                          failing, passing, known, f"{where} {edge}")
                        except FAILURES as error:
                            errors[(pairing, edge)] = f"{where} {edge}: {error}"
                            self.say(f"{edge} search failed: {error}")
                            continue
                        values[(pairing, edge)][row][column] = found.result
                        point[edge] = {"value": found.result, "probes": probe.count - count,
                                       "seconds": round(time.monotonic() - started, 2),
                                       "trace": trace}
                        self.say(f"{pin} {pairing} {edge} at ({clock_transition * 1e9:g}, "
                                 f"{data_transition * 1e9:g}) ns: {found.result * 1e12:.1f} ps "
                                 f"in {probe.count - count} probes")

        tables = []
        for arc, (check, kind) in ARCS.items():
            entry = {"pin": pin, "related_pin": self.cell.clock, "timing_type": check_type[check],
                     "kind": kind, "pairing": arc[0], "index_1": related, "index_2": constrained}
            if arc in errors:
                entry.update(status="error", error=errors[arc])
            else:
                entry.update(status="ok", values=values[arc])
            tables.append(entry)
        return points, tables

    def _study(self, probe, pin, points, related, constrained):
        """Dependent setup and hold at the centre grid point, and the step check."""
        row, column = len(related) // 2, len(constrained) // 2
        studies = []
        for pairing in ("A", "B"):
            point = next(p for p in points if p["pin"] == pin and p["pairing"] == pairing
                         and p["row"] == row and p["column"] == column)
            study = {"pin": pin, "pairing": pairing, "clock_transition": related[row],
                     "data_transition": constrained[column]}
            studies.append(study)
            if "setup" not in point or "hold" not in point:
                study["error"] = "independent setup or hold missing at the study point"
                continue
            where = f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} study point"
            try:
                study.update(dependent(probe, related[row], constrained[column], pairing,
                                       point["relaxed"], point["setup"]["value"],
                                       point["hold"]["value"], where))
                study["step_check"] = step_check(
                    probe, related[row], constrained[column], pairing, point["relaxed"],
                    point["reference"], {edge: point[edge]["value"] for edge in ("setup", "hold")})
            except FAILURES as error:
                study["error"] = str(error)
            self.say(f"{pin} {pairing} study point: {json.dumps(study, default=str)[:200]}")
        return studies

    def _plain(self, corner, electrical, kit_cell, unit, points):
        """Independent and dependent values at the study point on the plain kit netlist."""
        folder = self.folder / "plain"
        cell = cells_module.attach_views(
            cells_module.Cell(**{**self.cell.__dict__}), self.plain, self.lef)
        text = deck.build_deck(cell, corner, self.plain)
        found = []
        with Session(text, folder) as session:
            for pin in cell.constrained:
                related, constrained = kit_cell.constraint_grid(pin, cell.clock)
                related = [v * unit for v in related]
                constrained = [v * unit for v in constrained]
                row, column = len(related) // 2, len(constrained) // 2
                probe = modes.FlipFlopProbe(session, cell, electrical, self._degrade(kit_cell, pin), pin)
                for pairing in ("A", "B"):
                    where = f"{cell.name} {pin} {self.corner_name} plain netlist pairing {pairing}"
                    entry = {"pin": pin, "pairing": pairing}
                    try:
                        relaxed = modes.relax(probe, related[row], constrained[column], pairing, where)
                        entry.update(relaxed=relaxed.skew, reference=relaxed.reference)
                        for edge in ("setup", "hold"):
                            failing, passing, known = modes.bracket_guess(None, relaxed.skew, probe)
                            result, _ = modes.searched(probe, edge, relaxed.skew, relaxed.reference,
                                                       failing, passing, known, f"{where} {edge}")
                            entry[edge] = result.result
                        entry.update(dependent(probe, related[row], constrained[column], pairing,
                                               relaxed.skew, entry["setup"], entry["hold"], where))
                    except FAILURES as error:
                        entry["error"] = str(error)
                    found.append(entry)
                    self.say(f"plain netlist {pin} {pairing}: {entry}")
        return found

    def _write(self, result):
        path = result_path(self.build, self.corner_name, self.cell.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".json.part")
        temporary.write_text(json.dumps(result, indent=1))
        os.replace(temporary, path)


def _extrapolate(table, row, column, related, constrained):
    """Estimate from the neighbouring results along the row, else from the row above."""
    if column >= 1 and table[row][column - 1] is not None:
        last = table[row][column - 1]
        if column >= 2 and table[row][column - 2] is not None:
            slope = (last - table[row][column - 2]) / (constrained[column - 1] - constrained[column - 2])
            return last + slope * (constrained[column] - constrained[column - 1])
        return last
    if row >= 1 and table[row - 1][column] is not None:
        return table[row - 1][column]
    return None


def dependent(probe, clock_transition, data_transition, pairing, relaxed, setup, hold, where):
    """Plain dependent setup and hold, each with the reference recomputed with its restrained edge."""
    probe.configure(clock_transition, data_transition, pairing, relaxed)
    values = {}
    independent = {"setup": setup, "hold": hold}
    for edge, restrained in (("setup", "hold"), ("hold", "setup")):
        # reference with the restrained edge at its independent value
        fixed = independent[restrained]
        skews = (relaxed, fixed) if edge == "setup" else (fixed, relaxed)
        reference = probe.measure(*skews)
        if not reference.passed:
            raise modes.ProbeError(f"{where}: fails with the {restrained} edge at {fixed * 1e12:.1f} ps")

        # the searched edge from just below its independent value
        found, _ = modes.searched(probe, edge, fixed, reference.delay, independent[edge] - 10e-12,
                                  relaxed, {relaxed: True}, f"{where} dependent {edge}")
        values[f"dependent_{edge}"] = {"value": found.result, "reference": reference.delay,
                                       "probes": found.count + 1}
    return values


def step_check(probe, clock_transition, data_transition, pairing, relaxed, reference, found,
               limit=0.05e-12):
    """Setup and hold searched again finely with the step and with half of it.

    Both searches start from a bracket around the found value and stop at 0.01 ps, so that the
    comparison resolves finer than the characterisation's own tolerance. The reference delay at the
    point's own step is the one already measured there; at half the step it is simulated once.
    """
    probe.configure(clock_transition, data_transition, pairing, relaxed)
    step = probe.window.step
    edges = {edge: {} for edge in ("setup", "hold")}
    try:
        for name, trial in (("step", step), ("half_step", step / 2)):
            probe.window.step = trial
            if name == "half_step":
                outcome = probe.measure(relaxed, relaxed)
                if not outcome.passed:
                    raise modes.ProbeError(f"step check: fails at relaxed skews ({outcome.reason})")
                reference = outcome.delay
            for edge in edges:
                result, _ = modes.searched(probe, edge, relaxed, reference,
                                           found[edge] - 0.2e-12, found[edge] + 0.2e-12, {},
                                           f"step check {edge} at {name}", tolerance=FINE_TOLERANCE)
                edges[edge][name] = result.result
    finally:
        probe.window.step = step
    for entry in edges.values():
        entry["moved"] = abs(entry["step"] - entry["half_step"])
    moved = max(entry["moved"] for entry in edges.values())
    return {"step": step, "limit": limit, "tolerance": FINE_TOLERANCE, "edges": edges,
            "moved": moved, "passed": moved < limit}

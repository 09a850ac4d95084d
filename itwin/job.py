"""One cell at one corner."""

import dataclasses
import hashlib
import json
import math
import os
import subprocess
import threading
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from itwin import cells as cells_module
from itwin import contour, control, deck, delay, grids as grids_module, kit, modes
from itwin.journal import Journal
from itwin.search import SearchError
from itwin.session import Session, SessionError, Workers, side_by_side

FAILURES = (SearchError, modes.ProbeError, SessionError, deck.DeckError, contour.ContourError)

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


def setting(library, corner_name, cell, netlist, lef=None):
    """Electrical values and corner of a kit library, with the cell's netlist and LEF views attached."""
    cells_module.attach_views(cell, netlist, lef)
    return deck.Electrical.from_header(library.header), corner_of(library.header, corner_name)


def run_info(command):
    def git(*arguments):
        done = subprocess.run(["git", *arguments], capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    # name uncommitted changes by a hash of their diff, so that two work trees stay apart
    commit = git("rev-parse", "--short=12", "HEAD") or "none"
    if git("status", "--porcelain", "--", "itwin", "decks", "sta", "cells.toml"):
        changes = git("diff", "HEAD", "--", "itwin", "decks", "sta", "cells.toml")
        changes += git("status", "--porcelain", "--untracked-files=all", "--", "itwin", "decks", "sta", "cells.toml")
        commit += "-modified-" + hashlib.sha256(changes.encode()).hexdigest()[:8]
    return {"command": command, "commit": commit, "cores": control.usable_cores(),
            "started": datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")}


def journal_inputs(cell, corner, netlist, text):
    """Journal settings that name a run's inputs by their contents, with a name of each for the
    message that refuses a changed one.

    They are the deck, the netlist, the kit's model section that the deck loads with every file it
    includes, the kit Liberty of the corner (thresholds, p and index grids), the simulator's own
    version line, and the cell's own entry of the cells file. A path alone would let a resumed run
    reuse searches of an edited netlist.
    """
    kit_liberty = kit.kit_directory() / f"{kit.LIBRARY_NAME}__{corner.name}.lib"
    settings = {"deck": digest(text.encode()), "netlist": digest(Path(netlist).read_bytes()),
                "models": deck.models_digest(corner.process), "kit_liberty": digest(kit_liberty.read_bytes()),
                "simulator": simulator_version(), "cell": cells_module.entry_digest(cell)}
    return settings, input_names(cell, corner, netlist)


def simulator_version(program="ngspice"):
    """The version line that ngspice prints, such as ngspice-45."""
    try:
        done = subprocess.run([program, "--version"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise SessionError(f"{program} --version could not run ({error})") from error
    found = [line.strip("* ").strip() for line in done.stdout.splitlines() if f"{program}-" in line]
    if done.returncode != 0 or not found:
        raise SessionError(f"{program} --version printed no version line (exit {done.returncode})")
    return found[0]


def input_names(cell, corner, netlist, plain=None):
    names = {"commit": "the commit", "deck": "the deck", "netlist": f"the netlist {netlist}",
             "models": f"the kit's {corner.process} model section of {deck.models_file()} or a file it includes",
             "cell": f"the entry of {cell.name} in the cells file", "integrator": "the integrator settings",
             "kit_liberty": f"the kit Liberty of {corner.name}", "simulator": "the ngspice version",
             "grids": "the constraint grids of grids.toml or the kit",
             "integrator_dependent": "the integrator settings of the dependent searches",
             "library": "the written library", "kit_tables": "the kit's constraint tables"}
    if plain is not None:
        names["plain_netlist"] = f"the plain netlist {plain}"
    return names


def digest(data):
    return hashlib.sha256(data).hexdigest()[:16]


def run_folder(build, corner, cell):
    return Path(build) / "runs" / corner / cell


def result_path(build, corner, cell):
    return run_folder(build, corner, cell) / "result.json"


def timing_type(cell, check):
    return f"{check}_{'rising' if cell.clock_edge == 'rise' else 'falling'}"


def edge_type(cell):
    """Timing type of the clock-to-output arcs."""
    return "rising_edge" if cell.clock_edge == "rise" else "falling_edge"


class Job:
    """Characterise one cell at one corner in its own ngspice session."""

    def __init__(self, cell, corner_name, netlist, build="build", study=False, plain=None,
                 command="", progress=print, lef=None, resume=False, integrator=deck.PRODUCTION,
                 workers=1):
        self.cell = cell
        self.corner_name = corner_name
        self.netlist = Path(netlist)
        self.build = Path(build)
        self.study = study
        self.plain = plain
        self.command = command
        self.progress = progress
        self.lef = lef
        self.resume = resume
        self.integrator = integrator
        if workers < 1:
            raise ValueError(f"a job needs at least one session, not {workers}")
        self.workers = workers
        self.lock = threading.Lock()
        self.folder = run_folder(self.build, corner_name, cell.name)
        self.total = self.done = self.simulated = 0
        self.spent = 0.0

    def say(self, text):
        self.progress(f"[{self.corner_name} {self.cell.short}] {text}")

    def run(self):
        started = time.monotonic()
        info = run_info(self.command)
        library = kit.read_kit(self.corner_name, [self.cell.name])
        kit_cell = library.cell(self.cell.name)
        header = library.header
        electrical, corner = setting(library, self.corner_name, self.cell, self.netlist, self.lef)

        result = {
            "cell": self.cell.name, "corner": self.corner_name, "netlist": "extracted",
            "run": info, "area": self.cell.area, "integrator": self.integrator.describe(),
            "integrator_dependent": deck.DEPENDENT.describe(),
            "pins": self._pins(), "pg_pins": dict(kit_cell.pg_pins), "ff": self.cell.ff,
            "capacitance": {}, "delays": [], "constraints": [], "points": [], "budget": {},
        }
        if self.cell.test_cell:
            result["test_cell"] = self.cell.test_cell

        # journal of finished searches, kept only under the same commit, inputs and settings
        text = deck.build_deck(self.cell, corner, self.netlist)
        inputs, names = journal_inputs(self.cell, corner, self.netlist, text)
        settings = {"commit": info["commit"], **inputs, "integrator": self.integrator.describe(),
                    "integrator_dependent": deck.DEPENDENT.describe()}
        if self.study and self.plain:
            settings["plain_netlist"] = digest(Path(self.plain).read_bytes())
            names = input_names(self.cell, corner, self.netlist, self.plain)
        transitions, _ = kit_cell.delay_grid(self.cell.output, self.cell.clock)
        kit_grids = {pin: kit_cell.constraint_grid(pin, self.cell.clock) for pin in self.cell.constrained}
        grids = {pin: grids_module.grid_for(kit_grids[pin], self.corner_name, self.cell.name, pin)
                 for pin in self.cell.constrained}

        # a search's bracket comes from its neighbours, so a resume on another grid is refused too
        settings["grids"] = digest(json.dumps({pin: [list(axis) for axis in grid] for pin, grid in grids.items()},
                                              sort_keys=True).encode())
        self.journal = Journal(self.folder / "journal.jsonl", settings, self.resume, names)

        # the study point is the centre of the kit's own grid, wherever it sits in a grown one
        self.centres = {}
        for pin, (kit_related, kit_constrained) in kit_grids.items():
            related, constrained = grids[pin]
            self.centres[pin] = (_index(related, kit_related[len(kit_related) // 2]),
                                 _index(constrained, kit_constrained[len(kit_constrained) // 2]))
        self.total = self.journal.planned = self._plan(grids)
        result["grids"] = {pin: {"axes": grids[pin], "added": grids_module.added(kit_grids[pin], grids[pin])}
                           for pin in grids}

        # one session for the whole job
        with Session(text, self.folder) as session:
            self.say(f"session open in {self.folder}, {self.total} searches planned"
                     + (f", {len(self.journal.entries)} in the journal" if self.journal.entries else ""))
            modes.set_idle(session, self.cell, electrical)
            exchanges, notes = 0, set()

            # pin capacitances at the middle transition of the delay grid
            unit, load_unit = header.time_unit, header.capacitance_unit
            middle = transitions[len(transitions) // 2] * unit
            for pin in self.cell.inputs:
                result["capacitance"][pin] = self._step(
                    f"capacitance/{pin}", f"capacitance of {pin}",
                    lambda pin=pin: delay.pin_capacitance(session, self.cell, electrical, pin, middle))

            # clock-to-output tables on the kit's own grid
            result["delays"] += self._output_delays(session, electrical, kit_cell, unit, load_unit)

            # constraint tables of each constrained pin
            for pin in self.cell.constrained:
                degrade = self._degrade(kit_cell, pin)
                related, constrained = ([value * unit for value in axis] for axis in grids[pin])
                side = self.cell.side_states(pin)[0]
                probe = modes.FlipFlopProbe(session, self.cell, electrical, degrade, pin,
                                            self.integrator, side)
                with Workers(text, self.folder, self.workers - 1,
                             lambda worker: modes.FlipFlopProbe(worker, self.cell, electrical, degrade, pin,
                                                                self.integrator, side)) as others:
                    probes = [probe] + others.workers
                    points, tables = self._constraints(probes, pin, related, constrained)
                    for table in tables:
                        table["degrade_pct"] = round(degrade * 100, 6)
                    result["points"] += points
                    result["constraints"] += tables
                    if self.study:
                        studies = self._study(probes, pin, points, related, constrained)
                        result.setdefault("study", []).extend(studies)
                        checks = self._checks(probes, pin, points, studies, related, constrained)
                        result.setdefault("checks", []).extend(checks)
                        result["budget"].setdefault("per_probe", []).append(
                            self._timing(probe, pin, points, related, constrained))
                    exchanges += others.commands
                    notes |= others.notes

                # DC-start searches once the edge-start sessions of the pin have closed
                if self.study:
                    history = result.setdefault("history", [])
                    found, commands, seen = self._history(probe, corner, electrical, degrade, side, pin,
                                                          points, checks, related, constrained)
                    if found:
                        history.append(found)
                    exchanges += commands
                    notes |= seen
            result["budget"]["exchanges"] = session.commands + exchanges
            result["model_notes"] = sorted(session.notes | notes)

        # plain kit netlist at the study point, for comparison only
        if self.study and self.plain:
            result["plain"] = self._plain(corner, electrical, kit_cell, unit)

        info["finished"] = datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
        result["budget"]["wall_s"] = round(time.monotonic() - started, 1)
        result["budget"]["journal_reused"] = self.journal.reused
        result["budget"]["workers"] = self.workers
        self._write(result)
        self.say(f"done in {result['budget']['wall_s']:.0f} s")
        return result

    def _plan(self, grids):
        """Count of the searches this job will run, for the progress lines."""
        count = len(self.cell.inputs) + len(self.cell.outputs)
        for pin, (related, constrained) in grids.items():
            count += len(related) * len(constrained) * 2 * 4 * len(self.cell.side_states(pin))
            if self.study:
                # dependent values, each check's baseline and variants, and the time per probe
                count += 2 * 2 + 1
                # margin sweeps at their cap, contour fill, least-sum pair and its direct run
                count += 2 * (3 + 2 * (contour.DOUBLINGS + 1) + 2 * contour.FILL + 2)
                count += sum(1 + len(kinds) for *_, kinds, _ in check_items(related, constrained,
                                                                              self.centres[pin]))
                # t0 of every side state, looked up once for each check, each study pairing and the
                # time per probe
                if len(self.cell.side_states(pin)) > 1 or self.cell.side_states(pin)[0].label:
                    count += len(check_items(related, constrained, self.centres[pin])) + 2 + 1
                # DC-start searches, which a pin without a permissive move gives back
                if not self._unserved(pin):
                    count += history_count(related, constrained)
        if self.study and self.plain:
            count += 2 * len(grids)
        return count

    def _step(self, key, label, compute):
        """One search through the journal, with a progress line."""
        started = time.monotonic()
        reused = key in self.journal.entries

        # a failed search counts as done, a stopped one does not
        try:
            value = self.journal.step(key, compute)
        except Exception:
            self._count(label, reused, started)
            raise
        self._count(label, reused, started)
        return value

    def _count(self, label, reused, started):
        """Count one finished search, with its progress line."""
        with self.lock:
            self.done += 1
            if not reused:
                self.spent += time.monotonic() - started
                self.simulated += 1
        left = ""
        if self.simulated:
            seconds = self.spent / self.simulated * max(0, self.total - self.done) / self.workers
            left = (f", about {seconds / 60:.0f} min left" if seconds >= 60
                    else f", about {seconds:.0f} s left")
        self.say(f"{self.done}/{self.total} searches{left}: {label}"
                 + (" (from the journal)" if reused else ""))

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

    def _output_delays(self, session, electrical, kit_cell, unit, load_unit):
        """Delay arcs of every output, each on the kit's delay grid of that output."""
        return [self._delays(session, electrical, output, *kit_cell.delay_grid(output, self.cell.clock),
                             unit, load_unit)
                for output in self.cell.outputs]

    def _delays(self, session, electrical, output, transitions, loads, unit, load_unit):
        entry = {"pin": output, "related_pin": self.cell.clock, "timing_type": edge_type(self.cell),
                 "timing_sense": "non_unate",
                 "index_1": [v * unit for v in transitions], "index_2": [v * load_unit for v in loads]}
        try:
            tables = self._step(f"delays/{output}", f"delay tables of {output}",
                                lambda: delay.delay_tables(session, self.cell, electrical, entry["index_1"],
                                                           entry["index_2"], progress=self.say,
                                                           output=output))
            entry.update(tables, status="ok")
        except FAILURES as error:
            entry.update(status="error", error=str(error))
            self.say(f"delay tables of {output} failed: {error}")
        return entry

    def _constraints(self, probes, pin, related, constrained):
        """Placement of the fixed edge, t0, independent setup and hold at every grid point.

        probes holds one probe per session; the job's own session comes first.
        """
        check_type = {check: timing_type(self.cell, check) for check in ("setup", "hold")}
        sides = self.cell.side_states(pin)
        values = {(side, arc): [[None] * len(constrained) for _ in related] for side in sides for arc in ARCS}
        errors = {}
        points = [[[] for _ in constrained] for _ in related]

        def grid_point(probe, row, column):
            for side in sides:
                probe.use(side)
                side_point(probe, row, column, side)

        def side_point(probe, row, column, side):
            clock_transition, data_transition = related[row], constrained[column]
            label = f" ({side.label})" if side.label else ""
            for pairing in ("A", "B"):
                grid = f"({clock_transition * 1e9:g} ns, {data_transition * 1e9:g} ns)"
                where = f"{self.cell.name} {pin}{label} {self.corner_name} pairing {pairing} at {grid}"
                key = (f"{pin}{'@' + side.label if side.label else ''}/{pairing}/"
                       f"{clock_transition * 1e9:g}/{data_transition * 1e9:g}")
                point = {"pin": pin, "pairing": pairing, "row": row, "column": column,
                         "clock_transition": clock_transition,
                         "data_transition": data_transition}
                if side.label:
                    point["side"] = side.describe()
                    point["criterion"] = "still" if self.cell.capture(
                        pin, side, deck.PAIRINGS[pairing][0]).still else "pushout"
                points[row][column].append(point)
                pending = [edge for edge in ("setup", "hold") if (pairing, edge) not in errors]
                if not pending:
                    continue
                try:
                    placed = self._step(f"{key}/place", f"{pin}{label} {pairing} placement at {grid}",
                                        lambda: dataclasses.asdict(modes.place(
                                            probe, clock_transition, data_transition, pairing, where)))
                except FAILURES as error:
                    for edge in pending:
                        errors[(pairing, edge)] = f"{where}: {error}"
                    self.say(f"placement failed: {error}")
                    continue
                placement = modes.Placement(**placed)
                point.update(relaxed=placement.relaxed, fixed=placement.fixed,
                             reference=placement.reference, relax_probes=placement.probes)
                for edge in pending:
                    estimate = _extrapolate(values[(side, (pairing, edge))], row, column,
                                            related, constrained)

                    def independent(edge=edge, estimate=estimate):
                        started, count = time.monotonic(), probe.count
                        found, trace = modes.independent(probe, placement, edge, estimate,
                                                         f"{where} {edge}")
                        return {"value": found.result, "probes": probe.count - count,
                                "seconds": round(time.monotonic() - started, 2), "trace": trace}

                    try:
                        point[edge] = self._step(f"{key}/{edge}", f"{pin}{label} {pairing} {edge} at {grid}",
                                                 independent)
                    except FAILURES as error:
                        errors[(pairing, edge)] = f"{where} {edge}: {error}"
                        self.say(f"{edge} search failed: {error}")
                        continue
                    values[(side, (pairing, edge))][row][column] = point[edge]["value"]
                    self.say(f"{pin}{label} {pairing} {edge} at {grid}: {point[edge]['value'] * 1e12:.1f} ps "
                             f"in {point[edge]['probes']} probes")

                # the hold again with the data's previous edge in the closed phase; the larger is written
                if "hold" not in point or (pairing, "hold") in errors:
                    continue
                try:
                    point["hold_closed"] = self._step(
                        f"{key}/hold_closed", f"{pin}{label} {pairing} hold in the closed phase at {grid}",
                        lambda: self._closed(probe, placement, point["hold"]["value"], f"{where} hold"))
                except FAILURES as error:
                    errors[(pairing, "hold")] = f"{where} hold in the closed phase: {error}"
                    self.say(f"hold search in the closed phase failed: {error}")
                    continue
                closed = point["hold_closed"]["value"]
                values[(side, (pairing, "hold"))][row][column] = max(point["hold"]["value"], closed)
                self.say(f"{pin}{label} {pairing} hold in the closed phase at {grid}: {closed * 1e12:.1f} ps "
                         f"in {point['hold_closed']['probes']} probes")

        probe = probes[0]
        if len(probes) == 1:
            for row in range(len(related)):
                for column in range(len(constrained)):
                    grid_point(probe, row, column)
        else:
            # The first column of each row starts from the row above, and every other point only from
            # its own row, so the first column runs here and the rows after it run side by side with
            # the same estimates, and the same results, as in one session.
            for row in range(len(related)):
                grid_point(probe, row, 0)

            def rest_of_row(worker, row):
                for column in range(1, len(constrained)):
                    grid_point(worker, row, column)

            side_by_side(probes, rest_of_row, range(len(related)))
        points = [point for row in points for found in row for point in found]

        tables = []
        for arc, (check, kind) in ARCS.items():
            entry = {"pin": pin, "related_pin": self.cell.clock, "timing_type": check_type[check],
                     "kind": kind, "pairing": arc[0], "index_1": related, "index_2": constrained}
            if arc in errors:
                entry.update(status="error", error=errors[arc])
            else:
                entry.update(status="ok", values=larger([values[(side, arc)] for side in sides]))
            if len(sides) > 1 or sides[0].label:
                entry["sides"] = [{**side.describe(), "criterion": "still" if self.cell.capture(
                                       pin, side, deck.PAIRINGS[arc[0]][0]).still else "pushout",
                                   "values": None if arc in errors else values[(side, arc)]}
                                  for side in sides]
            tables.append(entry)
        return points, tables

    @staticmethod
    def _closed(probe, placement, estimate, where):
        """t0 and the independent hold with the setup edge before the opposite clock edge."""
        started, count = time.monotonic(), probe.count
        found = modes.closed(probe, placement, f"{where} closed phase")
        search, trace = modes.independent(probe, found, "hold", estimate, f"{where} closed phase")
        return {"value": search.result, "previous": found.previous, "opposite": found.fixed,
                "reference": found.reference, "probes": probe.count - count,
                "seconds": round(time.monotonic() - started, 2), "trace": trace}

    def _unserved(self, pin):
        """Why the DC-start searches of a pin are not built, or None."""
        sides = self.cell.side_states(pin)
        if len(sides) > 1 or sides[0].label:
            return (f"the DC-start searches of {pin}, measured in side states "
                    f"({', '.join(side.label for side in sides)}), are not built")
        return None

    def _start(self, probe, pin, points, pairing, row, column, where):
        """The grid point that a study or check starts from, its placement and its probe.

        A pin with side states is probed in every side state at once, from the larger independent
        values over the side states, with F at the farthest of theirs and each side state's t0
        simulated there.
        """
        found = [point for point in points if point["pin"] == pin and point["pairing"] == pairing
                 and point["row"] == row and point["column"] == column]
        if len(found) == 1 and "side" not in found[0]:
            point = found[0]
            return point, (_placement(point) if "fixed" in point else None), probe
        every = modes.EverySide(probe, self.cell.side_states(pin))
        if len(found) != len(every.sides):
            raise modes.ProbeError(f"{where}: {len(found)} grid points for {len(every.sides)} side states")
        point = {key: found[0][key] for key in ("pin", "pairing", "row", "column", "clock_transition",
                                                "data_transition")}
        point["sides"] = [entry["side"] for entry in found]
        for edge in ("setup", "hold"):
            if all(edge in entry for entry in found):
                point[edge] = max((entry[edge] for entry in found), key=lambda entry: entry["value"])
        if not all("fixed" in entry for entry in found):
            return point, None, every
        point.update(relaxed=max(entry["relaxed"] for entry in found),
                     fixed=max(entry["fixed"] for entry in found),
                     relax_probes=sum(entry["relax_probes"] for entry in found))
        grid = f"{point['clock_transition'] * 1e9:g}/{point['data_transition'] * 1e9:g}"

        def reference():
            modes.Placement(point["clock_transition"], point["data_transition"], pairing, point["relaxed"],
                            point["fixed"], None, 0).configure(every)
            return every.reference(point["fixed"], point["fixed"], f"{where} every side state")

        point["reference"] = self._step(f"{pin}/{pairing}/{grid}/every_side_reference",
                                        f"{pin} {pairing} t0 of every side state at F", reference)
        return point, _placement(point), every

    def _study(self, probes, pin, points, related, constrained):
        """Dependent setup and hold at the centre grid point."""
        row, column = self.centres[pin]

        def study_of(probe, pairing):
            where = f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} study point"
            study = {"pin": pin, "pairing": pairing, "clock_transition": related[row],
                     "data_transition": constrained[column], "window": self.cell.window(pin)}
            try:
                point, placement, probe = self._start(probe, pin, points, pairing, row, column, where)
            except FAILURES as error:
                study["error"] = f"{where}: {error}"
                return study
            if "sides" in point:
                study["point"] = point
            if "setup" not in point or "hold" not in point or placement is None:
                study["error"] = "independent setup, hold or placement missing at the study point"
                return study
            for edge, restrained in (("setup", "hold"), ("hold", "setup")):
                try:
                    study[f"dependent_{edge}"] = self._step(
                        f"{pin}/{pairing}/study/dependent_{edge}", f"{pin} {pairing} dependent {edge}",
                        lambda edge=edge, restrained=restrained: modes.dependent(
                            probe, placement, edge, point[restrained]["value"], point[edge]["value"],
                            where))
                except FAILURES as error:
                    study["error"] = f"{where} dependent {edge}: {error}"
                    break
            try:
                study["margins"] = self._margins(probe, pin, pairing, point, placement, where)
            except FAILURES as error:
                study["margins_error"] = f"{where} margin sweeps: {error}"
                self.say(f"margin sweeps failed: {error}")
            return study

        # the two pairings share no search, so they run side by side
        return side_by_side(probes, study_of, ("A", "B"))

    def _margins(self, probe, pin, pairing, point, placement, where):
        """Both margin sweeps, the contour around the least-sum step, its fit and the least-sum pair,
        which is checked by a direct run."""
        prefix = f"{pin}/{pairing}/study"
        first = contour.first_margin(probe.electrical, placement.data_transition)

        # t0 and the independent values again with the contour's integrator settings, so that every
        # point of the contour is judged by one set of settings
        reference = self._step(f"{prefix}/contour_reference", f"{pin} {pairing} t0 for the contour",
                               lambda: modes.contour_reference(probe, placement, where))
        placement = dataclasses.replace(placement, reference=reference)
        independent = {}
        for edge in contour.EDGES:
            found = self._step(
                f"{prefix}/contour_{edge}", f"{pin} {pairing} independent {edge} for the contour",
                lambda edge=edge: modes.contour_independent(probe, placement, edge, point[edge]["value"],
                                                            f"{where} contour independent {edge}"))
            independent[edge] = found["value"]

        # doubling sweeps of each mode
        sweeps = {}
        for edge in contour.EDGES:
            name = contour.MODE_NAMES[edge]

            def search_at(margin, steps, edge=edge, name=name):
                restrained = independent[contour.other(edge)] + margin
                bracket = contour.warm_bracket(steps, independent[edge])
                return self._step(
                    f"{prefix}/margin_{edge}/{len(steps)}",
                    f"{pin} {pairing} {name} at a margin of {margin * 1e12:.2f} ps",
                    lambda: modes.contour_point(probe, placement, edge, restrained, bracket,
                                                f"{where} {name} margin {margin * 1e12:.2f} ps"))

            sweeps[edge] = contour.sweep(search_at, independent[contour.other(edge)], first,
                                         f"{where} {name}")
            steps = sweeps[edge]["steps"]
            self.say(f"{pin} {pairing} {name}: {len(steps)} margins, stopped at "
                     f"{'its cap' if sweeps[edge]['stopped'] == 'cap' else 'a settled result'}, "
                     f"least sum {min(step['sum'] for step in steps) * 1e12:.1f} ps")

        # contour searches that fill the window around the least-sum step
        least = contour.least_step(sweeps)
        span = contour.window(sweeps, least)
        fills = []
        for index, target in enumerate(contour.fill_targets(span)):
            name = contour.MODE_NAMES[target["edge"]]
            found = self._step(
                f"{prefix}/fill/{index}", f"{pin} {pairing} contour point {index + 1} ({name})",
                lambda target=target, name=name: modes.contour_point(
                    probe, placement, target["edge"], target["restrained"], target["bracket"],
                    f"{where} contour {name}"))
            fills.append({**found, "edge": target["edge"]})

        # fit, then the contour point at the fitted restrained edge
        points = [contour.point_of(edge, step) for edge in contour.EDGES for step in sweeps[edge]["steps"]]
        points += [contour.point_of(entry["edge"], entry) for entry in fills]
        fitted = contour.fit(points, span)
        edge = least[0]
        restrained = fitted[contour.other(edge)]
        pair = self._step(
            f"{prefix}/pair", f"{pin} {pairing} least-sum pair",
            lambda: modes.contour_point(probe, placement, edge, restrained,
                                        (fitted[edge] - 2e-12, fitted[edge] + 2e-12),
                                        f"{where} least-sum pair"))
        setup, hold = contour.point_of(edge, pair)["setup"], contour.point_of(edge, pair)["hold"]
        check = self._step(
            f"{prefix}/pair_check", f"{pin} {pairing} direct run at the least-sum pair",
            lambda: modes.pair_check(probe, placement, setup, hold, edge, f"{where} pair check",
                                     short=contour.PAIR_SHORT))
        self.say(f"{pin} {pairing} least-sum pair: setup {setup * 1e12:.1f} ps, hold {hold * 1e12:.1f} ps, "
                 f"sum {(setup + hold) * 1e12:.1f} ps, direct run {'passes' if check['passed'] else 'FAILS'}")
        return {"first": first, "reference": reference, "independent": independent,
                "production_independent": {edge: point[edge]["value"] for edge in contour.EDGES},
                "sweeps": sweeps,
                "least": {"edge": least[0], "index": least[1]}, "window": span, "fill": fills,
                "fit": fitted, "pair": {**pair, "edge": edge, "setup": setup, "hold": hold,
                                        "sum": setup + hold},
                "check": check}

    def _checks(self, probes, pin, points, studies, related, constrained):
        """Relaxation and convergence checks, each a search again to 0.01 ps against a baseline.

        Each check starts from its own baseline value, so the checks run side by side in every session.
        """
        def check(probe, item):
            (row, column), pairing, mode, edge, kinds, label = item
            grid = f"({related[row] * 1e9:g} ns, {constrained[column] * 1e9:g} ns)"
            entry = {"pin": pin, "pairing": pairing, "mode": mode, "edge": edge, "where": label,
                     "clock_transition": related[row], "data_transition": constrained[column]}
            try:
                point, placement, probe = self._start(
                    probe, pin, points, pairing, row, column,
                    f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} at {grid}")
            except FAILURES as error:
                entry["error"] = f"{self.cell.name} {pin} {self.corner_name} at {grid}: {error}"
                return entry
            other = "hold" if edge == "setup" else "setup"
            study = next((item for item in studies if item["pairing"] == pairing), {})
            if edge not in point or other not in point:
                entry["error"] = f"no independent {edge} at {grid}"
                return entry
            if mode == "dependent" and f"dependent_{edge}" not in study:
                entry["error"] = f"no dependent {edge} at {grid}"
                return entry
            if placement is None:
                entry["error"] = f"no placement at {grid}"
                return entry
            value = point[edge]["value"] if mode == "independent" else study[f"dependent_{edge}"]["value"]
            restrained = point[other]["value"] if mode == "dependent" else None
            end = study[f"dependent_{edge}"]["relaxed_end"] if mode == "dependent" else None
            key = f"{pin}/{pairing}/{related[row] * 1e9:g}/{constrained[column] * 1e9:g}/{mode}_{edge}"
            integrator = probe.integrator if mode == "independent" else deck.DEPENDENT
            reference = (placement.reference if mode == "independent"
                         else study[f"dependent_{edge}"]["reference"])
            variants = {"baseline": {"integrator": integrator, "reference": reference},
                        "relaxation": {"distance": 2.0, "integrator": integrator},
                        "convergence": {"integrator": integrator.tighter()}}
            entry["value"] = value
            try:
                found = {}
                for name in ("baseline",) + kinds:
                    found[name] = self._step(
                        f"{key}/{name}", f"{pin} {pairing} {mode} {edge} {name} at {grid}",
                        lambda name=name: modes.fine(probe, placement, mode, edge, value, restrained,
                                                     relaxed_end=end, **variants[name]))
                entry["baseline"] = found["baseline"][0]
                for name in kinds:
                    entry[name] = modes.movement(found["baseline"][0], found[name][0], name)
                entry["probes"] = sum(count for _, count in found.values())
            except FAILURES as error:
                entry["error"] = f"{self.cell.name} {pin} {self.corner_name} {key}: {error}"
            return entry

        return side_by_side(probes, check, check_items(related, constrained, self.centres[pin]))

    def _history(self, probe, corner, electrical, degrade, side, pin, points, checks, related, constrained):
        """DC-start setup and hold at every grid point, and the node figure at the study point, of a
        pin whose relaxation checks moved a value toward the permissive side.

        Returns the history entry or None, with the commands and notes of the DC-start sessions.
        """
        if self._unserved(pin):
            return None, 0, set()
        trigger = permissive_moves(checks)
        if not trigger:
            with self.lock:
                self.total -= history_count(related, constrained)
            self.say(f"{pin}: no relaxation check moved toward the permissive side, so no DC-start searches")
            return None, 0, set()
        self.say(f"{pin}: {len(trigger)} relaxation checks moved toward the permissive side, "
                 "searching from the DC start")
        entry = {"pin": pin, "trigger": trigger, "nodes": [], "points": []}
        row, column = self.centres[pin]
        try:
            nodes = cells_module.internal_nodes(self.netlist, self.cell.name)
        except cells_module.CellError as error:
            nodes, unreadable = None, f"{self.cell.name}: {error}"

        # node figure and stored state of each pairing at the study point, from the edge start
        states = {}
        for pairing in ("A", "B"):
            point = _point(points, pin, pairing, row, column)
            grid = f"({related[row] * 1e9:g} ns, {constrained[column] * 1e9:g} ns)"
            where = f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} study point"
            figure = {"pairing": pairing, "clock_transition": related[row], "data_transition": constrained[column]}
            entry["nodes"].append(figure)
            if "fixed" not in point:
                states[pairing] = figure["error"] = f"{where}: no placement at {grid}"
                continue
            placement = _placement(point)
            for key, label, measure, store in (
                    ("node_figure", "node figure", modes.node_figure, figure),
                    ("stored_state", "stored state", modes.stored_state, None)):
                try:
                    if nodes is None:
                        raise modes.ProbeError(unreadable)
                    found = self._step(f"{pin}/{pairing}/study/{key}", f"{pin} {pairing} {label} at {grid}",
                                       lambda measure=measure: measure(probe, placement, nodes,
                                                                       f"{where} {label}"))
                except FAILURES as error:
                    message = f"{where} {label}: {error}"
                    if store is None:
                        states[pairing] = message
                    else:
                        store["error"] = message
                    continue
                if store is None:
                    states[pairing] = found
                else:
                    store.update(found)
                    self.say(f"{pin} {pairing} node {found['node']} moves {found['move'] * 1e3:.1f} mV "
                             f"from F to {modes.NODE_DISTANCE:g} F")

        # every grid point of both pairings and edges, in that order
        items = [(pairing, row, column, edge) for pairing in ("A", "B") for row in range(len(related))
                 for column in range(len(constrained)) for edge in ("setup", "hold")]
        entry["points"] = [None] * len(items)

        def search(dc_probe, index):
            pairing, row, column, edge = items[index]
            grid = f"({related[row] * 1e9:g} ns, {constrained[column] * 1e9:g} ns)"
            where = f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} at {grid} DC-start {edge}"
            point = _point(points, pin, pairing, row, column)
            found = {"pairing": pairing, "edge": edge, "row": row, "column": column,
                     "clock_transition": related[row], "data_transition": constrained[column]}
            entry["points"][index] = found
            if edge not in point:
                found["error"] = f"{where}: no written {edge} to start from"
                return
            found["written"] = written_value(point, edge)
            key = f"{pin}/{pairing}/{related[row] * 1e9:g}/{constrained[column] * 1e9:g}/dc_start_{edge}"
            try:
                searched = self._step(key, f"{pin} {pairing} DC-start {edge} at {grid}",
                                      lambda: modes.dc_start(dc_probe, _placement(point), edge,
                                                             found["written"], where))
            except FAILURES as error:
                found["error"] = f"{where}: {error}"
                self.say(f"DC-start {edge} search failed: {error}")
                return
            found.update(dc_start=searched["value"], reference=searched["reference"],
                         probes=searched["probes"], seconds=searched["seconds"], trace=searched["trace"])
            self.say(f"{pin} {pairing} DC-start {edge} at {grid}: {searched['value'] * 1e12:.1f} ps, "
                     f"{(searched['value'] - found['written']) * 1e12:+.1f} ps from the written value")

        # DC-start sessions of each pairing, which share the job's count of sessions
        commands, seen = 0, set()
        shares = {"A": max(1, (self.workers + 1) // 2), "B": max(1, self.workers // 2)}

        def pairing_searches(_, pairing):
            nonlocal commands, seen
            indices = [index for index, item in enumerate(items) if item[0] == pairing]
            try:
                if isinstance(states[pairing], str):
                    raise modes.ProbeError(states[pairing])
                nodesets = modes.start_nodesets(self.cell, electrical, pin, pairing, states[pairing], side)
                text = deck.build_deck(self.cell, corner, self.netlist, nodesets=nodesets)
                with Workers(text, self.folder / f"dc_start_{pin}_{pairing}", shares[pairing],
                             lambda session: modes.FlipFlopProbe(session, self.cell, electrical, degrade, pin,
                                                                 self.integrator, side, start="dc")) as group:
                    try:
                        side_by_side(group.workers, search, indices)
                    finally:
                        with self.lock:
                            commands += group.commands
                            seen |= group.notes
            except FAILURES as error:
                for index in indices:
                    if entry["points"][index] is None:
                        _, grid_row, grid_column, edge = items[index]
                        entry["points"][index] = {
                            "pairing": pairing, "edge": edge, "row": grid_row, "column": grid_column,
                            "clock_transition": related[grid_row], "data_transition": constrained[grid_column],
                            "error": f"{self.cell.name} {pin} {self.corner_name} pairing {pairing} "
                                     f"DC-start sessions: {error}"}
                self.say(f"DC-start searches of {pin} {pairing} failed: {error}")

        side_by_side([None, None], pairing_searches, ("A", "B"))
        return entry, commands, seen

    def _timing(self, probe, pin, points, related, constrained):
        """Time per probe with the first landing's fixed step and with the adaptive step, in one run,
        on the same five skews around the independent setup of pairing A at the largest grid point."""
        entry = {"pin": pin, "pairing": "A", "edge": "setup", "clock_transition": related[-1],
                 "data_transition": constrained[-1]}
        try:
            point, placement, probe = self._start(probe, pin, points, "A", len(related) - 1,
                                                  len(constrained) - 1,
                                                  f"{self.cell.name} {pin} {self.corner_name} time per probe")
        except FAILURES as error:
            entry["error"] = str(error)
            return entry
        if "setup" not in point or placement is None:
            entry["error"] = "no independent setup at the largest grid point"
            return entry
        skews = [point["setup"]["value"] + step * 0.1e-12 for step in (-2, -1, 0, 1, 2)]

        def measure():
            found = {"skews": skews}
            for name, integrator in (("old", deck.FIXED_STEP), ("new", probe.integrator)):
                placement.configure(probe)
                started = time.monotonic()
                try:
                    with modes.settings(probe, integrator):
                        for skew in skews:
                            probe.passes(skew, placement.fixed, placement.reference, apart=True)
                    found[name] = {"seconds_per_probe": round((time.monotonic() - started) / len(skews), 3),
                                   "settings": integrator.describe(), "step": probe.window.step}
                except FAILURES as error:
                    found[name] = {"error": str(error), "settings": integrator.describe()}
            return found

        entry.update(self._step(f"{pin}/timing", f"{pin} time per probe, old and new settings", measure))
        return entry

    def _plain(self, corner, electrical, kit_cell, unit):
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
                sides = cell.side_states(pin)
                probe = modes.FlipFlopProbe(session, cell, electrical, self._degrade(kit_cell, pin), pin,
                                            self.integrator, sides[0])
                if len(sides) > 1 or sides[0].label:
                    probe = modes.EverySide(probe, sides)
                for pairing in ("A", "B"):
                    where = f"{cell.name} {pin} {self.corner_name} plain netlist pairing {pairing}"

                    def compare(pin=pin, pairing=pairing, where=where):
                        entry = {"pin": pin, "pairing": pairing}
                        try:
                            placement = modes.place(probe, related[row], constrained[column], pairing, where)
                            entry.update(relaxed=placement.relaxed, fixed=placement.fixed,
                                         reference=placement.reference)
                            for edge in ("setup", "hold"):
                                result, _ = modes.independent(probe, placement, edge, None, f"{where} {edge}")
                                entry[edge] = result.result
                            for edge, restrained in (("setup", "hold"), ("hold", "setup")):
                                entry[f"dependent_{edge}"] = modes.dependent(
                                    probe, placement, edge, entry[restrained], entry[edge], where)
                        except FAILURES as error:
                            entry["error"] = str(error)
                        return entry

                    entry = self._step(f"plain/{pin}/{pairing}", f"plain netlist {pin} {pairing}", compare)
                    found.append(entry)
                    self.say(f"plain netlist {pin} {pairing}: "
                             + ("error " + entry["error"] if "error" in entry else "done"))
        return found

    def _write(self, result):
        write_result(result_path(self.build, self.corner_name, self.cell.name), result)


def write_result(path, result):
    """Write a result file whole or not at all, so that a stopped run leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".json.part")
    temporary.write_text(json.dumps(result, indent=1))
    os.replace(temporary, path)


def check_items(related, constrained, centre=None):
    """Grid point, pairing, mode, edge, checks and label of every checked value.

    The relaxation check doubles the distance of the relaxed edge at the study point and at the
    slowest data transition. The convergence check tightens every integrator knob at the study
    point and at the largest grid point.
    """
    centre = centre or (len(related) // 2, len(constrained) // 2)
    slowest = len(constrained) - 1
    items = []
    for pairing in ("A", "B"):
        for mode in ("independent", "dependent"):
            for edge in ("setup", "hold"):
                items.append((centre, pairing, mode, edge, ("relaxation", "convergence"), "study point"))
        for row in range(len(related)):
            if (row, slowest) == centre:
                continue
            largest = row == len(related) - 1
            for edge in ("setup", "hold"):
                items.append(((row, slowest), pairing, "independent", edge,
                              ("relaxation", "convergence") if largest else ("relaxation",),
                              "largest grid point" if largest else "slowest data transition"))
    return items


def permissive_moves(checks, limit=modes.CHECK_LIMIT):
    """Relaxation checks that moved their value toward the permissive side (a smaller setup or hold)
    by limit or more, with the signed move."""
    moves = []
    for entry in checks:
        if "error" in entry or "relaxation" not in entry:
            continue
        relaxation = entry["relaxation"]
        values = [relaxation.get(key) if isinstance(relaxation, dict) else None for key in ("baseline", "variant")]
        for name, value in zip(("baseline", "variant"), values):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"the relaxation check of {entry.get('pairing')} {entry.get('mode')} "
                                 f"{entry.get('edge')} has the {name} {value!r}, not a number")
        move = values[1] - values[0]
        if move <= -limit:
            moves.append({"pairing": entry["pairing"], "mode": entry["mode"], "edge": entry["edge"],
                          "clock_transition": entry["clock_transition"],
                          "data_transition": entry["data_transition"], "move": move})
    return moves


def history_count(related, constrained):
    """Searches of one pin's history: both edges of both pairings at every grid point, and the node
    figure and stored state of each pairing."""
    return len(related) * len(constrained) * 2 * 2 + 2 * 2


def written_value(point, edge):
    """The written value of one grid point: the setup, or the larger hold of the two phases of the
    data's previous edge."""
    value = point[edge]["value"]
    if edge == "hold" and "hold_closed" in point:
        value = max(value, point["hold_closed"]["value"])
    return value


def larger(tables):
    """Entry by entry, the larger constraint of tables measured in different side states."""
    first = tables[0]
    for table in tables[1:]:
        if len(table) != len(first) or any(len(row) != len(other) for row, other in zip(table, first)):
            raise ValueError("side-state tables of different shapes")
    return [[max(table[row][column] for table in tables) for column in range(len(first[row]))]
            for row in range(len(first))]


def _index(values, wanted):
    found = [index for index, value in enumerate(values) if abs(value - wanted) < 1e-9]
    if len(found) != 1:
        raise grids_module.GridError(f"the grid {values} holds the kit's centre {wanted} {len(found)} times")
    return found[0]


def _point(points, pin, pairing, row, column):
    return next(point for point in points if point["pin"] == pin and point["pairing"] == pairing
                and point["row"] == row and point["column"] == column)


def _placement(point):
    return modes.Placement(point["clock_transition"], point["data_transition"], point["pairing"],
                           point["relaxed"], point["fixed"], point["reference"], point["relax_probes"])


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



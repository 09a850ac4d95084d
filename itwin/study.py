"""Study point report."""

import bisect
import csv
import io
import json
import math
import tomllib
from pathlib import Path

from itwin import contour, kit, liberty
from itwin.job import ARCS, written_value

SPECIFICATION = Path("signoff/itwin.limits.toml")
PAPER = ('"Methodology of calculating dependent timing constraints for libraries of standard '
         'digital cells"')
CHECK_LIMIT = 0.05e-12
CHECK_KINDS = ("relaxation", "convergence")
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Table 1 row of each pairing's setup and hold, in the order the paper lists them
ROWS = sorted((f"{edge}_{kind.split('_')[0]}", pairing, edge)
              for (pairing, edge), (_, kind) in ARCS.items())
SUMS = [(("A", "hold"), ("A", "setup")), (("B", "hold"), ("B", "setup"))]


class StudyError(Exception):
    """A study report that cannot be written in full."""


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a two-axis table, extrapolated linearly beyond its ends as OpenSTA does."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise StudyError(f"a table of {len(index_1)} by {len(index_2)} entries holds "
                         f"{[len(row) for row in values]} values per row")
    for index in (index_1, index_2):
        if not index or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise StudyError(f"the table index {index} does not rise strictly")

    # pick the interval of each axis, the first or last one outside the grid
    def interval(index, value):
        if len(index) == 1:
            return 0, 0, 0.0
        low = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        return low, low + 1, (value - index[low]) / (index[low + 1] - index[low])

    row, next_row, along_1 = interval(index_1, x)
    column, next_column, along_2 = interval(index_2, y)

    def across(line):
        return values[line][column] + along_2 * (values[line][next_column] - values[line][column])

    return across(row) + along_1 * (across(next_row) - across(row))


def median(values):
    """Median of a list of numbers."""
    ordered = sorted(values)
    if not ordered:
        raise StudyError("the median of an empty list was asked for")
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return 0.5 * (ordered[middle - 1] + ordered[middle])


def signoff_figure(report_path, name):
    """One figure of a signoff report.json."""
    path = Path(report_path)
    if not path.is_file():
        raise StudyError(f"the signoff report {path} is missing, so the figure {name} cannot be read")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"the signoff report {path} is not valid JSON ({error})") from error
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise StudyError(f"the signoff report {path} holds no figures")
    return figure(figures, name, f"the signoff report {path}")


def figure(figures, name, source):
    """One named number of a mapping of figures."""
    if name not in figures:
        raise StudyError(f"{source} lacks the figure {name}")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"the figure {name} in {source} is {value!r}, not a number")
    return float(value)


def unlike_kit(corner, specification=SPECIFICATION):
    """The specification's reason why a corner is unlike the kit, or None."""
    path = Path(specification)
    if not path.is_file():
        raise StudyError(f"the specification {path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"the specification {path} does not parse ({error})") from error
    found = [entry for entry in entries if entry.get("name") == corner]
    if len(found) != 1:
        raise StudyError(f"the specification {path} has {len(found)} entries of corner {corner}")
    return found[0].get("unlike_kit")


def load(path, corner):
    """Read one result file and check it holds the study."""
    try:
        result = liberty.load_result(path)
    except liberty.LibertyError as error:
        raise StudyError(str(error)) from error
    where = f"cell {result['cell']} at corner {result['corner']}"
    if result["corner"] != corner:
        raise StudyError(f"{where}: result file {path} is not of corner {corner}")
    for key in ("run", "points", "constraints", "delays", "budget"):
        if key not in result:
            raise StudyError(f"{where}: result file {path} has no {key}")
    if not result.get("study"):
        raise StudyError(f"{where}: result file {path} holds no study point (run with --study)")
    if not result.get("plain"):
        raise StudyError(f"{where}: result file {path} holds no plain netlist values")
    return result


def study_points(result):
    """Per pin, the study, plain and independent values of each pairing."""
    where = f"cell {result['cell']} at corner {result['corner']}"
    pins = {}
    for entry in result["study"]:
        pin, pairing = entry["pin"], entry["pairing"]
        # a pin with side states starts from the point that combines them
        point = [entry["point"]] if "point" in entry else [
            candidate for candidate in result["points"]
            if candidate["pin"] == pin and candidate["pairing"] == pairing
            and candidate["clock_transition"] == entry["clock_transition"]
            and candidate["data_transition"] == entry["data_transition"]]
        plain = [candidate for candidate in result["plain"]
                 if candidate["pin"] == pin and candidate["pairing"] == pairing]
        if len(point) != 1 or len(plain) != 1:
            raise StudyError(f"{where}: pin {pin} pairing {pairing} has {len(point)} grid points "
                             f"and {len(plain)} plain entries at the study point, expected one each")
        for key in ("setup", "hold", "relaxed", "reference"):
            if key not in point[0]:
                raise StudyError(f"{where}: pin {pin} pairing {pairing} has no independent "
                                 f"{key} at the study point")
        pins.setdefault(pin, {})[pairing] = {"study": entry, "point": point[0], "plain": plain[0]}
    for pin, pairings in pins.items():
        if sorted(pairings) != ["A", "B"]:
            raise StudyError(f"{where}: pin {pin} has the study pairings {sorted(pairings)}, "
                             "expected A and B")
    return pins


def constraint_values(pairing):
    """Independent and dependent setup and hold of one pairing, extracted and plain, in seconds."""
    study, point, plain = pairing["study"], pairing["point"], pairing["plain"]
    return {edge: {"independent": point[edge]["value"],
                   "dependent": study_value(study, f"dependent_{edge}"),
                   "plain_independent": plain_value(plain, edge),
                   "plain_dependent": plain_value(plain, f"dependent_{edge}", "value")}
            for edge in ("setup", "hold")}


def kit_errors(result, kit_cell, header, family):
    """Relative error of every written constraint or delay entry against the kit's table."""
    where = f"cell {result['cell']} at corner {result['corner']}"
    errors = []
    for arc in result[family]:
        if arc.get("status") != "ok":
            continue
        if family == "constraints":
            written = {arc["kind"]: arc["values"]}
        else:
            written = {kind: arc[kind] for kind in DELAY_KINDS if kind in arc}
        for kind, values in written.items():
            name = f"{kind} table of {arc['pin']} against {arc['related_pin']} ({arc['timing_type']})"

            # kit arcs of the same pins, type and table
            twins = kit_cell.tables(arc["pin"], arc["related_pin"], arc["timing_type"], kind)
            if not twins:
                raise StudyError(f"{where}: the kit has no {name} to compare with")

            for row, first in enumerate(arc["index_1"]):
                for column, second in enumerate(arc["index_2"]):
                    # take the largest kit value where several arcs match, as signoff does
                    wanted = max(kit_value(table, family, header, first, second) for table in twins)

                    # Divide by at least 1 fs as signoff does, so that a zero kit entry stays finite
                    errors.append(abs(values[row][column] - wanted) / max(abs(wanted), 1e-15))
    return errors


def kit_value(table, family, header, first, second):
    """A kit table interpolated at a written point, in seconds."""
    variables = kit.CONSTRAINT_VARIABLES if family == "constraints" else kit.DELAY_VARIABLES
    if set(table.variables) != set(variables) or not table.index_1 or not table.index_2:
        raise StudyError(f"the kit {table.kind} table over {table.variables} has no own grid "
                         f"of {' and '.join(variables)}")

    # convert the point to kit units, in the order of the kit table's own axes
    point = {variables[0]: first / header.time_unit, variables[1]: second / header.time_unit}
    if family == "delays":
        point[variables[1]] = second / header.capacitance_unit
    x, y = (point[name] for name in table.variables)
    return interpolate(table.index_1, table.index_2, table.values, x, y) * header.time_unit


def budget(result):
    """Probe counts per search, time per probe at the largest grid point and the wall time."""
    where = f"cell {result['cell']} at corner {result['corner']}"
    points = result["points"]
    searches = [point[edge] for point in points for edge in ("setup", "hold") if edge in point]
    relaxed = [point["relax_probes"] for point in points if "relax_probes" in point]
    if not searches or not relaxed:
        raise StudyError(f"{where}: no finished search to count probes of")

    # searches at the largest clock and data transition
    largest = max((point["clock_transition"], point["data_transition"]) for point in points)
    last = [point[edge] for point in points for edge in ("setup", "hold")
            if (point["clock_transition"], point["data_transition"]) == largest and edge in point]
    if not last:
        raise StudyError(f"{where}: no search finished at the largest grid point")
    if "wall_s" not in result["budget"]:
        raise StudyError(f"{where}: the result has no wall time")

    counts = [search["probes"] for search in searches]
    closed = [point["hold_closed"] for point in points if "hold_closed" in point]
    contours = []
    for study in result.get("study", []):
        margins = study.get("margins")
        if margins:
            contours += [step for edge in contour.EDGES for step in margins["sweeps"][edge]["steps"]]
            contours += margins["fill"] + [margins["pair"]]
    timings = result["budget"].get("per_probe")
    if not timings:
        raise StudyError(f"{where}: the result has no time per probe with the old and new settings")
    return {"searches": (min(counts), median(counts), max(counts), len(counts)),
            "relaxed": (min(relaxed), median(relaxed), max(relaxed), len(relaxed)),
            "closed": closed,
            "largest": largest,
            "per_probe": sum(search["seconds"] for search in last) / sum(search["probes"] for search in last),
            "timings": timings,
            "contours": contours,
            "wall": result["budget"]["wall_s"]}


def probe_rows(searches, counted, timed):
    """Rows of the probe counts of some searches, min, median and max, and their time per probe."""
    if not searches:
        return []
    counts = [search["probes"] for search in searches]
    seconds = sum(search["seconds"] for search in searches)
    return [[f"{counted}, min, median, max of {len(counts)}", f"{min(counts)}, {median(counts):g}, {max(counts)}"],
            [timed, f"{seconds / sum(counts):.2f} s"]]


def closed_budget(searches):
    """Rows of the closed-phase hold searches' probe counts, t0 included, and time per probe."""
    return probe_rows(searches, "Probes per closed-phase hold search with its t0",
                      "Time per probe of the closed-phase hold searches, over every grid point")


def contour_budget(searches, settings):
    """Rows of the contour searches' probe counts and time per probe."""
    return probe_rows(searches, "Probes per contour search (sweeps, fill and pair)",
                      f"Time per probe of the contour searches at the study point (reltol {settings.get('reltol')}, "
                      f"chgtol {settings.get('chgtol')})")


def check_verdict(entry):
    """pass, FAIL or error of one relaxation and convergence check entry.

    The convergence check fails on a move of the limit or more either way, the relaxation check only
    on one toward the restrictive side (a larger setup or hold). A relaxation entry must give its
    signed move, so that an entry of an earlier version, which gave only the size, is never a pass.
    """
    if "error" in entry:
        return "error"
    kinds = [kind for kind in CHECK_KINDS if kind in entry]
    name = f"{entry.get('mode')} {entry.get('edge')}"
    if not kinds:
        raise StudyError(f"a check of {name} holds no relaxation or convergence result")
    passed = True
    for kind in kinds:
        found = entry[kind]
        if kind == "relaxation" and isinstance(found, dict) and "move" not in found:
            raise StudyError(f"the relaxation check of {name} holds no signed move, so the side it "
                             "moved to is unknown")
        for key in ("moved", "limit") + (("move",) if kind == "relaxation" else ()):
            value = found.get(key) if isinstance(found, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"the {kind} check of {name} has {key} {value!r}, not a number")
        if found["limit"] != CHECK_LIMIT:
            raise StudyError(f"the {kind} check of {name} used a limit "
                             f"of {found['limit'] * 1e12:g} ps, not {CHECK_LIMIT * 1e12:g} ps")
        if kind == "convergence":
            passed &= found["moved"] < CHECK_LIMIT
            continue

        # the size and the side must agree with the signed move
        if abs(abs(found["move"]) - found["moved"]) > 1e-18:
            raise StudyError(f"the relaxation check of {name} gives a move of "
                             f"{found['move'] * 1e12:+.3f} ps and a size of {found['moved'] * 1e12:.3f} ps")
        side = "restrictive" if found["move"] > 0 else "permissive" if found["move"] < 0 else "none"
        if found.get("side", side) != side:
            raise StudyError(f"the relaxation check of {name} moved {found['move'] * 1e12:+.3f} ps "
                             f"and names the {found['side']} side")
        passed &= found["move"] < CHECK_LIMIT
    return "pass" if passed else "FAIL"


def permissive(entry):
    """A relaxation move of the limit or more toward the permissive side, or None."""
    found = entry.get("relaxation")
    if "error" in entry or not found or -found["move"] < CHECK_LIMIT:
        return None
    return found["move"]


def grid_text(clock, data):
    return f"({clock * 1e9:g}, {data * 1e9:g})"


def check_name(entry):
    return (f"pairing {entry['pairing']} {entry['mode']} {entry['edge']} at "
            f"{grid_text(entry['clock_transition'], entry['data_transition'])} ns ({entry['where']})")


def picoseconds(value):
    return "error" if value is None else f"{value * 1e12:.2f}"


def reference_text(value):
    """A reference delay in ps, a still reference's departure in mV, or each side state's own."""
    if isinstance(value, dict) and set(value) == {"departure"}:
        return f"departure {value['departure'] * 1e3:.1f} mV"
    if isinstance(value, dict):
        return ", ".join(f"{label}: {reference_text(found)}" for label, found in sorted(value.items()))
    if value is None:
        return "none (still)"
    return picoseconds(value)


def total(first, second):
    return None if first is None or second is None else first + second


def study_value(study, key):
    """A dependent value, or None where its search ended in an error and is missing."""
    if key not in study and "error" in study:
        return None
    return study[key]["value"]


def plain_value(plain, key, field=None):
    """A plain netlist value, or None where its comparison ended in an error."""
    if "error" in plain:
        return None
    return plain[key] if field is None else plain[key][field]


def table(header, rows):
    """Markdown table lines."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def margins_of(study, where):
    """The margin sweeps of one pairing, or None where they ended in an error."""
    if "margins" not in study:
        if "margins_error" in study:
            return None
        raise StudyError(f"{where}: no margin sweeps at the study point (run itwin characterise "
                         "--study with this version)")
    margins = study["margins"]
    for key in ("first", "reference", "independent", "production_independent", "sweeps", "least",
                "window", "fill", "fit", "pair", "check"):
        if key not in margins:
            raise StudyError(f"{where}: the margin sweeps have no {key}")
    for edge in contour.EDGES:
        steps = margins["sweeps"].get(edge, {}).get("steps")
        if not steps:
            raise StudyError(f"{where}: the {contour.MODE_NAMES[edge]} sweep has no step")
        for step in steps:
            for key in ("margin", "restrained", "value", "sum", "probes"):
                contour.number(step.get(key), f"{where}: {key} of a {contour.MODE_NAMES[edge]} step")
    for key in ("setup", "hold", "sum"):
        contour.number(margins["pair"].get(key), f"{where}: {key} of the least-sum pair")
    if not isinstance(margins["check"].get("passed"), bool):
        raise StudyError(f"{where}: the direct run at the least-sum pair has no verdict")
    return margins


def least_of(sweep):
    """The step of one sweep with the least sum."""
    return min(sweep["steps"], key=lambda step: step["sum"])


def pair_verdict(margins):
    """pass or FAIL of the direct run at the least-sum pair, with the runs that decided it."""
    runs = margins["check"]["runs"]
    wrong = [name for name, expected in (("pair", True), ("setup_short", False), ("hold_short", False))
             if runs[name]["passed"] != expected]
    if margins["check"]["passed"] != (not wrong):
        raise StudyError("the direct run at the least-sum pair disagrees with its own runs")
    return "pass" if not wrong else "FAIL (" + ", ".join(
        f"{name.replace('_', ' ')} {'passes' if runs[name]['passed'] else 'fails'}" for name in wrong) + ")"


def kit_pair(result, library, pin, pairing, clock, data):
    """The kit's setup and hold of one pairing at the study point, in seconds, or None."""
    if library is None:
        return None
    try:
        kit_cell = library.cell(result["cell"])
    except kit.KitError:
        return None
    found = {}
    for arc in result["constraints"]:
        if arc["pin"] != pin or arc.get("pairing") != pairing:
            continue
        twins = kit_cell.tables(pin, arc["related_pin"], arc["timing_type"], arc["kind"])
        if not twins:
            return None
        found[arc["timing_type"].split("_")[0]] = max(
            kit_value(table, "constraints", library.header, clock, data) for table in twins)
    return found if set(found) == {"setup", "hold"} else None


# margin mode of a pin's window: the sweep whose least sum it is, the paper's equation and its inputs
WINDOWS = {"dependent_hold": ("hold", 7, "a data input"), "dependent_setup": ("setup", 8, "a scan input")}


def margin_section(result, pin, pairings, library, folder):
    """Margin sweeps, the least-sum pairs and their plots of one pin."""
    from itwin import plots

    short = result["cell"].replace("sky130_fd_sc_hd__", "")
    where = f"cell {result['cell']} at corner {result['corner']} pin {pin}"
    found = {pairing: margins_of(entry["study"], f"{where} pairing {pairing}")
             for pairing, entry in pairings.items()}
    study = pairings["A"]["study"]
    first = next((margins["first"] for margins in found.values() if margins), None)
    lines = [f"#### Margin sweeps and the least setup plus hold sum", "",
             f"The margin sweeps follow Section IV of {PAPER}. In the Dependent-Setup mode the hold "
             "edge is placed at the independent hold plus a margin and the setup is searched; in the "
             "Dependent-Hold mode the setup edge is placed at the independent setup plus a margin and "
             "the hold is searched. Every search is judged against t0 at F, as the independent ones "
             "are, so every result is a point of the same setup-hold contour. The plain dependent "
             "values above are judged against a reference recomputed with the restrained edge in "
             "place, so they do not lie on it.", "",
             f"The first margin is 1 ps per ns of full data ramp and at least 1 ps"
             + (f", {first * 1e12:.2f} ps here" if first is not None else "")
             + f". It doubles at most {contour.DOUBLINGS} times, until a doubling moves the result by "
             f"less than {contour.SETTLED * 1e12:g} ps. Around the step with the least sum, "
             f"{contour.FILL} more contour points of each mode fill the contour between that step's "
             "two neighbours. A hyperbola is fitted there to the sum against the difference of hold "
             "and setup, and the least sum is taken where the contour's slope is -1. The least-sum pair "
             "is the contour point searched at the fitted value of the restrained edge. A direct run "
             f"in that search's window must pass at the pair and fail with either edge "
             f"{contour.PAIR_SHORT * 1e12:g} ps short.", ""]
    for pairing, margins in found.items():
        if margins is None:
            lines += [f"The margin sweeps of pairing {pairing} ended in an error, so their values "
                      f"read error: {pairings[pairing]['study']['margins_error']}", ""]

    # values as Table 1, beside the independent and dependent ones
    def value(pairing, edge, source):
        margins = found[pairing]
        if margins is None:
            return None
        if source == "pair":
            return margins["pair"][edge]
        step = least_of(margins["sweeps"][source])
        return contour.point_of(source, step)[edge]

    values = {pairing: constraint_values(entry) for pairing, entry in pairings.items()}
    rows = []
    for name, pairing, edge in ROWS:
        rows.append([name, pairing, picoseconds(values[pairing][edge]["independent"]),
                     picoseconds(values[pairing][edge]["dependent"])]
                    + [picoseconds(value(pairing, edge, source)) for source in ("setup", "hold", "pair")])
    heads = ["Independent", "Dependent", "Dependent-Setup least step", "Dependent-Hold least step",
             "Least-sum pair"]
    lines += ["The table below gives the values at the least-sum step of each mode and the least-sum pair, beside the "
              "independent and dependent values as in Table 1. Values are in ps.", ""]
    lines += table(["Constraint", "Pairing"] + heads, rows)

    rows = []
    for hold, setup in SUMS:
        pairing = hold[0]
        name = next(row for row, p, e in ROWS if (p, e) == hold)
        name += " + " + next(row for row, p, e in ROWS if (p, e) == setup)
        rows.append([name, picoseconds(total(values[pairing]["hold"]["independent"],
                                             values[pairing]["setup"]["independent"])),
                     picoseconds(total(values[pairing]["hold"]["dependent"],
                                       values[pairing]["setup"]["dependent"]))]
                    + [picoseconds(total(value(pairing, "hold", source), value(pairing, "setup", source)))
                       for source in ("setup", "hold", "pair")])
    lines += ["The sums as in Table 2. Values are in ps.", ""]
    lines += table(["Sum"] + heads, rows)

    # the window of equation 7 or 8
    mode = study.get("window", "dependent_hold")
    if mode not in WINDOWS:
        raise StudyError(f"{where}: the window mode {mode!r} is not one of {', '.join(WINDOWS)}")
    edge, equation, role = WINDOWS[mode]
    rows = [[pairing, picoseconds(least_of(margins["sweeps"][edge])["margin"]),
             picoseconds(least_of(margins["sweeps"][edge])["sum"])]
            for pairing, margins in found.items() if margins is not None]
    lines += [f"The window of {pin} is the least sum of the {contour.MODE_NAMES[edge]} sweep, as equation "
              f"{equation} of {PAPER} gives it for {role}. Values are in ps.", ""]
    lines += table(["Pairing", "Margin", "Window"], rows)

    # t0 and the independent values with the contour's settings
    rows = []
    for pairing, margins in found.items():
        if margins is None:
            continue
        point = pairings[pairing]["point"]
        rows.append([pairing, reference_text(point["reference"]), reference_text(margins["reference"])]
                    + [picoseconds(value) for edge in contour.EDGES
                       for value in (margins["production_independent"][edge], margins["independent"][edge])])
    settings = result.get("integrator_dependent", {})
    lines += ["The contour searches run with the tighter settings of the dependent searches (reltol "
              f"{settings.get('reltol')}, chgtol {settings.get('chgtol')}), so t0 and the independent "
              "setup and hold are simulated again with those settings at the study point, and the "
              "margins are added to those values. Values are in ps.", ""]
    lines += table(["Pairing", "t0 at F", "t0 for the contour", "Independent setup", "Setup for the contour",
                    "Independent hold", "Hold for the contour"], rows)

    # the sweeps
    rows = []
    for pairing, margins in found.items():
        if margins is None:
            continue
        for edge in contour.EDGES:
            sweep = margins["sweeps"][edge]
            least = least_of(sweep)
            stopped = ("settled" if sweep["stopped"] == "settled"
                       else f"cap of {contour.DOUBLINGS} doublings")
            rows.append([pairing, contour.MODE_NAMES[edge], len(sweep["steps"]), stopped,
                         picoseconds(sweep.get("moved")),
                         picoseconds(sweep["steps"][-1]["value"] - margins["independent"][edge]),
                         picoseconds(least["margin"]), picoseconds(least["sum"])])
    lines += ["Each sweep stops where a doubling moves its result by less than "
              f"{contour.SETTLED * 1e12:g} ps (settled) or after its last doubling (cap). A sweep that "
              "stopped at its cap is not converged, whatever its last result. The last result is also "
              "given as its distance from the independent value of its own edge. Values are in ps.", ""]
    lines += table(["Pairing", "Mode", "Margins", "Stopped at", "Last move", "Last result from independent",
                    "Least-sum margin", "Least sum"], rows)
    for pairing, margins in found.items():
        if margins is None:
            continue
        rows = []
        for edge in contour.EDGES:
            for step in margins["sweeps"][edge]["steps"]:
                point = contour.point_of(edge, step)
                rows.append([contour.MODE_NAMES[edge], picoseconds(step["margin"]),
                             picoseconds(point["setup"]), picoseconds(point["hold"]),
                             picoseconds(step["sum"]), step["probes"]])
        lines += [f"The steps of pairing {pairing}. Values are in ps.", ""]
        lines += table(["Mode", "Margin", "Setup", "Hold", "Sum", "Probes"], rows)

    # the pairs
    rows = []
    for pairing, margins in found.items():
        if margins is None:
            continue
        pair, fitted = margins["pair"], margins["fit"]
        low, high = fitted["flat_holds"]
        measured = [contour.point_of(edge, step) for edge in contour.EDGES
                    for step in margins["sweeps"][edge]["steps"]]
        measured += [contour.point_of(entry["edge"], entry) for entry in margins["fill"]]
        least_measured = min(point["setup"] + point["hold"] for point in measured)
        rows.append([pairing, picoseconds(pair["setup"]), picoseconds(pair["hold"]),
                     picoseconds(pair["sum"]), pair["edge"], picoseconds(fitted["setup"]),
                     picoseconds(fitted["hold"]), picoseconds(fitted["sum"]), picoseconds(least_measured),
                     f"{fitted['window_points']}, {fitted['points']}",
                     f"{fitted['window_rms'] * 1e12:.2f}, {fitted['rms'] * 1e12:.2f}",
                     f"{low * 1e12:.1f} to {high * 1e12:.1f}", pair_verdict(margins)])
    lines += ["The least-sum pair of each pairing, the fit it came from and the direct run. The "
              "searched edge is the one searched at the pair. The fit is made over the window and "
              f"again over the {contour.FIT_LOCAL_POINTS} points nearest its least, and both counts "
              "of points and rms residuals are given. The least measured sum is the least of "
              "every sweep and contour point, each of which lies up to the 0.1 ps search tolerance "
              "beyond the contour. The hold span is where the fitted sum "
              f"stays within {contour.FLAT * 1e12:g} ps of its least, so a split between setup and "
              "hold anywhere in it gives nearly the same sum. Values are in ps.", ""]
    lines += table(["Pairing", "Setup", "Hold", "Sum", "Searched edge", "Fitted setup", "Fitted hold",
                    "Fitted sum", "Least measured sum", "Fit points, window and local",
                    "Fit rms, window and local", "Hold span within 1 ps",
                    "Direct run"], rows)

    # plots
    Path(folder).mkdir(parents=True, exist_ok=True)
    for pairing, margins in found.items():
        if margins is None:
            continue
        clock, data = pairings[pairing]["study"]["clock_transition"], pairings[pairing]["study"]["data_transition"]
        name = f"{short}_{pin}_{pairing}"
        title = f"{short} {pin} pairing {pairing}, {result['corner']}, ({clock * 1e9:g} ns, {data * 1e9:g} ns)"
        plots.sums_plot(margins, title, Path(folder) / f"{name}_sums.png")
        kit = kit_pair(result, library, pin, pairing, clock, data)
        dependent = []
        for edge in contour.EDGES:
            searched = pairings[pairing]["study"].get(f"dependent_{edge}")
            if searched:
                point = {edge: searched["value"], contour.other(edge): searched["restrained"]}
                dependent.append(point)
        plots.contour_plot(margins, kit, dependent, title, Path(folder) / f"{name}_contour.png")
        mark = ("with the kit's pair marked" if kit is not None
                else "without the kit's pair, which the kit does not give")
        lines += [f"Pairing {pairing}: the sums against margin (as Figures 9 and 10) and the contour "
                  f"{mark}.", "", f"![sums of pairing {pairing}]({name}_sums.png)", "",
                  f"![contour of pairing {pairing}]({name}_contour.png)", ""]
    return lines


HISTORY_COLUMNS = ["cell", "pin", "timing_type", "kind", "clock_transition_ns", "data_transition_ns",
                   "written_ps", "dc_start_ps"]

# A point of the history must lie on its table's grid to within this, in seconds
GRID_MATCH = 1e-15

# A DC-start value above the written one by more than this is a restrictive move for certain: the
# relaxation check's limit plus the 0.1 ps tolerance of the two searches
HISTORY_RESTRICTIVE = CHECK_LIMIT + 0.1e-12


def checked_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is {value!r}, not a number")
    return float(value)


def pin_history(result, pin):
    """The history entry of one pin, or None where the result has none."""
    where = f"cell {result['cell']} at corner {result['corner']}"
    history = result.get("history", [])
    if not isinstance(history, list) or not all(isinstance(entry, dict) for entry in history):
        raise StudyError(f"{where}: the history is not a list of entries")
    found = [entry for entry in history if entry.get("pin") == pin]
    if len(found) > 1:
        raise StudyError(f"{where}: pin {pin} has {len(found)} history entries, expected one")
    if not found:
        return None
    for key in ("trigger", "nodes", "points"):
        if not isinstance(found[0].get(key), list):
            raise StudyError(f"{where}: the history of pin {pin} has no list of {key}")
    return found[0]


def history_arcs(result, pin):
    """The constraint arc of each pairing and edge of a pin, with its timing type, kind and grid."""
    arcs = {}
    for (pairing, edge), (check, kind) in ARCS.items():
        found = [arc for arc in result["constraints"] if arc["pin"] == pin and arc.get("pairing") == pairing
                 and arc["kind"] == kind and arc["timing_type"].startswith(f"{check}_")]
        if len(found) != 1:
            raise StudyError(f"cell {result['cell']} pin {pin} has {len(found)} {check} {kind} arcs of "
                             f"pairing {pairing}, expected one")
        arcs[(pairing, edge)] = found[0]
    return arcs


def arc_text(arc):
    return f"{arc['timing_type']} {arc['kind']}"


def history_points(result, pin, entry):
    """The history points of a pin per pairing and edge, by grid point.

    A point must lie on the grid of its own table, once, and hold its values or an error.
    """
    where = f"cell {result['cell']} at corner {result['corner']} pin {pin}"
    arcs = history_arcs(result, pin)
    points = {key: {} for key in arcs}
    for point in entry["points"]:
        key = (point.get("pairing"), point.get("edge")) if isinstance(point, dict) else None
        if key not in arcs:
            raise StudyError(f"{where}: a history point is not one of pairing A or B and edge setup or hold "
                             f"({point!r})")
        arc = arcs[key]
        row, column = point.get("row"), point.get("column")
        if (any(isinstance(value, bool) or not isinstance(value, int) for value in (row, column))
                or not 0 <= row < len(arc["index_1"]) or not 0 <= column < len(arc["index_2"])):
            raise StudyError(f"{where}: a history point of {arc_text(arc)} lies at row {row!r}, column "
                             f"{column!r}, off its grid")
        for name, wanted in (("clock_transition", arc["index_1"][row]),
                             ("data_transition", arc["index_2"][column])):
            value = checked_number(point.get(name), f"{where}: the {name} of a history point of {arc_text(arc)}")
            if abs(value - wanted) > GRID_MATCH:
                raise StudyError(f"{where}: the history point of {arc_text(arc)} at row {row}, column "
                                 f"{column} has a {name} of {value * 1e9:g} ns, not the grid's "
                                 f"{wanted * 1e9:g} ns")
        if (row, column) in points[key]:
            raise StudyError(f"{where}: the history holds {arc_text(arc)} at row {row}, column {column} twice")
        if "error" not in point:
            for name in ("written", "dc_start", "reference", "probes"):
                checked_number(point.get(name), f"{where}: the {name} of the history point of {arc_text(arc)} "
                                                f"at {grid_text(arc['index_1'][row], arc['index_2'][column])} ns")
        points[key][(row, column)] = point
    return arcs, points


def width(point):
    return abs(point["dc_start"] - point["written"])


def widest(points):
    """The point with the widest band among those without an error, the first of equal ones, or None."""
    chosen = None
    for point in points:
        if "error" in point:
            continue
        if chosen is None or width(point) > width(chosen):
            chosen = point
    return chosen


def node_move(node, where):
    """The signed move of a node's voltage between F and 8 F, which must match its two voltages."""
    values = {name: checked_number(node.get(name), f"{where}: the {name} of node {node.get('node')!r}")
              for name in ("fixed", "at_fixed", "at_eight_fixed", "move")}
    if not isinstance(node.get("node"), str) or not node["node"]:
        raise StudyError(f"{where}: a history node has no name ({node.get('node')!r})")
    if abs(abs(values["move"]) - abs(values["at_eight_fixed"] - values["at_fixed"])) > 1e-9:
        raise StudyError(f"{where}: node {node['node']} moved {values['move']:.6f} V, but its voltages "
                         f"are {values['at_fixed']:.6f} V at F and {values['at_eight_fixed']:.6f} V at 8 F")
    return values["move"]


def strongest(nodes, where):
    """The node whose voltage at the clock edge moved most between F and 8 F, the first of equal ones,
    or None where every node entry holds an error."""
    chosen, largest = None, None
    for node in nodes:
        if "error" in node:
            continue
        size = abs(node_move(node, where))
        if chosen is None or size > largest:
            chosen, largest = node, size
    return chosen


def history_problems(result, pin, checks):
    """What makes the history band of a pin incomplete: a DC-start search or node reading that ended
    in an error, a grid point without a DC-start value, and a permissive move without any."""
    entry = pin_history(result, pin)
    moves = [check for check in checks if permissive(check) is not None]
    if entry is None:
        return ([f"no DC-start search of pin {pin}, although its relaxation check moved "
                 f"{len(moves)} value{'s' if len(moves) > 1 else ''} toward the permissive side by "
                 f"{CHECK_LIMIT * 1e12:.2f} ps or more"] if moves else [])
    arcs, points = history_points(result, pin, entry)
    problems = []
    for _, pairing, edge in ROWS:
        key = (pairing, edge)
        arc = arcs[key]
        for row, clock in enumerate(arc["index_1"]):
            for column, data in enumerate(arc["index_2"]):
                point = points[key].get((row, column))
                at = f"{pin} {arc_text(arc)} at {grid_text(clock, data)} ns"
                if point is None:
                    problems.append(f"no DC-start value of {at}")
                elif "error" in point:
                    problems.append(f"the DC-start search of {at} ended in an error: {point['error']}")
                elif point["dc_start"] - point["written"] > HISTORY_RESTRICTIVE:
                    problems.append(f"the DC-start value of {at} lies {(point['dc_start'] - point['written']) * 1e12:.2f} "
                                    "ps above the written value, so the written value is optimistic for settled "
                                    f"data (limit {HISTORY_RESTRICTIVE * 1e12:.2f} ps)")
    if not entry["nodes"]:
        problems.append(f"no node voltage of pin {pin} at F and 8 F")
    for node in entry["nodes"]:
        if "error" in node:
            problems.append(f"the node reading of pin {pin} pairing {node.get('pairing')} ended in an error: "
                            f"{node['error']}")
    return problems


def history_failures(result):
    """Every incomplete history band of a result, for the command to fail on after writing."""
    found = []
    pins = {entry.get("pin") for entry in result.get("checks", []) + result.get("history", [])}
    for pin in sorted(pins):
        checks = [entry for entry in result.get("checks", []) if entry.get("pin") == pin]
        for entry in checks:
            check_verdict(entry)
        found += [f"{result['corner']} {result['cell']} {problem}"
                  for problem in history_problems(result, pin, checks)]
    return found


def history_section(result, pin, checks):
    """The history band of one pin: per table its largest width, every point, and the node that moved
    most between F and 8 F."""
    where = f"cell {result['cell']} at corner {result['corner']} pin {pin}"
    entry = pin_history(result, pin)
    problems = history_problems(result, pin, checks)
    lines = ["#### History band", ""]
    restrictive = (f" A DC-start value more than {HISTORY_RESTRICTIVE * 1e12:.2f} ps above the written one "
                   "(the relaxation limit plus the tolerance of the two searches) would make the written value "
                   "optimistic for settled data, and fails `itwin study`.")
    if entry is None:
        if problems:
            return lines + [f"The relaxation check of pin {pin} saw a permissive move of "
                            f"{CHECK_LIMIT * 1e12:.2f} ps or more, but the result holds no DC-start search "
                            "of the pin, so its history band is missing.", ""]
        return lines + [f"The relaxation check of pin {pin} saw no permissive move of "
                        f"{CHECK_LIMIT * 1e12:.2f} ps or more, so no DC-start search was run.", ""]
    arcs, points = history_points(result, pin, entry)

    # the moves that started the searches
    triggers = []
    for trigger in entry["trigger"]:
        move = checked_number(trigger.get("move") if isinstance(trigger, dict) else None,
                              f"{where}: the move of a history trigger")
        triggers.append(f"pairing {trigger.get('pairing')} {trigger.get('mode')} {trigger.get('edge')} at "
                        f"{grid_text(trigger['clock_transition'], trigger['data_transition'])} ns by "
                        f"{move * 1e12:+.3f} ps")
    lines += [f"The relaxation check of pin {pin} saw a permissive move of {CHECK_LIMIT * 1e12:.2f} ps or "
              "more, so the cell remembers the data's last edge"
              + (f" ({', '.join(triggers)})" if triggers else "") + ". The written setup and hold are "
              "searched with the other data edge at F, after a priming clock edge, and each written hold "
              "is the larger of the searches with that edge before and after the opposite clock edge. They "
              "were therefore also searched from the DC start at every grid point of the four tables, with "
              "the circuit started from its DC operating point instead of from the other data edge at F. "
              "The history band of an entry runs between the written value and the DC-start value, and its "
              "width is their difference. A direct run with the data settled for microseconds lands near "
              "the DC-start end of the band, not within B of the written value." + restrictive
              + " Values are in ps, points in ns.", ""]

    # the largest width of each table
    rows = []
    for name, pairing, edge in ROWS:
        arc = arcs[(pairing, edge)]
        found = [points[(pairing, edge)][key] for key in sorted(points[(pairing, edge)])]
        chosen = widest(found)
        if chosen is None:
            rows.append([arc_text(arc), name, pairing, 0, "none", "", "", ""])
            continue
        rows.append([arc_text(arc), name, pairing, sum(1 for point in found if "error" not in point),
                     picoseconds(width(chosen)), grid_text(chosen["clock_transition"], chosen["data_transition"]),
                     picoseconds(chosen["written"]), picoseconds(chosen["dc_start"])])
    lines += table(["Table", "Constraint", "Pairing", "Points", "Largest width", "At", "Written", "DC start"],
                   rows)

    # every point of each table
    for name, pairing, edge in ROWS:
        arc = arcs[(pairing, edge)]
        rows = []
        for (row, column), point in sorted(points[(pairing, edge)].items()):
            at = grid_text(arc["index_1"][row], arc["index_2"][column])
            if "error" in point:
                rows.append([at, "error", "error", "error", "error", "error"])
                continue
            rows.append([at, picoseconds(point["written"]), picoseconds(point["dc_start"]),
                         picoseconds(width(point)), picoseconds(point["reference"]), point["probes"]])
        lines += [f"Every point of {arc_text(arc)} ({name}, pairing {pairing}). t0 is the reference delay "
                  "of the DC-start search.", ""]
        lines += table(["Point", "Written", "DC start", "Width", "t0 from the DC start", "Probes"], rows)

    # the node that moved most
    rows = []
    for node in entry["nodes"]:
        at = grid_text(node["clock_transition"], node["data_transition"])
        if "error" in node:
            rows.append([node.get("pairing"), at, "error", "error", "error", "error", "error"])
            continue
        move = node_move(node, where)
        rows.append([node["pairing"], at, f"{node['fixed'] * 1e9:g}", node["node"], f"{node['at_fixed']:.4f}",
                     f"{node['at_eight_fixed']:.4f}", f"{move * 1e3:+.1f}"])
    chosen = strongest(entry["nodes"], where)
    if chosen is not None:
        lines += [f"The node whose voltage at the clock edge moved most between F and 8 F is {chosen['node']} "
                  f"(pairing {chosen['pairing']} at {grid_text(chosen['clock_transition'], chosen['data_transition'])} "
                  f"ns), at {chosen['at_fixed']:.4f} V with the other data edge at F and "
                  f"{chosen['at_eight_fixed']:.4f} V with it at 8 F. The table gives the node that moved most "
                  "at each point read, with F in ns, voltages in V and the move in mV.", ""]
    lines += table(["Pairing", "Point", "F", "Node", "At F", "At 8 F", "Move"], rows)

    # what is missing
    if problems:
        lines += ["The history band of this pin fails `itwin study`: "
                  + "; ".join(problems) + ".", ""]
    return lines


def history_rows(result):
    """history.csv rows of one cell: the written and DC-start value of every history point."""
    rows = []
    pins = sorted({entry.get("pin") for entry in result.get("history", []) if isinstance(entry, dict)})
    for pin in pins:
        arcs, points = history_points(result, pin, pin_history(result, pin))
        for key, arc in sorted(arcs.items(), key=lambda item: arc_text(item[1])):
            for (row, column), point in sorted(points[key].items()):
                failed = "error" in point
                rows.append({"cell": result["cell"], "pin": pin, "timing_type": arc["timing_type"],
                             "kind": arc["kind"],
                             "clock_transition_ns": f"{arc['index_1'][row] * 1e9:g}",
                             "data_transition_ns": f"{arc['index_2'][column] * 1e9:g}",
                             "written_ps": "error" if failed else f"{point['written'] * 1e12:.2f}",
                             "dc_start_ps": "error" if failed else f"{point['dc_start'] * 1e12:.2f}"})
    return rows


def history_text(results, command):
    """history.csv: a comment line that names the generator, then one row per history point, or None
    where no result holds a history."""
    rows = [row for result in results for row in history_rows(result)]
    if not rows:
        return None
    buffer = io.StringIO()
    buffer.write(f"# generated by {command} from the runs named in study.md; written setup and hold (other "
                 "data edge at F) and DC-start values at every grid point of each pin whose relaxation check "
                 "saw a permissive move\n")
    writer = csv.DictWriter(buffer, fieldnames=HISTORY_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return buffer.getvalue()


def pair_rows(result):
    """pairs.csv rows of one cell: the least-sum pairs whose direct run passed."""
    rows = []
    pins = study_points(result)
    for pin, pairings in sorted(pins.items()):
        for pairing, entry in sorted(pairings.items()):
            margins = margins_of(entry["study"], f"cell {result['cell']} pin {pin} pairing {pairing}")
            if margins is None or pair_verdict(margins) != "pass":
                continue
            setup_name = next(row for row, p, e in ROWS if (p, e) == (pairing, "setup"))
            hold_name = next(row for row, p, e in ROWS if (p, e) == (pairing, "hold"))
            least_edge, index = margins["least"]["edge"], margins["least"]["index"]
            pair, fitted = margins["pair"], margins["fit"]
            rows.append({
                "cell": result["cell"], "pin": pin,
                "related_pin": next(arc["related_pin"] for arc in result["constraints"] if arc["pin"] == pin),
                "pairing": pairing, "setup_constraint": setup_name, "hold_constraint": hold_name,
                "clock_transition_ns": f"{entry['study']['clock_transition'] * 1e9:g}",
                "data_transition_ns": f"{entry['study']['data_transition'] * 1e9:g}",
                "setup_ps": f"{pair['setup'] * 1e12:.2f}", "hold_ps": f"{pair['hold'] * 1e12:.2f}",
                "sum_ps": f"{pair['sum'] * 1e12:.2f}", "searched_edge": pair["edge"],
                "least_step_mode": contour.MODE_NAMES[least_edge],
                "least_step_margin_ps": f"{margins['sweeps'][least_edge]['steps'][index]['margin'] * 1e12:.2f}",
                "flat_hold_low_ps": f"{fitted['flat_holds'][0] * 1e12:.1f}",
                "flat_hold_high_ps": f"{fitted['flat_holds'][1] * 1e12:.1f}",
                "commit": result["run"].get("commit")})
    return rows


PAIR_COLUMNS = ["cell", "pin", "related_pin", "pairing", "setup_constraint", "hold_constraint",
                "clock_transition_ns", "data_transition_ns", "setup_ps", "hold_ps", "sum_ps", "searched_edge",
                "least_step_mode", "least_step_margin_ps", "flat_hold_low_ps", "flat_hold_high_ps",
                "commit"]


def pairs_text(results, command):
    """pairs.csv: a comment line that names the generator, then one row per least-sum pair."""
    buffer = io.StringIO()
    buffer.write(f"# generated by {command} from the runs named in study.md; least-sum pairs "
                 "whose direct run passed\n")
    writer = csv.DictWriter(buffer, fieldnames=PAIR_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for result in results:
        writer.writerows(pair_rows(result))
    return buffer.getvalue()


def cell_section(result, library=None, folder=None):
    """The study point, its tables, the relaxation and convergence checks and the budget of one cell."""
    run = result["run"]
    lines = [f"## {result['cell']}", "", "The values of this cell were measured by the run below.", ""]
    lines += table(["Run", "Value"], [
        ["Command", f"`{run.get('command', '')}`"], ["Commit", run.get("commit")],
        ["Started", run.get("started")], ["Finished", run.get("finished")],
        ["Cores", run.get("cores")]])

    pins = study_points(result)
    for pin, pairings in sorted(pins.items()):
        study = pairings["A"]["study"]
        lines += [f"### Pin {pin}", "",
                  f"The study point of pin {pin} is the centre point of the kit's constraint grid, "
                  f"a clock transition of {study['clock_transition'] * 1e9:g} ns and a data "
                  f"transition of {study['data_transition'] * 1e9:g} ns.", ""]

        # setup and hold as Table 1
        values = {pairing: constraint_values(entry) for pairing, entry in pairings.items()}
        lines += [f"The table below follows Table 1 of {PAPER} (Section IV). Pairing A gives "
                  "setup_rise and hold_fall, pairing B gives setup_fall and hold_rise. Values are in ps.", ""]
        rows = []
        for name, pairing, edge in ROWS:
            found = values[pairing][edge]
            rows.append([name, pairing] + [picoseconds(found[key]) for key in
                                           ("independent", "dependent", "plain_independent", "plain_dependent")])
        lines += table(["Constraint", "Pairing", "Independent", "Dependent", "Plain independent",
                        "Plain dependent"], rows)

        # the hold of both phases of the data's previous edge
        rows = []
        for name, pairing, edge in ROWS:
            if edge != "hold":
                continue
            point = pairings[pairing]["point"]
            closed = point.get("hold_closed", {}).get("value")
            rows.append([name, pairing, picoseconds(point["hold"]["value"]),
                         "not searched" if closed is None else picoseconds(closed),
                         picoseconds(written_value(point, "hold"))])
        lines += ["Every search of the study point runs in the open phase, with the setup edge after the opposite "
                  "clock edge. The written hold is the larger of that and the hold of the closed phase, searched "
                  "with the setup edge before the opposite clock edge, which then comes F before the capturing "
                  "edge. Values are in ps.", ""]
        lines += table(["Constraint", "Pairing", "Open phase", "Closed phase", "Written"], rows)
        for pairing in ("A", "B"):
            if "error" in pairings[pairing]["study"]:
                lines += [f"A dependent search of pairing {pairing} ended in an error, so its missing "
                          f"values read error: {pairings[pairing]['study']['error']}", ""]
            if "error" in pairings[pairing]["plain"]:
                lines += [f"The plain netlist comparison of pairing {pairing} ended in an error, so its "
                          f"columns read error: {pairings[pairing]['plain']['error']}", ""]

        # reference delays and relaxed skew
        rows = []
        for pairing in ("A", "B"):
            entry = pairings[pairing]
            for netlist, source, setup, hold in (
                    ("extracted", entry["point"], entry["study"].get("dependent_setup", {}),
                     entry["study"].get("dependent_hold", {})),
                    ("plain", entry["plain"], entry["plain"].get("dependent_setup", {}),
                     entry["plain"].get("dependent_hold", {}))):
                rows.append([pairing, netlist, picoseconds(source.get("relaxed")),
                             picoseconds(source.get("fixed")), reference_text(source.get("reference")),
                             reference_text(setup.get("reference")), reference_text(hold.get("reference"))])
        lines += ["The independent searches held the other edge at F, at least R and a full data ramp "
                  "beyond every probe of the searched edge, and t0 was simulated with both edges at F. "
                  "The dependent setup was searched with the hold edge at the independent hold, and "
                  "the dependent hold with the setup edge at the independent setup. Each dependent "
                  "search used its own reference delay, recomputed with that edge in place and the "
                  "searched edge a full data ramp beyond it. Values are in ps.", ""]
        lines += table(["Pairing", "Netlist", "Relaxed skew R", "Fixed edge F", "t0 at F",
                        "t0 of dependent setup", "t0 of dependent hold"], rows)

        # sums as Table 2
        rows = []
        for hold, setup in SUMS:
            name = next(row for row, pairing, edge in ROWS if (pairing, edge) == hold)
            name += " + " + next(row for row, pairing, edge in ROWS if (pairing, edge) == setup)
            rows.append([name] + [picoseconds(total(values[hold[0]][hold[1]][key],
                                                    values[setup[0]][setup[1]][key]))
                                  for key in ("independent", "dependent", "plain_independent",
                                              "plain_dependent")])
        lines += ["The sums follow Table 2 of the same section. Values are in ps.", ""]
        lines += table(["Sum", "Independent", "Dependent", "Plain independent", "Plain dependent"], rows)

        # margin sweeps, pairs and plots
        lines += margin_section(result, pin, pairings, library, folder)

        # relaxation and convergence checks
        entries = [entry for entry in result.get("checks", []) if entry.get("pin") == pin]
        if not entries:
            raise StudyError(f"cell {result['cell']} pin {pin} has no relaxation or convergence check")
        rows = []
        for entry in entries:
            verdict = check_verdict(entry)
            moved = [f"{entry['relaxation']['move'] * 1e12:+.3f}" if "relaxation" in entry else "",
                     f"{entry['convergence']['moved'] * 1e12:.3f}" if "convergence" in entry else ""]
            if verdict == "error":
                moved = ["error", "error"]
            rows.append([f"{grid_text(entry['clock_transition'], entry['data_transition'])} "
                         f"{entry['where']}", entry["pairing"], entry["mode"], entry["edge"],
                         picoseconds(entry.get("value")), picoseconds(entry.get("baseline")), *moved,
                         verdict])
        lines += ["#### Relaxation and convergence checks", "",
                  "Each checked value was searched again to 0.01 ps from 0.2 ps either side of it "
                  "(baseline). The relaxation check doubled the distance of the relaxed edge (F, or "
                  "the relaxed end of a dependent search) and simulated its reference again. The "
                  "convergence check made every integrator knob twice as tight (TMAX, reltol, "
                  "chgtol). The relaxation move is the value so found less the baseline, and the "
                  f"check fails on a move of {CHECK_LIMIT * 1e12:.2f} ps or more toward the restrictive "
                  "side (a larger setup or hold), because the written value is the most restrictive "
                  "over every relaxed distance from F outward. The convergence check fails on a move "
                  f"of {CHECK_LIMIT * 1e12:.2f} ps or more either way, and its size is given. Values "
                  "are in ps.", ""]
        lines += table(["Point (ns)", "Pairing", "Mode", "Edge", "Value", "Baseline", "Relaxation move",
                        "Convergence moved", "Result"], rows)
        for entry in entries:
            if "error" in entry:
                lines += [f"The {entry['mode']} {entry['edge']} check of pairing {entry['pairing']} "
                          f"ended in an error: {entry['error']}", ""]
        moves = [entry for entry in entries if permissive(entry) is not None]
        if moves:
            lines += [f"The relaxation check moved {len(moves)} "
                      f"value{'s' if len(moves) > 1 else ''} toward the permissive side by "
                      f"{CHECK_LIMIT * 1e12:.2f} ps or more. Such a move passes, because it is the cell's "
                      "memory of the data's last edge and not an unsettled search: "
                      + ", ".join(f"{check_name(entry)} by {-permissive(entry) * 1e12:.3f} ps"
                                  for entry in moves) + ".", ""]
        else:
            lines += ["The relaxation check moved no value toward the permissive side by "
                      f"{CHECK_LIMIT * 1e12:.2f} ps or more.", ""]

        # history band
        lines += history_section(result, pin, entries)

    # measured budget
    spent = budget(result)
    searches, relaxed = spent["searches"], spent["relaxed"]
    clock, data = spent["largest"]
    lines += ["### Budget", "", "The budget below was measured in the same run.", ""]
    lines += table(["Figure", "Value"], [
        [f"Probes per independent search, min, median, max of {searches[3]}",
         f"{searches[0]}, {searches[1]:g}, {searches[2]}"],
        [f"Probes per relaxed-skew search, min, median, max of {relaxed[3]}",
         f"{relaxed[0]}, {relaxed[1]:g}, {relaxed[2]}"],
        [f"Time per probe of the independent searches at ({clock * 1e9:g} ns, {data * 1e9:g} ns)",
         f"{spent['per_probe']:.2f} s"]]
        + closed_budget(spent["closed"])
        + contour_budget(spent["contours"], result.get("integrator_dependent", {}))
        + [["Job wall time", f"{spent['wall']:.1f} s"]])

    # old and new integrator settings
    rows = []
    for timing in spent["timings"]:
        point = f"({timing['clock_transition'] * 1e9:g} ns, {timing['data_transition'] * 1e9:g} ns)"
        if "error" in timing:
            rows.append([timing["pin"], point, "error", "error", "error"])
            continue
        found = []
        for name in ("old", "new"):
            found.append(f"{timing[name]['seconds_per_probe']:.2f} s" if "seconds_per_probe" in timing[name]
                         else f"error ({timing[name]['error'][:80]})")
        ratio = (f"{timing['old']['seconds_per_probe'] / timing['new']['seconds_per_probe']:.1f}"
                 if all("seconds_per_probe" in timing[name] for name in ("old", "new")) else "error")
        rows.append([timing["pin"], point, *found, ratio])
    new = result.get("integrator", {})
    lines += ["The time per probe below was measured in the same run on the same five skews around "
              "the independent setup of pairing A at the largest grid point. The old settings are "
              "those of the first landing: ngspice's default tolerances with TMAX at the fixed step. "
              f"The new ones are reltol {new.get('reltol')}, chgtol {new.get('chgtol')}, trtol "
              f"{new.get('trtol')} and an adaptive step with TMAX {picoseconds(new.get('tmax'))} ps.", ""]
    lines += table(["Pin", "Point", "Old settings", "New settings", "Old over new"], rows)
    return lines


def written_constraints(result, path):
    """The constraint arcs of a result with the values and grid of its written library.

    A grown grid is written by itwin grow after the study run, so the kit comparison reads the
    library that signoff reads.
    """
    try:
        library = kit.read_kit(result["corner"], [result["cell"]], path=path, design_rules=False)
        written = library.cell(result["cell"])
    except kit.KitError as error:
        raise StudyError(str(error)) from error
    unit = library.header.time_unit
    arcs = []
    for arc in result["constraints"]:
        found = written.tables(arc["pin"], arc["related_pin"], arc["timing_type"], arc["kind"])
        if not found:
            # left out of the written library, which the Liberty writer allows only with its row
            # in signoff/pending
            arcs.append({**arc, "status": "error", "error": f"left out of {path}"})
            continue
        if len(found) != 1:
            raise StudyError(f"{path} holds {len(found)} {arc['kind']} tables of {arc['pin']} "
                             f"({arc['timing_type']}), expected one")
        arcs.append({**arc, "status": "ok", **kit.in_seconds(found[0], unit)})
    return arcs


def percent_median(errors):
    """Median relative error in percent, or none where no entry is written."""
    return f"{100 * median(errors):.1f}" if errors else "none written"


def kit_section(corner, results, library, signoff_report, specification, written=None):
    """The kit comparison of every cell, as a gate at a corner like the kit, else as a finding.

    written maps a cell to its written library, whose constraint tables are then compared.
    """
    reason = unlike_kit(corner, specification)
    name = f"kit_median_error_{corner}_constraints_pct"
    signoff = None
    if not reason:
        if signoff_report is None:
            raise StudyError(f"corner {corner} is compared with the kit, but no signoff report was given")
        if isinstance(signoff_report, dict):
            signoff = figure(signoff_report, name, "the signoff figures given")
        else:
            signoff = signoff_figure(signoff_report, name)

    # interpolate the kit at every written entry
    left = []
    rows = []
    every = {"constraints": [], "delays": []}
    sources = []
    for result in results:
        try:
            kit_cell = library.cell(result["cell"])
        except kit.KitError as error:
            raise StudyError(str(error)) from error
        compared = result
        if written and result["cell"] in written:
            compared = {**result, "constraints": written_constraints(result, written[result["cell"]])}
            sources.append(f"`{written[result['cell']]}`")
        found = {family: kit_errors(compared, kit_cell, library.header, family)
                 for family in ("constraints", "delays")}
        for key, errors in found.items():
            if not errors and (key == "delays" or not reason):
                raise StudyError(f"cell {result['cell']} at corner {corner} has no written {key} "
                                 "entry to compare with the kit")
            every[key] += errors
        rows.append([result["cell"], len(found["constraints"]), percent_median(found["constraints"]),
                     len(found["delays"]), percent_median(found["delays"])])
        if written and result["cell"] in written:
            left += [f"{arc['kind']} of {arc['pin']} ({arc['timing_type']}) at {corner}"
                     for arc in compared["constraints"] if arc.get("status") != "ok"
                     and arc.get("error", "").startswith("left out of")]
    if len(results) > 1:
        rows.append(["All cells", len(every["constraints"]), percent_median(every["constraints"]),
                     len(every["delays"]), percent_median(every["delays"])])

    lines = ["## Kit comparison", ""]
    lines += ["itwin's own computation below interpolates the kit's table bilinearly at every "
              "written entry of every written table and gives the median of the relative errors "
              "`|itwin - kit| / |kit|` in percent. Delays cover cell_rise, cell_fall, "
              "rise_transition and fall_transition."
              + (f" The constraint entries are those of the written libraries {', '.join(sources)}, "
                 "on their own grids, which signoff also reads." if sources else ""), ""]
    lines += table(["Cell", "Constraint entries", "Constraint median (%)", "Delay entries",
                    "Delay median (%)"], rows)
    left_out = [f"{arc['kind']} of {arc['pin']} ({arc['timing_type']})" if "kind" in arc
                else f"{arc['pin']} from {arc['related_pin']} ({arc['timing_type']})"
                for result in results for arc in result["constraints"] + result["delays"]
                if arc.get("status") != "ok"]
    if left_out:
        lines += [f"These arcs ended in an error, so they are not written and not compared: "
                  f"{', '.join(left_out)}.", ""]
    if left:
        lines += [f"These arcs are left out of the written libraries and stand in `signoff/pending` "
                  f"with their errors, so they are not compared: {', '.join(left)}.", ""]
    if reason:
        lines += [f"At {corner} these medians are findings, not gates, because the locked "
                  f"specification marks the corner unlike the kit ({reason}).", ""]
    else:
        lines += table(["Constraint median", "Value (%)"], [
            [f"Signoff ({name})", f"{signoff:.1f}"],
            ["itwin's own computation", f"{100 * median(every['constraints']):.1f}"]])
    return lines


def write_study(corner, result_paths, signoff_report, path, command, library=None,
                specification=SPECIFICATION, written=None):
    """Write the study report of one corner.

    signoff_report is the path of signoff's report.json or a mapping of its figures. It is
    needed only at a corner that the specification does not mark unlike_kit.
    """
    if not result_paths:
        raise StudyError(f"no result file of corner {corner} was given")
    results = sorted((load(result_path, corner) for result_path in result_paths),
                     key=lambda result: result["cell"])
    if library is None:
        try:
            library = kit.read_kit(corner, [result["cell"] for result in results])
        except kit.KitError as error:
            raise StudyError(str(error)) from error

    lines = [f"# Dependent setup and hold at {corner}", "",
             "This report gives the setup and hold of each cell at its study point, measured "
             "independently and dependently on the extracted netlist and on the plain kit netlist. "
             f"It was written by `{command}` from the result files of the runs named below.", ""]

    # name the part of a result whose structure cannot be read
    try:
        for result in results:
            part = f"cell {result['cell']}"
            lines += cell_section(result, library, Path(path).parent)
        part = "the kit comparison"
        lines += kit_section(corner, results, library, signoff_report, specification, written)
    except (KeyError, IndexError, TypeError, AttributeError) as error:
        raise StudyError(f"corner {corner}: the result of {part} is garbled "
                         f"({type(error).__name__} {error})") from error

    pairs = pairs_text(results, command)
    history = history_text(results, command)
    liberty.write_text(path, "\n".join(lines).rstrip() + "\n")
    liberty.write_text(Path(path).parent / "pairs.csv", pairs)

    # history.csv only where a history was searched, so a stale one goes
    target = Path(path).parent / "history.csv"
    if history is None:
        target.unlink(missing_ok=True)
    else:
        liberty.write_text(target, history)
    return Path(path)

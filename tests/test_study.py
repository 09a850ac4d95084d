"""Study report tests."""

import argparse
import json
import re
from pathlib import Path

import pytest

from itwin import kit, study
from itwin.study import StudyError, interpolate, median, signoff_figure, write_study

CASES = Path(__file__).parent / "cases" / "study"
CORNER = "tt_025C_1v80"
CELL = "casecell_ff"
FIGURE = f"kit_median_error_{CORNER}_constraints_pct"
COMMAND = "itwin study tt_025C_1v80"


@pytest.fixture
def library():
    return kit.read_kit(CORNER, [CELL], path=CASES / "kit.lib")


def case_result(folder, corner=CORNER, change=None):
    """Copy the case result under folder, at a corner and with a change applied."""
    result = json.loads((CASES / CORNER / CELL / "result.json").read_text())
    result["corner"] = corner
    if change:
        change(result)
    path = folder / corner / CELL / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))
    return path


def signoff_report(folder, figures):
    path = folder / "report.json"
    path.write_text(json.dumps({"verdict": "PASS", "figures": figures, "checks": {}}))
    return path


def write(folder, library, result_paths, report, corner=CORNER):
    return write_study(corner, result_paths, report, folder / "study.md", COMMAND,
                       library=library, specification=CASES / "limits.toml")


def rows(text, first):
    """The cells of every table row whose first cell is given."""
    found = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            found.append(cells)
    return found


def test_interpolate():
    # corner values differ in every cell of the grid
    index_1, index_2 = [1.0, 2.0, 4.0], [10.0, 20.0]
    values = [[1.0, 3.0], [2.0, 7.0], [5.0, 6.0]]

    print("on the grid and off it in both axes")
    assert interpolate(index_1, index_2, values, 2.0, 20.0) == pytest.approx(7.0)
    # rows at y 15 are 2 and 4.5, halfway between them
    assert interpolate(index_1, index_2, values, 1.5, 15.0) == pytest.approx(3.25)

    print("in the last interval and beyond it")
    # rows at y 12 are 3 and 5.2, x halfway across the last interval
    assert interpolate(index_1, index_2, values, 3.0, 12.0) == pytest.approx(4.1)
    # rows at y 25 are 9.5 and 6.5, x 1.5 intervals past index 2
    assert interpolate(index_1, index_2, values, 5.0, 25.0) == pytest.approx(5.0)
    # below both first points, rows at y 5 are 0 and -0.5
    assert interpolate(index_1, index_2, values, 0.5, 5.0) == pytest.approx(0.25)

    print("a ragged table and a falling index are refused")
    with pytest.raises(StudyError, match="values per row"):
        interpolate(index_1, index_2, [[1.0, 3.0], [2.0], [5.0, 6.0]], 1.5, 15.0)
    with pytest.raises(StudyError, match="does not rise"):
        interpolate([1.0, 4.0, 2.0], index_2, values, 1.5, 15.0)


def test_median():
    print("odd count in both orders")
    assert median([5.0, 1.0, 4.0]) == 4.0
    assert median([4.0, 1.0, 5.0]) == 4.0

    print("even count in both orders")
    assert median([10.0, 1.0, 3.0, 4.0]) == 3.5
    assert median([4.0, 3.0, 1.0, 10.0]) == 3.5

    print("an empty list is refused")
    with pytest.raises(StudyError, match="empty"):
        median([])


def test_write_study(tmp_path, library):
    print("writing the case report at tt with a made-up signoff report")
    report = signoff_report(tmp_path, {FIGURE: 19.5})
    path = write(tmp_path, library, [CASES / CORNER / CELL / "result.json"], report)
    text = path.read_text()
    assert text.startswith(f"# Dependent setup and hold at {CORNER}")
    assert "| Commit | 0123abcd4567 |" in text

    print("checking the Table 1 rows and their pairings")
    # the case's pairing A setup at the study point is 137.5 ps, pairing B's is 200 ps
    assert rows(text, "setup_rise")[0] == ["setup_rise", "A", "137.50", "151.50", "120.00", "131.00"]
    assert rows(text, "setup_fall")[0] == ["setup_fall", "B", "200.00", "221.00", "170.00", "183.00"]
    assert rows(text, "hold_fall")[0] == ["hold_fall", "A", "-50.00", "-33.00", "-30.00", "-22.00"]
    assert rows(text, "hold_rise")[0] == ["hold_rise", "B", "-78.00", "-61.00", "-50.00", "-41.00"]

    print("checking the Table 2 sums")
    for name, (hold, setup) in {"hold_fall + setup_rise": ("hold_fall", "setup_rise"),
                                "hold_rise + setup_fall": ("hold_rise", "setup_fall")}.items():
        found = [float(cell) for cell in rows(text, name)[0][1:]]
        parts = [[float(cell) for cell in rows(text, row)[0][2:]] for row in (hold, setup)]
        assert found == pytest.approx([a + b for a, b in zip(*parts)], abs=0.006)
    assert rows(text, "hold_fall + setup_rise")[0][1:3] == ["87.50", "118.50"]

    print("checking the relaxation and convergence checks, budget and kit comparison")
    checks = {(row[1], row[2], row[3]): row[-3:] for row in rows(text, "(0.5, 1.5) study point")}
    assert len(checks) == 8
    assert checks[("A", "independent", "setup")] == ["+0.010", "0.020", "pass"]
    assert checks[("B", "independent", "setup")] == ["+0.010", "0.080", "FAIL"]
    assert "The relaxation check moved no value toward the permissive side by 0.05 ps or more." in text

    print("pin D has no history, so one sentence says no DC-start search was run")
    assert ("The relaxation check of pin D saw no permissive move of 0.05 ps or more, so no DC-start "
            "search was run.") in text
    assert not (tmp_path / "history.csv").exists()
    assert rows(text, "Probes per independent search, min, median, max of 22")[0][1] == "7, 9, 11"
    assert rows(text, "Probes per relaxed-skew search, min, median, max of 12")[0][1] == "3, 3, 4"
    assert rows(text, "Time per probe of the independent searches at (1.5 ns, 1.5 ns)")[0][1] == "2.00 s"
    assert rows(text, "D")[0][1:] == ["(1.5 ns, 1.5 ns)", "4.50 s", "0.50 s", "9.0"]
    assert rows(text, "Job wall time")[0][1] == "1234.5 s"
    # constraint errors are six each of 10, 20 and 30%, delay errors eight each of 2 and 4%
    assert rows(text, CELL)[0][1:] == ["18", "20.0", "16", "3.0"]
    assert rows(text, f"Signoff ({FIGURE})")[0][1] == "19.5"
    assert rows(text, "itwin's own computation")[0][1] == "20.0"
    assert "fall_constraint of D (hold_rising)" in text


def test_unlike_kit(tmp_path, library):
    print("writing the case report at a corner unlike the kit, with no signoff report")
    result_path = case_result(tmp_path, "ss_100C_1v60")
    text = write(tmp_path, library, [result_path], None, "ss_100C_1v60").read_text()
    assert "findings, not gates" in text
    assert "the case models give delays 10% shorter" in text
    assert rows(text, CELL)[0][1:] == ["18", "20.0", "16", "3.0"]
    assert "Signoff (" not in text


def check_change(kind, move):
    def change(result):
        entry = result["checks"][1]
        entry[kind]["move"] = move
        entry[kind]["moved"] = abs(move)
        entry[kind]["side"] = "restrictive" if move > 0 else "permissive"
    return change


def hold_row(text):
    return [row for row in rows(text, "(0.5, 1.5) study point") if row[1:4] == ["A", "independent", "hold"]][0]


PERMISSIVE = "pairing A independent hold at (0.5, 1.5) ns (study point) by"


def test_convergence_limit(tmp_path, library):
    print("convergence moves just past and just short of 0.05 ps, either way")
    for move, verdict in ((0.051e-12, "FAIL"), (-0.051e-12, "FAIL"), (0.049e-12, "pass"), (-0.049e-12, "pass")):
        path = write(tmp_path, library, [case_result(tmp_path, change=check_change("convergence", move))],
                     {FIGURE: 19.5})
        row = hold_row(path.read_text())
        print(f"{move * 1e12:+.3f} ps: {row[-3:]}")
        assert row[-2:] == [f"{abs(move) * 1e12:.3f}", verdict]


def test_relaxation_limit(tmp_path, library):
    print("relaxation moves just past and just short of 0.05 ps on either side")
    for move, verdict, listed in ((0.051e-12, "FAIL", False), (0.049e-12, "pass", False),
                                  (-0.051e-12, "pass", True), (-0.049e-12, "pass", False)):
        path = write(tmp_path, library, [case_result(tmp_path, change=check_change("relaxation", move))],
                     {FIGURE: 19.5})
        text = path.read_text()
        row = hold_row(text)
        print(f"{move * 1e12:+.3f} ps: {row[-3:]}, listed as permissive: {PERMISSIVE in text}")
        assert row[-3] == f"{move * 1e12:+.3f}" and row[-1] == verdict
        assert (f"{PERMISSIVE} 0.051 ps." in text) == listed
        assert ("moved 1 value toward the permissive side by 0.05 ps or more" in text) == listed


def test_relaxation_without_its_signed_move(tmp_path, library):
    figures = {FIGURE: 19.5}
    print("a relaxation entry of an earlier version, with its size alone, is refused")

    def unsigned(result):
        for entry in result["checks"]:
            del entry["relaxation"]["move"]
    with pytest.raises(StudyError, match="holds no signed move"):
        write(tmp_path, library, [case_result(tmp_path, change=unsigned)], figures)

    print("a move that disagrees with its size or its side is refused")

    def resized(result):
        result["checks"][1]["relaxation"]["moved"] = 0.03e-12
    with pytest.raises(StudyError, match="and a size of 0.030 ps"):
        write(tmp_path, library, [case_result(tmp_path, change=resized)], figures)

    def sided(result):
        result["checks"][1]["relaxation"]["side"] = "permissive"
    with pytest.raises(StudyError, match="names the permissive side"):
        write(tmp_path, library, [case_result(tmp_path, change=sided)], figures)

    def garbled(result):
        result["checks"][1]["relaxation"]["move"] = "-0.01"
    with pytest.raises(StudyError, match="has move '-0.01', not a number"):
        write(tmp_path, library, [case_result(tmp_path, change=garbled)], figures)


def test_check_garbled_or_missing(tmp_path, library):
    figures = {FIGURE: 19.5}
    print("a movement that is not a number, a check with no result and a limit other than 0.05 ps")
    def unnumbered(result):
        result["checks"][1]["convergence"]["moved"] = "0.01"
    with pytest.raises(StudyError, match="not a number"):
        write(tmp_path, library, [case_result(tmp_path, change=unnumbered)], figures)

    def empty(result):
        for kind in ("relaxation", "convergence"):
            del result["checks"][0][kind]
    with pytest.raises(StudyError, match="holds no relaxation or convergence result"):
        write(tmp_path, library, [case_result(tmp_path, change=empty)], figures)

    def eased(result):
        result["checks"][0]["relaxation"]["limit"] = 0.1e-12
    with pytest.raises(StudyError, match="used a limit of 0.1 ps"):
        write(tmp_path, library, [case_result(tmp_path, change=eased)], figures)
    with pytest.raises(StudyError, match="has no relaxation or convergence check"):
        write(tmp_path, library, [case_result(tmp_path, change=lambda result: result.pop("checks"))],
              figures)

    print("a check that ended in an error is written as an error")
    def broken(result):
        result["checks"][2] = {key: value for key, value in result["checks"][2].items()
                               if key not in ("relaxation", "convergence", "baseline")}
        result["checks"][2]["error"] = "case session ended"
    text = write(tmp_path, library, [case_result(tmp_path, change=broken)], figures).read_text()
    assert "ended in an error: case session ended" in text


def test_signoff_figure(tmp_path, library):
    print("reading a figure, then a missing report and a missing figure")
    assert signoff_figure(signoff_report(tmp_path, {FIGURE: 19.5}), FIGURE) == 19.5
    with pytest.raises(StudyError, match="is missing"):
        signoff_figure(tmp_path / "none.json", FIGURE)
    with pytest.raises(StudyError, match=f"lacks the figure {FIGURE}"):
        signoff_figure(signoff_report(tmp_path, {"other_pct": 1.0}), FIGURE)

    print("a report without the figure stops write_study before it writes")
    with pytest.raises(StudyError, match=f"lacks the figure {FIGURE}"):
        write(tmp_path, library, [CASES / CORNER / CELL / "result.json"],
              signoff_report(tmp_path, {"other_pct": 1.0}))
    with pytest.raises(StudyError, match="no signoff report"):
        write(tmp_path, library, [CASES / CORNER / CELL / "result.json"], None)
    assert not (tmp_path / "study.md").exists()


def test_refusals(tmp_path, library):
    figures = {FIGURE: 19.5}

    print("a missing and a garbled result file")
    with pytest.raises(StudyError, match="is missing"):
        write(tmp_path, library, [tmp_path / CORNER / CELL / "result.json"], figures)
    garbled = case_result(tmp_path)
    garbled.write_text(garbled.read_text()[:200])
    with pytest.raises(StudyError, match="not valid JSON"):
        write(tmp_path, library, [garbled], figures)

    def drop_dependent(result):
        del result["study"][1]["dependent_setup"]
    with pytest.raises(StudyError, match=f"the result of cell {CELL} is garbled"):
        write(tmp_path, library, [case_result(tmp_path, change=drop_dependent)], figures)

    print("a result without the study point")
    with pytest.raises(StudyError, match="no study point"):
        write(tmp_path, library, [case_result(tmp_path, change=lambda result: result.pop("study"))],
              figures)

    def drop_point(result):
        result["points"] = [point for point in result["points"]
                            if (point["row"], point["column"], point["pairing"]) != (1, 1, "B")]
    with pytest.raises(StudyError, match="pairing B has 0 grid points"):
        write(tmp_path, library, [case_result(tmp_path, change=drop_point)], figures)

    print("a kit table missing for a written arc")
    timing = library.cell(CELL).timing("D", "CLK", "setup_rising")
    del timing.tables["fall_constraint"]
    with pytest.raises(StudyError, match=re.escape("no fall_constraint table of D against CLK")):
        write(tmp_path, library, [CASES / CORNER / CELL / "result.json"], figures)


def test_plain_error_is_reported(tmp_path, library):
    print("a plain netlist comparison that failed is written as an error, not refused")

    def change(result):
        result["plain"][1] = {"pin": "D", "pairing": "B", "error": "case timestep too small"}
    path = write(tmp_path, library, [case_result(tmp_path, change=change)], {FIGURE: 19.5})
    text = path.read_text()
    assert "pairing B ended in an error, so its columns read error: case timestep too small" in text
    assert rows(text, "setup_fall")[0][-2:] == ["error", "error"]
    assert rows(text, "setup_rise")[0][-1] != "error"


def test_dependent_error_is_reported(tmp_path, library):
    print("a dependent search that ended in an error is written as an error, not refused")

    def change(result):
        del result["study"][0]["dependent_setup"]
        result["study"][0]["error"] = "case reference fails"
    path = write(tmp_path, library, [case_result(tmp_path, change=change)], {FIGURE: 19.5})
    text = path.read_text()
    assert "A dependent search of pairing A ended in an error, so its missing values read error: " \
           "case reference fails" in text
    assert rows(text, "setup_rise")[0][3] == "error"
    assert rows(text, "hold_fall")[0][3] == "-33.00"


def test_margin_tables(tmp_path, library):
    print("writing the case report and reading its margin tables, pairs.csv and plots")
    path = write(tmp_path, library, [CASES / CORNER / CELL / "result.json"], {FIGURE: 19.5})
    text = path.read_text()

    # Dependent-Setup least step of A is margin 4 ps (-46 + 250), Dependent-Hold's is 2 ps (139.5 + 80)
    assert rows(text, "setup_rise")[1] == ["setup_rise", "A", "137.50", "151.50", "250.00", "139.50",
                                           "252.05"]
    # the second hold_fall row is that of both phases, the third the margin table's
    assert rows(text, "hold_fall")[2] == ["hold_fall", "A", "-50.00", "-33.00", "-46.00", "80.00", "-47.00"]
    assert rows(text, "hold_fall + setup_rise")[1][1:] == ["87.50", "118.50", "204.00", "219.50", "205.05"]

    print("checking the sweep rows, the pair and its direct run")
    sweeps = {(row[0], row[1]): row[2:] for row in rows(text, "A") + rows(text, "B") if len(row) == 8}
    # the last Dependent-Setup result of A, 249.5 ps, lies 111.8 ps above the contour's setup of 137.7 ps
    assert sweeps[("A", "Dependent-Setup")] == ["4", "settled", "0.50", "111.80", "4.00", "204.00"]
    assert sweeps[("B", "Dependent-Hold")] == ["3", "settled", "0.20", "97.60", "2.00", "222.00"]
    pairs = {row[0]: row[1:] for row in rows(text, "A") + rows(text, "B") if len(row) == 13}
    assert pairs["A"] == ["252.05", "-47.00", "205.05", "setup", "252.00", "-47.00", "205.00", "204.00", "11, 8",
                          "0.30, 0.10", "-49.0 to -45.0", "pass"]
    contours = {row[0]: row[1:] for row in rows(text, "A") + rows(text, "B") if len(row) == 7}
    assert contours["A"][1:] == ["300.05", "137.50", "137.70", "-50.00", "-49.80"]
    assert pairs["B"][-1] == "FAIL (hold short passes)"
    assert rows(text, "Probes per contour search (sweeps, fill and pair), min, median, max of 21")[0][1] \
        == "8, 10, 10"

    print("pairs.csv holds pairing A only, whose direct run passed")
    lines = (tmp_path / "pairs.csv").read_text().splitlines()
    assert lines[0].startswith(f"# generated by {COMMAND}")
    assert len(lines) == 3
    row = dict(zip(lines[1].split(","), lines[2].split(",")))
    assert (row["pairing"], row["setup_constraint"], row["hold_constraint"]) == ("A", "setup_rise", "hold_fall")
    assert (row["setup_ps"], row["hold_ps"], row["sum_ps"]) == ("252.05", "-47.00", "205.05")
    assert row["least_step_mode"] == "Dependent-Setup" and row["least_step_margin_ps"] == "4.00"
    for name in ("casecell_ff_D_A_sums.png", "casecell_ff_D_A_contour.png", "casecell_ff_D_B_contour.png"):
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG"
        assert f"]({name})" in text


def test_margin_refusals(tmp_path, library):
    figures = {FIGURE: 19.5}
    print("a result without margin sweeps, a garbled step and a verdict that disagrees with its runs")

    def drop(result):
        del result["study"][0]["margins"]
    with pytest.raises(StudyError, match="no margin sweeps"):
        write(tmp_path, library, [case_result(tmp_path, change=drop)], figures)

    def garble(result):
        result["study"][0]["margins"]["sweeps"]["hold"]["steps"][1]["sum"] = "x"
    with pytest.raises(Exception, match="not a number"):
        write(tmp_path, library, [case_result(tmp_path, change=garble)], figures)

    def disagree(result):
        result["study"][1]["margins"]["check"]["passed"] = True
    with pytest.raises(StudyError, match="disagrees"):
        write(tmp_path, library, [case_result(tmp_path, change=disagree)], figures)

    print("margin sweeps that ended in an error are written as an error")

    def failed(result):
        del result["study"][1]["margins"]
        result["study"][1]["margins_error"] = "case sweep fails"
    text = write(tmp_path, library, [case_result(tmp_path, change=failed)], figures).read_text()
    assert "The margin sweeps of pairing B ended in an error, so their values read error: case sweep fails" \
        in text
    assert rows(text, "setup_fall")[1][-3:] == ["error", "error", "error"]
    assert len((tmp_path / "pairs.csv").read_text().splitlines()) == 3


def test_kit_comparison_of_the_written_library(tmp_path, library):
    # the case kit library read as the written one: every constraint entry equals the kit's own, and
    # it also holds the tables that the case result lost to an error, so 24 entries are compared
    print("comparing the constraint tables of a written library with the kit")
    path = write_study(CORNER, [CASES / CORNER / CELL / "result.json"], {FIGURE: 19.5}, tmp_path / "study.md",
                       COMMAND, library=library, specification=CASES / "limits.toml",
                       written={CELL: CASES / "kit.lib"})
    text = path.read_text()
    assert rows(text, CELL)[0][1:3] == ["24", "0.0"]
    assert "which signoff also reads" in text


# band widths in ps by (row, column), and the side of the written value the DC start lies on
WIDTHS = {("A", "setup"): ([[0.5, 1.0], [2.0, 0.5], [1.5, 0.7]], -1),
          ("A", "hold"): ([[3.0, 24.6], [5.0, 12.0], [1.0, 2.0]], -1),
          ("B", "setup"): ([[0.2, 0.1], [0.3, 0.9], [0.4, 0.8]], -1),
          ("B", "hold"): ([[0.0, 0.0], [0.0, 0.0], [0.0, 0.6]], -1)}

# the case's pairing A hold is left out at the slowest clock, so its written values are made up here
LEFT_OUT_HOLDS = {(2, 0): -45e-12, (2, 1): -60e-12}


def history_of(result):
    """A history of pin D over the case's 3 x 2 grid, with the widths above."""
    points = []
    for (pairing, edge), (widths, side) in WIDTHS.items():
        for point in result["points"]:
            if point["pairing"] != pairing:
                continue
            row, column = point["row"], point["column"]
            written = (point[edge]["value"] if edge in point
                       else LEFT_OUT_HOLDS[(row, column)])
            points.append({"pairing": pairing, "edge": edge, "row": row, "column": column,
                           "clock_transition": point["clock_transition"],
                           "data_transition": point["data_transition"], "written": written,
                           "dc_start": written + side * widths[row][column] * 1e-12,
                           "reference": 350e-12, "probes": 14})
    nodes = [{"pairing": "A", "clock_transition": 0.5e-9, "data_transition": 1.5e-9, "fixed": 3.5e-9,
              "node": "a_651_413", "at_fixed": 1.99, "at_eight_fixed": 1.81, "move": -0.18},
             {"pairing": "B", "clock_transition": 0.5e-9, "data_transition": 1.5e-9, "fixed": 3.5e-9,
              "node": "a_27_47", "at_fixed": 0.02, "at_eight_fixed": 0.03, "move": 0.01}]
    trigger = [{"pairing": "A", "mode": "independent", "edge": "hold", "clock_transition": 0.5e-9,
                "data_transition": 1.5e-9, "move": -0.35e-12}]
    return [{"pin": "D", "trigger": trigger, "nodes": nodes, "points": points}]


def with_history(change=None):
    def apply(result):
        check_change("relaxation", -0.35e-12)(result)
        result["history"] = history_of(result)
        if change:
            change(result)
    return apply


def history_point(result, pairing, edge, row, column):
    return next(point for point in result["history"][0]["points"]
                if (point["pairing"], point["edge"], point["row"], point["column"]) == (pairing, edge, row, column))


def test_history_band(tmp_path, library):
    print("writing the case report with a history of pin D")
    (tmp_path / "history.csv").write_text("stale\n")
    path = write(tmp_path, library, [case_result(tmp_path, change=with_history())], {FIGURE: 19.5})
    text = path.read_text()
    assert f"{PERMISSIVE} 0.350 ps." in text
    assert "A direct run with the data settled for microseconds lands near the DC-start end of the band, not " \
           "within B of the written value." in text
    assert "pairing A independent hold at (0.5, 1.5) ns by -0.350 ps" in text

    print("checking the largest width of each table and where it lies")
    assert rows(text, "hold_rising fall_constraint")[0] == [
        "hold_rising fall_constraint", "hold_fall", "A", "6", "24.60", "(0.01, 1.5)", "-90.00", "-114.60"]
    assert rows(text, "setup_rising rise_constraint")[0][3:] == ["6", "2.00", "(0.5, 0.01)", "88.00", "86.00"]
    assert rows(text, "setup_rising fall_constraint")[0][3:] == ["6", "0.90", "(0.5, 1.5)", "200.00", "199.10"]
    assert rows(text, "hold_rising rise_constraint")[0][3:] == ["6", "0.60", "(1.5, 1.5)", "-26.00", "-26.60"]

    print("checking every point of each table, in the order hold_fall, hold_rise, setup_fall, setup_rise")
    found = rows(text, "(0.01, 1.5)")
    assert [row[1:5] for row in found] == [["-90.00", "-114.60", "24.60", "350.00"],
                                           ["-130.00", "-130.00", "0.00", "350.00"],
                                           ["240.00", "239.90", "0.10", "350.00"],
                                           ["220.00", "219.00", "1.00", "350.00"]]
    assert rows(text, "(1.5, 0.01)")[0][1:4] == ["-45.00", "-46.00", "1.00"]

    print("checking the node that moved most")
    assert "moved most between F and 8 F is a_651_413 (pairing A at (0.5, 1.5) ns), at 1.9900 V with the " \
           "other data edge at F and 1.8100 V with it at 8 F" in text
    assert rows(text, "A")[-1] == ["A", "(0.5, 1.5)", "3.5", "a_651_413", "1.9900", "1.8100", "-180.0"]

    print("checking history.csv")
    lines = (tmp_path / "history.csv").read_text().splitlines()
    assert lines[0].startswith(f"# generated by {COMMAND}")
    assert lines[1] == "cell,pin,timing_type,kind,clock_transition_ns,data_transition_ns,written_ps,dc_start_ps"
    assert len(lines) == 2 + 24
    assert "casecell_ff,D,hold_rising,fall_constraint,0.01,1.5,-90.00,-114.60" in lines
    assert "casecell_ff,D,setup_rising,fall_constraint,0.5,1.5,200.00,199.10" in lines

    print("a complete history whose DC-start values lie below the written ones fails nothing")
    result = json.loads(path.parent.joinpath(CORNER, CELL, "result.json").read_text())
    assert study.history_failures(result) == []
    assert "The history band of this pin fails" not in text


def test_a_dc_start_just_past_the_restrictive_limit_fails(tmp_path, library):
    # every DC-start value at or below its written one, but one, just inside or just past 0.15 ps above
    figures = {FIGURE: 19.5}
    for above, failing in ((0.149e-12, 0), (0.151e-12, 1), (-30e-12, 0)):
        def settled(result, above=above):
            for point in result["history"][0]["points"]:
                point["dc_start"] = point["written"] - 1e-12
            history_point(result, "B", "hold", 1, 1)["dc_start"] += 1e-12 + above
        path = write(tmp_path, library, [case_result(tmp_path, change=with_history(settled))], figures)
        result = json.loads(path.parent.joinpath(CORNER, CELL, "result.json").read_text())
        failures = study.history_failures(result)
        print(f"DC start {above * 1e12:+.3f} ps from the written value: {failures}")
        assert len(failures) == failing
        if failing:
            assert failures == [f"{CORNER} {CELL} the DC-start value of D hold_rising rise_constraint at (0.5, 1.5) "
                                "ns lies 0.15 ps above the written value, so the written value is optimistic for "
                                "settled data (limit 0.15 ps)"]


def test_widest_and_strongest_in_both_orders():
    narrow = {"written": 100e-12, "dc_start": 99e-12}
    wide = {"written": 100e-12, "dc_start": 103e-12}
    failed = {"error": "case"}
    for order in ([narrow, wide, failed], [failed, wide, narrow]):
        assert study.widest(order) is wide
    assert study.widest([failed]) is None

    small = {"node": "a", "fixed": 1e-9, "at_fixed": 1.8, "at_eight_fixed": 1.79, "move": -0.01}
    large = {"node": "b", "fixed": 1e-9, "at_fixed": 1.6, "at_eight_fixed": 1.79, "move": 0.19}
    for order in ([small, large, failed], [failed, large, small]):
        assert study.strongest(order, "case") is large
    garbled = {**small, "move": 0.5}
    with pytest.raises(StudyError, match="moved 0.500000 V"):
        study.strongest([large, garbled], "case")
    print("the widest band and the node that moved most are picked the same in both orders")


def test_history_errors_fail_after_writing(tmp_path, library):
    figures = {FIGURE: 19.5}
    print("a DC-start search that ended in an error and a missing grid point are written, then fail")

    def broken(result):
        point = history_point(result, "A", "hold", 1, 0)
        for key in ("written", "dc_start", "reference", "probes"):
            del point[key]
        point["error"] = "case operating point fails"
        result["history"][0]["points"].remove(history_point(result, "B", "setup", 2, 1))
    path = write(tmp_path, library, [case_result(tmp_path, change=with_history(broken))], figures)
    text = path.read_text()
    assert rows(text, "hold_rising fall_constraint")[0][3] == "5"
    assert rows(text, "(0.5, 0.01)")[0][1:] == ["error"] * 5
    assert "The history band of this pin fails `itwin study`" in text
    result = json.loads(path.parent.joinpath(CORNER, CELL, "result.json").read_text())
    failures = study.history_failures(result)
    print("\n".join(failures))
    assert failures == [
        f"{CORNER} {CELL} the DC-start search of D hold_rising fall_constraint at (0.5, 0.01) ns ended in an "
        "error: case operating point fails",
        f"{CORNER} {CELL} no DC-start value of D setup_rising fall_constraint at (1.5, 1.5) ns"]
    assert "casecell_ff,D,hold_rising,fall_constraint,0.5,0.01,error,error" in \
        (tmp_path / "history.csv").read_text().splitlines()

    print("a permissive move without any DC-start search is written, then fails")
    path = write(tmp_path, library, [case_result(tmp_path, change=check_change("relaxation", -0.35e-12))],
                 figures)
    assert "but the result holds no DC-start search of the pin" in path.read_text()
    result = json.loads(path.parent.joinpath(CORNER, CELL, "result.json").read_text())
    assert study.history_failures(result) == [
        f"{CORNER} {CELL} no DC-start search of pin D, although its relaxation check moved 1 value toward "
        "the permissive side by 0.05 ps or more"]
    assert not (tmp_path / "history.csv").exists()

    print("a node reading that ended in an error, and none at all, fail")

    def unread(result):
        result["history"][0]["nodes"] = [{"pairing": "A", "clock_transition": 0.5e-9, "data_transition": 1.5e-9,
                                          "error": "case node not found"}]
    path = write(tmp_path, library, [case_result(tmp_path, change=with_history(unread))], figures)
    result = json.loads(path.parent.joinpath(CORNER, CELL, "result.json").read_text())
    assert study.history_failures(result) == [
        f"{CORNER} {CELL} the node reading of pin D pairing A ended in an error: case node not found"]
    path = write(tmp_path, library,
                 [case_result(tmp_path, change=with_history(lambda result: result["history"][0].update(nodes=[])))],
                 figures)
    result = json.loads(path.parent.joinpath(CORNER, CELL, "result.json").read_text())
    assert study.history_failures(result) == [f"{CORNER} {CELL} no node voltage of pin D at F and 8 F"]


def test_garbled_history_is_refused(tmp_path, library):
    figures = {FIGURE: 19.5}

    def off_grid(result):
        history_point(result, "A", "setup", 1, 1)["clock_transition"] = 0.6e-9

    def unnumbered(result):
        history_point(result, "B", "hold", 0, 0)["dc_start"] = "-39e-12"

    def doubled(result):
        result["history"][0]["points"].append(dict(history_point(result, "A", "setup", 0, 0)))

    def outside(result):
        history_point(result, "A", "setup", 0, 0)["row"] = 3

    def twice(result):
        result["history"].append(result["history"][0])

    def no_points(result):
        del result["history"][0]["points"]

    cases = [(off_grid, "has a clock_transition of 0.6 ns, not the grid's 0.5 ns"),
             (unnumbered, "dc_start of the history point of hold_rising rise_constraint at (0.01, 0.01) ns is "
                          "'-39e-12', not a number"),
             (doubled, "holds setup_rising rise_constraint at row 0, column 0 twice"),
             (outside, "lies at row 3, column 0, off its grid"),
             (twice, "has 2 history entries, expected one"),
             (no_points, "has no list of points")]
    for change, message in cases:
        with pytest.raises(StudyError, match=re.escape(message)):
            write(tmp_path, library, [case_result(tmp_path, change=with_history(change))], figures)
        print(f"refused: {message}")


def passing_run(result):
    """The case result with its failing convergence check and direct run made to pass."""
    result["checks"][4]["convergence"].update(variant=result["checks"][4]["baseline"] + 0.02e-12, move=0.02e-12,
                                              moved=0.02e-12, side="restrictive", passed=True)
    margins = result["study"][1]["margins"]
    margins["check"]["runs"]["hold_short"]["passed"] = False
    margins["check"]["passed"] = True


def test_study_command_fails_only_on_restrictive_moves_and_errors(tmp_path, library, monkeypatch):
    from itwin import cli
    from test_cli import CELL_ENTRY

    original = study.write_study
    monkeypatch.setattr(study, "write_study", lambda corner, paths, report, target, command, written=None: original(
        corner, paths, {FIGURE: 19.5}, target, command, library=library, specification=CASES / "limits.toml"))
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    (tmp_path / "cells.toml").write_text(CELL_ENTRY)
    options = argparse.Namespace(corners=[CORNER], cells_file=str(tmp_path / "cells.toml"),
                                 build=str(tmp_path / "build"), lib=str(tmp_path / "lib"),
                                 reports=str(tmp_path / "reports"),
                                 signoff_report=str(tmp_path / "report.json"))
    report = tmp_path / "reports" / CORNER / "study.md"

    def run(change):
        def both(result):
            passing_run(result)
            change(result)
        case_result(tmp_path / "build" / "runs", change=both)
        report.unlink(missing_ok=True)
        cli.study_reports(options)

    print("a permissive move of 0.35 ps with its history passes")
    run(with_history())
    assert (tmp_path / "reports" / CORNER / "history.csv").is_file()

    print("a restrictive move of 0.051 ps fails after writing")
    with pytest.raises(SystemExit, match="study point independent hold check at tt_025C_1v80 casecell_ff D pairing A"):
        run(check_change("relaxation", 0.051e-12))
    assert report.is_file() and not (tmp_path / "reports" / CORNER / "history.csv").exists()

    print("a DC-start search that ended in an error fails after writing")

    def broken(result):
        point = history_point(result, "B", "hold", 2, 1)
        point.clear()
        point.update(pairing="B", edge="hold", row=2, column=1, clock_transition=1.5e-9, data_transition=1.5e-9,
                     error="case operating point fails")
    with pytest.raises(SystemExit, match=re.escape("the DC-start search of D hold_rising rise_constraint at "
                                                   "(1.5, 1.5) ns ended in an error: case operating point fails")):
        run(with_history(broken))
    assert report.is_file()


def test_window_of_equation_7_or_8(tmp_path, library):
    # the case's least Dependent-Setup step of A sums to 204.00 ps at 4 ps, the Dependent-Hold one to
    # 219.50 ps at 2 ps, so either mode is told from the other
    def windows(text):
        return {row[0]: row[1:] for row in rows(text, "A") + rows(text, "B") if len(row) == 3}

    text = write(tmp_path, library, [CASES / CORNER / CELL / "result.json"], {FIGURE: 19.5}).read_text()
    assert "least sum of the Dependent-Hold sweep, as equation 7" in text
    assert windows(text)["A"] == ["2.00", "219.50"]

    def scan(result):
        for entry in result["study"]:
            entry["window"] = "dependent_setup"

    path = case_result(tmp_path / "scan", change=scan)
    text = write(tmp_path, library, [path], {FIGURE: 19.5}).read_text()
    assert "least sum of the Dependent-Setup sweep, as equation 8" in text
    assert windows(text)["A"] == ["4.00", "204.00"]
    print("the window is the least sum of the Dependent-Hold sweep for a data input, of the "
          "Dependent-Setup sweep for a scan input")

    def garbled(result):
        for entry in result["study"]:
            entry["window"] = "dependent_either"

    path = case_result(tmp_path / "garbled", change=garbled)
    with pytest.raises(StudyError, match="window mode 'dependent_either'"):
        write(tmp_path, library, [path], {FIGURE: 19.5})


@pytest.mark.parametrize("closed, written", [(-45e-12, "-45.00"), (-55e-12, "-50.00")])
def test_study_gives_the_hold_of_both_phases(tmp_path, library, closed, written):
    print("writing the case report with a closed-phase hold above and below the open one")

    def with_closed(result):
        for point in result["points"]:
            if point["pairing"] == "A" and abs(point.get("hold", {}).get("value", 0) + 50e-12) < 1e-16:
                point["hold_closed"] = {"value": closed, "probes": 11, "seconds": 5.5}

    report = signoff_report(tmp_path, {FIGURE: 19.5})
    text = write(tmp_path, library, [case_result(tmp_path, change=with_closed)], report).read_text()
    assert ["hold_fall", "A", "-50.00", f"{closed * 1e12:.2f}", written] in rows(text, "hold_fall")
    assert ["hold_rise", "B", "-78.00", "not searched", "-78.00"] in rows(text, "hold_rise")
    assert rows(text, "Probes per closed-phase hold search with its t0, min, median, max of 1") == [
        ["Probes per closed-phase hold search with its t0, min, median, max of 1", "11, 11, 11"]]
    assert rows(text, "Time per probe of the closed-phase hold searches, over every grid point") == [
        ["Time per probe of the closed-phase hold searches, over every grid point", "0.50 s"]]

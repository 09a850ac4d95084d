"""Grown grids: centres, midpoint insertion, the grid file and the off-grid comparison."""

import re

import pytest

from itwin import grids, grow, verify

PS = 1e-12


def test_centres_cover_every_cell():
    found = grow.centres([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    assert [(first, second) for first, second, *_ in found] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert found[-1][2:] == pytest.approx((1.0, 1.0))
    assert found[0][2:] == pytest.approx((0.255, 0.255))


def test_split_inserts_midpoints():
    grid = ([0.01, 0.5, 1.5], [0.01, 2.5, 5.0])
    first, second = grow.split(grid, [1], [1])
    assert first == [0.01, 0.5, 1.0, 1.5] and second == [0.01, 2.5, 3.75, 5.0]
    first, second = grow.split(grid, [0, 1], [])
    assert first == [0.01, 0.255, 0.5, 1.0, 1.5] and second == [0.01, 2.5, 5.0]
    with pytest.raises(grids.GridError, match="outside"):
        grids.midpoints([0.01, 0.5], [1])


def test_edges_of_a_cell():
    found = grow.edges([0.01, 0.5, 1.5], [0.01, 2.5, 5.0], 1, 0)
    assert found == [(1, 1.0, 0.01), (1, 1.0, 2.5), (2, 0.5, 1.255), (2, 1.5, 1.255)]


def edge(interval_1, interval_2, axis, difference, limit=3.0):
    return {"interval_1": interval_1, "interval_2": interval_2, "axis": axis,
            "difference": difference * PS, "passed": abs(difference) <= limit}


def test_intervals_to_split():
    # an edge midpoint that misses splits its own axis only, in both orders of the axes
    assert grow.intervals_to_split([(0, 1)], [edge(0, 1, 1, 4.0), edge(0, 1, 2, 1.0)]) == ([0], [])
    assert grow.intervals_to_split([(0, 1)], [edge(0, 1, 1, 1.0), edge(0, 1, 2, -4.0)]) == ([], [1])

    # just past and just inside B on one axis
    assert grow.intervals_to_split([(1, 1)], [edge(1, 1, 1, 3.01), edge(1, 1, 2, 0.2)]) == ([1], [])
    assert grow.intervals_to_split([(1, 1)], [edge(1, 1, 1, 2.99), edge(1, 1, 2, 0.2)]) == ([1], [])

    # no edge misses: the larger edge error picks the axis, both when they are equal
    assert grow.intervals_to_split([(1, 0)], [edge(1, 0, 1, 1.0), edge(1, 0, 2, 2.0)]) == ([], [0])
    assert grow.intervals_to_split([(1, 0)], [edge(1, 0, 1, -2.0), edge(1, 0, 2, 1.0)]) == ([1], [])
    assert grow.intervals_to_split([(1, 0)], [edge(1, 0, 1, 2.0), edge(1, 0, 2, -2.0)]) == ([1], [0])

    # a cell without its edge midpoints, or without one axis of them
    with pytest.raises(grow.VerifyError):
        grow.intervals_to_split([(1, 0)], [])
    with pytest.raises(grow.VerifyError, match="lacks"):
        grow.intervals_to_split([(1, 0)], [edge(1, 0, 1, 4.0)])


def table_with_corners():
    # every corner differs, in seconds
    return {"index_1": [0.01e-9, 0.5e-9, 1.5e-9], "index_2": [0.01e-9, 0.5e-9, 1.5e-9],
            "values": [[100 * PS, 120 * PS, 200 * PS], [90 * PS, 115 * PS, 180 * PS],
                       [80 * PS, 105 * PS, 170 * PS]]}


def test_compare_in_the_last_interval_of_both_axes():
    # bilinear at (1.0, 1.0) ns: halfway between 115, 180, 105 and 170 ps is 142.5 ps
    table = table_with_corners()
    found = grow.compare(140 * PS, table, 1.0e-9, 1.0e-9)
    assert found["interpolated"] == pytest.approx(142.5 * PS)
    assert found["difference"] == pytest.approx(2.5 * PS) and found["passed"]

    # off the grid in both axes in the first interval: (0.255, 0.255) ns is the mean of 100, 120, 90, 115
    assert grow.compare(0.0, table, 0.255e-9, 0.255e-9)["interpolated"] == pytest.approx(106.25 * PS)

    # just past B, 3 ps at 140 ps, in both directions
    assert not grow.compare(139.49 * PS, table, 1.0e-9, 1.0e-9)["passed"]
    assert not grow.compare(145.51 * PS, table, 1.0e-9, 1.0e-9)["passed"]
    assert grow.compare(145.49 * PS, table, 1.0e-9, 1.0e-9)["passed"]
    print("bilinear 142.50 ps at (1.0, 1.0) ns; 3 ps off passes, 3.01 ps off misses")


def test_grid_file(tmp_path):
    path = tmp_path / "grids.toml"
    kit_grid = ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    assert grids.grid_for(kit_grid, "tt_025C_1v80", "casecell_ff", "D", path) == ([0.01, 0.5, 1.5],
                                                                                  [0.01, 0.5, 1.5])
    grow.update_grid("tt_025C_1v80", "casecell_ff", "D", ([0.01, 0.255, 0.5, 1.5], [0.01, 0.5, 1.0, 1.5]), path)
    found = grids.grid_for(kit_grid, "tt_025C_1v80", "casecell_ff", "D", path)
    assert found == ([0.01, 0.255, 0.5, 1.5], [0.01, 0.5, 1.0, 1.5])
    assert grids.added(kit_grid, found) == ([0.255], [1.0])
    assert path.read_text().startswith("# Constraint grids placed by itwin grow")

    # a grown grid that lost a kit point, one that does not rise, and a garbled file
    grow.update_grid("tt_025C_1v80", "casecell_ff", "D", ([0.01, 1.5], [0.01, 0.5, 1.5]), path)
    with pytest.raises(grids.GridError, match="lacks the kit's"):
        grids.grid_for(kit_grid, "tt_025C_1v80", "casecell_ff", "D", path)
    path.write_text('[[grid]]\ncorner = "c"\ncell = "x"\npin = "D"\n'
                    'related_pin_transition = [0.5, 0.01]\nconstrained_pin_transition = [0.01]\n')
    with pytest.raises(grids.GridError, match="does not rise"):
        grids.load(path)
    path.write_text("[[grid]\n")
    with pytest.raises(grids.GridError, match="does not parse"):
        grids.load(path)
    path.write_text('[[grid]]\ncorner = "c"\n')
    with pytest.raises(grids.GridError, match="garbled"):
        grids.load(path)


GRID = ('[[grid]]\ncorner = "tt_025C_1v80"\ncell = "casecell_ff"\npin = "D"\n'
        "related_pin_transition = [0.01, 0.5, 1.5]\nconstrained_pin_transition = [0.01, 0.5, 1.5]\n")


@pytest.mark.parametrize("old, new, message", [
    ('pin = "D"\n', "", "grid 1 is garbled (no pin); give it corner, cell, pin"),
    ("related_pin_transition = [0.01, 0.5, 1.5]", "related_pin_transition = 0.5", "grid 1 is garbled"),
    ("related_pin_transition = [0.01, 0.5, 1.5]", 'related_pin_transition = [0.01, "half"]', "grid 1 is garbled"),
    ("related_pin_transition = [0.01, 0.5, 1.5]", "related_pin_transition = [0.01, nan, 1.5]", "does not rise"),
    ("related_pin_transition = [0.01, 0.5, 1.5]", "related_pin_transition = [0.01, 0.5, 0.5]", "does not rise"),
    ("related_pin_transition = [0.01, 0.5, 1.5]", "related_pin_transition = []", "does not rise"),
    ("[[grid]]", "grid = 1\n[other]", "grids.toml: grid is 1"),
    ("[[grid]]", "[[grid]", "does not parse"),
])
def test_garbled_grid_file_fails(old, new, message, tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text(GRID.replace(old, new, 1))
    print(f"{new!r} in place of {old!r}: must fail with '{message}'")
    with pytest.raises(grids.GridError, match=re.escape(message)):
        grids.load(path)

    # the same grid twice, and the grid unchanged
    path.write_text(GRID + GRID)
    with pytest.raises(grids.GridError, match="grid 2 repeats the grid of tt_025C_1v80 casecell_ff D"):
        grids.load(path)
    path.write_text(GRID)
    assert grids.load(path)[("tt_025C_1v80", "casecell_ff", "D")]["axes"][0] == [0.01, 0.5, 1.5]


def test_leave_out_marks_the_arcs_that_miss():
    result = {"constraints": [
        {"pin": "D", "timing_type": "setup_rising", "kind": "rise_constraint", "status": "ok", "values": [[1]]},
        {"pin": "D", "timing_type": "hold_rising", "kind": "fall_constraint", "status": "ok", "values": [[1]]}]}
    entries = [{"pin": "D", "timing_type": "setup_rising", "kind": "rise_constraint", "passed": False,
                "difference": 3.5 * PS, "bound": 3 * PS, "clock_transition": 1e-9, "data_transition": 1e-9},
               {"pin": "D", "timing_type": "setup_rising", "kind": "rise_constraint", "passed": False,
                "difference": -4.0 * PS, "bound": 3 * PS, "clock_transition": 0.2e-9, "data_transition": 1e-9},
               {"pin": "D", "timing_type": "hold_rising", "kind": "fall_constraint", "passed": True,
                "difference": 2.9 * PS, "bound": 3 * PS, "clock_transition": 1e-9, "data_transition": 1e-9}]
    marked = grow.leave_out(result, entries)
    assert [arc["timing_type"] for arc in marked] == ["setup_rising"]
    assert result["constraints"][0]["status"] == "error" and "values" not in result["constraints"][0]
    assert "2 points, worst -4.00 ps against 3.00 ps at (0.2, 1) ns" in result["constraints"][0]["error"]
    assert result["constraints"][1]["status"] == "ok"


def test_an_earlier_growth_is_kept_beside_the_new_one(tmp_path):
    print("the result of an earlier growth is renamed by its start time, a nameless one is refused")
    assert grow.keep_earlier(tmp_path) is None
    (tmp_path / "result.json").write_text('{"run": {"started": "2026-12-20T13:03:27Z"}, "rounds": []}')
    kept = grow.keep_earlier(tmp_path)
    assert kept.name == "result-2026-12-20T130327Z.json" and not (tmp_path / "result.json").exists()
    (tmp_path / "result.json").write_text('{"run": {}, "rounds": []}')
    with pytest.raises(grow.VerifyError, match="names no start time"):
        grow.keep_earlier(tmp_path)


def test_scan_axis_is_geometric_from_the_fastest_ramp():
    points = grids.scan_axis(0.01, 5.0)
    assert len(points) == grids.SCAN_POINTS and points[0] == 0.01 and points[-1] == 5.0
    ratios = [later / earlier for earlier, later in zip(points, points[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-4)
    print(f"scan points {points}")
    for first, last, count in ((0.0, 5.0, 12), (5.0, 0.01, 12), (0.01, 5.0, 2)):
        with pytest.raises(grids.GridError):
            grids.scan_axis(first, last, count)


def test_second_difference_on_an_uneven_spacing():
    # f = 3 x^2 + x has f'' = 6 everywhere, whatever the spacing
    points = [0.01, 0.05, 0.2, 0.7]
    values = [3 * x * x + x for x in points]
    assert grids.second_differences(points, values) == pytest.approx([6.0, 6.0])

    # a hand calculation at unequal steps: slopes 10 and 2 over 0.1 and 0.4 give 2 (2 - 10) / 0.5
    assert grids.second_differences([0.0, 0.1, 0.5], [0.0, 1.0, 1.8]) == pytest.approx([-32.0])
    with pytest.raises(grids.GridError):
        grids.second_differences([0.0, 0.1], [0.0, 1.0])
    with pytest.raises(grids.GridError):
        grids.second_differences([0.0, 0.1, 0.2], [0.0, 1.0])


def test_demand_takes_the_largest_line_and_the_tightest_bound():
    points = [0.0, 1.0, 2.0, 3.0]
    curved = [100 * PS, 104 * PS, 112 * PS, 124 * PS]      # f'' 4 ps/ns^2, B 3 ps
    flatter = [200 * PS, 201 * PS, 203 * PS, 206 * PS]     # f'' 1 ps/ns^2, B 3 ps
    near_zero = [0.0, 1 * PS, 3 * PS, 6 * PS]              # f'' 1 ps/ns^2, B 2 ps
    bound = grow.bound
    for lines in ([curved, flatter], [flatter, curved]):
        inner, demands = grids.demand(points, lines, bound)
        assert inner == [1.0, 2.0] and demands == pytest.approx([4 / 3, 4 / 3])
    inner, demands = grids.demand(points, [flatter, near_zero], bound)
    assert demands == pytest.approx([1 / 2, 1 / 2])
    print("demand 4/3 per ns^2 from the more curved line in both orders, 1/2 where B is 2 ps")


def test_worst_demand_between_and_beyond_scan_points():
    inner, demands = [1.0, 2.0, 4.0], [10.0, 30.0, 6.0]
    # off the scan points, in the last interval and past either end
    assert grids.worst_demand(1.5, 1.5, inner, demands) == pytest.approx(20.0)
    assert grids.worst_demand(3.0, 3.5, inner, demands) == pytest.approx(18.0)
    assert grids.worst_demand(0.0, 0.5, inner, demands) == pytest.approx(10.0)
    assert grids.worst_demand(5.0, 9.0, inner, demands) == pytest.approx(6.0)
    # a scan point inside the interval sets its worst
    assert grids.worst_demand(1.2, 3.9, inner, demands) == pytest.approx(30.0)


def test_interval_fits_just_inside_and_past_the_rule():
    # h^2 d / 8 = 1/2 exactly at h = 2 / sqrt(d)
    inner, demands = [0.5], [400.0]
    assert grids.interval_fits(0.0, 0.0999, inner, demands)
    assert not grids.interval_fits(0.0, 0.1001, inner, demands)


def test_place_keeps_the_kit_points_and_meets_the_rule_with_the_fewest_points():
    kit_axis = [0.01, 2.5, 5.0]
    inner = [0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.0]
    demands = [50.0, 300.0, 550.0, 500.0, 300.0, 40.0, 4.0, 1.0]
    axis = grids.place(kit_axis, inner, demands)
    print(f"placed {len(axis)} points: {axis}")
    assert all(point in axis for point in kit_axis)
    assert axis == sorted(set(axis))
    assert all(grids.interval_fits(low, high, inner, demands) for low, high in zip(axis, axis[1:]))

    # one point fewer between the first two kit points cannot meet the rule
    between = [point for point in axis if 0.01 < point < 2.5]
    assert grids.greedy(0.01, 2.5, inner, demands) and len(grids.greedy(0.01, 2.5, inner, demands)) == len(between)

    # a straight line needs no point, a demand past the count limit and a garbled one fail
    assert grids.place(kit_axis, inner, [0.0] * len(inner)) == kit_axis
    with pytest.raises(grids.GridError, match="more than|no placement"):
        grids.place(kit_axis, inner, [40000.0] * len(inner))
    with pytest.raises(grids.GridError, match="not one finite"):
        grids.place(kit_axis, inner, [1.0, float("nan")] + demands[2:])
    with pytest.raises(grids.GridError, match="not one finite"):
        grids.place(kit_axis, inner, demands[:-1])


def test_scan_lines_and_their_shared_ends():
    lines = grow.scan_lines(([0.01, 2.5, 5.0], [0.01, 0.5, 1.5]))
    assert [(line["axis"], line["at"]) for line in lines] == [(0, 0.01), (0, 1.5), (1, 0.01), (1, 5.0)]
    assert lines[0]["points"][0] == 0.01 and lines[0]["points"][-1] == 5.0
    assert lines[2]["points"][-1] == 1.5
    assert grow.line_point(lines[0], 0.3) == (0.3, 0.01) and grow.line_point(lines[3], 0.3) == (5.0, 0.3)


def test_line_estimate_extrapolates_the_last_two_results():
    points = [1.0, 2.0, 4.0, 8.0]
    assert grow.line_estimate([None, None, None, None], points, 2) is None
    assert grow.line_estimate([None, 5.0, None, None], points, 2) == 5.0
    assert grow.line_estimate([3.0, 5.0, None, None], points, 2) == pytest.approx(9.0)
    assert grow.line_estimate([3.0, 5.0, 6.0, None], points, 3) == pytest.approx(8.0)


def test_placed_grid_from_synthetic_lines():
    # a bend along the clock axis only: the data axis keeps the kit's points
    kit_grid = ([0.01, 2.5, 5.0], [0.01, 2.5, 5.0])
    lines = grow.scan_lines(kit_grid)
    for line in lines:
        points = line["points"]
        if line["axis"] == 0:
            values = [(300 - 200 * min(point, 0.5) + 200 * max(0.0, 0.5 - point) ** 2) * PS for point in points]
        else:
            values = [300 * PS for _ in points]
        line["values"] = {pairing: {"setup": values, "hold": values} for pairing in ("A", "B")}
    axes = grow.placed_grid(kit_grid, lines)
    assert axes[1]["placed"] == [0.01, 2.5, 5.0]
    assert len(axes[0]["placed"]) > 3 and all(point in axes[0]["placed"] for point in kit_grid[0])
    print(f"clock index placed at {axes[0]['placed']}")


def test_scan_point_agrees_with_the_earlier_searches_at_ss(tmp_path):
    # The earlier searches at data 0.788125 ns and clock 0.165625 ns (production settings) found setup
    # 326.12 ps in pairing A and hold -259.49 ps in pairing B; the scan searches to 0.01 ps.
    from tests.conftest import flop_session

    with flop_session("ss_100C_1v60", tmp_path / "scan") as (session, probe, electrical):
        found_a = grow.scan_point(probe, 0.165625e-9, 0.788125e-9, "A", {"setup": 326e-12, "hold": None},
                                  "scan tie A")
        found_b = grow.scan_point(probe, 0.165625e-9, 0.788125e-9, "B", {"setup": None, "hold": -259e-12},
                                  "scan tie B")
    print(f"scan: setup A {found_a['setup'] * 1e12:.2f} ps, hold B {found_b['hold'] * 1e12:.2f} ps, "
          f"{found_a['probes'] + found_b['probes']} probes")
    assert found_a["setup"] == pytest.approx(326.12e-12, abs=0.2e-12)
    assert found_b["hold"] == pytest.approx(-259.49e-12, abs=0.2e-12)


def test_scan_entries_judge_every_scan_value_on_the_outer_grid_lines():
    # a table whose corners all differ, and scans that follow it except one value in the last interval
    table = table_with_corners()
    tables = {(pairing, edge): {**table, "timing_type": f"{edge}_rising", "kind": kind}
              for (pairing, edge), kind in ((("A", "setup"), "rise_constraint"), (("B", "setup"), "fall_constraint"),
                                            (("B", "hold"), "rise_constraint"), (("A", "hold"), "fall_constraint"))}
    lines = grow.scan_lines(([0.01, 0.5, 1.5], [0.01, 0.5, 1.5]))
    for line in lines:
        values = []
        for point in line["points"]:
            clock, data = grow.line_point(line, point)
            values.append(grow.compare(0.0, table, clock * 1e-9, data * 1e-9)["interpolated"])
        line["values"] = {pairing: {"setup": list(values), "hold": list(values)} for pairing in ("A", "B")}
    data_line = next(line for line in lines if line["axis"] == 1 and line["at"] == 1.5)
    data_line["values"]["B"]["hold"][-2] += 3.5 * PS
    entries = grow.scan_entries({"lines": lines}, tables, 1e-9)
    missed = [entry for entry in entries if not entry["passed"]]
    print(f"{len(entries)} scan values, missed {[(entry['axis'], entry['interval']) for entry in missed]}")
    assert len(entries) == 4 * 12 * 4
    assert [(entry["pairing"], entry["edge"], entry["axis"], entry["interval"]) for entry in missed] == [
        ("B", "hold", 2, 1)]
    assert missed[0]["difference"] == pytest.approx(-3.5 * PS)
    assert all(abs(entry["difference"]) < 1e-18 for entry in entries if entry["passed"])

    # a scan without its value fails
    data_line["values"]["A"]["setup"][3] = None
    with pytest.raises(grow.VerifyError, match="holds no A setup"):
        grow.scan_entries({"lines": lines}, tables, 1e-9)


class SideRecorder:
    """A probe that records the side states it is put in and counts nothing else."""

    def __init__(self):
        self.count = 0
        self.used = []
        self.side = None

    def use(self, side):
        self.side = side
        self.used.append(side.label)


class Side:
    def __init__(self, label):
        self.label = label


# setup and hold of two side states, the larger setup in one and the larger hold in the other
SIDE_VALUES = {"SCD = 0": {"setup": 100 * PS, "hold": -20 * PS}, "SCD = 1": {"setup": 90 * PS, "hold": -10 * PS}}


def stub_searches(monkeypatch):
    from types import SimpleNamespace

    from itwin import modes

    monkeypatch.setattr(modes, "place", lambda probe, clock, data, pairing, where: probe.side.label)
    monkeypatch.setattr(modes, "independent", lambda probe, placement, edge, estimate, where, tolerance=None: (
        SimpleNamespace(result=SIDE_VALUES[placement][edge]), []))

    # the closed phase gets the stubbed search as well, so it gives the open hold again
    monkeypatch.setattr(modes, "closed", lambda probe, placement, where: placement)


def flat_tables(setup, hold):
    axes = {"index_1": [0.01e-9, 1.5e-9], "index_2": [0.01e-9, 1.5e-9]}
    return {("A", "setup"): {**axes, "values": [[setup] * 2] * 2, "timing_type": "setup_rising",
                             "kind": "rise_constraint"},
            ("A", "hold"): {**axes, "values": [[hold] * 2] * 2, "timing_type": "hold_rising",
                            "kind": "fall_constraint"}}


@pytest.mark.parametrize("order", [("SCD = 0", "SCD = 1"), ("SCD = 1", "SCD = 0")])
def test_side_states_keep_the_larger_of_each_edge(monkeypatch, order):
    stub_searches(monkeypatch)
    sides = [Side(label) for label in order]
    probe = SideRecorder()
    found = grow.scan_point(probe, 0.5e-9, 0.5e-9, "A", {}, "case", sides)
    assert (found["setup"], found["hold"]) == (100 * PS, -10 * PS)
    assert probe.used == list(order)

    # a table at the larger values agrees, one 4 ps below the larger setup misses by 4 ps
    entries = grow.check_point(SideRecorder(), flat_tables(100 * PS, -10 * PS), 0.5e-9, 0.5e-9, "A", "case", sides)
    assert [(entry["edge"], entry["value"], entry["passed"]) for entry in entries] == [
        ("setup", 100 * PS, True), ("hold", -10 * PS, True)]
    entries = grow.check_point(SideRecorder(), flat_tables(96 * PS, -10 * PS), 0.5e-9, 0.5e-9, "A", "case", sides)
    assert entries[0]["difference"] == pytest.approx(-4 * PS) and not entries[0]["passed"]


def test_a_pin_without_side_states_is_not_put_in_one(monkeypatch):
    from itwin import cells
    from itwin.verify import VerifyError

    stub_searches(monkeypatch)
    found = cells.load_cells()
    assert verify.pin_sides(found["sky130_fd_sc_hd__dfrtp_4"], "D") == [None]
    assert [side.label for side in verify.pin_sides(found["sky130_fd_sc_hd__sdfxtp_1"], "D")] == [
        "SCD=0,SCE=0", "SCD=1,SCE=0"]
    probe = SideRecorder()
    probe.side = Side("SCD = 0")
    found = grow.scan_point(probe, 0.5e-9, 0.5e-9, "A", {}, "case", [None])
    assert probe.used == [] and found["setup"] == 100 * PS

    # no side state at all is an error, not an empty result
    with pytest.raises(VerifyError, match="no side state to search"):
        grow.in_sides(probe, [], 0.5e-9, 0.5e-9, "A", "case", lambda placement, where: {})


def test_growth_runs_its_rounds_on_the_written_tables(tmp_path, monkeypatch):
    import shutil
    from pathlib import Path
    from types import SimpleNamespace

    import itwin.grow as grow_module
    from conftest import DFRTP, FIXTURES
    from itwin import cells, kit, modes
    from itwin.study import interpolate
    from test_sides import QuietSession, QuietWorkers

    corner = "tt_025C_1v80"
    root = Path(__file__).parent.parent
    (tmp_path / "lib" / corner).mkdir(parents=True)
    shutil.copy(root / "lib" / corner / f"{DFRTP}.lib", tmp_path / "lib" / corner / f"{DFRTP}.lib")
    shutil.copy(root / "grids.toml", tmp_path / "grids.toml")
    cell = cells.attach_views(cells.load_cells()[DFRTP], FIXTURES / f"{DFRTP}.spice")
    library = kit.read_kit(corner, [DFRTP], path=tmp_path / "lib" / corner / f"{DFRTP}.lib", design_rules=False)
    tables = verify.written_tables(library, cell, "D")

    # every search finds the written table's own value at its point, so nothing misses
    monkeypatch.setattr(grow_module, "Session", QuietSession)
    monkeypatch.setattr(grow_module, "Workers", QuietWorkers)
    monkeypatch.setattr(modes, "place", lambda probe, clock, data, pairing, where: SimpleNamespace(
        clock=clock, data=data, pairing=pairing))

    def independent(probe, placement, edge, estimate, where, tolerance=None):
        table = tables[(placement.pairing, edge)]
        value = interpolate(table["index_1"], table["index_2"], table["values"], placement.clock, placement.data)
        return SimpleNamespace(result=value), []

    monkeypatch.setattr(modes, "independent", independent)
    monkeypatch.setattr(modes, "closed", lambda probe, placement, where: placement)
    characterised = []
    growth = grow.Growth(cell, corner, FIXTURES / f"{DFRTP}.spice", library_folder=tmp_path / "lib",
                         build=tmp_path / "build", grid_file=tmp_path / "grids.toml",
                         characterise=lambda name, at, runs: characterised.append((name, at)))
    result = growth.run()
    checked = result["rounds"][0]["pins"]["D"]
    print(f"{len(result['rounds'])} round, {len(checked['checked'])} off-grid values, {len(checked['missed'])} cells miss")
    assert characterised == [(DFRTP, corner)] and len(result["rounds"]) == 1
    assert checked["checked"] and not checked["missed"] and all(entry["passed"] for entry in checked["scan"])

"""Grown grids: centres, midpoint insertion, the grid file and the off-grid comparison."""

import pytest

from itwin import grids, grow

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
    assert path.read_text().startswith("# Constraint grids grown by itwin grow")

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

"""Margin sweeps, the least-sum step and the slope -1 fit, on synthetic contours."""

import math

import numpy
import pytest

from itwin import contour, deck, modes
from test_modes import ELECTRICAL, FakeProbe

PS = 1e-12


def falling(settle_at, drop=400e-12, independent=100e-12):
    """A dependent result that falls by drop halving per doubling and stops moving at settle_at."""
    def search_at(margin, steps):
        value = independent + (drop / (margin / PS) if margin < settle_at else 0.0)
        return {"value": value, "probes": 1}
    return search_at


def test_first_margin():
    # T / 0.6 of full ramp in this kit; 1 ps per ns of it, at least 1 ps
    kit = deck.Electrical(vdd=1.8, input_threshold={"rise": 0.5, "fall": 0.5},
                          output_threshold={"rise": 0.5, "fall": 0.5},
                          slew_lower={"rise": 0.2, "fall": 0.2}, slew_upper={"rise": 0.8, "fall": 0.8},
                          slew_derate=1.0)
    assert contour.first_margin(kit, 2.5e-9) == pytest.approx(4.1667 * PS, abs=1e-4 * PS)
    assert contour.first_margin(kit, 0.5e-9) == pytest.approx(1 * PS)
    assert contour.first_margin(kit, 0.6e-9) == pytest.approx(1 * PS)
    assert contour.first_margin(kit, 0.61e-9) == pytest.approx(1.0167 * PS, abs=1e-4 * PS)
    print("first margins 4.17 ps at 2.5 ns, 1 ps at and below 0.6 ns")


def test_sweep_settles_and_sums():
    found = contour.sweep(falling(settle_at=64 * PS), -50 * PS, 1 * PS, "case")
    steps = found["steps"]
    assert found["stopped"] == "settled"
    assert [step["margin"] / PS for step in steps] == pytest.approx([1, 2, 4, 8, 16, 32, 64, 128])

    # sum by hand at the third step: -50 + 4 + (100 + 400 / 4)
    assert steps[2]["sum"] == pytest.approx(154 * PS)
    assert steps[2]["restrained"] == pytest.approx(-46 * PS)
    print(f"settled after {len(steps)} margins, third sum {steps[2]['sum'] / PS:.1f} ps")


def test_sweep_settle_limit():
    # one doubling moves the result by just under and just over 1 ps
    def moving(move):
        def search_at(margin, steps):
            return {"value": 100 * PS - move * len(steps)}
        return search_at

    assert contour.sweep(moving(0.999 * PS), 0.0, 1 * PS, "case")["stopped"] == "settled"
    over = contour.sweep(moving(1.001 * PS), 0.0, 1 * PS, "case", doublings=3)
    assert over["stopped"] == "cap"
    print("a move of 0.999 ps settles, 1.001 ps goes on")


def test_sweep_cap():
    # a result that settles only at the tenth doubling, and one that would need an eleventh
    last = contour.sweep(falling(512 * PS, drop=4000e-12), 0.0, 1 * PS, "case")
    assert last["stopped"] == "settled" and len(last["steps"]) == 11
    capped = contour.sweep(falling(1024 * PS, drop=4000e-12), 0.0, 1 * PS, "case")
    assert capped["stopped"] == "cap" and len(capped["steps"]) == contour.DOUBLINGS + 1
    assert capped["steps"][-1]["margin"] == pytest.approx(1024 * PS)
    assert capped["moved"] == pytest.approx(4000 * PS / 512)
    print(f"capped after {len(capped['steps'])} margins, last move {capped['moved'] / PS:.3f} ps")


@pytest.mark.parametrize("bad", [None, {}, {"value": "12"}, {"value": float("nan")}, {"value": True}])
def test_sweep_garbled_or_missing_result(bad):
    with pytest.raises(contour.ContourError, match="case"):
        contour.sweep(lambda margin, steps: bad, 0.0, 1 * PS, "case")
    print(f"refused {bad!r}")


def sweeps_of(setup_sums, hold_sums):
    return {"setup": {"steps": [{"sum": value} for value in setup_sums]},
            "hold": {"steps": [{"sum": value} for value in hold_sums]}}


def test_least_step_both_orders():
    # the least sum in the Dependent-Setup sweep, then in the Dependent-Hold one, then reversed
    cases = [(sweeps_of([5, 3, 4], [6, 3.5, 7]), ("setup", 1)),
             (sweeps_of([6, 3.5, 7], [5, 3, 4]), ("hold", 1)),
             (sweeps_of([4, 3, 5], [7, 3.5, 6]), ("setup", 1)),
             (sweeps_of([9, 8, 7, 2], [1.5, 8]), ("hold", 0))]
    for sweeps, expected in cases:
        found = contour.least_step(sweeps)
        assert found == expected, "margin search kept a larger sum than the least"
        print(f"least sum at {found}")


@pytest.mark.parametrize("sweeps", [{}, {"setup": {"steps": []}},
                                    sweeps_of([1, "x"], [2]), {"setup": {"steps": [{}]}}])
def test_least_step_garbled(sweeps):
    with pytest.raises(contour.ContourError):
        contour.least_step(sweeps)


def test_warm_bracket():
    assert contour.warm_bracket([], 100 * PS) == (90 * PS, None)
    failing, passing = contour.warm_bracket([{"value": 300 * PS}, {"value": 280 * PS}], 100 * PS)
    assert passing == pytest.approx(280 * PS) and failing == pytest.approx(239 * PS)
    failing, _ = contour.warm_bracket([{"value": 300 * PS}, {"value": 120 * PS}], 100 * PS)
    assert failing == pytest.approx(90 * PS)


def hyperbola_points(parameters, differences, noise=0.0):
    """Contour points of a hyperbola in sum against difference, in seconds, both modes in turn."""
    points = []
    for index, difference in enumerate(differences):
        total = float(contour.sum_curve(parameters, difference))
        total += noise * (1 if index % 3 == 0 else -1 if index % 3 == 1 else 0)
        points.append({"setup": (total - difference) / 2 * PS, "hold": (total + difference) / 2 * PS,
                       "searched": "setup" if index % 2 else "hold"})
    return points


def span_of(points):
    return {edge: (min(point[edge] for point in points), max(point[edge] for point in points))
            for edge in contour.EDGES}


def least_by_grid(curve, low, high):
    """Least of a sum curve by a dense grid, for an answer found apart from the fit."""
    grid = numpy.arange(low, high, 0.001)
    values = curve(grid)
    index = int(numpy.argmin(values))
    return grid[index], values[index]


def test_fit_recovers_a_known_slope():
    parameters = (400.0, -300.0, 0.1, 30.0, 0.6)
    points = hyperbola_points(parameters, numpy.linspace(-420, -200, 14))
    found = contour.fit(points, span_of(points))
    difference, total = least_by_grid(lambda d: contour.sum_curve(parameters, d), -420, -200)
    assert found["sum"] / PS == pytest.approx(total, abs=0.01)
    assert found["hold"] / PS == pytest.approx((total + difference) / 2, abs=0.01)
    assert found["setup"] / PS == pytest.approx((total - difference) / 2, abs=0.01)
    print(f"slope -1 at setup {found['setup'] / PS:.2f} ps, hold {found['hold'] / PS:.2f} ps")


def test_fit_on_another_shape():
    # s = 100 + 1e6 / (h + 200)^2 ps, slope -1 where (h + 200)^3 = 2e6
    hold_at = (2e6) ** (1 / 3) - 200
    setup_at = 100 + 1e6 / (hold_at + 200) ** 2
    holds = numpy.linspace(-130, -10, 15)
    points = []
    for index, hold in enumerate(holds):
        noise = 0.1 * (1 if index % 2 else -1)
        points.append({"setup": (100 + 1e6 / (hold + 200) ** 2 + noise) * PS, "hold": hold * PS,
                       "searched": "setup"})
    found = contour.fit(points, span_of(points))
    print(f"fit {found['setup'] / PS:.2f}, {found['hold'] / PS:.2f} ps against "
          f"{setup_at:.2f}, {hold_at:.2f} ps, rms {found['rms'] / PS:.3f} ps")
    assert found["sum"] / PS == pytest.approx(setup_at + hold_at, abs=0.2)
    assert found["hold"] / PS == pytest.approx(hold_at, abs=2)
    assert found["flat_holds"][0] < found["hold"] < found["flat_holds"][1]


def test_fit_on_a_wide_window():
    # the same shape over a window four times as wide, where one hyperbola follows it only roughly
    hold_at = (2e6) ** (1 / 3) - 200
    setup_at = 100 + 1e6 / (hold_at + 200) ** 2
    points = []
    for index, hold in enumerate(numpy.linspace(-160, 250, 21)):
        noise = 0.1 * (1 if index % 2 else -1)
        points.append({"setup": (100 + 1e6 / (hold + 200) ** 2 + noise) * PS, "hold": hold * PS,
                       "searched": "setup"})
    found = contour.fit(points, span_of(points))
    print(f"window fit sum {found['window_sum'] / PS:.2f} ps (rms {found['window_rms'] / PS:.2f} ps), "
          f"local fit {found['setup'] / PS:.2f}, {found['hold'] / PS:.2f} ps, sum {found['sum'] / PS:.2f} ps "
          f"against {setup_at + hold_at:.2f} ps")
    assert found["points"] == 9
    assert found["sum"] / PS == pytest.approx(setup_at + hold_at, abs=0.2)
    assert found["hold"] / PS == pytest.approx(hold_at, abs=2)


def test_fit_refusals():
    parameters = (400.0, -300.0, 0.1, 30.0, 0.6)

    # five points, one short of the least count
    points = hyperbola_points(parameters, numpy.linspace(-420, -200, 5))
    with pytest.raises(contour.ContourError, match="at least 6"):
        contour.fit(points, span_of(points))
    six = hyperbola_points(parameters, numpy.linspace(-420, -200, 6))
    contour.fit(six, span_of(six))

    # every point on one side of the least
    points = hyperbola_points(parameters, numpy.linspace(-200, -100, 10))
    with pytest.raises(contour.ContourError, match="outside its points"):
        contour.fit(points, span_of(points))

    # a sum whose slope passes 1 in the window
    steep = (400.0, -300.0, 0.0, 30.0, 1.5)
    points = hyperbola_points(steep, numpy.linspace(-400, -200, 12))
    with pytest.raises(contour.ContourError, match="not monotonic"):
        contour.fit(points, span_of(points))

    # a garbled point
    points = hyperbola_points(parameters, numpy.linspace(-420, -200, 8))
    span = span_of(points)
    points[3]["hold"] = "x"
    with pytest.raises(contour.ContourError, match="not a number"):
        contour.fit(points, span)
    print("too few points, a least outside the points, a turning contour and a garbled point refused")


def test_monotonic_limit():
    # tilt 0 and slope K: the sum's slope at an offset t is K^2 t / sqrt(w^2 + K^2 t^2)
    parameters = (0.0, 0.0, 0.0, 10.0, 2.0)
    inside = 0.999
    offset = inside * 10.0 / (2.0 * math.sqrt(4.0 - inside ** 2))
    contour.monotonic(parameters, (-offset, offset))
    past = 1.001
    offset = past * 10.0 / (2.0 * math.sqrt(4.0 - past ** 2))
    with pytest.raises(contour.ContourError, match="not monotonic"):
        contour.monotonic(parameters, (-offset, offset))
    print("a sum slope of 0.999 passes, 1.001 is refused")


def test_window_at_the_first_step():
    # the least sum at the first margin: the window runs from that step to the next one only
    sweeps = {"setup": {"steps": [{"value": 300 * PS, "restrained": -59 * PS},
                                  {"value": 280 * PS, "restrained": -58 * PS}]}}
    span = contour.window(sweeps, ("setup", 0))
    assert span["hold"] == pytest.approx((-59 * PS, -58 * PS))
    assert span["setup"] == pytest.approx((280 * PS, 300 * PS))


def test_window_and_fill():
    sweeps = {"setup": {"steps": [{"value": 500 * PS, "restrained": -60 * PS},
                                  {"value": 430 * PS, "restrained": 0.0},
                                  {"value": 310 * PS, "restrained": 130 * PS}]},
              "hold": {"steps": [{"value": 400 * PS, "restrained": 110 * PS}]}}
    span = contour.window(sweeps, ("setup", 1))
    assert span["hold"] == pytest.approx((-60 * PS, 130 * PS))
    assert span["setup"] == pytest.approx((310 * PS, 500 * PS))
    targets = contour.fill_targets(span, count=3)
    assert [target["edge"] for target in targets] == ["setup"] * 3 + ["hold"] * 3
    assert targets[0]["restrained"] == pytest.approx(-12.5 * PS)
    assert targets[3]["restrained"] == pytest.approx(357.5 * PS)
    assert targets[3]["bracket"] == pytest.approx((-61 * PS, 131 * PS))

    # a window of one point spans nothing
    with pytest.raises(contour.ContourError, match="spans no"):
        contour.window({"setup": {"steps": [sweeps["setup"]["steps"][0]]}}, ("setup", 0))


def contour_delay(setup_at, hold_at):
    """Delay of a synthetic flop: 300 ps, pushed out past 10% where setup plus hold is short."""
    def delay(setup, hold, integrator):
        need = (setup - setup_at) * (hold - hold_at)
        if setup <= setup_at or hold <= hold_at:
            return None
        return 300e-12 * (1 + 0.1 * min(10.0, (100 * PS) ** 2 / need))
    return delay


def placement_for(probe):
    probe.configure(0.01e-9, 0.01e-9, "A", 2e-9)
    return modes.Placement(0.01e-9, 0.01e-9, "A", 1e-9, 1e-9, 300e-12, 0)


def test_contour_point_and_pair_check():
    # contour (s - 50)(h + 20) = (100 ps)^2, so at a hold of 80 ps the setup is 150 ps
    probe = FakeProbe(contour_delay(50 * PS, -20 * PS))
    placement = placement_for(probe)
    found = modes.contour_point(probe, placement, "setup", 80 * PS, (40 * PS, None), "case")
    assert 0 <= found["value"] - 150 * PS < 0.1 * PS
    assert found["relaxed_end"] >= placement.fixed

    # the pair passes and fails 3 ps short on either edge; a pair 3 ps long on setup is caught
    check = modes.pair_check(probe, placement, found["value"], 80 * PS, "setup", "case")
    assert check["passed"], check
    loose = modes.pair_check(probe, placement, found["value"] + 3.1 * PS, 80 * PS, "setup", "case")
    assert not loose["passed"] and loose["runs"]["setup_short"]["passed"]
    print(f"contour setup {found['value'] / PS:.2f} ps in {found['probes']} probes; pair check passes")


def test_contour_point_inside_the_limit():
    # with the hold edge at its limit no setup passes
    probe = FakeProbe(contour_delay(50 * PS, -20 * PS))
    placement = placement_for(probe)
    with pytest.raises(modes.ProbeError, match="relaxed"):
        modes.contour_point(probe, placement, "setup", -20 * PS, (40 * PS, None), "case")


def test_a_flat_least_is_fitted_within_the_evaluation_budget(monkeypatch):
    # dfbbn_1's contour at tt, where the 9 points nearest the least sum lie within 2 ps of it
    import json
    from pathlib import Path

    case = json.loads((Path(__file__).parent / "cases" / "contour" / "dfbbn_1_tt_D_A.json").read_text())
    sweeps, fills = case["sweeps"], case["fill"]
    span = contour.window(sweeps, contour.least_step(sweeps))
    targets = contour.fill_targets(span)
    points = [contour.point_of(edge, step) for edge in contour.EDGES for step in sweeps[edge]["steps"]]
    points += [contour.point_of(target["edge"], fill) for target, fill in zip(targets, fills)]
    measured = min(point["setup"] + point["hold"] for point in points)

    found = contour.fit(points, span)
    print(f"fitted least sum {found['sum'] * 1e12:.3f} ps, least measured {measured * 1e12:.3f} ps, "
          f"setup {found['setup'] * 1e12:.2f} ps, hold {found['hold'] * 1e12:.2f} ps")
    # the measured points lie up to the 0.1 ps search tolerance beyond the contour
    assert measured - 0.3e-12 < found["sum"] <= measured
    assert span["setup"][0] <= found["setup"] <= span["setup"][1]

    # the solver's own budget of 500 evaluations stops short here
    monkeypatch.setattr(contour, "FIT_EVALUATIONS", 500)
    with pytest.raises(contour.ContourError, match="did not converge"):
        contour.fit(points, span)

"""Margin sweeps and the least setup plus hold sum."""

import math

import numpy
from scipy.optimize import least_squares

MARGIN_PER_RAMP = 1e-3
MARGIN_LEAST = 1e-12
DOUBLINGS = 10
SETTLED = 1e-12
FILL = 7
FIT_LEAST_POINTS = 6
FIT_LOCAL_POINTS = 9
FLAT = 1e-12
PAIR_SHORT = 3e-12
EDGES = ("setup", "hold")
MODE_NAMES = {"setup": "Dependent-Setup", "hold": "Dependent-Hold"}

# starting shapes of the fit, as the slope K of the asymptotes in sum against difference
FIT_STARTS = (0.3, 0.6, 0.9)

# Evaluations of each fit. Near a flat least the five parameters trade off against each other, and
# the solver's own default of 500 stopped short on 9 points of dfbbn_1 whose sums lie within 2 ps.
FIT_EVALUATIONS = 5000


class ContourError(Exception):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ContourError(f"{what} is {value!r}, not a number")
    return float(value)


def other(edge):
    if edge not in EDGES:
        raise ContourError(f"unknown edge {edge!r}")
    return "hold" if edge == "setup" else "setup"


def first_margin(electrical, data_transition):
    """1 ps per ns of the full data ramp, and at least 1 ps."""
    ramp = max(electrical.full_ramp(data_transition, edge) for edge in ("rise", "fall"))
    return max(MARGIN_LEAST, MARGIN_PER_RAMP * ramp)


def sweep(search_at, independent, first, where, doublings=DOUBLINGS, settled=SETTLED):
    """Dependent results with the restrained edge at its independent value plus a margin that starts
    at first and doubles until one doubling moves the result by less than settled.

    search_at(margin, steps) returns the search at one margin, as a mapping with its value. A sweep
    that runs out of doublings stops at its cap and says so.
    """
    first = number(first, f"{where}: the first margin")
    independent = number(independent, f"{where}: the independent value of the restrained edge")
    if not first > 0:
        raise ContourError(f"{where}: the first margin {first * 1e12:g} ps is not positive")
    steps = []
    for doubling in range(doublings + 1):
        margin = first * 2 ** doubling
        found = search_at(margin, steps)
        if not isinstance(found, dict) or "value" not in found:
            raise ContourError(f"{where}: the search at a margin of {margin * 1e12:.2f} ps gave "
                               f"{found!r}, not a result")
        value = number(found["value"], f"{where}: the result at a margin of {margin * 1e12:.2f} ps")
        restrained = independent + margin
        steps.append({**found, "margin": margin, "restrained": restrained, "value": value,
                      "sum": restrained + value})
        if doubling and abs(value - steps[-2]["value"]) < settled:
            return {"first": first, "steps": steps, "stopped": "settled",
                    "moved": abs(value - steps[-2]["value"])}
    moved = abs(steps[-1]["value"] - steps[-2]["value"]) if len(steps) > 1 else None
    return {"first": first, "steps": steps, "stopped": "cap", "moved": moved}


def warm_bracket(steps, independent, end_guess=None):
    """Failing and passing guesses of the next doubling step from the steps before it.

    The result falls as the margin grows, so the last result passes again, and the next one is
    guessed to fall by at most twice the last fall.
    """
    floor = independent - 10e-12
    if not steps:
        return floor, end_guess
    last = steps[-1]["value"]
    if len(steps) == 1:
        return min(floor, last - 1e-12), last
    fall = max(abs(steps[-2]["value"] - last), 1e-12)
    return min(max(floor, last - 2 * fall - 1e-12), last - 1e-12), last


def least_step(sweeps):
    """The searched edge and index of the doubling step with the least setup plus hold sum."""
    if not isinstance(sweeps, dict) or not sweeps:
        raise ContourError("no margin sweep to compare")
    least = None
    for edge, found in sweeps.items():
        steps = found.get("steps") if isinstance(found, dict) else None
        if not steps:
            raise ContourError(f"the {MODE_NAMES.get(edge, edge)} sweep has no step")
        for index, step in enumerate(steps):
            total = number(step.get("sum") if isinstance(step, dict) else None,
                           f"the sum of step {index} of the {MODE_NAMES.get(edge, edge)} sweep")
            if least is None or total < least[0]:
                least = (total, edge, index)
    return least[1], least[2]


def point_of(edge, step):
    """Setup and hold of one contour search, from its searched edge."""
    value = number(step.get("value"), "a contour value")
    restrained = number(step.get("restrained"), "a contour restrained edge")
    setup, hold = (value, restrained) if edge == "setup" else (restrained, value)
    return {"setup": setup, "hold": hold, "searched": edge}


def window(sweeps, least):
    """Setup and hold ranges of the contour between the neighbours of the least-sum step."""
    edge, index = least
    steps = sweeps[edge]["steps"]
    lower = point_of(edge, steps[max(index - 1, 0)])
    upper = point_of(edge, steps[min(index + 1, len(steps) - 1)])
    span = {name: (min(lower[name], upper[name]), max(lower[name], upper[name])) for name in EDGES}
    for name in EDGES:
        if not span[name][1] > span[name][0]:
            raise ContourError(f"the contour between the neighbours of the least-sum step spans no "
                               f"{name} ({span[name][0] * 1e12:.2f} ps)")
    return span


def fill_targets(span, count=FILL):
    """Restrained edges of the searches that fill the window, evenly in both modes.

    Each search is bracketed by the window's range of its own edge.
    """
    targets = []
    for edge in EDGES:
        low, high = span[other(edge)]
        for step in range(1, count + 1):
            targets.append({"edge": edge, "restrained": low + step * (high - low) / (count + 1),
                            "bracket": (span[edge][0] - 1e-12, span[edge][1] + 1e-12)})
    return targets


def inside(point, span):
    return all(span[name][0] - 1e-15 <= number(point.get(name), f"a contour {name}") <= span[name][1] + 1e-15
               for name in EDGES)


def sum_curve(parameters, difference):
    """Setup plus hold against hold minus setup: a hyperbola with asymptote slopes a - K and a + K."""
    level, centre, tilt, width, slope = parameters
    offset = difference - centre
    return level + tilt * offset + numpy.sqrt(width ** 2 + slope ** 2 * offset ** 2)


def sum_slope(parameters, difference):
    _, centre, tilt, width, slope = parameters
    offset = difference - centre
    return tilt + slope ** 2 * offset / numpy.sqrt(width ** 2 + slope ** 2 * offset ** 2)


def monotonic(parameters, differences):
    """Refuse a fitted sum whose slope reaches 1 in size, where the contour would turn."""
    for difference in differences:
        slope = float(sum_slope(parameters, difference))
        if not abs(slope) < 1:
            raise ContourError(f"the fitted contour is not monotonic in the window (slope of the sum "
                               f"{slope:.4f} at a difference of {difference:.1f} ps)")


def fit_curve(setup, hold):
    """Least-squares hyperbola of the sum against the difference, from several starts; in ps."""
    difference, total = hold - setup, hold + setup
    least = int(numpy.argmin(total))
    spread = max(float(numpy.ptp(total)), 1.0)
    best = None
    for slope in FIT_STARTS:
        start = [total[least] - spread, difference[least], 0.0, spread, slope]
        found = least_squares(lambda parameters: sum_curve(parameters, difference) - total, start,
                              max_nfev=FIT_EVALUATIONS)
        if found.success and (best is None or found.cost < best.cost):
            best = found
    if best is None:
        raise ContourError("the contour fit did not converge")
    level, centre, tilt, width, slope = best.x
    parameters = (float(level), float(centre), float(tilt), abs(float(width)), abs(float(slope)))
    if not parameters[4] > abs(parameters[2]):
        raise ContourError(f"the fitted sum has no least (tilt {parameters[2]:.3f}, slope {parameters[4]:.3f})")
    residual = total - sum_curve(parameters, difference)
    return parameters, float(numpy.sqrt(numpy.mean(residual ** 2)))


def least_of_curve(parameters, difference, where):
    """Difference and sum at the least of a fitted curve, which must lie among the points."""
    level, centre, tilt, width, slope = parameters
    depth = math.sqrt(slope ** 2 - tilt ** 2)
    at = centre - tilt * width / (slope * depth)
    if not difference.min() <= at <= difference.max():
        raise ContourError(f"the least of the {where} fit lies at a difference of {at:.1f} ps, outside "
                           f"its points ({difference.min():.1f} to {difference.max():.1f} ps)")
    return at, level + width * depth / slope


def fit(points, span, flat=FLAT, local=FIT_LOCAL_POINTS):
    """Least setup plus hold sum of the contour, where a fitted curve has slope -1.

    The fit works on the sum against the difference of hold and setup, in which slope -1 of the
    contour is the least of the curve. The curve is a hyperbola, convex everywhere. It is fitted
    first over the whole window, which must hold no turn of the contour, and then again over the
    points nearest that first least, because one hyperbola follows a wide window only roughly.
    """
    chosen = [point for point in points if inside(point, span)]
    if len(chosen) < FIT_LEAST_POINTS:
        raise ContourError(f"{len(chosen)} contour points lie in the window, at least "
                           f"{FIT_LEAST_POINTS} are needed for the fit")

    # over the window, in ps
    setup = numpy.array([number(point["setup"], "a contour setup") for point in chosen]) * 1e12
    hold = numpy.array([number(point["hold"], "a contour hold") for point in chosen]) * 1e12
    window_parameters, window_rms = fit_curve(setup, hold)
    monotonic(window_parameters, (span["hold"][0] * 1e12 - span["setup"][1] * 1e12,
                                  span["hold"][1] * 1e12 - span["setup"][0] * 1e12))
    first, window_sum = least_of_curve(window_parameters, hold - setup, "window")

    # again over the points nearest the first least
    nearest = numpy.argsort(numpy.abs((hold - setup) - first), kind="stable")[:max(local, FIT_LEAST_POINTS)]
    setup, hold = setup[nearest], hold[nearest]
    parameters, rms = fit_curve(setup, hold)
    difference = hold - setup
    monotonic(parameters, (difference.min(), difference.max()))
    at, least_sum = least_of_curve(parameters, difference, "local")

    # span of differences where the sum stays within flat of its least
    level, centre, tilt, width, slope = parameters
    rise = least_sum + flat * 1e12 - level
    a, b, c = slope ** 2 - tilt ** 2, 2 * tilt * rise, width ** 2 - rise ** 2
    root = math.sqrt(b * b - 4 * a * c)
    offsets = sorted(((-b - root) / (2 * a), (-b + root) / (2 * a)))
    flat_holds = [(least_sum + flat * 1e12 + centre + offset) / 2 for offset in offsets]

    return {"setup": (least_sum - at) / 2 * 1e-12, "hold": (least_sum + at) / 2 * 1e-12,
            "sum": least_sum * 1e-12, "points": len(nearest), "rms": rms * 1e-12,
            "parameters": list(parameters), "window_points": len(chosen), "window_rms": window_rms * 1e-12,
            "window_sum": window_sum * 1e-12, "window_parameters": list(window_parameters),
            "flat": flat, "flat_holds": [float(value) * 1e-12 for value in flat_holds]}

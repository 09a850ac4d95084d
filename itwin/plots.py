"""Plots of the study point."""

import os
from pathlib import Path

# keep matplotlib's configuration and font cache in build/, unless the caller has chosen a folder
os.environ.setdefault("MPLCONFIGDIR", str(Path("build/matplotlib").resolve()))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

from itwin import contour  # noqa: E402

PS = 1e-12
COLOURS = {"setup": "tab:blue", "hold": "tab:orange"}

# no version or date in the file, so that the same data gives the same bytes
METADATA = {"Software": None}


def sums_plot(margins, title, path):
    """Setup plus hold sum against margin in both modes, as Figures 9 and 10 of the paper."""
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    for edge in contour.EDGES:
        steps = margins["sweeps"][edge]["steps"]
        axes.plot([step["margin"] / PS for step in steps], [step["sum"] / PS for step in steps],
                  "o-", color=COLOURS[edge], label=contour.MODE_NAMES[edge])
    least_edge, index = margins["least"]["edge"], margins["least"]["index"]
    least = margins["sweeps"][least_edge]["steps"][index]
    axes.plot([least["margin"] / PS], [least["sum"] / PS], "s", color="black", fillstyle="none",
              markersize=11, label="least sum of the steps")
    axes.axhline(margins["pair"]["sum"] / PS, color="grey", linestyle="--", label="least-sum pair")
    axes.set_xscale("log", base=2)
    axes.set_xlabel("margin (ps)")
    axes.set_ylabel("setup + hold (ps)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA)
    pyplot.close(figure)


def contour_plot(margins, kit_pair, dependent, title, path):
    """The traced contour, its fit around the least sum, the pair, the plain dependent values and
    the kit's pair."""
    figure, axes = pyplot.subplots(figsize=(6.4, 4.8), dpi=80)
    for edge in contour.EDGES:
        steps = margins["sweeps"][edge]["steps"]
        points = [contour.point_of(edge, step) for step in steps]
        axes.plot([point["hold"] / PS for point in points], [point["setup"] / PS for point in points],
                  "o", color=COLOURS[edge], label=f"{contour.MODE_NAMES[edge]} sweep")
    fills = [contour.point_of(entry["edge"], entry) for entry in margins["fill"]]
    axes.plot([point["hold"] / PS for point in fills], [point["setup"] / PS for point in fills],
              ".", color="tab:green", label="contour around the least sum")

    # fitted curve over the window, from the sum against the difference
    fitted, span = margins["fit"], margins["window"]
    low = (span["hold"][0] - span["setup"][1]) / PS
    high = (span["hold"][1] - span["setup"][0]) / PS
    difference = numpy.linspace(low, high, 200)
    total = contour.sum_curve(fitted["parameters"], difference)
    holds, setups = (total + difference) / 2, (total - difference) / 2
    shown = ((holds >= span["hold"][0] / PS) & (holds <= span["hold"][1] / PS)
             & (setups >= span["setup"][0] / PS) & (setups <= span["setup"][1] / PS))
    axes.plot(holds[shown], setups[shown], "-", color="black", linewidth=1, label="fit")

    pair = margins["pair"]
    axes.plot([pair["hold"] / PS], [pair["setup"] / PS], "*", color="red", markersize=13,
              label=f"least-sum pair, sum {pair['sum'] / PS:.1f} ps")
    independent = margins["independent"]
    axes.axhline(independent["setup"] / PS, color="tab:blue", linestyle=":", label="independent setup")
    axes.axvline(independent["hold"] / PS, color="tab:orange", linestyle=":", label="independent hold")
    if dependent:
        axes.plot([point["hold"] / PS for point in dependent], [point["setup"] / PS for point in dependent],
                  "x", color="grey", label="dependent, own reference")
    if kit_pair is not None:
        axes.plot([kit_pair["hold"] / PS], [kit_pair["setup"] / PS], "D", color="purple",
                  label=f"kit pair, sum {(kit_pair['hold'] + kit_pair['setup']) / PS:.1f} ps")
    axes.set_xlabel("hold skew (ps)")
    axes.set_ylabel("setup skew (ps)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA)
    pyplot.close(figure)


def errors_plot(bins, errors, title, path):
    """Histogram of the signed errors of one kit table, stacked by flag."""
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    edges = [row["from"] / PS for row in bins]
    width = (bins[0]["to"] - bins[0]["from"]) / PS
    bottom = numpy.zeros(len(bins))
    for verdict, colour, label in (("optimistic", "tab:red", "optimistic"), ("agrees", "tab:grey", "agrees"),
                                   ("history-dependent", "tab:orange", "history-dependent"),
                                   ("pessimistic", "tab:blue", "pessimistic")):
        counts = numpy.array([row["counts"][verdict] for row in bins])

        # leave the legend of a table without a history band as it was
        if verdict == "history-dependent" and not counts.any():
            continue
        axes.bar(edges, counts, width=width, bottom=bottom, align="edge", color=colour, edgecolor="black",
                 linewidth=0.5, label=label)
        bottom += counts
    for limit in (-3, 3):
        axes.axvline(limit, color="black", linestyle=":", linewidth=1)
    axes.plot([error / PS for error in errors], [0] * len(errors), "|", color="black", markersize=12)
    axes.set_ylim(0, bottom.max() + 1)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("kit minus independent value (ps), dotted at 3 ps, the threshold up to 60 ps")
    axes.set_ylabel("entries")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA)
    pyplot.close(figure)

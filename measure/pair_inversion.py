"""gm/Id against drain current of one input pair unit, from the stb bench's gmid.dat at each corner.

    python3 -m measure.pair_inversion CORNER=FOLDER ... [--plot PNG]

Prints a table of the unit's gm/Id at its operating point and at each decade of current, its
largest gm/Id down to 10 pA, and how far the current density would have to fall for the
operating point to reach 0.8 of that largest figure.
"""

import argparse
import os
import sys

import numpy as np

from .stb import PLATEAU_FLOOR, inversion
from .waveform import MeasurementError, labelled, locate, read_table, trace

DECADES = (1e-6, 1e-7, 1e-8, 1e-9, 1e-10)
TARGET = 0.8


def curve(folder):
    path = locate(os.path.join(folder, "gmid.dat")) if os.path.isdir(folder) else locate(folder)
    table = read_table(path)
    current = np.abs(trace(table, "pair_id", path))
    ratio = trace(table, "pair_gm", path) / np.maximum(current, 1e-30)
    return current, ratio, inversion(table, path)


def density_cut(current, ratio, peak):
    """The operating current over the highest current at which gm/Id reaches TARGET of its
    peak, or infinity when it never does above the floor."""
    reached = np.flatnonzero((ratio >= TARGET * peak) & (current >= PLATEAU_FLOOR))
    if reached.size == 0:
        return float("inf")
    return float(current[0] / current[reached[0]])


def record(runs):
    heading = (["corner", "id_op_ua", "gm_id_op"] + [f"at_{value:.0e}A" for value in DECADES]
               + ["peak", "peak_at_na", "ratio", "cut_for_0.8"])
    rows = [heading]
    for corner, folder in runs:
        current, ratio, values = curve(folder)
        order = np.argsort(current)
        at = [np.interp(np.log(level), np.log(current[order]), ratio[order])
              if current[-1] <= level <= current[0] else float("nan") for level in DECADES]
        cut = density_cut(current, ratio, values["pair_gm_over_id_peak"])
        rows.append([corner, f"{current[0] * 1e6:.4g}", f"{ratio[0]:.4g}"]
                    + [f"{value:.4g}" for value in at]
                    + [f"{values['pair_gm_over_id_peak']:.4g}", f"{values['pair_peak_id_na']:.3g}",
                       f"{values['pair_wi_ratio']:.3f}",
                       "none" if np.isinf(cut) else f"{cut:.3g}"])
    widths = [max(len(row[column]) for row in rows) + 2 for column in range(len(heading))]
    return "\n".join("".join(f"{cell:>{width}}" for cell, width in zip(row, widths))
                     for row in rows)


def plot(png, runs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, folder in runs:
        current, ratio, _ = curve(folder)
        kept = current >= PLATEAU_FLOOR
        line, = axes.semilogx(current[kept], ratio[kept], linewidth=1.0, label=corner)
        axes.plot(current[0], ratio[0], "o", color=line.get_color(), markersize=5)
    axes.set_xlabel("drain current of one pair unit (A)")
    axes.set_ylabel("gm/Id (1/V)")
    axes.set_title("input pair unit (w = 25 um, l = 2 um) at its own VSD, dot at the operating point",
                   fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pair_inversion")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    parser.add_argument("--plot", metavar="PNG")
    args = parser.parse_args(argv)
    try:
        runs = labelled(args.runs)
        if args.plot:
            plot(args.plot, runs)
        else:
            print(record(runs))
    except MeasurementError as error:
        print(f"measure.pair_inversion: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

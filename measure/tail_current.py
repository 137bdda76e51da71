"""The model's settling time against I_M/S, from the model bench's im_sweep.dat tables.

    python3 -m measure.tail_current CORNER=FOLDER ...
    python3 -m measure.tail_current --plot PNG RECORD

The first form prints the record's table and its summary. The second plots a record's table.
With S and C_K fixed the model's dynamics change with I_M/S alone, at the corner's own A0,
omega_T and tau2.
"""

import argparse
import os
import sys

import numpy as np

from .waveform import MeasurementError, labelled, read_table, trace

SWEEP_FROM = 0.03
SWEEP_TO = 0.6
SWEEP_POINTS = 17

# the knee is the least I_M/S that settles within this share of the sweep's best time
KNEE_WITHIN = 0.10

# today's point is near the knee within this factor either side
NEAR = 1.25

HEADINGS = ("corner", "im_over_s_v", "im_ua", "t_model_us", "mark")


def knee(ratios, times, within=KNEE_WITHIN):
    """The least I_M/S whose settling time is within `within` of the least settling time."""
    ratios = np.asarray(ratios, dtype=float)
    times = np.asarray(times, dtype=float)
    if ratios.size == 0 or ratios.size != times.size:
        raise MeasurementError("knee: the sweep is empty or its columns differ in length")
    if not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise MeasurementError("knee: a settling time is not a positive number")
    close = times <= (1 + within) * times.min()
    return float(ratios[close].min())


def corner_rows(folder):
    path = os.path.join(folder, "im_sweep.dat")
    table = read_table(path)
    ratios = trace(table, "im_over_s_v", path)
    order = np.argsort(ratios)
    columns = {name: trace(table, name, path)[order]
               for name in ("im_over_s_v", "im_ua", "t_model_us", "today")}
    if columns["today"].sum() != 1:
        raise MeasurementError(f"{path}: exactly one row must be today's point")
    return columns


def placement(today, knee_ratio):
    share = today / knee_ratio
    if share > NEAR:
        return f"above the knee, {share:.2f} times its I_M/S"
    if share < 1 / NEAR:
        return f"below the knee, {share:.2f} times its I_M/S, where slewing sets the time"
    return f"near the knee ({share:.2f} times its I_M/S)"


def record(runs):
    lines = ["  ".join(f"{heading:>12}" for heading in HEADINGS)]
    summary = []
    for corner, folder in runs:
        columns = corner_rows(folder)
        ratios, times = columns["im_over_s_v"], columns["t_model_us"]
        knee_ratio = knee(ratios, times)
        for index, ratio in enumerate(ratios):
            marks = [mark for mark, wanted in (("today", columns["today"][index] == 1),
                                                ("knee", ratio == knee_ratio)) if wanted]
            cells = (corner, f"{ratio:.4g}", f"{columns['im_ua'][index]:.4g}",
                     f"{times[index]:.4g}", ",".join(marks) or "-")
            lines.append("  ".join(f"{cell:>12}" for cell in cells))
        today = int(np.flatnonzero(columns["today"] == 1)[0])
        best = int(np.argmin(times))
        summary.append(
            f"At {corner} today's I_M/S is {ratios[today]:.3g} V and settles in "
            f"{times[today]:.3g} us. The knee is at {knee_ratio:.3g} V "
            f"({times[ratios == knee_ratio][0]:.3g} us) and the sweep's best is "
            f"{times[best]:.3g} us at {ratios[best]:.3g} V, so today's point lies "
            f"{placement(ratios[today], knee_ratio)}. The sweep's last step shortens the "
            f"time by {100 * (1 - times[-1] / times[-2]):.2g}%.")
    return "\n".join(lines + [""] + summary)


def read_record(path):
    """{corner: (ratios, times, today's index, knee's index)} from a record's table."""
    try:
        with open(path) as handle:
            text = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    rows = {}
    inside = False
    for number, line in enumerate(text, start=1):
        fields = line.split()
        if fields[:len(HEADINGS)] == list(HEADINGS):
            inside = True
            continue
        if not inside:
            continue
        if len(fields) != len(HEADINGS):
            break
        try:
            ratio, _, time = (float(field) for field in fields[1:4])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number ({error})") from error
        rows.setdefault(fields[0], []).append((ratio, time, fields[4].split(",")))
    if not rows:
        raise MeasurementError(f"{path}: no table headed {' '.join(HEADINGS)}")
    curves = {}
    for corner, points in rows.items():
        marks = [point[2] for point in points]
        today = [index for index, mark in enumerate(marks) if "today" in mark]
        knees = [index for index, mark in enumerate(marks) if "knee" in mark]
        if len(today) != 1 or len(knees) != 1:
            raise MeasurementError(f"{path}: {corner} needs one today row and one knee row")
        curves[corner] = (np.array([point[0] for point in points]),
                          np.array([point[1] for point in points]), today[0], knees[0])
    return curves


def plot(png, record_path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from .plot import finish

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, (ratios, times, today, knee_index) in read_record(record_path).items():
        line, = axes.semilogx(ratios, times, "-", marker=".", linewidth=1.0, label=corner)
        axes.plot(ratios[today], times[today], "o", color=line.get_color(), fillstyle="none",
                  markersize=9)
        axes.axvline(ratios[knee_index], color=line.get_color(), linewidth=0.8, linestyle=":")
    axes.plot([], [], "ko", fillstyle="none", label="today's tail current")
    axes.plot([], [], "k:", linewidth=0.8, label="knee (within 10% of the best)")
    ticks = [0.03, 0.05, 0.1, 0.2, 0.3, 0.6]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("I_M / S (V)")
    axes.set_ylabel("0.1% settling from release (us)")
    finish(figure, axes, png, title)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tail_current")
    parser.add_argument("inputs", nargs="+", metavar="CORNER=FOLDER or RECORD")
    parser.add_argument("--plot", metavar="PNG")
    parser.add_argument("--title", default="model alone, I_M swept at fixed S and C_K")
    args = parser.parse_args(argv)
    try:
        if args.plot:
            if len(args.inputs) != 1:
                raise MeasurementError("--plot takes one record")
            plot(args.plot, args.inputs[0], args.title)
            return 0
        print(record(labelled(args.inputs)))
    except MeasurementError as error:
        print(f"measure.tail_current: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

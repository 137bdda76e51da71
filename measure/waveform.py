"""Reading ngspice wrdata tables."""

import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path):
    """Return {name: column} from a wrdata file written with wr_vecnames and wr_singlescale.

    Lines starting with '#' are comments. The first other line names the columns.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasurementError(
            f"{path}: not a text table (byte {error.start} is not UTF-8)") from error

    rows = []
    names = None
    for number, line in enumerate(lines, start=1):
        if "\0" in line:
            raise MeasurementError(f"{path}:{number}: not a text table (NUL byte)")
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if names is None:
            names = fields
            if len(set(names)) != len(names):
                raise MeasurementError(f"{path}:{number}: repeated column name")
            continue
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number ({error})") from error

    if names is None:
        raise MeasurementError(f"{path}: empty file")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def trace(table, name, path="table"):
    """One column, by name, or a clear error naming what is there."""
    if name not in table:
        raise MeasurementError(
            f"{path}: no trace {name!r} (traces: {', '.join(sorted(table))})")
    return table[name]


def crossing(time, values, level, rising=True, after=None, name=None):
    """First time after `after` that values cross level in the given sense.

    name is the trace's, for the error when there is no such crossing.
    """
    above = values >= level if rising else values <= level
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        if above[index] and not above[index - 1]:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = time[index - 1], time[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    sense = "rising" if rising else "falling"
    where = f" of {name}" if name else ""
    since = "" if after is None else f" after {after:g} s"
    raise MeasurementError(f"no {sense} crossing{where} through {level:g}{since}")


def locate(name):
    """The file as named, or in signoff's run folder (SIGNOFF_DIR)."""
    if os.path.exists(name):
        return name
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and os.path.exists(os.path.join(folder, name)):
        return os.path.join(folder, name)
    raise MeasurementError(f"{name}: no such file here or in SIGNOFF_DIR")


def labelled(items):
    """(label, folder) pairs from LABEL=FOLDER arguments."""
    runs = []
    for item in items:
        label, separator, folder = item.partition("=")
        if not separator or not label or not folder:
            raise MeasurementError(f"{item}: expected LABEL=FOLDER")
        runs.append((label, folder))
    return runs


def print_figures(program, values):
    """Print name = value lines; a figure that is not finite is an error and prints nothing more."""
    for name, value in values.items():
        if not np.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0

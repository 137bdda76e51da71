"""Closed-loop poles of stb responses at every fit order, for the damping record.

    python3 -m measure.stb_poles CORNER=FILE [CORNER=FILE ...] [--fmax HZ]

Each FILE is the stb.dat of one corner, as the stb testbench writes it.
"""

import argparse
import sys

import numpy as np

from .poles import cancel_doublets, dominant_pair, fit_rational
from .waveform import MeasurementError, read_table, trace

ORDERS = ((2, 0), (3, 0), (3, 1), (4, 1), (4, 2), (5, 2), (5, 3), (6, 3), (6, 4))


def fits(frequency, response, orders=ORDERS):
    """One row for each (poles, zeros) order: the rms error, the poles and zeros left once
    doublets are cancelled, the cancelled count, and the dominant pair's (omega_k, zeta) or None."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    rows = []
    for poles, zeros in orders:
        numerator, denominator, rms = fit_rational(omega, response, poles, zeros)
        raw = np.roots(denominator[::-1])
        raw_zeros = np.roots(numerator[::-1])
        kept = cancel_doublets(raw, raw_zeros)
        kept_zeros = cancel_doublets(raw_zeros, raw)
        kept = np.array(sorted(kept, key=abs))
        kept_zeros = np.array(sorted(kept_zeros, key=abs))
        try:
            pair = dominant_pair(kept)
        except MeasurementError:
            pair = None
        rows.append({"order": (poles, zeros), "rms": rms, "poles": kept, "zeros": kept_zeros,
                     "cancelled": raw.size - kept.size, "pair": pair})
    return rows


def pole_text(pole):
    hertz = pole / (2 * np.pi)
    if abs(hertz.imag) <= 1e-6 * abs(hertz):
        return f"{hertz.real * 1e-6:.4g}"
    return f"{hertz.real * 1e-6:.4g}{hertz.imag * 1e-6:+.4g}j"


def report(corner, rows):
    lines = [f"corner {corner}",
             "  order  rms_pct  cancelled  damping  pair_mhz  poles_mhz (real part, imaginary part)",
             f"{'and below them':>54}  zeros_mhz"]
    for row in rows:
        poles, zeros = row["order"]
        if row["pair"] is None:
            damping, pair = "none", "none"
        else:
            damping = f"{row['pair'][1]:.3f}"
            pair = f"{row['pair'][0] / (2 * np.pi) * 1e-6:.3g}"
        unstable = " right-half-plane" if np.any(row["poles"].real >= 0) else ""
        lines.append(f"  ({poles},{zeros})  {row['rms'] * 100:7.3g}  {row['cancelled']:9d}"
                     f"  {damping:>7}  {pair:>8}  "
                     + " ".join(pole_text(pole) for pole in row["poles"]) + unstable)
        if row["zeros"].size:
            lines.append(f"{'zeros_mhz':>54}  " + " ".join(pole_text(zero) for zero in row["zeros"]))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stb_poles")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FILE")
    parser.add_argument("--fmax", type=float, default=200e6)
    args = parser.parse_args(argv)
    try:
        for run in args.runs:
            corner, separator, path = run.partition("=")
            if not separator or not corner or not path:
                raise MeasurementError(f"{run}: expected CORNER=FILE")
            table = read_table(path)
            frequency = trace(table, "frequency", path)
            response = trace(table, "re", path) + 1j * trace(table, "im", path)
            band = frequency <= args.fmax
            print(report(corner, fits(frequency[band], response[band])))
    except MeasurementError as error:
        print(f"measure.stb_poles: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Loop figures from the stb testbench's tables.

    python3 -m measure.stb FILE [--fmax HZ]

FILE holds frequency and the real and imaginary parts of v(vout)/v(inp), the transfer from
the amplifier's own non-inverting input, so the pole of the reference's source impedance
with the input capacitance is left out. loop.dat (loop gain in dB and degrees) and gmid.dat
(a pair unit's drain current and gm, its gate swept from the operating point until it is off)
are read from the same folder.
"""

import argparse
import os
import sys

import numpy as np

from .poles import fit_dominant_pair
from .waveform import MeasurementError, locate, print_figures, read_table, trace

# weak inversion's plateau is taken down to this drain current
PLATEAU_FLOOR = 10e-12


def damping(table, path, fmax):
    frequency = trace(table, "frequency", path)
    response = trace(table, "re", path) + 1j * trace(table, "im", path)
    band = frequency <= fmax
    omega_k, zeta, _, rms = fit_dominant_pair(frequency[band], response[band])
    return {"damping": zeta, "pair_mhz": omega_k / (2 * np.pi) * 1e-6,
            "pair_fit_rms_pct": rms * 100}


def gain_margin(table, path):
    """Loop gain below 0 dB where the phase first falls through -180 degrees.

    The phase need not reach -180 degrees in the sweep (a large feed-forward capacitance keeps
    it above), and then there is no gain margin to print and f180_found is 0.
    """
    frequency = trace(table, "frequency", path)
    gain_db = trace(table, "loop_db", path)
    phase = trace(table, "loop_deg", path)
    below = np.flatnonzero((phase[1:] <= -180) & (phase[:-1] > -180))
    if below.size == 0:
        return {"f180_found": 0.0}
    k = below[0] + 1
    share = (-180 - phase[k - 1]) / (phase[k] - phase[k - 1])
    log_f = np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])
    gain = gain_db[k - 1] + share * (gain_db[k] - gain_db[k - 1])
    return {"f180_found": 1.0, "f180_mhz": float(np.exp(log_f)) * 1e-6, "gm_db": float(-gain)}


def inversion(table, path, floor=PLATEAU_FLOOR):
    """The pair unit's gm/Id at its operating point (the sweep's first point) over the largest
    gm/Id the same unit reaches at any current down to floor."""
    current = np.abs(trace(table, "pair_id", path))
    gm = trace(table, "pair_gm", path)
    if current[0] < floor:
        raise MeasurementError(f"{path}: the operating point carries less than {floor:g} A")
    if current.min() >= floor:
        raise MeasurementError(f"{path}: the sweep stops above {floor:g} A, short of the plateau")
    if np.any(np.diff(current) > 0):
        raise MeasurementError(f"{path}: the drain current rises along the sweep")
    ratio = gm / np.maximum(current, 1e-30)
    kept = current >= floor
    peak = int(np.argmax(np.where(kept, ratio, -np.inf)))
    return {"pair_wi_ratio": float(ratio[0] / ratio[peak]),
            "pair_gm_over_id_peak": float(ratio[peak]),
            "pair_peak_id_na": float(current[peak]) * 1e9}


def figures(path, fmax):
    folder = os.path.dirname(path)
    values = damping(read_table(path), path, fmax)
    for name, measure in (("loop.dat", gain_margin), ("gmid.dat", inversion)):
        other = os.path.join(folder, name)
        values.update(measure(read_table(other), other))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stb")
    parser.add_argument("file")
    parser.add_argument("--fmax", type=float, default=200e6)
    args = parser.parse_args(argv)
    try:
        values = figures(locate(args.file), args.fmax)
    except MeasurementError as error:
        print(f"measure.stb: {error}", file=sys.stderr)
        return 1
    return print_figures("measure.stb", values)


if __name__ == "__main__":
    sys.exit(main())

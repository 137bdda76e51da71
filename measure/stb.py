"""Damping of the dominant closed-loop pole pair from the stb testbench's table.

    python3 -m measure.stb FILE [--fmax HZ]

FILE holds frequency and the real and imaginary parts of v(vout)/v(inp), the transfer from
the amplifier's own non-inverting input, so the pole of the reference's source impedance
with the input capacitance is left out.
"""

import argparse
import sys

import numpy as np

from .poles import fit_dominant_pair
from .waveform import MeasurementError, locate, read_table, trace


def figures(table, path, fmax):
    frequency = trace(table, "frequency", path)
    response = trace(table, "re", path) + 1j * trace(table, "im", path)
    band = frequency <= fmax
    omega_k, zeta, _, rms = fit_dominant_pair(frequency[band], response[band])
    return {"damping": zeta, "pair_mhz": omega_k / (2 * np.pi) * 1e-6,
            "pair_fit_rms_pct": rms * 100}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stb")
    parser.add_argument("file")
    parser.add_argument("--fmax", type=float, default=200e6)
    args = parser.parse_args(argv)
    try:
        path = locate(args.file)
        values = figures(read_table(path), path, args.fmax)
    except MeasurementError as error:
        print(f"measure.stb: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

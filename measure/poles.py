"""Dominant closed-loop pole pair from an AC response."""

import numpy as np

from .waveform import MeasurementError


def fit_rational(omega, response, poles, zeros, iterations=30):
    """Sanathanan-Koerner fit of N(s)/D(s), D(0) = 1. Returns (numerator, denominator, rms).

    Coefficients are in ascending powers of s and real. The fit is done in s/omega_0,
    omega_0 the geometric mean of the band, to keep the normal equations conditioned.
    """
    omega = np.asarray(omega, dtype=float)
    response = np.asarray(response, dtype=complex)
    omega_0 = float(np.sqrt(omega[0] * omega[-1]))
    s = 1j * omega / omega_0
    weight = np.ones_like(omega)

    numerator = denominator = None
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)]
        columns += [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = response * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        rhs = np.concatenate([target.real, target.imag])
        solution = np.linalg.lstsq(stacked, rhs, rcond=None)[0]
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1.0 / np.abs(np.polyval(denominator[::-1], s))

    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    rms = float(np.sqrt(np.mean(np.abs(fitted - response) ** 2)) / np.max(np.abs(response)))
    scale = omega_0 ** -np.arange(zeros + 1)
    numerator = numerator * scale
    denominator = denominator * omega_0 ** -np.arange(poles + 1)
    return numerator, denominator, rms


def dominant_pair(poles):
    """The pole pair that holds the pole nearest the origin.

    A complex lowest pole pairs with its conjugate. A real lowest pole pairs with the next
    pole by magnitude: a real one gives a real pair, and a complex one means the nearest pair
    is that conjugate pair, which is then the one judged. A real pole is never paired with a
    farther real pole across a complex pair. Returns (omega_k, zeta) of
    s**2 + 2*zeta*omega_k*s + omega_k**2.
    """
    poles = np.asarray(poles, dtype=complex)
    if poles.size < 2:
        raise MeasurementError("fewer than two poles")
    if np.any(poles.real >= 0):
        raise MeasurementError("a fitted pole is not in the left half-plane")

    def is_real(p):
        return abs(p.imag) <= 1e-6 * abs(p)

    # each conjugate pair once, by its upper member, nearest the origin first
    ordered = sorted((p for p in poles if is_real(p) or p.imag > 0), key=abs)
    lowest = ordered[0]
    if not is_real(lowest):
        first, second = lowest, np.conj(lowest)
    elif len(ordered) < 2:
        raise MeasurementError("no pole pair")
    elif is_real(ordered[1]):
        first, second = lowest.real, ordered[1].real
    else:
        first, second = ordered[1], np.conj(ordered[1])
    omega_k = float(np.sqrt(abs(first * second)))
    zeta = float(-(first + second).real / (2 * omega_k))
    return omega_k, zeta


def cancel_doublets(poles, zeros, share=0.01):
    """Poles left once each pole that lies within share of a zero is dropped with it."""
    zeros = list(zeros)
    kept = []
    for pole in poles:
        near = [index for index, zero in enumerate(zeros) if abs(zero - pole) <= share * abs(pole)]
        if near:
            zeros.pop(near[0])
        else:
            kept.append(pole)
    return np.array(kept)


def fit_dominant_pair(frequency, response, exact=1e-4, tolerance=2e-3,
                      orders=((2, 0), (3, 0), (3, 1), (4, 1), (4, 2), (5, 2), (5, 3), (6, 3))):
    """Fit the lowest order that reproduces the response to `exact`, else the best within
    `tolerance`. Pole-zero doublets are cancelled before the pair is picked.

    Returns (omega_k, zeta, poles, rms).
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 10 or frequency.shape != response.shape:
        raise MeasurementError("an AC response needs at least 10 points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and increasing")
    omega = 2 * np.pi * frequency

    best = None
    for poles, zeros in orders:
        numerator, denominator, rms = fit_rational(omega, response, poles, zeros)
        roots = cancel_doublets(np.roots(denominator[::-1]), np.roots(numerator[::-1]))
        if roots.size < 2 or np.any(roots.real >= 0):
            continue
        if best is None or rms < best[1]:
            best = (roots, rms, poles)
        if rms <= exact:
            break
    if best is None or best[1] > tolerance:
        rms = "none" if best is None else f"{best[1]:.2g}"
        raise MeasurementError(f"no stable fit within {tolerance:g} (best rms {rms})")
    roots, rms, _ = best
    omega_k, zeta = dominant_pair(roots)
    return omega_k, zeta, roots, rms

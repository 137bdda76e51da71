"""Slew-then-settle analysis of a step response.

The model is the two-pole amplifier of the slew-rate paper (Puncochar, "Slew Rate and a
Step Response of the Noninverting Structure with an Operational Amplifier", Sections 1
and 2). The output slews at rho until t_N, where the error is rho/omega_3 and the slope is
still rho, and from there settles as the linear loop
    e'' + 2*zeta*omega_k*e' + omega_k**2*e = 0,    omega_3 = omega_k/(2*zeta).
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .waveform import MeasurementError


@dataclass
class Step:
    direction: int
    initial: float
    final: float
    slew_rate: float
    t_cross: float
    damping: float
    omega_k: float
    t_settle: float
    overshoot_pct: float
    fit_rms: float
    lead: float


def linear_tail(tau, e0, slope0, omega_k, zeta):
    """Error of the linear second-order loop from error e0 and slope slope0 at tau = 0."""
    tau = np.asarray(tau, dtype=float)
    q = omega_k * np.sqrt(complex(zeta * zeta - 1.0))
    decay = zeta * omega_k
    if abs(q) * max(float(np.max(tau, initial=0.0)), 1e-30) < 1e-6:
        cosh_part = np.exp(-decay * tau)
        sinh_part = tau * np.exp(-decay * tau)
    else:
        grow = np.exp((q - decay) * tau)
        fall = np.exp((-q - decay) * tau)
        cosh_part = (0.5 * (grow + fall)).real
        sinh_part = (0.5 * (grow - fall) / q).real
    return e0 * cosh_part + (slope0 + decay * e0) * sinh_part


def model_error(time, direction, slew_rate, t_cross, omega_k, zeta):
    """Output minus final value for the slewing line joined to the linear tail at t_cross."""
    omega_3 = omega_k / (2.0 * zeta)
    e_cross = -direction * slew_rate / omega_3
    error = np.empty_like(time)
    before = time < t_cross
    error[before] = e_cross - direction * slew_rate * (t_cross - time[before])
    error[~before] = linear_tail(time[~before] - t_cross, e_cross,
                                 direction * slew_rate, omega_k, zeta)
    return error


def settle_time(time, values, final, band, start):
    """Time from start to the last exit from final +- band."""
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasurementError("the output is outside the settling band at the end of the record")
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(values[last] - final) - band, abs(values[last + 1] - final) - band
    exit_time = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return max(exit_time - start, 0.0)


def analyse_step(time, values, start, tolerance=1e-3, final=None, final_window=0.1,
                 fit_from=0.2):
    """Measure a large step that begins at time `start`.

    final is the settled value; by default the mean of the last `final_window` share of
    the record after start. The settling band is tolerance times the step.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 10:
        raise MeasurementError("time and values must be equal arrays of at least 10 points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    keep = time >= start
    if keep.sum() < 10:
        raise MeasurementError("fewer than 10 points after the start of the step")
    time, values = time[keep], values[keep]

    tail = time >= time[-1] - final_window * (time[-1] - time[0])
    if final is None:
        final = float(np.mean(values[tail]))
    initial = float(values[0])
    size = final - initial
    if abs(size) < 1e-6:
        raise MeasurementError("no step in the record")
    direction = 1 if size > 0 else -1
    band = tolerance * abs(size)
    if np.ptp(values[tail]) > 2 * band:
        raise MeasurementError("the record ends before the output has settled")

    t_settle = settle_time(time, values, final, band, start)
    overshoot = max(0.0, float(np.max(direction * (values - final))))
    overshoot_pct = 100.0 * overshoot / abs(size)

    progress = direction * (values - initial) / abs(size)
    fit_start = int(np.argmax(progress >= fit_from))
    low = int(np.argmax(progress >= fit_from))
    high = int(np.argmax(progress >= 0.6))
    if high - low < 3:
        raise MeasurementError("too few points on the slewing part of the step")
    slope_guess = abs(np.polyfit(time[low:high + 1], values[low:high + 1], 1)[0])
    cross_guess = time[int(np.argmax(progress >= 0.85))]
    remaining = max(abs(final - values[int(np.argmax(progress >= 0.85))]), band)
    omega_3_guess = slope_guess / remaining
    zeta_guess = 1.2
    omega_k_guess = 2.0 * zeta_guess * omega_3_guess

    fit_time = time[fit_start:]
    fit_error = values[fit_start:] - final
    scale_t = 1.0 / omega_3_guess

    def residual(p):
        slew_rate = slope_guess * np.exp(p[0])
        t_cross = cross_guess + p[1] * scale_t
        omega_k = omega_k_guess * np.exp(p[2])
        zeta = np.exp(p[3])
        return (model_error(fit_time, direction, slew_rate, t_cross, omega_k, zeta)
                - fit_error) / abs(size)

    best = None
    for zeta_start in (0.6, 1.2, 3.0):
        p0 = [0.0, 0.0, np.log(2 * zeta_start * omega_3_guess / omega_k_guess),
              np.log(zeta_start)]
        result = least_squares(residual, p0, x_scale=[0.1, 0.5, 0.3, 0.3],
                               bounds=([-2, -20, -6, np.log(0.1)], [2, 20, 6, np.log(50)]),
                               max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    p = best.x
    fit_rms = float(np.sqrt(np.mean(best.fun ** 2)))
    slew_rate = slope_guess * np.exp(p[0])
    t_cross = cross_guess + p[1] * scale_t - start
    omega_k = omega_k_guess * np.exp(p[2])
    zeta = float(np.exp(p[3]))

    # The lead is the part of the step not covered by slewing at slew_rate from the start to
    # t_cross. A jump at the start adds to it, and the second pole's lag makes it slightly
    # negative for a step that slews from rest.
    lead = abs(size) - slew_rate * (t_cross + 2.0 * zeta / omega_k)

    return Step(direction=direction, initial=initial, final=final,
                slew_rate=direction * slew_rate, t_cross=t_cross, damping=zeta,
                omega_k=omega_k, t_settle=t_settle, overshoot_pct=overshoot_pct,
                fit_rms=fit_rms, lead=float(lead))

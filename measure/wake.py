"""Wake-up figures from the wake testbench's table.

    python3 -m measure.wake FILE [--logic-high V]

FILE is read from $SIGNOFF_DIR when it is not found as given. Times are from EN rising
at the EN pin; the step itself is analysed from the amplifier's release (en_amp at the
analog top) up to EN falling, after which only VREF is read.
"""

import argparse
import os
import sys

import numpy as np

from .settling import analyse_step
from .waveform import MeasurementError, crossing, locate, print_figures, read_table, trace


def figures(table, path, logic_high):
    time = trace(table, "time", path)
    vout = trace(table, "v(vout)", path)
    half = logic_high / 2

    def edge(name, after=None):
        values = trace(table, name, path)
        try:
            return crossing(time, values, half, after=after, name=name)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from error

    t_en = edge("v(en)")
    t_release = edge("v(en_amp)", t_en)
    t_ready = edge("v(ready)", t_en)
    t_bias = edge("v(en_bias)", t_en)
    try:
        t_off = crossing(time, trace(table, "v(en)", path), half, rising=False, after=t_release,
                         name="v(en)")
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error

    # VREF against its source while the enables rise and after, then from EN falling
    kick = trace(table, "v(vref)", path) - trace(table, "v(ref_source)", path)
    awake = (time >= t_en) & (time < t_off)
    falling = time >= t_off
    if falling.sum() < 2:
        raise MeasurementError(f"{path}: the record ends at EN falling")
    band = 1e-3 * float(np.mean(trace(table, "v(ref_source)", path)[awake]))
    outside = np.abs(kick[awake]) > band
    span = np.flatnonzero(outside)
    span_ns = (time[awake][span[-1]] - time[awake][span[0]]) * 1e9 if span.size else 0.0
    outside_ns = float(np.sum(np.diff(time[awake])[outside[:-1] & outside[1:]])) * 1e9
    rise_kick = float(np.max(np.abs(kick[awake])))
    fall_kick = float(np.max(np.abs(kick[falling])))

    # VOUT while the load is on and the discharge switch still holds it
    held = (time >= t_bias) & (time < t_release)
    bias_step = float(np.max(vout[held]) - np.interp(t_bias, time, vout))

    on = time < t_off
    step = analyse_step(time[on], vout[on], t_release)
    return {
        "t_wake_us": (t_release - t_en + step.t_settle) * 1e6,
        "overshoot_pct": step.overshoot_pct,
        "vout_v": step.final,
        "slew_v_per_us": step.slew_rate * 1e-6,
        "release_lead_v": step.lead,
        "t_cross_us": step.t_cross * 1e6,
        "t_settle_us": step.t_settle * 1e6,
        "damping_tail": step.damping,
        "ready_us": (t_ready - t_en) * 1e6,
        "release_us": (t_release - t_en) * 1e6,
        "fit_rms_pct": step.fit_rms * 100,
        "vref_kick_mv": max(rise_kick, fall_kick) * 1e3,
        "vref_rise_kick_mv": rise_kick * 1e3,
        "vref_fall_kick_mv": fall_kick * 1e3,
        "vref_kick_span_ns": span_ns,
        "vref_outside_ns": outside_ns,
        "vout_bias_step_mv": bias_step * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wake")
    parser.add_argument("file")
    parser.add_argument("--logic-high", type=float,
                        default=float(os.environ.get("SIGNOFF_VDIG",
                                                     os.environ.get("SIGNOFF_VDD", "1.8"))))
    args = parser.parse_args(argv)
    try:
        path = locate(args.file)
        values = figures(read_table(path), path, args.logic_high)
    except MeasurementError as error:
        print(f"measure.wake: {error}", file=sys.stderr)
        return 1
    return print_figures("measure.wake", values)


if __name__ == "__main__":
    sys.exit(main())

"""Threshold offset before and after calibration, and calibration time"""

import numpy as np

from .pulse import ELECTRONS_PER_FC, baseline, checked_gain_mv_fc, pulse
from .timing import crossings, first_crossing, value_at
from .waves import MeasureError, column, main, read_table

RELEASE = 60e-6
PRE_RAMP = (20e-6, 56e-6)
DOWN_RAMP = (145e-6, 157e-6)
UP_RAMP = (157e-6, 169e-6)
EVENT = 172e-6

# The MSB trial is set when cal rises and sampled within the next two cycles
MSB_WINDOW = 2e-6


def ramp_trip(t, vth, hit, level, window, rising):
    """VTH at the first HIT edge of the given direction inside a ramp window."""
    found = [time for time in crossings(t, hit, level, rising) if window[0] <= time <= window[1]]
    if not found:
        raise MeasureError(f"HIT does not {'rise' if rising else 'fall'} during the ramp from {window[0]:.3g} s to {window[1]:.3g} s")
    return value_at(t, vth, found[0])


def offset_after(t, vth, hit, level, baseline_v):
    """Trip point after calibration less the baseline: the mean of the falling and the rising VTH ramp.

    HIT rises on the falling ramp and falls on the rising one, and their mean cancels the comparator's delay.
    """
    down = ramp_trip(t, vth, hit, level, DOWN_RAMP, rising=True)
    up = ramp_trip(t, vth, hit, level, UP_RAMP, rising=False)
    return 0.5 * (down + up) - baseline_v


def baseline_drift(t, vsh, vbl, search_start):
    """Shaper baseline above VBL when the MSB is decided, less the same during the threshold ramps."""
    above = vsh - vbl
    at_search = baseline(t, above, search_start, search_start + MSB_WINDOW)
    at_ramps = baseline(t, above, DOWN_RAMP[0], UP_RAMP[1])
    return at_search - at_ramps


def measure(folder):
    path = folder / "calib.dat"
    table = read_table(path)
    t = column(table, "time", path)
    vdd, hit, done, cal, vth, vbl, vsh = (column(table, name, path) for name in
                                          ("v(vdd)", "v(hit)", "v(cal_done)", "v(xchan.cal)", "v(vth)", "v(vbl)", "v(xchan.xafe.vsh)"))
    level = 0.5 * float(np.median(vdd[t > 20e-6]))
    baseline_v = float(np.mean(vbl[t > 20e-6]))

    # Measure gain on a 10 fC detector pulse
    _, height, _ = pulse(t, vsh, EVENT, EVENT + 5e-6)
    gain = checked_gain_mv_fc(height, 10.0, "detector pulse")

    # Time the search
    search_start = first_crossing(t, cal, level, after=RELEASE, what="cal")
    finished = first_crossing(t, done, level, after=RELEASE, what="CAL_DONE")
    if finished > DOWN_RAMP[0]:
        raise MeasureError(f"CAL_DONE rises at {finished:.4g} s, after the threshold ramps begin")

    # Convert trip points and drift to charge
    pre = ramp_trip(t, vth, hit, level, PRE_RAMP, rising=True) - baseline_v
    post = offset_after(t, vth, hit, level, baseline_v)
    drift = baseline_drift(t, vsh, vbl, search_start)
    return {
        "gain_mv_fc": gain,
        "offset_pre_signed_fc": 1e3 * pre / gain,
        "offset_pre_fc": abs(1e3 * pre / gain),
        "offset_signed_fc": 1e3 * post / gain,
        "offset_fc": abs(1e3 * post / gain),
        "offset_e": abs(1e3 * post / gain) * ELECTRONS_PER_FC,
        "drift_signed_fc": 1e3 * drift / gain,
        "drift_fc": abs(1e3 * drift / gain),
        "t_search_us": 1e6 * (search_start - RELEASE),
        "t_cal_us": 1e6 * (finished - RELEASE),
    }


if __name__ == "__main__":
    main(measure)

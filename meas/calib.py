"""Threshold offset before and after calibration, and calibration time"""

import numpy as np

from .pulse import ELECTRONS_PER_FC, gain_mv_fc, pulse
from .timing import crossings, first_crossing, value_at
from .waves import MeasureError, column, main, read_table

RELEASE = 60e-6
PRE_RAMP = (20e-6, 56e-6)
DOWN_RAMP = (115e-6, 135e-6)
UP_RAMP = (135e-6, 155e-6)
EVENT = 160e-6


def ramp_trip(t, vth, hit, level, window, rising):
    """VTH at the first HIT edge of the given direction inside a ramp window."""
    found = [time for time in crossings(t, hit, level, rising) if window[0] <= time <= window[1]]
    if not found:
        raise MeasureError(f"HIT does not {'rise' if rising else 'fall'} during the ramp from {window[0]:.3g} s to {window[1]:.3g} s")
    return value_at(t, vth, found[0])


def measure(folder):
    path = folder / "calib.dat"
    table = read_table(path)
    t = column(table, "time", path)
    vdd, hit, done, vth, vbl, vsh = (column(table, name, path)
                                     for name in ("v(vdd)", "v(hit)", "v(cal_done)", "v(vth)", "v(vbl)", "v(xchan.xafe.vsh)"))
    level = 0.5 * float(np.median(vdd[t > 20e-6]))
    baseline = float(np.mean(vbl[t > 20e-6]))

    # Measure gain on a 10 fC detector pulse
    _, height, _ = pulse(t, vsh, EVENT, EVENT + 5e-6)
    gain = gain_mv_fc(height, 10.0)

    # Convert trip points to charge
    pre = ramp_trip(t, vth, hit, level, PRE_RAMP, rising=True) - baseline
    post = 0.5 * (ramp_trip(t, vth, hit, level, DOWN_RAMP, rising=True) + ramp_trip(t, vth, hit, level, UP_RAMP, rising=False)) - baseline
    finished = first_crossing(t, done, level, after=RELEASE, what="CAL_DONE")
    return {
        "gain_mv_fc": gain,
        "offset_pre_signed_fc": 1e3 * pre / gain,
        "offset_pre_fc": abs(1e3 * pre / gain),
        "offset_signed_fc": 1e3 * post / gain,
        "offset_fc": abs(1e3 * post / gain),
        "offset_e": abs(1e3 * post / gain) * ELECTRONS_PER_FC,
        "t_cal_us": 1e6 * (finished - RELEASE),
    }


if __name__ == "__main__":
    main(measure)

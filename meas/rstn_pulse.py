"""Channel recovery from a short RSTN pulse after calibration"""

import numpy as np

from .timing import first_crossing, value_at
from .waves import MeasureError, column, main, read_table

RELEASE = 60e-6
RECAL_LIMIT = 100e-6
CSA_AFTER = 5e-6
CSA_BEFORE = 1e-6
CSA_TOLERANCE = 5e-3
TRIM_TOLERANCE = 1
TRIM_LINES = ("v(xchan.t0)", "v(xchan.t1)", "v(xchan.t2)", "v(xchan.t3)", "v(xchan.t4)")


def trim_code(t, lines, time, vdd):
    """Code on the trim lines at a time, refused where a line sits between the logic levels."""
    code = 0
    for bit, line in enumerate(lines):
        value = value_at(t, line, time)
        if 0.2 * vdd < value < 0.8 * vdd:
            raise MeasureError(f"trim line t{bit} sits at {value:.3g} V at {time:.4g} s, between the logic levels")
        code |= (value >= 0.8 * vdd) << bit
    return code


def mean_over(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s holds fewer than three points")
    return float(np.mean(v[inside]))


def measure(folder):
    path = folder / "rstn_pulse.dat"
    table = read_table(path)
    t = column(table, "time", path)
    vdd, rstn, done, rst, vcsa = (column(table, name, path) for name in
                                  ("v(vdd)", "v(rstn)", "v(cal_done)", "v(xchan.rst)", "v(xchan.xafe.vcsa)"))
    lines = [column(table, name, path) for name in TRIM_LINES]
    supply = float(np.median(vdd[t > 20e-6]))
    level = 0.5 * supply

    # Find the first calibration and the pulse after it
    first_done = first_crossing(t, done, level, after=RELEASE, what="CAL_DONE")
    pulse_start = first_crossing(t, rstn, level, rising=False, after=first_done, what="RSTN pulse")
    pulse_end = first_crossing(t, rstn, level, after=pulse_start, what="RSTN pulse")

    # Follow the front end's reset through the pulse
    rst_rise = first_crossing(t, rst, level, after=pulse_start - 0.1e-6, before=pulse_end + 0.1e-6, what="front-end reset RST")
    rst_fall = first_crossing(t, rst, level, rising=False, after=rst_rise, what="front-end reset RST")

    # Time the second calibration
    done_fall = first_crossing(t, done, level, rising=False, after=pulse_start - 0.1e-6, what="CAL_DONE")
    second_done = first_crossing(t, done, level, after=done_fall, what="CAL_DONE after the pulse")

    # Compare the trim code and the CSA output before the pulse and after the second calibration
    after = second_done + CSA_AFTER
    trim_first = trim_code(t, lines, pulse_start - 0.1e-6, supply)
    trim_second = trim_code(t, lines, after, supply)
    shift = value_at(t, vcsa, after) - mean_over(t, vcsa, pulse_start - CSA_BEFORE, pulse_start - 0.05e-6)

    checks = [
        done_fall <= pulse_end,
        second_done - pulse_start <= RECAL_LIMIT,
        abs(trim_second - trim_first) <= TRIM_TOLERANCE,
        abs(shift) <= CSA_TOLERANCE,
    ]
    return {
        "t_cal_us": 1e6 * (first_done - RELEASE),
        "pulse_width_us": 1e6 * (pulse_end - pulse_start),
        "t_done_fall_ns": 1e9 * (done_fall - pulse_start),
        "t_rst_us": 1e6 * (rst_fall - rst_rise),
        "t_recal_us": 1e6 * (second_done - pulse_start),
        "trim_first": trim_first,
        "trim_second": trim_second,
        "trim_change": trim_second - trim_first,
        "vcsa_shift_mv": 1e3 * shift,
        "ok": 1.0 if all(checks) else 0.0,
    }


if __name__ == "__main__":
    main(measure)

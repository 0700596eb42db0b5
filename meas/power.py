"""Supply power idle after calibration"""

import numpy as np

from .timing import first_crossing
from .waves import MeasureError, column, main, read_table

WINDOW = (147e-6, 157e-6)


def average(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"the window {start:.3g} s to {stop:.3g} s holds fewer than three points")
    return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def measure(folder):
    path = folder / "power.dat"
    table = read_table(path)
    t, vdd, current, done = (column(table, name, path) for name in ("time", "v(vdd)", "i(vdd)", "v(cal_done)"))
    level = 0.5 * float(np.median(vdd[t > 20e-6]))
    if first_crossing(t, done, level, what="CAL_DONE") > WINDOW[0]:
        raise MeasureError("calibration had not finished when the power window opens")
    watts = average(t, -current * vdd, *WINDOW)
    return {"i_ua": 1e6 * average(t, -current, *WINDOW), "p_uw": 1e6 * watts}


if __name__ == "__main__":
    main(measure)

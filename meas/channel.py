"""Whole-channel function check"""

import numpy as np

from .pulse import pulse
from .timing import crossings, first_crossing, value_at
from .waves import column, main, read_table

RELEASE = 60e-6
CAL_LIMIT = 100e-6
EVENTS = {"test_1fc": (120e-6, 1), "test_10fc": (140e-6, 10), "detector_10fc": (160e-6, 10)}
RESET_LEVEL_AT = 117e-6
RESET_CHECK = (170e-6, 1e-6)
HELD_TOLERANCE = 0.05
RESET_TOLERANCE = 5e-3


def hits(t, hit, level, start, stop):
    return [time for time in crossings(t, hit, level, rising=True) if start <= time <= stop]


def measure(folder):
    path = folder / "channel.dat"
    table = read_table(path)
    t = column(table, "time", path)
    vdd, hit, done, held, vsh = (column(table, name, path) for name in ("v(vdd)", "v(hit)", "v(cal_done)", "v(pkd_out)", "v(xchan.xafe.vsh)"))
    level = 0.5 * float(np.median(vdd[t > 20e-6]))
    figures, passed = {}, []

    # Check calibration time
    finished = first_crossing(t, done, level, after=RELEASE, what="CAL_DONE")
    figures["t_cal_us"] = 1e6 * (finished - RELEASE)
    passed.append(finished - RELEASE <= CAL_LIMIT)

    # Check hits and held peaks of each event
    for name, (start, charge) in EVENTS.items():
        count = len(hits(t, hit, level, start, start + 10e-6))
        figures[f"hits_{name}"] = count
        passed.append(count == (1 if charge >= 10 else 0))
        if charge >= 10:
            _, peak, _ = pulse(t, vsh, start, start + 5e-6)
            step = value_at(t, held, start + 5e-6) - value_at(t, held, start - 0.1e-6)
            figures[f"held_error_{name}_pct"] = 100 * (step - peak) / peak
            passed.append(abs(step - peak) <= HELD_TOLERANCE * abs(peak))

    # Check the peak reset
    reset_level = value_at(t, held, RESET_LEVEL_AT)
    start, within = RESET_CHECK
    error = value_at(t, held, start + within) - reset_level
    figures["pkd_reset_error_mv"] = 1e3 * error
    passed.append(abs(error) <= RESET_TOLERANCE)

    figures["ok"] = 1.0 if all(passed) else 0.0
    return figures


if __name__ == "__main__":
    main(measure)

"""Whole-channel function check"""

import numpy as np

from .pulse import checked_gain_mv_fc, pulse
from .timing import crossings, first_crossing, value_at
from .waves import column, main, read_table

RELEASE = 60e-6
CAL_LIMIT = 100e-6
EVENTS = {"test_1fc": (152e-6, 1), "test_10fc": (172e-6, 10), "detector_10fc": (192e-6, 10)}
EVENT_WINDOW = 10e-6
PKD_RELEASES = (150e-6, 168e-6, 188e-6, 204e-6)
RESET_CHECK = (202e-6, 1e-6, 204e-6)
HELD_TOLERANCE = 0.05
RESET_TOLERANCE = 5e-3
PEDESTAL_AFTER = 1e-6


def stray_hits(rises, events):
    """Rising HIT edges outside the windows of the events that should fire, and the count inside each."""
    inside = {name: [time for time in rises if start <= time <= start + EVENT_WINDOW] for name, (start, _) in events.items()}
    expected = {time for name, (_, charge) in events.items() if charge >= 10 for time in inside[name]}
    return [time for time in rises if time not in expected], {name: len(times) for name, times in inside.items()}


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

    # Check every HIT after calibration: one for each 10 fC event and none elsewhere
    rises = [time for time in crossings(t, hit, level, rising=True) if time > finished]
    stray, counts = stray_hits(rises, EVENTS)
    for name, (_, charge) in EVENTS.items():
        figures[f"hits_{name}"] = counts[name]
        passed.append(counts[name] == (1 if charge >= 10 else 0))
    figures["hits_elsewhere"] = len(stray)
    passed.append(not stray)

    # Check the held peak of each 10 fC event
    for name, (start, charge) in EVENTS.items():
        if charge >= 10:
            _, peak, _ = pulse(t, vsh, start, start + 5e-6)
            checked_gain_mv_fc(peak, charge, f"{name} event at the shaper")
            step = value_at(t, held, start + 5e-6) - value_at(t, held, start - 0.1e-6)
            figures[f"held_error_{name}_pct"] = 100 * (step - peak) / peak
            passed.append(abs(step - peak) <= HELD_TOLERANCE * abs(peak))

    # Check that the last reset has cleared the held peak within 1 us
    # The reset level follows the shaper baseline, so it is taken at the end of the same reset.
    start, within, stop = RESET_CHECK
    error = value_at(t, held, start + within) - value_at(t, held, stop - 0.05e-6)
    figures["pkd_reset_error_mv"] = 1e3 * error
    passed.append(abs(error) <= RESET_TOLERANCE)

    # Check that each reset release leaves no pedestal
    pedestals = [value_at(t, held, release + PEDESTAL_AFTER) - value_at(t, held, release - 0.1e-6) for release in PKD_RELEASES]
    worst = max(pedestals, key=abs)
    figures["pkd_pedestal_mv"] = 1e3 * worst
    passed.append(abs(worst) <= RESET_TOLERANCE)

    figures["ok"] = 1.0 if all(passed) else 0.0
    return figures


if __name__ == "__main__":
    main(measure)

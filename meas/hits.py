"""Comparator hits and CSA return after a 30 fC event"""

import numpy as np

from .pulse import checked_gain_mv_fc, pulse
from .timing import crossings
from .waves import MeasureError, column, main, read_table

EVENT = 10e-6
CHARGE_FC = 30
BASELINE_BEFORE = (8e-6, 9.9e-6)
RETURN_BAND = 5e-3
# Half the lowest supply, so the same level serves every corner
LOGIC_LEVEL = 0.85


def measure(folder):
    path = folder / "hits.dat"
    table = read_table(path)
    t, vcsa, vsh, cmp = (column(table, name, path) for name in ("time", "v(xafe.vcsa)", "v(xafe.vsh)", "v(cmp)"))

    # Refuse a dead event
    _, peak, _ = pulse(t, vsh, EVENT, EVENT + 5e-6)
    checked_gain_mv_fc(peak, CHARGE_FC, "30 fC pulse")

    # Count comparator edges from just before the event to the end
    rises = crossings(t, cmp, LOGIC_LEVEL)
    edges = [time for time in rises if time >= EVENT - 1e-6]
    before = [time for time in rises if time < EVENT - 1e-6]

    # Time for the CSA output to return within 5 mV of its level before the event
    window = (t >= BASELINE_BEFORE[0]) & (t <= BASELINE_BEFORE[1])
    base = float(np.mean(vcsa[window]))
    after = t > EVENT
    outside = np.nonzero(after & (np.abs(vcsa - base) > RETURN_BAND))[0]
    if not len(outside):
        raise MeasureError("the CSA output does not leave its baseline after the event")
    last = outside[-1]
    if last >= len(t) - 1:
        raise MeasureError(f"the CSA output has not returned within {1e3 * RETURN_BAND:.0f} mV of its baseline by the end of the run")
    return {
        "hits_30fc": len(edges),
        "hits_before": len(before),
        "csa_step_30fc_mv": 1e3 * (float(np.max(vcsa[after])) - base),
        "t_return_30fc_us": 1e6 * (t[last] - EVENT),
    }


if __name__ == "__main__":
    main(measure)

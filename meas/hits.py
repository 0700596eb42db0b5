"""Comparator hits and CSA return after a 30 fC event"""

import numpy as np

from .pulse import checked_gain_mv_fc, pulse
from .timing import crossings
from .waves import MeasureError, column, main, read_table

EVENT = 10e-6
CHARGE_FC = 30
BASELINE_BEFORE = (8e-6, 9.9e-6)
# The return is timed to a tenth of the step, because the slow loop's own tail lasts far longer
RETURN_SHARE = 0.1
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

    # Time for the CSA output to return to a tenth of its step, and the undershoot after it
    window = (t >= BASELINE_BEFORE[0]) & (t <= BASELINE_BEFORE[1])
    base = float(np.mean(vcsa[window]))
    after = t > EVENT
    step = float(np.max(vcsa[after])) - base
    if step <= 0:
        raise MeasureError("the CSA output does not rise after the event")
    outside = np.nonzero(after & (vcsa - base > RETURN_SHARE * step))[0]
    last = outside[-1]
    if last >= len(t) - 1:
        raise MeasureError(f"the CSA output has not returned to {100 * RETURN_SHARE:.0f}% of its step by the end of the run")
    return {
        "hits_30fc": len(edges),
        "hits_before": len(before),
        "csa_step_30fc_mv": 1e3 * step,
        "t_return_30fc_us": 1e6 * (t[last] - EVENT),
        "undershoot_30fc_mv": 1e3 * max(0.0, base - float(np.min(vcsa[last:]))),
    }


if __name__ == "__main__":
    main(measure)

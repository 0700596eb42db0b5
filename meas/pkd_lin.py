"""Peak-detector linearity from 1 to 30 fC"""

from .pulse import linearity_pct, pulse
from .timing import value_at
from .waves import column, main, read_table

EVENTS = {1: 5e-6, 2: 25e-6, 5: 45e-6, 10: 65e-6, 20: 85e-6, 30: 105e-6}
HELD_AFTER = 5e-6


def measure(folder):
    path = folder / "pkd_lin.dat"
    table = read_table(path)
    t, vsh, vhp, held = (column(table, name, path) for name in ("time", "v(xafe.vsh)", "v(xafe.vhp)", "v(pkd_out)"))
    figures, steps = {}, []
    for charge, start in EVENTS.items():
        step = value_at(t, held, start + HELD_AFTER) - value_at(t, held, start - 0.1e-6)
        _, peak, _ = pulse(t, vsh, start, start + 5e-6)
        steps.append(step)
        figures[f"held_{charge}fc_mv"] = 1e3 * step
        figures[f"held_error_{charge}fc_pct"] = 100 * (step - peak) / peak
    figures["vhp_swing_30fc_mv"] = 1e3 * pulse(t, vhp, EVENTS[30], EVENTS[30] + 5e-6)[1]
    figures["nl_pct"] = linearity_pct(list(EVENTS), steps)
    return figures


if __name__ == "__main__":
    main(measure)

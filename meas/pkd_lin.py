"""Peak-detector linearity from 1 to 30 fC"""

from .pulse import checked_gain_mv_fc, linearity_pct, pulse
from .timing import value_at
from .waves import column, main, read_table

EVENTS = {1: 5e-6, 2: 25e-6, 5: 45e-6, 10: 65e-6, 20: 85e-6, 30: 105e-6}
HELD_AFTER = 5e-6

# PKD_RST falls 4 us before each event, and the power-up reset is left out
RELEASES = (21.005e-6, 41.005e-6, 61.005e-6, 81.005e-6, 101.005e-6)
RESET_LEVEL_BEFORE = 0.05e-6
TRACKING_AFTER = 1e-6

# A last reset, 2 us long, clears the 30 fC peak
RESET_30FC = (115.005e-6, 1e-6, 117.005e-6)


def measure(folder):
    path = folder / "pkd_lin.dat"
    table = read_table(path)
    t, vsh, vhp, held = (column(table, name, path) for name in ("time", "v(xafe.vsh)", "v(xafe.vhp)", "v(pkd_out)"))
    figures, steps = {}, []
    for charge, start in EVENTS.items():
        step = value_at(t, held, start + HELD_AFTER) - value_at(t, held, start - 0.1e-6)
        _, peak, _ = pulse(t, vsh, start, start + 5e-6)
        checked_gain_mv_fc(peak, charge, "shaper pulse")
        steps.append(step)
        figures[f"held_{charge}fc_mv"] = 1e3 * step
        figures[f"held_error_{charge}fc_pct"] = 100 * (step - peak) / peak
    figures["vhp_swing_30fc_mv"] = 1e3 * pulse(t, vhp, EVENTS[30], EVENTS[30] + 5e-6)[1]
    figures["nl_pct"] = linearity_pct(list(EVENTS), steps)

    # Tracking level against the reset level, worst release
    pedestals = [value_at(t, held, release + TRACKING_AFTER) - value_at(t, held, release - RESET_LEVEL_BEFORE) for release in RELEASES]
    figures["pedestal_mv"] = 1e3 * max(pedestals, key=abs)

    # Held level 1 us into the last reset against its end
    start, within, stop = RESET_30FC
    figures["reset_30fc_mv"] = 1e3 * (value_at(t, held, start + within) - value_at(t, held, stop - RESET_LEVEL_BEFORE))
    return figures


if __name__ == "__main__":
    main(measure)

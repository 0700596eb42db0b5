"""CSA shift and gain change with leakage, and the CSA decay time"""

from .pulse import baseline, change_pct, checked_gain_mv_fc, pulse
from .timing import decay_time
from .waves import column, main, read_table

START = 5e-6
LEVELS = {0: "leak0.dat", 3: "leak3.dat", 10: "leak10.dat"}


def measure(folder):
    figures, gains, levels = {}, {}, {}
    for nanoamps, name in LEVELS.items():
        path = folder / name
        table = read_table(path)
        t, vcsa, vsh = (column(table, vector, path) for vector in ("time", "v(xafe.vcsa)", "v(xafe.vsh)"))
        levels[nanoamps] = baseline(t, vcsa, START - 1e-6, START)
        gains[nanoamps] = checked_gain_mv_fc(pulse(t, vsh, START, START + 10e-6)[1], 10.0, f"pulse at {nanoamps} nA")
        figures[f"vcsa_{nanoamps}na_v"] = levels[nanoamps]
        figures[f"gain_{nanoamps}na_mv_fc"] = gains[nanoamps]
        figures[f"tau_f_{nanoamps}na_us"] = 1e6 * decay_time(t, vcsa, START, levels[nanoamps])
    figures["shift_mv"] = 1e3 * abs(levels[10] - levels[0])
    figures["gain_change_pct"] = change_pct(gains[10], gains[0])
    return figures


if __name__ == "__main__":
    main(measure)

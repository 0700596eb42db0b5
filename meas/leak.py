"""CSA shift and gain change after a leakage step in operation"""

from .pulse import baseline, change_pct, checked_gain_mv_fc, gain_mv_fc, pulse
from .timing import decay_time
from .waves import MeasureError, column, main, read_table

FIRST_PULSE = 20e-6
STEP = 100e-6
FINAL = (1.5e-3, 1.895e-3)
LAST_PULSE = 1.9e-3
# Starting leakage and figure suffix of each run
RUNS = {"step0.dat": (0, ""), "step3.dat": (3, "_3na"), "fall10.dat": (10, "_fall")}


def step_figures(path):
    table = read_table(path)
    t, vcsa, vsh = (column(table, vector, path) for vector in ("time", "v(xafe.vcsa)", "v(xafe.vsh)"))
    if t[-1] < LAST_PULSE + 10e-6:
        raise MeasureError(f"{path.name} ends at {t[-1]:.3g} s, before the last pulse has peaked")

    # Reference pulse and level at the starting leakage
    gain_before = checked_gain_mv_fc(pulse(t, vsh, FIRST_PULSE, FIRST_PULSE + 10e-6)[1], 10.0, "pulse before the step")
    tau_before = decay_time(t, vcsa, FIRST_PULSE, baseline(t, vcsa, STEP - 10e-6, STEP))
    level = baseline(t, vcsa, STEP - 10e-6, STEP)

    # Largest distance from that level over the final stretch
    final = (t >= FINAL[0]) & (t <= FINAL[1])
    if final.sum() < 3:
        raise MeasureError(f"{path.name} holds fewer than three points in its final stretch")
    shift = float(abs(vcsa[final] - level).max())

    # A pulse after a failed step may be tiny or inverted, and still gives its gain
    gain_after = gain_mv_fc(pulse(t, vsh, LAST_PULSE, LAST_PULSE + 10e-6)[1], 10.0)
    return level, shift, gain_before, gain_after, tau_before


def measure(folder):
    figures = {}
    for name, (nanoamps, suffix) in RUNS.items():
        level, shift, gain_before, gain_after, tau = step_figures(folder / name)
        figures[f"vcsa_{nanoamps}na_v"] = level
        figures[f"gain_{nanoamps}na_mv_fc"] = gain_before
        figures[f"tau_f_{nanoamps}na_us"] = 1e6 * tau
        figures[f"shift{suffix}_mv"] = 1e3 * shift
        figures[f"gain_change{suffix}_pct"] = change_pct(gain_after, gain_before)
    return figures


if __name__ == "__main__":
    main(measure)

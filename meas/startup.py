"""Front-end settling after the supply ramp and after the reset release"""

import numpy as np

from .timing import first_crossing, settle_time
from .waves import MeasureError, column, main, read_table

# The final value is the mean over the last tenth of the run
FINAL_SHARE = 0.1

# Working ranges of the settled front end. The supply current is about 80 uA at tt, the CSA output
# rests near 0.65 V and moves up with leakage, and the shaper holds its baseline at VBL (0.8 V).
WORKING = {
    "supply_current": (40e-6, 130e-6, "A"),
    "vcsa": (0.5, 0.9, "V"),
    "vsh": (0.75, 0.85, "V"),
}


def latest(times):
    """The name and time of the signal that settles last."""
    name = max(times, key=times.get)
    return name, times[name]


def final_from(t):
    return float(t[-1] - FINAL_SHARE * (t[-1] - t[0]))


def final_value(t, v, name):
    """Mean over the final window, refused outside the signal's working range."""
    low, high, unit = WORKING[name]
    final = float(np.mean(v[t >= final_from(t)]))
    if not low <= final <= high:
        raise MeasureError(f"{name} settles at {final:.4g} {unit}, outside its working range {low:.3g} to {high:.3g} {unit}")
    return final


def release_time(t, rst):
    """Time at which RST falls through half its high level, refused after the final window begins."""
    return first_crossing(t, rst, 0.5 * float(np.max(rst)), rising=False, before=final_from(t), what="reset RST")


def measure(folder):
    path = folder / "startup.dat"
    table = read_table(path)
    t = column(table, "time", path)
    release = release_time(t, column(table, "v(rst)", path))
    signals = {
        "supply_current": -column(table, "i(vdd)", path),
        "vcsa": column(table, "v(xafe.vcsa)", path),
        "vsh": column(table, "v(xafe.vsh)", path),
    }
    figures = {}
    final = final_from(t)

    # Check the final state before timing it
    for name, values in signals.items():
        figures[f"final_{name}"] = final_value(t, values, name)

    times = {
        "supply_current": settle_time(t, signals["supply_current"], 0.05, final, relative=True),
        "vcsa": settle_time(t, signals["vcsa"], 5e-3, final),
        "vsh": settle_time(t, signals["vsh"], 5e-3, final),
    }
    figures.update({f"settle_{name}_us": 1e6 * time for name, time in times.items()})
    name, time = latest(times)
    print(f"last to settle: {name}")
    figures["final_supply_current_ua"] = 1e6 * figures.pop("final_supply_current")
    figures["t_settle_us"] = 1e6 * time

    # Time the CSA output and the shaper baseline from the reset release
    after = t >= release
    for name in ("vcsa", "vsh"):
        figures[f"settle_{name}_release_us"] = 1e6 * (settle_time(t[after], signals[name][after], 5e-3, final) - release)
    figures["t_release_settle_us"] = max(figures["settle_vcsa_release_us"], figures["settle_vsh_release_us"])
    return figures


if __name__ == "__main__":
    main(measure)

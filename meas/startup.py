"""Front-end settling after the supply ramp"""

from .timing import settle_time
from .waves import column, main, read_table

FINAL_FROM = 90e-6


def latest(times):
    """The name and time of the signal that settles last."""
    name = max(times, key=times.get)
    return name, times[name]


def measure(folder):
    path = folder / "startup.dat"
    table = read_table(path)
    t = column(table, "time", path)
    times = {
        "supply_current": settle_time(t, -column(table, "i(vdd)", path), 0.05, FINAL_FROM, relative=True),
        "vcsa": settle_time(t, column(table, "v(xafe.vcsa)", path), 5e-3, FINAL_FROM),
        "vsh": settle_time(t, column(table, "v(xafe.vsh)", path), 5e-3, FINAL_FROM),
    }
    figures = {f"settle_{name}_us": 1e6 * time for name, time in times.items()}
    name, time = latest(times)
    print(f"last to settle: {name}")
    figures["t_settle_us"] = 1e6 * time
    return figures


if __name__ == "__main__":
    main(measure)

"""Comparator trip points over the trim code"""

import numpy as np

from .timing import crossings
from .waves import MeasureError, column, main, read_table

CODES = range(32)
CENTRE = 16


def trip(path):
    """Input voltage at which the comparator switches, the mean of the rising and the falling ramp.

    Averaging the two directions cancels the comparator's delay on the ramp.
    """
    table = read_table(path)
    t, vin, out = column(table, "time", path), column(table, "v(in)", path), column(table, "v(out)", path)
    if out.max() - out.min() < 0.5:
        raise MeasureError(f"{path}: the output swings only {out.max() - out.min():.3g} V over the ramp")
    level = 0.5 * (out.min() + out.max())
    rising, falling = crossings(t, out, level, rising=True), crossings(t, out, level, rising=False)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"{path}: the output rises {len(rising)} and falls {len(falling)} times over the ramps")
    return 0.5 * (float(np.interp(rising[0], t, vin)) + float(np.interp(falling[0], t, vin)))


def smaller_end(low, centre, high):
    """Range of the smaller of the two ends, in the units given."""
    return min(abs(centre - low), abs(high - centre))


def dnl(trips):
    steps = np.diff(trips)
    lsb = (trips[-1] - trips[0]) / (len(trips) - 1)
    if lsb == 0:
        raise MeasureError("the trip point does not move with the code")
    return lsb, float(np.max(np.abs(steps / lsb - 1)))


def measure(folder):
    trips = np.array([trip(folder / f"trip_{code}") for code in CODES])
    lsb, worst = dnl(trips)
    half = trip(folder / "trip_cal") - trips[CENTRE]
    return {
        "trip_0_mv": 1e3 * (trips[0] - 0.8),
        "trip_16_mv": 1e3 * (trips[CENTRE] - 0.8),
        "trip_31_mv": 1e3 * (trips[31] - 0.8),
        "lsb_mv": 1e3 * abs(lsb),
        "dnl_lsb": worst,
        "half_unit_lsb": half / lsb,
        "range_mv": 1e3 * smaller_end(trips[0], trips[CENTRE], trips[31]),
    }


if __name__ == "__main__":
    main(measure)

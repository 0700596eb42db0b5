"""Comparator trip points over the trim code"""

import numpy as np

from .timing import crossings
from .waves import MeasureError, column, main, read_table

CODES = range(32)
CENTRE = 16


def trip(path):
    """Input voltage at which the comparator output passes mid-supply, rising."""
    table = read_table(path)
    vin, out = column(table, "v-sweep", path), column(table, "v(out)", path)
    level = 0.5 * (out.min() + out.max())
    if out.max() - out.min() < 0.5:
        raise MeasureError(f"{path}: the output swings only {out.max() - out.min():.3g} V over the sweep")
    found = crossings(vin, out, level, rising=True)
    if len(found) != 1:
        raise MeasureError(f"{path}: the output rises {len(found)} times over the sweep")
    return found[0]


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

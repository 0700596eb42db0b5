"""Comparator edges and trip points at the threshold crossings"""

import numpy as np

from .timing import crossings
from .waves import MeasureError, column, main, read_table

LEVELS = ("0.82", "0.845", "1.05", "1.15", "1.25")
BAND = 0.1


def edges(t, v, low, high):
    """Output edges as (time, rising), counted only when v passes the whole band from low to high or back.

    Each edge is dated where v last passed the middle of the band, so that a slow edge that
    wanders about the middle is one edge.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    middle = 0.5 * (low + high)
    state = None
    last_middle = float(t[0])
    found = []
    for k in range(len(v)):
        if k and (v[k - 1] - middle) * (v[k] - middle) <= 0 and v[k] != v[k - 1]:
            last_middle = float(t[k - 1] + (middle - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
        if v[k] > high and state is not True:
            if state is False:
                found.append((last_middle, True))
            state = True
        elif v[k] < low and state is not False:
            if state is True:
                found.append((last_middle, False))
            state = False
    return found


def crossing_windows(t, ramp, level):
    """Input crossings of the level as (time, rising, start, stop).

    A window runs on to the end of the plateau that follows its crossing, so that an output edge
    that comes late, or far from the level, still falls into the window of its own crossing.
    """
    t, ramp = np.asarray(t, float), np.asarray(ramp, float)
    found = sorted([(time, True) for time in crossings(t, ramp, level, rising=True)]
                   + [(time, False) for time in crossings(t, ramp, level, rising=False)])
    if len(found) < 2:
        raise MeasureError(f"the input crosses {level:.4g} V only {len(found)} times")
    tolerance = 0.01 * (ramp.max() - ramp.min())
    bounds = [float(t[0])]
    for (time, rising), (after, _) in zip(found, found[1:]):
        inside = np.nonzero((t >= time) & (t <= after))[0]
        extreme = ramp[inside].max() if rising else ramp[inside].min()
        plateau = inside[np.abs(ramp[inside] - extreme) <= tolerance]
        bounds.append(float(t[plateau[-1]]))
    bounds.append(float(t[-1]))
    return [(time, rising, bounds[k], bounds[k + 1]) for k, (time, rising) in enumerate(found)]


def level_run(path):
    """Extra output edges over all input crossings, and the trip point of the first pair of crossings."""
    table = read_table(path)
    t = column(table, "time", path)
    ramp, out, source = column(table, "v(ins)", path), column(table, "v(out)", path), column(table, "v(ths)", path)
    level = float(np.median(source))
    swing = out.max() - out.min()
    if swing < 0.5:
        raise MeasureError(f"{path}: the output swings only {swing:.3g} V over the ramps")
    low, high = out.min() + (0.5 - BAND) * swing, out.min() + (0.5 + BAND) * swing
    output_edges = edges(t, out, low, high)

    extra = 0
    trips = []
    for time, rising, start, stop in crossing_windows(t, ramp, level):
        inside = [edge for edge in output_edges if start <= edge[0] < stop]
        direction = "up" if rising else "down"
        if not inside:
            raise MeasureError(f"{path}: no output edge where the input crosses {level:.4g} V going {direction} at {time * 1e6:.3g} us")
        if inside[0][1] != rising:
            raise MeasureError(f"{path}: the output first switches the wrong way where the input crosses {level:.4g} V going {direction}")
        extra += len(inside) - 1
        trips.append(float(np.interp(inside[0][0], t, ramp)))

    # Average the slow pair so that the output delay cancels
    trip = 0.5 * (trips[0] + trips[1])
    return level, extra, trip


def measure(folder):
    extra = 0
    worst = 0.0
    for name in LEVELS:
        level, count, trip = level_run(folder / f"threshold_{name}")
        print(f"threshold: level {level:.4f} V, {count} extra edges, trip {1e3 * (trip - level):+.2f} mV")
        extra += count
        worst = max(worst, abs(trip - level))
    return {"extra_edges": extra, "trip_error_mv": 1e3 * worst}


if __name__ == "__main__":
    main(measure)

"""Pulse height, peaking time and gain"""

import numpy as np

from .waves import MeasureError

ELECTRONS_PER_FC = 6241.509074


def window(t, v, start, stop, what="window"):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"the {what} {start:.3g} s to {stop:.3g} s holds fewer than three points")
    return t[inside], v[inside]


def baseline(t, v, start, stop):
    _, values = window(t, v, start, stop, "baseline window")
    return float(np.mean(values))


def pulse(t, v, start, stop, settle=1e-6):
    """Baseline before start, signed height of the largest excursion after it, and its time from start."""
    base = baseline(t, v, start - settle, start)
    times, values = window(t, v, start, stop, "pulse window")
    index = int(np.argmax(np.abs(values - base)))
    height, when = values[index] - base, times[index]

    # Refine the peak on a parabola through its neighbours
    if 0 < index < len(values) - 1:
        x, y = times[index - 1:index + 2], values[index - 1:index + 2]
        a, b, c = np.polyfit(x - x[1], y, 2)
        if a != 0 and abs(-b / (2 * a)) < max(x[2] - x[1], x[1] - x[0]):
            offset = -b / (2 * a)
            when, height = x[1] + offset, a * offset**2 + b * offset + c - base
    return base, float(height), float(when - start)


def gain_mv_fc(height_v, charge_fc):
    if charge_fc == 0:
        raise MeasureError("the injected charge is zero")
    return 1e3 * height_v / charge_fc


def linearity_pct(charges, heights):
    """Largest distance from the least-squares line, in % of the output at the largest charge."""
    charges, heights = np.asarray(charges, float), np.asarray(heights, float)
    if len(charges) < 3 or len(set(charges)) != len(charges):
        raise MeasureError("linearity needs three or more distinct charges")
    slope, intercept = np.polyfit(charges, heights, 1)
    top = heights[int(np.argmax(charges))]
    if top <= 0:
        raise MeasureError("the output at the largest charge is not positive")
    return float(100 * np.max(np.abs(heights - (slope * charges + intercept))) / top)

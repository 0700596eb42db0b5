"""Pulse height, peaking time and gain"""

import numpy as np

from .waves import MeasureError

ELECTRONS_PER_FC = 6241.509074

# Half the gain row's lower limit. A pulse below it is missing, inverted or so small that no offset,
# held step or gain ratio taken from it means anything.
GAIN_FLOOR_MV_FC = 6.0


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


def charge_centre(t, current, start, stop):
    """Centre in time of the charge that a test current delivers between start and stop."""
    times, values = window(t, current, start, stop, "charge window")
    charge = np.trapezoid(values, times)
    if charge == 0:
        raise MeasureError(f"no charge arrives between {start:.3g} s and {stop:.3g} s")
    return float(np.trapezoid(times * values, times) / charge)


def gain_mv_fc(height_v, charge_fc):
    if charge_fc == 0:
        raise MeasureError("the injected charge is zero")
    return 1e3 * height_v / charge_fc


def checked_gain_mv_fc(height_v, charge_fc, what="pulse"):
    """Gain of a test pulse, refused when the pulse is missing, inverted or far below the gain row."""
    gain = gain_mv_fc(height_v, charge_fc)
    if gain < GAIN_FLOOR_MV_FC:
        raise MeasureError(f"the {charge_fc:g} fC {what} gives {gain:.3g} mV/fC, below {GAIN_FLOOR_MV_FC:g} mV/fC: "
                           "the pulse is missing, inverted or far too small")
    return gain


def change_pct(value, reference):
    """Size of the change from a positive reference, in %, whichever way it goes."""
    if reference <= 0:
        raise MeasureError(f"the reference {reference:.3g} is not positive")
    return float(100 * abs(value - reference) / reference)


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

"""Crossings, trip points and settling"""

import numpy as np

from .waves import MeasureError


def crossings(t, v, level, rising=True):
    """Times at which v passes level in the given direction, interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    edges = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return [float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])) for k in edges]


def first_crossing(t, v, level, rising=True, after=-np.inf, before=np.inf, what="signal"):
    found = [time for time in crossings(t, v, level, rising) if after <= time <= before]
    if not found:
        raise MeasureError(f"the {what} does not {'rise' if rising else 'fall'} through {level:.3g} between {after:.3g} s and {before:.3g} s")
    return found[0]


def value_at(t, v, time):
    t = np.asarray(t, float)
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time:.3g} s lies outside the run")
    return float(np.interp(time, t, v))


def settle_time(t, v, tolerance, final_from, relative=False):
    """Last time that v lies outside the tolerance band around its mean after final_from."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    tail = v[t >= final_from]
    if len(tail) < 3:
        raise MeasureError("the final window holds fewer than three points")
    final = float(np.mean(tail))
    band = tolerance * abs(final) if relative else tolerance
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) and t[outside[-1]] >= final_from:
        raise MeasureError(f"the signal has not settled within {band:.3g} of {final:.4g} by the end of the run")
    return float(t[outside[-1] + 1]) if len(outside) else float(t[0])


def trip_point(t, ramp, output, level, ramp_from, ramp_to):
    """Ramp value at the first output edge within a ramp window, either direction."""
    t, output = np.asarray(t, float), np.asarray(output, float)
    found = [(time, rising) for rising in (True, False) for time in crossings(t, output, level, rising) if ramp_from <= time <= ramp_to]
    if not found:
        raise MeasureError(f"the output does not switch during the ramp from {ramp_from:.3g} s to {ramp_to:.3g} s")
    return value_at(t, ramp, min(found)[0])


def decay_time(t, v, start, base, window=(2e-6, 12e-6)):
    """Time constant of an exponential return to base, from a straight-line fit of log(v - base) over a window after start."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= start + window[0]) & (t <= start + window[1])
    excess = v[inside] - base
    if inside.sum() < 5 or np.any(excess <= 0):
        raise MeasureError("the waveform does not decay towards its baseline")
    slope = np.polyfit(t[inside], np.log(excess), 1)[0]
    if slope >= 0:
        raise MeasureError("the waveform grows instead of decaying")
    return float(-1 / slope)

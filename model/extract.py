"""Model parameters from block runs"""

import numpy as np
from scipy.optimize import curve_fit

from meas.pulse import baseline, pulse
from meas.timing import crossings
from meas.waves import MeasureError


def decay(t, v, start, base, window=(2e-6, 12e-6)):
    """Time constant of an exponential return to base, fitted over a window after start."""
    inside = (t >= start + window[0]) & (t <= start + window[1])
    excess = v[inside] - base
    if inside.sum() < 5 or np.any(excess <= 0):
        raise MeasureError("the waveform does not decay towards its baseline")
    slope = np.polyfit(t[inside], np.log(excess), 1)[0]
    if slope >= 0:
        raise MeasureError("the waveform grows instead of decaying")
    return float(-1 / slope)


def charge_amplifier(t, vcsa, start, charge):
    """Cf from the step height, and tau_f from the decay."""
    base, height, _ = pulse(t, vcsa, start, start + 5e-6)
    if height <= 0:
        raise MeasureError("the CSA output does not rise for collected electrons")
    return {"vcsa0": base, "cf": charge / height, "tau_f": decay(t, vcsa, start, base)}


def cr_rc(t, gain, tau_hp, tau_int):
    """Step response of -gain_hp s tau_hp / (1 + s tau_hp) times -gain_int / (1 + s tau_int), for a unit step at 0."""
    t = np.clip(t, 0, None)
    if abs(tau_hp - tau_int) < 1e-12:
        return gain * (t / tau_int) * np.exp(-t / tau_int)
    return gain * tau_hp / (tau_hp - tau_int) * (np.exp(-t / tau_hp) - np.exp(-t / tau_int))


def shaper(t, vin, vhp, vsh, vbl, start):
    """Gains and time constants of the two shaper stages from a step at the input.

    The high-pass constant comes from the decay of vhp alone, because a CR-RC response with the two
    constants swapped differs only in its gain, so a fit of vsh alone can't tell them apart.
    """
    step = baseline(t, vin, start + 1e-6, start + 2e-6) - baseline(t, vin, start - 1e-6, start)
    if step <= 0:
        raise MeasureError("the shaper input step is not positive")
    hp_base = baseline(t, vhp, start - 1e-6, start)
    inside = (t >= start) & (t <= start + 0.1e-6)
    gain_hp = (hp_base - vhp[inside].min()) / step
    if gain_hp <= 0:
        raise MeasureError("the high-pass stage does not invert")
    tau_hp = decay(t, 2 * hp_base - vhp, start, hp_base, window=(0.05e-6, 1.5e-6))
    base = baseline(t, vsh, start - 1e-6, start)
    inside = (t >= start) & (t <= start + 6e-6)
    try:
        (gain, tau_int), _ = curve_fit(lambda x, g, tau: cr_rc(x, g, tau_hp, tau), t[inside] - start, (vsh[inside] - base) / step,
                                       p0=(gain_hp * 2.85, 0.9 * tau_hp), maxfev=20000)
    except RuntimeError as error:
        raise MeasureError(f"the CR-RC fit did not converge: {error}") from None
    if gain <= 0 or tau_int <= 0:
        raise MeasureError("the shaper does not invert twice")
    return {"gain_hp": gain_hp, "gain_int": gain / gain_hp, "tau_hp": tau_hp, "tau_int": float(tau_int),
            "baseline": base - baseline(t, vbl, start - 1e-6, start)}


def trip(vin, out):
    level = 0.5 * (out.min() + out.max())
    found = crossings(vin, out, level, rising=True)
    if len(found) != 1:
        raise MeasureError(f"the comparator output rises {len(found)} times over its sweep")
    return found[0]


def comparator(trip_low, trip_centre, trip_high, reference):
    """Offset at code 16 against the reference, and the mean LSB over the whole code range."""
    return {"offset": trip_centre - reference, "lsb": (trip_high - trip_low) / 31}

"""Model parameters from block runs"""

import numpy as np
from scipy.optimize import least_squares

from meas.pulse import pulse
from meas.timing import crossings, decay_time
from meas.waves import MeasureError


def charge_amplifier(t, vcsa, start, charge):
    """Cf from the step height, and tau_f from the decay."""
    base, height, _ = pulse(t, vcsa, start, start + 5e-6)
    if height <= 0:
        raise MeasureError("the CSA output does not rise for collected electrons")
    return {"vcsa0": base, "cf": charge / height, "tau_f": decay_time(t, vcsa, start, base)}


def cr_rc(t, gain, tau_hp, tau_int):
    """Step response of -gain_hp s tau_hp / (1 + s tau_hp) times -gain_int / (1 + s tau_int), for a unit step at 0."""
    t = np.clip(t, 0, None)
    if abs(tau_hp - tau_int) < 1e-12:
        return gain * (t / tau_int) * np.exp(-t / tau_int)
    return gain * tau_hp / (tau_hp - tau_int) * (np.exp(-t / tau_hp) - np.exp(-t / tau_int))


def fit_stage(frequency, ratio, shape, guess, band=(30e3, 2e6)):
    """Fit gain and time constant of one inverting stage to a measured complex ratio over a band.

    The band holds the pulse's energy. Below it the hold elements add slow high-pass corners, and
    above it the amplifiers' own poles, neither of which moves the peak.
    """
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 5:
        raise MeasureError("the transfer has fewer than five points in the fitting band")
    s = 2j * np.pi * frequency[chosen]

    def residual(values):
        gain, tau = values
        error = (shape(s, gain, tau) - ratio[chosen]) / np.abs(ratio[chosen])
        return np.concatenate([error.real, error.imag])

    found = least_squares(residual, guess, x_scale=guess)
    if not found.success:
        raise MeasureError(f"the stage fit did not converge: {found.message}")
    return tuple(float(value) for value in found.x)


def high_pass(s, gain, tau):
    return -gain * s * tau / (1 + s * tau)


def low_pass(s, gain, tau):
    return -gain / (1 + s * tau)


def shaper(frequency, vcsa, vhp, vsh):
    """Gains and time constants of the two shaper stages from their small-signal transfers."""
    frequency = np.asarray(frequency, float)
    gain_hp, tau_hp = fit_stage(frequency, np.asarray(vhp) / np.asarray(vcsa), high_pass, (1.5, 0.5e-6))
    gain_int, tau_int = fit_stage(frequency, np.asarray(vsh) / np.asarray(vhp), low_pass, (2.85, 0.5e-6))
    if min(gain_hp, gain_int, tau_hp, tau_int) <= 0:
        raise MeasureError("a shaper stage does not invert or has no time constant")
    return {"gain_hp": gain_hp, "tau_hp": tau_hp, "gain_int": gain_int, "tau_int": tau_int}


def trip(t, vin, out):
    """Input at which the comparator switches, the mean of the rising and the falling ramp."""
    level = 0.5 * (out.min() + out.max())
    if out.max() - out.min() < 0.5:
        raise MeasureError(f"the comparator output swings only {out.max() - out.min():.3g} V over its ramps")
    rising, falling = crossings(t, out, level, rising=True), crossings(t, out, level, rising=False)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"the comparator output rises {len(rising)} and falls {len(falling)} times over its ramps")
    return 0.5 * (float(np.interp(rising[0], t, vin)) + float(np.interp(falling[0], t, vin)))


def comparator(trip_low, trip_centre, trip_high, reference):
    """Offset at code 16 against the reference, and the mean LSB over the whole code range."""
    return {"offset": trip_centre - reference, "lsb": (trip_high - trip_low) / 31}

"""Equivalent noise charge from an output noise spectrum"""

import numpy as np

from .pulse import ELECTRONS_PER_FC
from .waves import MeasureError


def rms(frequency, density):
    """Integrated rms of a spectral density in units/rtHz."""
    frequency, density = np.asarray(frequency, float), np.abs(np.asarray(density))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise frequencies must rise")
    return float(np.sqrt(np.trapezoid(density**2, frequency)))


def enc_electrons(frequency, density, gain_mv_fc):
    """Output rms noise over the charge gain, in electrons."""
    if gain_mv_fc <= 0:
        raise MeasureError(f"the charge gain {gain_mv_fc:.3g} mV/fC is not positive")
    volts_per_electron = gain_mv_fc * 1e-3 / ELECTRONS_PER_FC
    return rms(frequency, density) / volts_per_electron

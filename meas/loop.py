"""Loop gain by Tian's two injections, and phase margin"""

import numpy as np

from .waves import MeasureError


def tian(v_voltage_run, i_current_run):
    """Return ratio T from the load-side voltage of the voltage run and the probe current of the current run.

    The probe voltage source has its + node on the load side and the current source drives into that node.
    Currents are ngspice's i(probe), which flows from the load side into the driver side.
    """
    v1 = np.asarray(v_voltage_run, complex)
    i2 = -np.asarray(i_current_run, complex)
    return -(v1 + i2) / (1 + v1 + i2)


def phase_margin(frequency, loop_gain):
    """180 degrees plus the phase of T, taken in (-360, 0], where |T| last falls through 1.

    Only the two points around the crossing are unwrapped, because a loop with DC feedback can
    pass through 180 degrees far below the crossover, where a whole-sweep unwrap goes astray.
    """
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so it never crosses 1")
    if loop_gain[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency (positive feedback or a swapped probe)")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain stays above 1 over the whole sweep")
    k = falls[-1]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    before = np.degrees(np.angle(loop_gain[k]))
    turn = np.degrees(np.angle(loop_gain[k + 1] / loop_gain[k]))
    crossing = (before + share * turn) % 360 - 360
    unity = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    return float(180 + crossing), float(unity)

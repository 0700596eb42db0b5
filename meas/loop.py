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



def rational_fit(frequency, response, order):
    """Numerator and denominator (highest power first, constant term of the denominator 1) of a
    rational fit of the given order, linear in the coefficients and weighted to relative error."""
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(response)
    powers = [s**k for k in range(order, 0, -1)]
    columns = [response * p for p in powers] + [-p for p in powers] + [-np.ones_like(s)]
    rows = np.column_stack(columns) * weight[:, None]
    target = -response * weight
    system = np.vstack([rows.real, rows.imag])
    values = np.concatenate([target.real, target.imag])

    # Solve on columns of unit norm, because the powers of s span many decades
    scale = np.linalg.norm(system, axis=0)
    if np.any(scale == 0):
        raise MeasureError("the slow-loop response is empty")
    solution, *_ = np.linalg.lstsq(system / scale, values, rcond=None)
    solution = solution / scale
    denominator = np.concatenate([solution[:order], [1.0]])
    numerator = solution[order:]
    return numerator, denominator


def damping(frequency, response, highest, orders=(2, 3, 4), tolerance=0.02):
    """Damping and natural frequency of the least damped pole pair of the slow loop.

    The closed-loop response of the CSA output to a current at its input, below highest, is fitted
    with a rational function of the lowest order that meets it within the tolerance at every point.
    A complex pair gives its damping -Re(p)/|p|; where every pole is real, the two lowest give
    (p1 + p2) / (2 sqrt(p1 p2)), at least 1. A fit that misses, or an unstable pole, is refused.
    """
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    band = frequency <= highest
    if np.count_nonzero(band) < 10:
        raise MeasureError(f"fewer than 10 points below {highest:.3g} Hz")
    f, h = frequency[band], response[band]
    s = 2j * np.pi * f
    misses = []
    for order in orders:
        numerator, denominator = rational_fit(f, h, order)
        miss = float(np.max(np.abs(np.polyval(numerator, s) / np.polyval(denominator, s) / h - 1)))
        misses.append(miss)
        if miss <= tolerance:
            break
    else:
        raise MeasureError(f"no rational fit of the slow loop up to order {orders[-1]} holds within {100 * tolerance:.0f}% (misses {', '.join(f'{100 * m:.1f}%' for m in misses)})")

    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise MeasureError(f"the fitted slow loop is not stable (poles {', '.join(f'{p:.3g}' for p in poles)})")
    pairs = poles[poles.imag > 1e-9 * np.abs(poles)]
    if len(pairs):
        pole = min(pairs, key=lambda p: -p.real / abs(p))
        return float(-pole.real / abs(pole)), float(abs(pole) / (2 * np.pi))
    lowest = np.sort(-poles.real)[:2]
    if len(lowest) < 2:
        raise MeasureError("the slow loop has a single pole")
    return float(lowest.sum() / (2 * np.sqrt(lowest.prod()))), float(np.sqrt(lowest.prod()) / (2 * np.pi))

"""Phase margins of the three feedback loops"""

import numpy as np

from .loop import damping, phase_margin, tian
from .waves import MeasureError, column, main, read_table

LOOPS = ("csa", "shaper")
PKD_SINKS = ("5na", "50na", "500na")
CIN_FREQUENCY = 100e3
# The slow loop lies far below the CSA's own bandwidth
SLOW_LOOP_BELOW = 100e3

# The CSA loop gain also holds the compensator's slow loop, a double integrator whose phase sits
# near -180 degrees at the lowest frequencies. That loop has its own damping figure, so the CSA's
# margin is read above it.
LOOP_FROM = {"csa": 10e3, "shaper": 0.0}


def loop_gain(folder, loop, run=None):
    name = f"{loop}_{run}" if run else loop
    voltage_path, current_path = folder / f"stab_{name}_v", folder / f"stab_{name}_i"
    voltage_run, current_run = read_table(voltage_path), read_table(current_path)
    frequency = column(voltage_run, "frequency", voltage_path)
    return frequency, tian(column(voltage_run, f"v({loop}_load)", voltage_path), column(current_run, f"i(vprobe_{loop})", current_path))


def input_capacitance(frequency, impedance, loop_gain, at=CIN_FREQUENCY):
    """Capacitance at the CSA input with its loop open, from the closed-loop impedance times 1 + T (Blackman)."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the sweep does not reach {at:.3g} Hz")
    open_loop = impedance * (1 + loop_gain)
    admittance = np.interp(at, frequency, (1 / open_loop).imag)
    if admittance <= 0:
        raise MeasureError("the input admittance is not capacitive")
    return float(admittance / (2 * np.pi * at))


def measure(folder):
    figures = {}
    for loop in LOOPS:
        frequency, gain = loop_gain(folder, loop)
        above = frequency >= LOOP_FROM[loop]
        degrees, unity = phase_margin(frequency[above], gain[above])
        figures[f"pm_{loop}_deg"] = degrees
        figures[f"unity_{loop}_mhz"] = unity / 1e6

    # Tracking loop at each sink, judged on the worst
    margins = {}
    for sink in PKD_SINKS:
        degrees, unity = phase_margin(*loop_gain(folder, "pkd", sink))
        figures[f"pm_pkd_{sink}_deg"] = degrees
        figures[f"unity_pkd_{sink}_mhz"] = unity / 1e6
        margins[sink] = (degrees, unity)
    worst = min(margins, key=lambda sink: margins[sink][0])
    figures["pm_pkd_deg"] = margins[worst][0]
    figures["unity_pkd_mhz"] = margins[worst][1] / 1e6

    # Open the CSA loop on paper for its input capacitance
    path = folder / "stab_cin"
    table = read_table(path)
    frequency, gain = loop_gain(folder, "csa")
    figures["cin_pf"] = 1e12 * input_capacitance(frequency, column(table, "v(in)", path), gain)

    # Damping of the compensator's slow loop, from the CSA output's response to a current at IN
    path = folder / "stab_slow"
    table = read_table(path)
    zeta, natural = damping(column(table, "frequency", path), column(table, "v(csa_load)", path), SLOW_LOOP_BELOW)
    if natural >= LOOP_FROM["csa"] / 2:
        raise MeasureError(f"the slow loop at {natural / 1e3:.3g} kHz reaches the band where the CSA's margin is read")
    figures["zeta_slow"] = zeta
    figures["f_slow_khz"] = natural / 1e3
    return figures


if __name__ == "__main__":
    main(measure)

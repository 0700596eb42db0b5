"""Peak-detector measurements on broken runs"""

import numpy as np
import pytest

from meas import pkd_lin, stab
from meas.waves import MeasureError

SINKS = ("5na", "50na", "500na")


def write_loops(table_writer, skip=None, rename=None):
    """Synthetic loop runs for every probe, as test_stab_margins writes them."""
    frequency = np.logspace(2, 9, 701)
    s = 2j * np.pi * frequency
    a, zi = 1000.0, 1e4
    names = [("csa", "csa"), ("shaper", "shaper")] + [("pkd", f"pkd_{sink}") for sink in SINKS]
    for loop, name in names:
        if name == skip:
            continue
        zo = 1e3 * (1 + s / (2 * np.pi * 1e6))
        gain = a / (1 + s / (2 * np.pi * 1e3))
        scale = 1 / ((zi + zo) * (1 + gain * zi / (zi + zo)))
        column = f"v({rename or loop}_load)" if name == "pkd_50na" else f"v({loop}_load)"
        table_writer(f"stab_{name}_v", {"frequency": frequency, column: (zi * scale).astype(complex)})
        table_writer(f"stab_{name}_i", {"frequency": frequency, f"i(vprobe_{loop})": (-(zo * scale - 1)).astype(complex)})
    table_writer("stab_cin", {"frequency": frequency, "v(in)": (1 / (s * 1.5e-12)).astype(complex)})


@pytest.mark.parametrize("sink", SINKS)
def test_stab_refuses_a_missing_sink_run(table_writer, tmp_path, sink):
    print("writing loop runs without", sink)
    write_loops(table_writer, skip=f"pkd_{sink}")
    with pytest.raises(MeasureError):
        stab.measure(tmp_path)


def test_stab_refuses_a_garbled_sink_run(table_writer, tmp_path):
    print("writing a 50 nA run under the wrong vector")
    write_loops(table_writer, rename="csa")
    with pytest.raises(MeasureError):
        stab.measure(tmp_path)


def shaped(t, events, base=0.8, tau=0.5e-6):
    v = np.full_like(t, base)
    for start, height in events.items():
        x = np.clip((t - start) / tau, 0, None)
        v += height * x * np.exp(1 - x)
    return v


@pytest.mark.parametrize("stop", [100e-6, 102e-6])
def test_pkd_lin_refuses_a_run_that_stops_early(table_writer, tmp_path, stop):
    print(f"writing a run that ends at {stop * 1e6:.0f} us")
    t = np.arange(0, stop, 5e-9)
    vsh = shaped(t, {start: 0.01465 * charge for charge, start in pkd_lin.EVENTS.items()})
    table_writer("pkd_lin.dat", {"time": t, "v(xafe.vsh)": vsh, "v(xafe.vhp)": np.full_like(t, 1.1), "v(pkd_out)": vsh})
    with pytest.raises(MeasureError):
        pkd_lin.measure(tmp_path)


def test_pkd_lin_refuses_a_missing_pulse(table_writer, tmp_path):
    print("writing a run whose shaper stays flat")
    t = np.arange(0, 120e-6, 5e-9)
    flat = np.full_like(t, 0.8)
    table_writer("pkd_lin.dat", {"time": t, "v(xafe.vsh)": flat, "v(xafe.vhp)": flat, "v(pkd_out)": flat})
    with pytest.raises(MeasureError):
        pkd_lin.measure(tmp_path)


def test_pkd_lin_refuses_a_run_without_pkd_out(table_writer, tmp_path):
    print("writing a run without PKD_OUT")
    t = np.arange(0, 120e-6, 5e-9)
    flat = np.full_like(t, 0.8)
    table_writer("pkd_lin.dat", {"time": t, "v(xafe.vsh)": flat, "v(xafe.vhp)": flat})
    with pytest.raises(MeasureError):
        pkd_lin.measure(tmp_path)

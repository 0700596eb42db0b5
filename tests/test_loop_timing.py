"""Loop gain, phase margin, crossings and settling"""

import numpy as np
import pytest

from meas.loop import phase_margin, tian
from meas.startup import latest
from meas.timing import crossings, settle_time, trip_point
from meas.trim import dnl, smaller_end
from meas.waves import MeasureError


def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    gain = two_pole(frequency, 1000, 1e3, 1e6)
    # Unity near 1 MHz, where the second pole gives 45 degrees of its own
    unity = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e6))
    margin, found = phase_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(unity, rel=0.02)


def test_phase_margin_rejects_positive_feedback_and_low_gain():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(MeasureError, match="not positive"):
        phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def test_tian_recovers_loaded_loop_gain():
    # Driver of gain a and output impedance zo into a load zi: T = a zi / (zi + zo)
    a, zo, zi = 1000.0, 1e3, 1e4
    s = 1 / ((zi + zo) * (1 + a * zi / (zi + zo)))
    v_voltage_run = zi * s
    i_current_run = -(zo * s - 1)
    assert tian(v_voltage_run, i_current_run) == pytest.approx(a * zi / (zi + zo))


def test_crossings_keep_direction():
    t = np.linspace(0.5, 3.5, 301)
    v = np.sin(np.pi * t)
    assert crossings(t, v, 0.0, rising=True) == pytest.approx([2.0], abs=1e-3)
    assert crossings(t, v, 0.0, rising=False) == pytest.approx([1.0, 3.0], abs=1e-3)


def test_trip_point_reads_ramp_at_first_edge():
    t = np.linspace(0, 10, 1001)
    ramp = 1.0 - 0.01 * t
    output = np.where(t > 6.0, 1.8, 0.0)
    assert trip_point(t, ramp, output, 0.9, 0, 10) == pytest.approx(0.94, abs=2e-4)
    with pytest.raises(MeasureError):
        trip_point(t, ramp, output, 0.9, 0, 5)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 100e-6, 10001)
    v = 0.65 - 0.1 * np.exp(-t / 5e-6)
    # Within 5 mV once 0.1 exp(-t/tau) < 5 mV, at tau ln 20
    assert settle_time(t, v, 5e-3, 90e-6) == pytest.approx(5e-6 * np.log(20), rel=0.01)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        settle_time(t, t * 1e3, 5e-3, 90e-6)


def test_latest_in_both_orders():
    assert latest({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert latest({"b": 3.0, "a": 1.0}) == ("b", 3.0)


def test_smaller_end_in_both_orders():
    assert smaller_end(0.740, 0.800, 0.855) == pytest.approx(0.055)
    assert smaller_end(0.745, 0.800, 0.860) == pytest.approx(0.055)
    assert smaller_end(0.860, 0.800, 0.745) == pytest.approx(0.055)


def test_dnl_of_uneven_steps():
    trips = np.arange(32) * 3.9e-3
    trips[16:] += 0.78e-3
    lsb, worst = dnl(trips)
    assert lsb == pytest.approx((trips[-1] - trips[0]) / 31)
    assert worst == pytest.approx(abs((3.9e-3 + 0.78e-3) / lsb - 1))


def test_phase_margin_ignores_a_low_frequency_turn():
    # A loop whose phase passes 180 degrees at 300 Hz and recovers before the crossover near 10 MHz
    frequency = np.logspace(1, 9, 161)
    s = 2j * np.pi * frequency
    wave = 2 * np.pi * 300
    resonant = (s**2 + 0.2 * wave * s + wave**2) / (s**2 + 0.02 * wave * s + wave**2)
    gain = two_pole(frequency, 1e5, 1e2, 2e7) * resonant
    margin, unity = phase_margin(frequency, gain)
    expected = 180 - np.degrees(np.arctan(unity / 1e2) + np.arctan(unity / 2e7))
    assert margin == pytest.approx(expected, abs=1.0)


def test_phase_margin_of_an_unstable_loop_is_negative():
    frequency = np.logspace(1, 9, 161)
    s = 2j * np.pi * frequency
    gain = 1e4 / (1 + s / (2 * np.pi * 1e3)) ** 3
    assert phase_margin(frequency, gain)[0] < 0

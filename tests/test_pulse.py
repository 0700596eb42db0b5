"""Pulse height, peaking time, gain and linearity"""

import numpy as np
import pytest

from meas.noise import enc_electrons, rms
from meas.pulse import change_pct, charge_centre, checked_gain_mv_fc, gain_mv_fc, linearity_pct, pulse
from meas.waves import MeasureError

TAU = 0.5e-6


def cr_rc(amplitude, start=5e-6, base=0.8, step=5e-9):
    """A CR-RC pulse of equal time constants peaking at amplitude, tau after start."""
    t = np.arange(0, 15e-6, step)
    x = np.clip((t - start) / TAU, 0, None)
    return t, base + amplitude * x * np.exp(1 - x)


def test_height_and_peaking_time():
    t, v = cr_rc(0.1465)
    base, height, when = pulse(t, v, 5e-6, 12e-6)
    assert base == pytest.approx(0.8, abs=1e-9)
    assert height == pytest.approx(0.1465, rel=1e-4)
    assert when == pytest.approx(TAU, rel=5e-3)
    assert gain_mv_fc(height, 10) == pytest.approx(14.65, rel=1e-4)


def test_charge_centre_of_a_trapezoid():
    t = np.array([0, 5e-6, 5.001e-6, 5.010e-6, 5.011e-6, 6e-6])
    i = np.array([0, 0, 0.1e-6, 0.1e-6, 0, 0])
    assert charge_centre(t, i, 4e-6, 6e-6) == pytest.approx(5.0055e-6, abs=1e-13)


def test_charge_centre_of_a_skewed_pulse():
    t = np.linspace(0, 2e-6, 20001)
    i = np.where(t >= 1e-6, np.exp(-(t - 1e-6) / 50e-9), 0.0)
    assert charge_centre(t, i, 0.5e-6, 2e-6) == pytest.approx(1.05e-6, rel=1e-4)


def test_charge_centre_without_charge_fails():
    t = np.linspace(0, 2e-6, 201)
    with pytest.raises(MeasureError):
        charge_centre(t, np.zeros_like(t), 0.5e-6, 2e-6)


def test_gain_catches_factor_of_two():
    t, v = cr_rc(0.293)
    assert gain_mv_fc(pulse(t, v, 5e-6, 12e-6)[1], 10) == pytest.approx(29.3, rel=1e-3)


def test_inverted_pulse_gives_negative_gain():
    t, v = cr_rc(-0.1465)
    assert gain_mv_fc(pulse(t, v, 5e-6, 12e-6)[1], 10) == pytest.approx(-14.65, rel=1e-3)


def test_empty_window_fails():
    t, v = cr_rc(0.1)
    with pytest.raises(MeasureError):
        pulse(t, v, 20e-6, 30e-6)


def test_linearity_of_a_straight_line_is_zero():
    charges = [1, 2, 5, 10, 20, 30]
    assert linearity_pct(charges, [0.0146 * q + 0.002 for q in charges]) == pytest.approx(0, abs=1e-9)


def test_linearity_finds_a_compressed_top():
    charges = np.array([1, 2, 5, 10, 20, 30], float)
    heights = 0.0146 * charges
    heights[-1] *= 0.95
    slope, intercept = np.polyfit(charges, heights, 1)
    expected = 100 * np.max(np.abs(heights - slope * charges - intercept)) / heights[-1]
    assert linearity_pct(charges, heights) == pytest.approx(expected)
    assert linearity_pct(charges[::-1], heights[::-1]) == pytest.approx(expected)
    assert expected > 1


def test_linearity_needs_distinct_charges():
    with pytest.raises(MeasureError):
        linearity_pct([1, 1, 1], [1, 2, 3])


def test_white_noise_rms():
    frequency = np.linspace(0, 1e6, 1001)
    assert rms(frequency, np.full_like(frequency, 1e-7)) == pytest.approx(1e-4, rel=1e-9)


def test_enc_known_answer():
    frequency = np.linspace(0, 1e6, 1001)
    # 1e-4 V rms over 14.65 mV/fC is 42.6 e-
    expected = 1e-4 / (14.65e-3 / 6241.509074)
    assert enc_electrons(frequency, np.full_like(frequency, 1e-7), 14.65) == pytest.approx(expected, rel=1e-9)
    assert enc_electrons(frequency, np.full_like(frequency, 1e-7), 29.3) == pytest.approx(expected / 2, rel=1e-9)


def test_enc_rejects_negative_gain_and_falling_frequency():
    frequency = np.linspace(0, 1e6, 11)
    with pytest.raises(MeasureError):
        enc_electrons(frequency, np.ones(11), -14.65)
    with pytest.raises(MeasureError):
        rms(frequency[::-1], np.ones(11))


def test_noise_contributions_group_by_instance():
    from meas.noise_bench import contributions

    log = "\n".join([
        "onoise_total = 5.0e-04",
        "onoise_total.m.xafe.xcsa.xm1.msky130_fd_pr__pfet_01v8 = 3.0e-04",
        "onoise_total.m.xafe.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf = 1.0e-04",
        "onoise_total_ddet = 2.0e-04",
        "onoise_total_ddet_id = 2.0e-04",
        "onoise_total_r.xafe.xbias.xr1.rbody = 3.0e-06",
        "onoise_total_r.xafe.xbias.xr1.rbody_thermal = 3.0e-06",
        "onoise_total_r.xafe.xbias.xr1.rhead = 4.0e-06",
    ])
    found = contributions(log)
    assert found["xafe.xcsa.xm1"] == pytest.approx(3.0e-4)
    assert found["ddet"] == pytest.approx(2.0e-4)
    assert found["xafe.xbias.xr1"] == pytest.approx(5.0e-6)
    assert len(found) == 3



def test_noise_block_totals_add_in_power():
    from meas.noise_bench import BLOCKS, block_totals

    parts = {"ddet": 3.0, "xafe.xcsa.xm1": 3.0, "xafe.xcsa.xm2": 4.0, "xafe.xkrum.xm9": 1.0, "rref": 2.0, "xload.x1": 1.0}
    totals = block_totals(parts)
    assert totals["detector"] == pytest.approx(3.0)
    assert totals["csa"] == pytest.approx(5.0)
    assert totals["krummenacher"] == pytest.approx(1.0)
    assert totals["bench"] == pytest.approx(5.0**0.5)
    # Every block of the table is printed, a block with no device as zero
    assert set(totals) == {*BLOCKS, "bench"}
    assert totals["shaper_hp"] == 0.0

SHOW = """
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xafe.xcsa.xm4.msky m.xafe.xcsa.xm5.msky m.xafe.xcsa.xm10.msky
      model xafe.xcsa.xm4:nshort xafe.xcsa.xm5:nshort xafe.xcsa.xm10:nshort
        vds              0.45                  0.05                 0.6
      vdsat              0.15                  0.12                 0.04
         id            2.3e-05               2.3e-05             1e-12

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xafe.xcsa.xm1.msky1 m.xafe.xhp.xm1.msky1
      model xafe.xcsa.xm1:pshort_ xafe.xhp.xm1:pshort_
        vds             -0.40                 -0.9
      vdsat             -0.06                -0.05
         id            -2.5e-05              -1e-06
"""


def test_saturation_margins_pick_carrying_devices_of_one_cell():
    from meas.saturation import device_table, margins

    found = margins(device_table(SHOW), "xafe.xcsa.")
    assert found == pytest.approx({"xafe.xcsa.xm4": 0.30, "xafe.xcsa.xm5": -0.07, "xafe.xcsa.xm1": 0.34})
    assert min(found, key=found.get) == "xafe.xcsa.xm5"


def test_saturation_table_refuses_a_garbled_line():
    from meas.saturation import device_table
    from meas.waves import MeasureError

    with pytest.raises(MeasureError):
        device_table(SHOW.replace("0.45 ", "0.4x5 "))


@pytest.mark.parametrize("value, expected", [(0.153825, 5.0), (0.139175, 5.0), (0.2930, 100.0)])
def test_change_counts_either_direction(value, expected):
    assert change_pct(value, 0.1465) == pytest.approx(expected, rel=2e-3)


def test_change_refuses_a_reference_that_is_not_positive():
    with pytest.raises(MeasureError):
        change_pct(0.1, -0.1465)


@pytest.mark.parametrize("height", [0.0, -0.1465, 0.05])
def test_checked_gain_refuses_a_dead_pulse(height):
    with pytest.raises(MeasureError, match="mV/fC"):
        checked_gain_mv_fc(height, 10)


def test_checked_gain_passes_a_live_pulse():
    assert checked_gain_mv_fc(0.1465, 10) == pytest.approx(14.65)

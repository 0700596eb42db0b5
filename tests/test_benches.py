"""Bench measurements on synthetic runs with known answers"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import calib, channel, leak, pkd_lin, power, rstn_pulse, stab, startup, tran, trim
from meas.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TAU = 0.5e-6


def shaped(t, events, base=0.8):
    """Baseline plus CR-RC pulses {start: height}."""
    v = np.full_like(t, base)
    for start, height in events.items():
        x = np.clip((t - start) / TAU, 0, None)
        v += height * x * np.exp(1 - x)
    return v


def steps(t, events, base):
    v = np.full_like(t, base)
    for start, height in events.items():
        v += np.where(t >= start, height, 0.0)
    return v


def charge_pulses(t, events, width=10e-9):
    """Test currents of the given width {start: charge in C}."""
    i = np.zeros_like(t)
    for start, charge in events.items():
        i += np.where((t >= start) & (t < start + width), charge / width, 0.0)
    return i


def write_tran(table_writer, t, width, scale=1.0):
    """A tran run whose CR-RC pulses start at the centre of 1, 10 and 30 fC pulses of the given width."""
    starts = {5e-6: 1e-15, 25e-6: 10e-15, 45e-6: 30e-15}
    centres = [start + width / 2 for start in starts]
    vsh = shaped(t, dict(zip(centres, (0.01465, 0.1465, 0.4395))))
    vhp = 1.1 - (shaped(t, dict(zip(centres, (0.015, 0.15, 0.45)))) - 0.8)
    table_writer("tran.dat", {"time": t, "v(xafe.vcsa)": np.full_like(t, 0.65), "v(xafe.vhp)": vhp, "v(xafe.vsh)": vsh,
                              "@isig[current]": scale * charge_pulses(t, starts, width)})


def test_tran_gain_and_peaking(table_writer, tmp_path):
    t = np.arange(0, 65e-6, 1e-9)
    write_tran(table_writer, t, 10e-9)
    (tmp_path / "run.log").write_text("""
      model xafe.xcsa.xm4:nshort xafe.xcsa.xm5:nshort
        vds              0.45                  0.25
      vdsat              0.15                  0.12
         id            2.3e-05               2.3e-05
""")
    figures = tran.measure(tmp_path)
    assert figures["csa_sat_margin_mv"] == pytest.approx(130)
    assert figures["gain_mv_fc"] == pytest.approx(14.65, rel=1e-3)
    assert figures["tpeak_us"] == pytest.approx(0.5, rel=2e-3)
    assert figures["vhp_swing_30fc_mv"] == pytest.approx(-450, rel=1e-3)
    assert figures["gain_1fc_mv_fc"] == pytest.approx(14.65, rel=1e-3)


def test_tran_peaking_is_timed_from_the_charge_centre(table_writer, tmp_path):
    t = np.arange(0, 65e-6, 1e-9)
    for width in (10e-9, 100e-9):
        write_tran(table_writer, t, width)
        (tmp_path / "run.log").write_text("""
      model xafe.xcsa.xm4:nshort
        vds              0.45
      vdsat              0.15
         id            2.3e-05
""")
        figures = tran.measure(tmp_path)
        for charge in (1, 10, 30):
            assert figures[f"tpeak_{charge}fc_us"] == pytest.approx(0.5, rel=2e-3)


def test_tran_refuses_a_run_without_the_test_charge(table_writer, tmp_path):
    t = np.arange(0, 65e-6, 1e-9)
    write_tran(table_writer, t, 10e-9, scale=0.0)
    (tmp_path / "run.log").write_text("""
      model xafe.xcsa.xm4:nshort
        vds              0.45
      vdsat              0.15
         id            2.3e-05
""")
    with pytest.raises(MeasureError, match="no charge"):
        tran.measure(tmp_path)


def step_run(t, level, height_before, height_after, final, tau=5e-6):
    """A leakage-step run: 10 fC at 20 us, a step at 100 us that leaves the CSA at final(t), 10 fC at 1.9 ms."""
    vcsa = level + np.where(t > 20e-6, 0.1 * np.exp(-(t - 20e-6) / tau), 0.0)
    vcsa = np.where(t > 100e-6, level + final(t), vcsa)
    return vcsa, shaped(t, {20e-6: height_before, 1.9e-3: height_after})


def write_steps(table_writer, runs):
    t = np.arange(0, 2e-3, 20e-9)
    for name, (level, before, after, final) in runs.items():
        vcsa, vsh = step_run(t, level, before, after, final)
        table_writer(name, {"time": t, "v(xafe.vcsa)": vcsa, "v(xafe.vsh)": vsh})


def three_runs(first, second, third):
    return {"step0.dat": first, "step3.dat": second, "fall10.dat": third}


def test_leak_step_shift_gain_change_and_decay(table_writer, tmp_path):
    settle = lambda t: 0.5 * np.exp(-(t - 100e-6) / 200e-6) + 0.02
    fall = lambda t: -0.3 * np.exp(-(t - 100e-6) / 100e-6) - 0.01
    write_steps(table_writer, three_runs((0.65, 0.1465, 0.1430, settle), (0.68, 0.1460, 0.1460, lambda t: np.full_like(t, -0.004)),
                                         (0.70, 0.1400, 0.1456, fall)))
    figures = leak.measure(tmp_path)
    assert figures["shift_mv"] == pytest.approx(20 + 500 * np.exp(-1400 / 200), rel=1e-2)
    assert figures["gain_change_pct"] == pytest.approx(100 * 0.0035 / 0.1465, rel=1e-2)
    assert figures["gain_10na_mv_fc"] == pytest.approx(14.00, rel=1e-3)
    assert figures["shift_fall_mv"] == pytest.approx(10, rel=1e-2)
    assert figures["gain_change_fall_pct"] == pytest.approx(4.0, rel=1e-2)
    assert figures["tau_f_0na_us"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vcsa_3na_v"] == pytest.approx(0.68, abs=1e-4)
    assert figures["shift_3na_mv"] == pytest.approx(4, rel=1e-3)
    assert figures["gain_change_3na_pct"] == pytest.approx(0, abs=1e-3)


def test_leak_step_takes_the_larger_swing_of_an_oscillation_either_way(table_writer, tmp_path):
    for high, low in ((0.03, 0.05), (0.05, 0.03)):
        swing = lambda t: np.where(np.sin(2 * np.pi * t / 100e-6) > 0, high, -low)
        write_steps(table_writer, three_runs(*[(0.65, 0.1465, 0.1465, swing)] * 3))
        figures = leak.measure(tmp_path)
        for name in ("shift_mv", "shift_3na_mv", "shift_fall_mv"):
            assert figures[name] == pytest.approx(50, rel=1e-3)


def test_leak_step_counts_a_lost_pulse_and_a_larger_one_alike(table_writer, tmp_path):
    hold = lambda t: np.zeros_like(t)
    for before, after in ((0.1465, 0.0001), (0.1318, 0.1465), (0.1465, 0.1318)):
        write_steps(table_writer, three_runs((0.65, before, after, hold), (0.68, before, before, hold), (0.7, before, before, hold)))
        expected = 100 * abs(after - before) / before
        assert leak.measure(tmp_path)["gain_change_pct"] == pytest.approx(expected, rel=1e-2)


def test_leak_step_fails_without_its_second_run_or_a_full_length(table_writer, tmp_path):
    hold = lambda t: np.zeros_like(t)
    write_steps(table_writer, {"step0.dat": (0.65, 0.1465, 0.1465, hold), "step3.dat": (0.68, 0.1465, 0.1465, hold)})
    with pytest.raises(MeasureError):
        leak.measure(tmp_path)
    t = np.arange(0, 1.5e-3, 20e-9)
    vcsa, vsh = step_run(t, 0.7, 0.1465, 0.1465, hold)
    table_writer("fall10.dat", {"time": t, "v(xafe.vcsa)": vcsa, "v(xafe.vsh)": vsh})
    with pytest.raises(MeasureError):
        leak.measure(tmp_path)


def reset_line(t, release=20e-6):
    return np.where(t < release, 1.8, 0.0)


def test_startup_reports_the_last_signal(table_writer, tmp_path):
    t = np.linspace(0, 100e-6, 10001)
    current = -70e-6 * (1 - np.exp(-t / 3e-6))
    vcsa = 0.65 - 0.1 * np.exp(-t / 6e-6)
    vsh = 0.8 - 0.1 * np.exp(-t / 2e-6)
    table_writer("startup.dat", {"time": t, "v(rst)": reset_line(t), "v(xafe.vcsa)": vcsa, "v(xafe.vsh)": vsh, "i(vdd)": current})
    figures = startup.measure(tmp_path)
    assert figures["t_settle_us"] == pytest.approx(6 * np.log(20), rel=0.01)
    assert figures["settle_supply_current_us"] == pytest.approx(3 * np.log(20), rel=0.01)
    assert figures["t_release_settle_us"] == pytest.approx(0, abs=0.02)


def test_startup_times_the_release(table_writer, tmp_path):
    # The CSA leaves its clamp 40 mV low and returns with 4 us, the shaper baseline 20 mV high with 2 us
    t = np.linspace(0, 100e-6, 20001)
    after = np.clip(t - 20e-6, 0, None)
    vcsa = 0.65 - np.where(t >= 20e-6, 0.04 * np.exp(-after / 4e-6), 0.0)
    vsh = 0.8 + np.where(t >= 20e-6, 0.02 * np.exp(-after / 2e-6), 0.0)
    table_writer("startup.dat", {"time": t, "v(rst)": reset_line(t), "v(xafe.vcsa)": vcsa, "v(xafe.vsh)": vsh,
                                 "i(vdd)": np.full_like(t, -70e-6)})
    figures = startup.measure(tmp_path)
    print("release settling", figures["settle_vcsa_release_us"], figures["settle_vsh_release_us"])
    assert figures["settle_vcsa_release_us"] == pytest.approx(4 * np.log(8), rel=0.01)
    assert figures["settle_vsh_release_us"] == pytest.approx(2 * np.log(4), rel=0.01)
    assert figures["t_release_settle_us"] == pytest.approx(4 * np.log(8), rel=0.01)
    assert figures["t_settle_us"] == pytest.approx(20 + 4 * np.log(8), rel=0.01)


@pytest.mark.parametrize("rst, match", [(lambda t: np.full_like(t, 1.8), "RST"), (lambda t: reset_line(t, 95e-6), "RST"), (None, "v\\(rst\\)")])
def test_startup_refuses_a_run_without_a_release(table_writer, tmp_path, rst, match):
    t = np.linspace(0, 100e-6, 10001)
    columns = {"time": t, "v(xafe.vcsa)": np.full_like(t, 0.65), "v(xafe.vsh)": np.full_like(t, 0.8), "i(vdd)": np.full_like(t, -70e-6)}
    if rst is not None:
        columns["v(rst)"] = rst(t)
    table_writer("startup.dat", columns)
    with pytest.raises(MeasureError, match=match):
        startup.measure(tmp_path)


def test_startup_refuses_a_csa_that_never_settles_after_the_release(table_writer, tmp_path):
    t = np.linspace(0, 100e-6, 10001)
    vcsa = 0.65 + np.where(t >= 20e-6, 0.02 * np.sin(2 * np.pi * t / 10e-6), 0.0)
    table_writer("startup.dat", {"time": t, "v(rst)": reset_line(t), "v(xafe.vcsa)": vcsa, "v(xafe.vsh)": np.full_like(t, 0.8),
                                 "i(vdd)": np.full_like(t, -70e-6)})
    with pytest.raises(MeasureError, match="not settled"):
        startup.measure(tmp_path)


@pytest.mark.parametrize("change, match", [
    ({"current": 0.2e-6}, "supply_current"),
    ({"current": 300e-6}, "supply_current"),
    ({"vcsa": 1.75}, "vcsa"),
    ({"vcsa": 0.0}, "vcsa"),
    ({"vsh": 0.6}, "vsh"),
])
def test_startup_refuses_a_dead_start(table_writer, tmp_path, change, match):
    # Settled signals that sit outside their working ranges, as a front end that never biased
    t = np.linspace(0, 100e-6, 10001)
    levels = {"current": 70e-6, "vcsa": 0.65, "vsh": 0.8} | change
    table_writer("startup.dat", {"time": t, "v(rst)": reset_line(t), "v(xafe.vcsa)": np.full_like(t, levels["vcsa"]),
                                 "v(xafe.vsh)": np.full_like(t, levels["vsh"]), "i(vdd)": np.full_like(t, -levels["current"])})
    with pytest.raises(MeasureError, match=match):
        startup.measure(tmp_path)


@pytest.mark.parametrize("pedestals, residual", [((1e-3, -2.5e-3, 0.5e-3, 2e-3, -1e-3), 3e-3),
                                                ((-1e-3, 2.5e-3, -0.5e-3, -2e-3, 1e-3), -3e-3)])
def test_pkd_linearity(table_writer, tmp_path, pedestals, residual):
    t = np.arange(0, 120e-6, 5e-9)
    starts = pkd_lin.EVENTS
    vsh = shaped(t, {start: 0.01465 * charge for charge, start in starts.items()}, base=0.803)
    # The 1 fC step comes out 10% low, every other step exact
    scale = {charge: 0.9 if charge == 1 else 1.0 for charge in starts}
    held = 0.803 + sum(np.where((t >= start + TAU) & (t < start + 15e-6), 0.01465 * charge * scale[charge], 0.0)
                       for charge, start in starts.items())
    # Each reset sits below or above the level that tracking settles to
    for release, pedestal in zip(pkd_lin.RELEASES, pedestals):
        held = held - np.where((t >= release - 1e-6) & (t < release), pedestal, 0.0)
    # The last reset clears the 30 fC peak to a residual that has gone by its end
    held = np.where((t >= 115.2e-6) & (t < 116.5e-6), 0.803 + residual, held)
    held = np.where(t >= 116.5e-6, 0.803, held)
    table_writer("pkd_lin.dat", {"time": t, "v(xafe.vsh)": vsh, "v(xafe.vhp)": np.full_like(t, 1.1), "v(pkd_out)": held})
    print("measuring a synthetic run with pedestals", pedestals)
    figures = pkd_lin.measure(tmp_path)
    charges = np.array(list(starts), float)
    heights = np.array([0.01465 * charge * scale[charge] for charge in starts])
    line = np.polyval(np.polyfit(charges, heights, 1), charges)
    assert figures["nl_pct"] == pytest.approx(100 * np.max(np.abs(heights - line)) / heights[-1], rel=1e-3)
    assert figures["held_10fc_mv"] == pytest.approx(146.5, rel=1e-6)
    assert figures["held_error_1fc_pct"] == pytest.approx(-10, abs=0.05)
    assert figures["held_error_30fc_pct"] == pytest.approx(0, abs=0.05)
    assert figures["pedestal_mv"] == pytest.approx(1e3 * pedestals[1], abs=1e-3)
    assert figures["reset_30fc_mv"] == pytest.approx(1e3 * residual, abs=1e-3)


def trip_tables(table_writer, lsb=3.9e-3, centre=0.8, dnl_at=None, delay=0.2e-6):
    """Ramps up and down across each code's trip, with a comparator that answers after a delay."""
    t = np.arange(0, 24e-6, 2e-9)

    def ramp_table(name, trip, expected):
        vin = np.interp(t, [0, 2e-6, 13e-6, 24e-6], [0.69, 0.69, 0.91, 0.69])
        seen = np.interp(t - delay, t, vin)
        table_writer(name, {"time": t, "v(in)": vin, "v(out)": np.where(seen > trip, 1.8, 0.0)})

    for code in range(32):
        trip = centre + (code - 16) * lsb + (0.5 * lsb if dnl_at is not None and code >= dnl_at else 0.0)
        ramp_table(f"trip_{code}", trip, 0.8 + (code - 16) * 4e-3)
    ramp_table("trip_cal", centre + 0.5 * lsb, 0.8)


def test_trim_range_and_dnl(table_writer, tmp_path):
    trip_tables(table_writer)
    figures = trim.measure(tmp_path)
    assert figures["range_mv"] == pytest.approx(15 * 3.9, abs=0.2)
    assert figures["lsb_mv"] == pytest.approx(3.9, abs=0.01)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=0.02)
    assert figures["half_unit_lsb"] == pytest.approx(0.5, abs=0.02)


def test_trim_dnl_step(table_writer, tmp_path):
    trip_tables(table_writer, dnl_at=16)
    assert trim.measure(tmp_path)["dnl_lsb"] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("seconds", [(0.03e6, 0.1e6, 1e6), (1e6, 0.1e6, 0.03e6)])
def test_stab_margins(table_writer, tmp_path, seconds):
    frequency = np.logspace(2, 9, 701)
    s = 2j * np.pi * frequency
    a, zi = 1000.0, 1e4

    def write_loop(loop, second, name=None):
        zo = 1e3 * (1 + s / (2 * np.pi * second))
        gain = a / (1 + s / (2 * np.pi * 1e3))
        scale = 1 / ((zi + zo) * (1 + gain * zi / (zi + zo)))
        table_writer(f"stab_{name or loop}_v", {"frequency": frequency, f"v({loop}_load)": (zi * scale).astype(complex)})
        table_writer(f"stab_{name or loop}_i", {"frequency": frequency, f"i(vprobe_{loop})": (-(zo * scale - 1)).astype(complex)})

    def expected_margin(second):
        fine = np.logspace(2, 9, 200001)
        zo = 1e3 * (1 + 2j * np.pi * fine / (2 * np.pi * second))
        loop = a / (1 + 2j * np.pi * fine / (2 * np.pi * 1e3)) * zi / (zi + zo)
        k = np.nonzero(np.abs(loop) <= 1)[0][0]
        return 180 + np.degrees(np.angle(loop[k])), fine[k]

    write_loop("csa", 1e6)
    write_loop("shaper", 3e6)
    for sink, second in zip(("5na", "50na", "500na"), seconds):
        write_loop("pkd", second, f"pkd_{sink}")
    # A 1.5 pF input whose CSA loop has the gain of the csa case above
    zo = 1e3 * (1 + s / (2 * np.pi * 1e6))
    loop = (a / (1 + s / (2 * np.pi * 1e3))) * zi / (zi + zo)
    table_writer("stab_cin", {"frequency": frequency, "v(in)": (1 / (s * 1.5e-12) / (1 + loop)).astype(complex)})
    # A slow loop of damping 0.8 at 3 kHz, with a lossy integrator's zero at 20 Hz
    slow_f = np.logspace(-1, 6, 141)
    slow_s = 2j * np.pi * slow_f
    w0 = 2 * np.pi * 3e3
    slow = -1e9 * (slow_s + 2 * np.pi * 20) / (slow_s**2 + 2 * 0.8 * w0 * slow_s + w0**2)
    table_writer("stab_slow", {"frequency": slow_f, "v(csa_load)": slow.astype(complex)})

    print("measuring synthetic loops with pkd second poles", seconds)
    figures = stab.measure(tmp_path)
    assert figures["cin_pf"] == pytest.approx(1.5, rel=1e-3)
    for sink, second in zip(("5na", "50na", "500na"), seconds):
        degrees, unity = expected_margin(second)
        assert figures[f"pm_pkd_{sink}_deg"] == pytest.approx(degrees, abs=0.5)
        assert figures[f"unity_pkd_{sink}_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    worst = ("5na", "50na", "500na")[int(np.argmin(seconds))]
    assert figures["pm_pkd_deg"] == figures[f"pm_pkd_{worst}_deg"]
    assert figures["unity_pkd_mhz"] == figures[f"unity_pkd_{worst}_mhz"]
    assert figures["pm_pkd_deg"] < 45 < figures["pm_csa_deg"] < figures["pm_shaper_deg"]
    assert figures["zeta_slow"] == pytest.approx(0.8, rel=1e-3)
    assert figures["f_slow_khz"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("zeta", [0.2, 0.7, 3.0])
def test_slow_loop_damping(zeta):
    from meas.loop import damping

    frequency = np.logspace(-1, 6, 141)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 2e3
    response = 5e8 * s / (s**2 + 2 * zeta * w0 * s + w0**2)
    found, natural = damping(frequency, response, 100e3)
    assert found == pytest.approx(zeta, rel=1e-3)
    assert natural == pytest.approx(2e3, rel=1e-3)


def test_slow_loop_damping_finds_the_ringing_pair_of_a_third_order_loop():
    from meas.loop import damping

    frequency = np.logspace(-1, 6, 141)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 2e3
    response = 5e8 * s / ((s**2 + 0.4 * w0 * s + w0**2) * (1 + s / (2 * np.pi * 5e3)))
    found, natural = damping(frequency, response, 100e3)
    assert found == pytest.approx(0.2, rel=1e-3)
    assert natural == pytest.approx(2e3, rel=1e-3)


def test_slow_loop_damping_refuses_a_response_that_no_fit_holds():
    from meas.loop import damping

    frequency = np.logspace(-1, 6, 141)
    s = 2j * np.pi * frequency
    response = 5e8 * s / (s**2 + 2e4 * s + 1e8) * np.exp(-s * 20e-6)
    with pytest.raises(MeasureError, match="no rational fit"):
        damping(frequency, response, 100e3)


def channel_run(t, hit_times, held_scale=1.0, reset_error=0.0, pedestal=0.0, done_at=142e-6, detector_scale=1.0):
    """A channel run: CAL_DONE, HIT pulses, the shaper's three events and PKD_OUT through its resets."""
    vdd = np.full_like(t, 1.8)
    hit = np.zeros_like(t)
    for start in hit_times:
        hit[(t >= start) & (t < start + 0.3e-6)] = 1.8
    events = ((152e-6, 0.01465), (172e-6, 0.1465), (192e-6, 0.1465 * detector_scale))
    vsh = shaped(t, dict(events))
    held = np.full_like(t, 0.8)
    for release in (150e-6, 168e-6, 188e-6, 204e-6):
        held[t >= release + 0.3e-6] = 0.8 + pedestal
    for (start, height), reset in zip(events, (167e-6, 187e-6, 202e-6)):
        on = (t >= start + TAU) & (t < reset)
        held[on] = 0.8 + pedestal + held_scale * height
    held[(t >= 202e-6) & (t < 204e-6)] = 0.8
    held[(t >= 202.2e-6) & (t < 203.5e-6)] = 0.8 + reset_error
    done = np.where(t >= done_at, 1.8, 0.0)
    return {"time": t, "v(vdd)": vdd, "v(hit)": hit, "v(cal_done)": done, "v(pkd_out)": held, "v(xchan.xafe.vsh)": vsh}


GOOD_HITS = [172.4e-6, 192.4e-6]


def channel_time():
    return np.arange(0, 207e-6, 5e-9)


def test_channel_passes_a_good_run(table_writer, tmp_path):
    # Search HITs before CAL_DONE do not count
    table_writer("channel.dat", channel_run(channel_time(), [100e-6, 120e-6] + GOOD_HITS))
    figures = channel.measure(tmp_path)
    assert figures["ok"] == 1
    assert figures["t_cal_us"] == pytest.approx(82, abs=0.01)
    assert figures["hits_elsewhere"] == 0
    assert figures["pkd_pedestal_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("change, figure, value", [
    ({"hit_times": [152.4e-6] + GOOD_HITS}, "hits_test_1fc", 1),
    ({"hit_times": [172.4e-6, 173.0e-6, 192.4e-6]}, "hits_test_10fc", 2),
    ({"hit_times": [172.4e-6]}, "hits_detector_10fc", 0),
    ({"hit_times": GOOD_HITS + [168.01e-6]}, "hits_elsewhere", 1),
    ({"hit_times": [160e-6] + GOOD_HITS}, "hits_elsewhere", 1),
    ({"hit_times": GOOD_HITS + [142.5e-6, 204.1e-6]}, "hits_elsewhere", 2),
    ({"hit_times": GOOD_HITS, "held_scale": 0.9}, "held_error_test_10fc_pct", -10),
    ({"hit_times": GOOD_HITS, "held_scale": 1.1}, "held_error_detector_10fc_pct", 10),
    ({"hit_times": GOOD_HITS, "reset_error": 8e-3}, "pkd_reset_error_mv", 8),
    ({"hit_times": GOOD_HITS, "reset_error": -8e-3}, "pkd_reset_error_mv", -8),
    ({"hit_times": GOOD_HITS, "pedestal": 6e-3}, "pkd_pedestal_mv", 6),
    ({"hit_times": GOOD_HITS, "pedestal": -6e-3}, "pkd_pedestal_mv", -6),
    ({"hit_times": GOOD_HITS, "done_at": 161e-6}, "t_cal_us", 101),
])
def test_channel_fails_each_bad_run(table_writer, tmp_path, change, figure, value):
    hit_times = change.pop("hit_times")
    table_writer("channel.dat", channel_run(channel_time(), hit_times, **change))
    figures = channel.measure(tmp_path)
    assert figures[figure] == pytest.approx(value, abs=0.05)
    assert figures["ok"] == 0


@pytest.mark.parametrize("change", [{"detector_scale": 0.0}, {"detector_scale": -1.0}, {"detector_scale": 0.3}])
def test_channel_refuses_a_dead_event(table_writer, tmp_path, change):
    table_writer("channel.dat", channel_run(channel_time(), GOOD_HITS, **change))
    with pytest.raises(MeasureError, match="mV/fC"):
        channel.measure(tmp_path)


def test_channel_refuses_a_renamed_vector(table_writer, tmp_path):
    run = channel_run(channel_time(), GOOD_HITS)
    run["v(held)"] = run.pop("v(pkd_out)")
    table_writer("channel.dat", run)
    with pytest.raises(MeasureError, match="pkd_out"):
        channel.measure(tmp_path)


def calib_run(t, down_trip=0.801, up_trip=0.801, detector=0.1465, drift=0.0):
    """A calibration run whose comparator trips at fixed VTH levels on each post-calibration ramp.

    HIT is high while VTH sits below the trip point; the search toggles HIT before CAL_DONE, and the
    shaper baseline sits drift above VBL while cal is high and on VBL afterwards.
    """
    vbl = np.full_like(t, 0.8)
    vth = np.interp(t, [0, 20e-6, 56e-6, 60e-6, 145e-6, 157e-6, 169e-6, 180e-6], [0.9, 0.9, 0.7, 0.82, 0.82, 0.78, 0.82, 0.82])
    cal = np.where((t >= 124.5e-6) & (t < 140.5e-6), 1.8, 0.0)
    vsh = shaped(t, {172e-6: detector}) + np.where(cal > 0, drift, 0.0)
    before = (t < 60e-6) & (vth < 0.83)
    search = (t > 124.5e-6) & (t < 140e-6) & (np.sin(t * 2e6) > 0)
    down = (t > 145e-6) & (t <= 157e-6) & (vth < down_trip)
    up = (t > 157e-6) & (t <= 169e-6) & (vth < up_trip)
    hit = np.where(before | search | down | up | ((t > 170e-6) & (vsh > vth)), 1.8, 0.0)
    done = np.where(t >= 141.5e-6, 1.8, 0.0)
    return {"time": t, "v(vdd)": np.full_like(t, 1.8), "v(hit)": hit, "v(cal_done)": done, "v(xchan.cal)": cal,
            "v(vth)": vth, "v(vbl)": vbl, "v(xchan.xafe.vsh)": vsh}


def calib_time():
    return np.arange(0, 180e-6, 5e-9)


def test_calib_offsets(table_writer, tmp_path):
    # Trip 30 mV above VBL before and 1.0 mV above after, gain 14.65 mV/fC
    table_writer("calib.dat", calib_run(calib_time(), drift=1.465e-3))
    figures = calib.measure(tmp_path)
    assert figures["gain_mv_fc"] == pytest.approx(14.65, rel=1e-3)
    assert figures["offset_pre_fc"] == pytest.approx(30 / 14.65, rel=2e-3)
    assert figures["offset_fc"] == pytest.approx(1.0 / 14.65, rel=1e-2)
    assert figures["drift_fc"] == pytest.approx(0.1, rel=1e-2)
    assert figures["t_search_us"] == pytest.approx(64.5, abs=0.01)
    assert figures["t_cal_us"] == pytest.approx(81.5, abs=0.01)


@pytest.mark.parametrize("down, up", [(0.803, 0.797), (0.797, 0.803)])
def test_calib_averages_unequal_trips_in_both_orders(table_writer, tmp_path, down, up):
    table_writer("calib.dat", calib_run(calib_time(), down_trip=down, up_trip=up))
    figures = calib.measure(tmp_path)
    assert figures["offset_fc"] == pytest.approx(0, abs=2e-3)


def test_calib_offset_below_the_baseline_counts_by_its_size(table_writer, tmp_path):
    table_writer("calib.dat", calib_run(calib_time(), down_trip=0.785, up_trip=0.785))
    figures = calib.measure(tmp_path)
    assert figures["offset_signed_fc"] == pytest.approx(-15 / 14.65, rel=1e-2)
    assert figures["offset_fc"] == pytest.approx(15 / 14.65, rel=1e-2)


@pytest.mark.parametrize("detector", [0.0, -0.1465, 0.04])
def test_calib_refuses_a_dead_gain_pulse(table_writer, tmp_path, detector):
    table_writer("calib.dat", calib_run(calib_time(), detector=detector))
    with pytest.raises(MeasureError, match="mV/fC"):
        calib.measure(tmp_path)


def test_calib_refuses_a_late_calibration(table_writer, tmp_path):
    run = calib_run(calib_time())
    run["v(cal_done)"] = np.where(calib_time() >= 150e-6, 1.8, 0.0)
    table_writer("calib.dat", run)
    with pytest.raises(MeasureError, match="CAL_DONE"):
        calib.measure(tmp_path)


def power_run(t, done_at):
    return {"time": t, "v(vdd)": np.full_like(t, 1.8), "i(vdd)": np.full_like(t, -71e-6), "v(cal_done)": np.where(t > done_at, 1.8, 0.0)}


def test_power_average(table_writer, tmp_path):
    table_writer("power.dat", power_run(np.arange(0, 157e-6, 10e-9), 142e-6))
    figures = power.measure(tmp_path)
    assert figures["p_uw"] == pytest.approx(127.8, rel=1e-6)


def test_power_refuses_an_uncalibrated_window(table_writer, tmp_path):
    table_writer("power.dat", power_run(np.arange(0, 157e-6, 10e-9), 150e-6))
    with pytest.raises(MeasureError):
        power.measure(tmp_path)


def high_between(t, spans, vdd=1.8):
    return np.where(np.any([(t >= start) & (t < stop) for start, stop in spans], axis=0), vdd, 0.0)


def rstn_pulse_run(first=15, second=15, shift=0.0, done_fall=143.004e-6, second_done=224.5e-6, end=230e-6):
    """Calibration at 141.5 us, a 0.2 us RSTN pulse at 143 us, the front end held 31.5 us from it, recalibration after."""
    t = np.arange(0, end, 20e-9)
    vdd = np.clip(t / 10e-6, 0, 1) * 1.8
    trim = np.where(t < 141.5e-6, 16, first)
    trim = np.where(t >= 143.004e-6, 16, trim)
    trim = np.where(t >= 224.5e-6, second, trim)
    run = {
        "time": t,
        "v(vdd)": vdd,
        "v(rstn)": high_between(t, [(60e-6, 143e-6), (143.2e-6, 1)]),
        "v(cal_done)": high_between(t, [(141.5e-6, done_fall), (second_done, 1)]),
        "v(xchan.rst)": high_between(t, [(0, 92.5e-6), (143.004e-6, 174.5e-6)]),
        "v(xchan.xafe.vcsa)": 0.65 + np.where(t >= 224.5e-6, shift, 0.0),
    }
    for bit in range(5):
        run[f"v(xchan.t{bit})"] = np.where((trim >> bit) & 1, 1.8, 0.0)
    return run


def test_rstn_pulse_recovers(table_writer, tmp_path):
    table_writer("rstn_pulse.dat", rstn_pulse_run())
    figures = rstn_pulse.measure(tmp_path)
    print("recovery figures", figures)
    assert figures["ok"] == 1
    assert figures["t_cal_us"] == pytest.approx(81.5, abs=0.03)
    assert figures["pulse_width_us"] == pytest.approx(0.2, abs=0.03)
    assert figures["t_done_fall_ns"] == pytest.approx(4, abs=20)
    assert figures["t_rst_us"] == pytest.approx(31.5, abs=0.03)
    assert figures["t_recal_us"] == pytest.approx(81.5, abs=0.03)
    assert (figures["trim_first"], figures["trim_second"], figures["trim_change"]) == (15, 15, 0)
    assert figures["vcsa_shift_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("change, ok", [
    ({"second": 14}, 1),
    ({"second": 17}, 0),
    ({"first": 0, "second": 31}, 0),
    ({"shift": 4.5e-3}, 1),
    ({"shift": -5.5e-3}, 0),
    ({"done_fall": 143.5e-6}, 0),
    ({"second_done": 244.5e-6, "end": 250e-6}, 0),
])
def test_rstn_pulse_checks_each_condition(table_writer, tmp_path, change, ok):
    table_writer("rstn_pulse.dat", rstn_pulse_run(**change))
    figures = rstn_pulse.measure(tmp_path)
    print(change, "gives ok =", figures["ok"])
    assert figures["ok"] == ok
    if "shift" in change:
        assert figures["vcsa_shift_mv"] == pytest.approx(1e3 * change["shift"], rel=1e-6)
    if "second" in change:
        assert figures["trim_change"] == change["second"] - change.get("first", 15)


def test_rstn_pulse_refuses_a_run_without_the_pulse(table_writer, tmp_path):
    run = rstn_pulse_run()
    run["v(rstn)"] = high_between(run["time"], [(60e-6, 1)])
    table_writer("rstn_pulse.dat", run)
    with pytest.raises(MeasureError, match="RSTN pulse"):
        rstn_pulse.measure(tmp_path)


def test_rstn_pulse_refuses_a_pulse_that_misses_the_front_end(table_writer, tmp_path):
    run = rstn_pulse_run()
    run["v(xchan.rst)"] = high_between(run["time"], [(0, 92.5e-6)])
    table_writer("rstn_pulse.dat", run)
    with pytest.raises(MeasureError, match="RST"):
        rstn_pulse.measure(tmp_path)


@pytest.mark.parametrize("change, match", [
    ({"second_done": 1}, "CAL_DONE after the pulse"),
    ({"end": 228e-6}, "outside the run"),
])
def test_rstn_pulse_refuses_a_run_that_ends_early(table_writer, tmp_path, change, match):
    table_writer("rstn_pulse.dat", rstn_pulse_run(**change))
    with pytest.raises(MeasureError, match=match):
        rstn_pulse.measure(tmp_path)


def test_rstn_pulse_refuses_a_trim_line_between_levels(table_writer, tmp_path):
    run = rstn_pulse_run()
    run["v(xchan.t2)"] = np.where(run["time"] >= 224.5e-6, 0.9, run["v(xchan.t2)"])
    table_writer("rstn_pulse.dat", run)
    with pytest.raises(MeasureError, match="trim line t2"):
        rstn_pulse.measure(tmp_path)


def test_rstn_pulse_refuses_a_missing_trim_line(table_writer, tmp_path):
    run = rstn_pulse_run()
    del run["v(xchan.t4)"]
    table_writer("rstn_pulse.dat", run)
    with pytest.raises(MeasureError, match="t4"):
        rstn_pulse.measure(tmp_path)


@pytest.mark.parametrize("module", ["tran", "noise_bench", "leak", "calib", "channel", "trim", "power", "stab", "startup", "pkd_lin",
                                    "rstn_pulse"])
def test_missing_run_fails_with_message(tmp_path, module):
    done = subprocess.run([sys.executable, "-m", f"meas.{module}", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert done.stdout.startswith("Error:")

"""Model extraction and the behavioural model on known answers"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.waves import MeasureError, read_table
from model import extract

ROOT = Path(__file__).resolve().parents[1]


def test_charge_amplifier_step_and_decay():
    t = np.arange(0, 30e-6, 5e-9)
    vcsa = 0.65 + np.where(t > 5e-6, 0.1 * np.exp(-(t - 5e-6) / 9e-6), 0.0)
    found = extract.charge_amplifier(t, vcsa, 5e-6, 10e-15)
    assert found["cf"] == pytest.approx(100e-15, rel=1e-3)
    assert found["tau_f"] == pytest.approx(9e-6, rel=1e-3)
    assert found["vcsa0"] == pytest.approx(0.65, abs=1e-6)


def test_charge_amplifier_refuses_a_falling_output():
    t = np.arange(0, 30e-6, 5e-9)
    vcsa = 0.65 - np.where(t > 5e-6, 0.1 * np.exp(-(t - 5e-6) / 9e-6), 0.0)
    with pytest.raises(MeasureError):
        extract.charge_amplifier(t, vcsa, 5e-6, 10e-15)


@pytest.mark.parametrize("tau_hp, tau_int", [(0.53e-6, 0.48e-6), (0.45e-6, 0.6e-6)])
def test_shaper_fit_recovers_both_stages(tau_hp, tau_int):
    frequency = np.logspace(3, 7, 81)
    s = 2j * np.pi * frequency
    vcsa = 1 / (s * 100e-15) * np.exp(-s * 2e-9)
    vhp = vcsa * -1.5 * s * tau_hp / (1 + s * tau_hp)
    vsh = vhp * -2.85 / (1 + s * tau_int)
    found = extract.shaper(frequency, vcsa, vhp, vsh)
    assert found["gain_hp"] == pytest.approx(1.5, rel=1e-3)
    assert found["gain_int"] == pytest.approx(2.85, rel=1e-3)
    assert found["tau_hp"] == pytest.approx(tau_hp, rel=1e-3)
    assert found["tau_int"] == pytest.approx(tau_int, rel=1e-3)


def test_shaper_fit_refuses_a_non_inverting_stage():
    frequency = np.logspace(3, 7, 81)
    s = 2j * np.pi * frequency
    vcsa = np.ones_like(s)
    vhp = 1.5 * s * 0.5e-6 / (1 + s * 0.5e-6)
    vsh = vhp * -2.85 / (1 + s * 0.5e-6)
    with pytest.raises(MeasureError):
        extract.shaper(frequency, vcsa, vhp, vsh)


def test_comparator_offset_and_lsb_in_both_orders():
    found = extract.comparator(0.8 - 64e-3, 0.8 + 2e-3, 0.8 + 61e-3, 0.8)
    assert found["offset"] == pytest.approx(2e-3)
    assert found["lsb"] == pytest.approx(125e-3 / 31)
    flipped = extract.comparator(0.8 + 61e-3, 0.8 + 2e-3, 0.8 - 64e-3, 0.8)
    assert flipped["lsb"] == pytest.approx(-125e-3 / 31)


def test_model_peak_matches_cr_rc(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is missing, so the model can't be checked"
    # 10 fC on 100 fF with a slow decay, a gain of 4.275 and two 0.5 us constants peak at 157.3 mV after 0.5 us
    osdi = tmp_path / "argrim.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "argrim.va"), "-o", str(osdi)], check=True, capture_output=True)
    deck = tmp_path / "model.sp"
    deck.write_text(f"""model known answer
.control
pre_osdi {osdi}
.endc
vbl vbl 0 0.8
vth vth 0 0.845
cdet in 0 1p
isig in 0 pwl(0 0 5u 0 5.001u 1u 5.01u 1u 5.011u 0)
nafe in vbl vth vcsa vsh hit front_end
.model front_end argrim_model cf=100f tau_f=1 tau_hold=10 gain_hp=1.5 gain_int=2.85 tau_hp=0.5u tau_int=0.5001u
.control
set wr_vecnames
set wr_singlescale
tran 2n 12u
wrdata pulse v(vsh) v(vcsa) v(hit)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    table = read_table(tmp_path / "pulse")
    t, vsh = table["time"], table["v(vsh)"]
    peak = int(np.argmax(vsh))
    assert vsh[peak] - 0.8 == pytest.approx(0.1 * 1.5 * 2.85 * math.exp(-1), rel=5e-3)
    assert t[peak] - 5e-6 == pytest.approx(0.5e-6, rel=2e-2)
    assert table["v(vcsa)"].max() - table["v(vcsa)"][0] == pytest.approx(0.1, rel=5e-3)
    assert table["v(hit)"].max() > 1.7


def test_comparator_trip_from_ramps_cancels_delay():
    t = np.arange(0, 22e-6, 2e-9)
    vin = np.interp(t, [0, 2e-6, 12e-6, 22e-6], [0.72, 0.72, 0.88, 0.72])
    seen = np.interp(t - 0.2e-6, t, vin)
    assert extract.trip(t, vin, np.where(seen > 0.803, 1.8, 0.0)) == pytest.approx(0.803, abs=2e-4)
    with pytest.raises(MeasureError):
        extract.trip(t, vin, np.zeros_like(t))

"""Hit count and CSA return after a 30 fC event, on synthetic runs"""

import numpy as np
import pytest

from meas import hits
from meas.waves import MeasureError

TAU = 0.5e-6


def hits_run(t, hit_times, return_time=200e-6, height=0.4395):
    """A 30 fC event at 10 us: the CSA steps 300 mV and returns linearly, the shaper pulses, and CMP pulses at each hit."""
    start = hits.EVENT
    vcsa = np.full_like(t, 0.65)
    rising = t >= start
    vcsa[rising] += 0.3 * np.clip(1 - (t[rising] - start) / return_time, 0, None)
    x = np.clip((t - start) / TAU, 0, None)
    vsh = 0.8 + height * x * np.exp(1 - x)
    cmp = np.zeros_like(t)
    for time in hit_times:
        cmp[(t >= time) & (t < time + 1e-6)] = 1.8
    return {"time": t, "v(xafe.vcsa)": vcsa, "v(xafe.vsh)": vsh, "v(cmp)": cmp}


def times():
    return np.arange(0, 400e-6, 20e-9)


def test_one_hit_and_the_return_time(table_writer, tmp_path):
    table_writer("hits.dat", hits_run(times(), [10.3e-6]))
    figures = hits.measure(tmp_path)
    assert figures["hits_30fc"] == 1
    assert figures["hits_before"] == 0
    assert figures["csa_step_30fc_mv"] == pytest.approx(300, rel=1e-3)
    # The ramp falls to a tenth of its step at nine tenths of its length
    assert figures["t_return_30fc_us"] == pytest.approx(200 * 0.9, rel=1e-3)
    assert figures["undershoot_30fc_mv"] == pytest.approx(0.0, abs=1e-9)


def test_the_undershoot_after_the_return(table_writer, tmp_path):
    run = hits_run(times(), [10.3e-6])
    t = times()
    run["v(xafe.vcsa)"] -= np.where(t > 250e-6, 0.03 * np.exp(-(t - 250e-6) / 50e-6), 0.0)
    table_writer("hits.dat", run)
    assert hits.measure(tmp_path)["undershoot_30fc_mv"] == pytest.approx(30, rel=1e-3)


def test_a_second_lobe_counts_as_a_second_hit(table_writer, tmp_path):
    table_writer("hits.dat", hits_run(times(), [10.3e-6, 22e-6]))
    assert hits.measure(tmp_path)["hits_30fc"] == 2


def test_a_missing_hit_counts_zero(table_writer, tmp_path):
    run = hits_run(times(), [])
    run["v(cmp)"][times() < 1e-6] = 1.8
    table_writer("hits.dat", run)
    figures = hits.measure(tmp_path)
    assert figures["hits_30fc"] == 0
    assert figures["hits_before"] == 0


def test_refuses_an_output_that_has_not_returned(table_writer, tmp_path):
    table_writer("hits.dat", hits_run(times(), [10.3e-6], return_time=1000e-6))
    with pytest.raises(MeasureError, match="not returned"):
        hits.measure(tmp_path)


def test_refuses_a_dead_event(table_writer, tmp_path):
    table_writer("hits.dat", hits_run(times(), [10.3e-6], height=0.0))
    with pytest.raises(MeasureError):
        hits.measure(tmp_path)


def test_a_comparator_that_never_rises_counts_zero(table_writer, tmp_path):
    table_writer("hits.dat", hits_run(times(), []))
    assert hits.measure(tmp_path)["hits_30fc"] == 0


def test_refuses_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        hits.measure(tmp_path)

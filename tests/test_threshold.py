"""Threshold bench measurement on synthetic crossings"""

import numpy as np
import pytest

from meas import threshold
from meas.timing import crossings
from meas.waves import MeasureError

VDD = 1.7
STEP = 10e-9


def ramp(level):
    times = [0, 2e-6, 62e-6, 66e-6, 126e-6, 130e-6, 130.4e-6, 136e-6, 136.4e-6, 142e-6]
    values = [-0.06, -0.06, 0.06, 0.06, -0.06, -0.06, 0.06, 0.06, -0.06, -0.06]
    t = np.arange(0, 142e-6 + STEP / 2, STEP)
    return t, level + np.interp(t, times, values)


def output(t, toggles):
    """Rail-to-rail output, low at the start, toggled at the given times with 2 ns edges."""
    out = np.zeros_like(t)
    high = False
    for time in sorted(toggles):
        high = not high
        edge = np.clip((t - time) / 2e-9, 0, 1)
        out = np.where(t >= time, VDD * edge if high else VDD * (1 - edge), out)
    return out


def write_level(table_writer, level, rise=0.0, fall=0.0, extra=(), drop=None):
    """One level's run: the output rises at level + rise going up and falls at level + fall going down.

    extra adds toggles (time pairs give a chattering edge); drop removes the crossing of that index.
    """
    t, ins = ramp(level)
    ups = crossings(t, ins, level + rise, rising=True)
    downs = crossings(t, ins, level + fall, rising=False)
    toggles = sorted(ups + downs)
    if drop is not None:
        del toggles[drop:drop + 2]
    out = output(t, toggles + list(extra))
    table_writer(f"threshold_{level:g}", {"time": t, "v(ins)": ins, "v(out)": out, "v(ths)": np.full_like(t, level)})


def write_all(table_writer, errors=None):
    errors = errors or {}
    for name in threshold.LEVELS:
        rise, fall = errors.get(name, (0.002, -0.002))
        write_level(table_writer, float(name), rise, fall)


def test_clean_crossings(table_writer, tmp_path):
    print("threshold: clean run, trip 1 mV above VTH at every level")
    write_all(table_writer, {name: (0.004, -0.002) for name in threshold.LEVELS})
    figures = threshold.measure(tmp_path)
    assert figures["extra_edges"] == 0
    assert figures["trip_error_mv"] == pytest.approx(1.0, abs=0.02)


def test_chattering_crossing_counts_extra_edges(table_writer, tmp_path):
    print("threshold: two extra toggles on the slow rising crossing at 1.05 V")
    write_all(table_writer)
    t, ins = ramp(1.05)
    rise = crossings(t, ins, 1.052, rising=True)[0]
    write_level(table_writer, 1.05, 0.002, -0.002, extra=(rise + 50e-9, rise + 120e-9))
    figures = threshold.measure(tmp_path)
    assert figures["extra_edges"] == 2


def test_missing_edge_fails(table_writer, tmp_path):
    print("threshold: no output edge on the fast crossings at 0.845 V")
    write_all(table_writer)
    write_level(table_writer, 0.845, 0.002, -0.002, drop=2)
    with pytest.raises(MeasureError, match="no output edge"):
        threshold.measure(tmp_path)


@pytest.mark.parametrize("first, last", [(-0.045, 0.002), (0.002, -0.045)])
def test_worst_trip_error_in_both_orders(table_writer, tmp_path, first, last):
    print(f"threshold: trip errors {first * 1e3:+.0f} mV at 0.82 V and {last * 1e3:+.0f} mV at 1.25 V")
    write_all(table_writer, {"0.82": (first + 0.002, first - 0.002), "1.25": (last + 0.002, last - 0.002)})
    figures = threshold.measure(tmp_path)
    assert figures["trip_error_mv"] == pytest.approx(45.0, abs=0.02)
    assert figures["extra_edges"] == 0


def test_wrong_polarity_fails(table_writer, tmp_path):
    print("threshold: output inverted at 1.15 V")
    write_all(table_writer)
    t, ins = ramp(1.15)
    out = VDD - output(t, crossings(t, ins, 1.15, rising=True) + crossings(t, ins, 1.15, rising=False))
    table_writer("threshold_1.15", {"time": t, "v(ins)": ins, "v(out)": out, "v(ths)": np.full_like(t, 1.15)})
    with pytest.raises(MeasureError, match="wrong way"):
        threshold.measure(tmp_path)


def test_missing_file_fails(table_writer, tmp_path):
    print("threshold: the run at 1.25 V is missing")
    write_all(table_writer)
    (tmp_path / "threshold_1.25").unlink()
    with pytest.raises(MeasureError, match="missing"):
        threshold.measure(tmp_path)


def test_missing_vector_fails(table_writer, tmp_path):
    print("threshold: the run at 0.82 V lacks the threshold source")
    write_all(table_writer)
    t, ins = ramp(0.82)
    table_writer("threshold_0.82", {"time": t, "v(ins)": ins, "v(out)": output(t, [])})
    with pytest.raises(MeasureError, match="no vector"):
        threshold.measure(tmp_path)

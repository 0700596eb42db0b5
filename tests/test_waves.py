"""Reading bench tables"""

import numpy as np
import pytest

from meas.waves import MeasureError, column, read_table


def test_reads_real_and_complex_columns(table_writer):
    path = table_writer("t.dat", {"frequency": [1.0, 2.0, 3.0], "v(a)": np.array([1 + 2j, 3 - 1j, 0.5j])})
    table = read_table(path)
    assert np.allclose(table["frequency"], [1, 2, 3])
    assert np.allclose(table["v(a)"], [1 + 2j, 3 - 1j, 0.5j])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "absent.dat")


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(a)\n0 1\n1 x2\n2 3\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(a)\n0 1\n1\n2 3\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_absent_vector_fails(table_writer):
    table = read_table(table_writer("t.dat", {"time": [0, 1, 2], "v(a)": [0, 1, 2]}))
    with pytest.raises(MeasureError, match="no vector v\\(b\\)"):
        column(table, "v(b)")

"""Shared helpers for the measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_table(path, columns):
    """Write columns in ngspice's wrdata layout with vector names; complex columns take two."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    lines = [" ".join(f"{name:<16}" for name in names)] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def table_writer(tmp_path):
    def write(name, columns):
        return write_table(tmp_path / name, columns)
    return write

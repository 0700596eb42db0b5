"""Reading ngspice wrdata tables"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure that can't be measured from what the bench wrote."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give the folder as the first argument")
    return Path(folder)


def read_table(path, rows=2):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name.

    A complex vector comes as two columns of the same name and is returned complex. An operating
    point is a table of one row, so it asks for rows=1.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise MeasureError(f"{path} holds fewer than {rows} rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names, or a value that is not finite")
    table, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name, path="the table"):
    if name.lower() not in table:
        raise MeasureError(f"{path} has no vector {name} (it has {', '.join(table)})")
    return table[name.lower()]


def report(figures):
    """Print figures as the benches do: one 'name = number' a line."""
    for name, value in figures.items():
        if value is None or isinstance(value, float) and not math.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a bench's measurement on its run folder; any failure prints an error and exits 1."""
    try:
        report(measure(run_folder()))
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)

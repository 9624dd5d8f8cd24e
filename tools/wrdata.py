"""Reader for ngspice wrdata tables."""

import math
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def read_wrdata(path):
    """Return {vector name: array} from a table written with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")

    names = lines[0]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: repeated column names {names}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    """Return one column, failing with the names that exist when it is missing."""
    if name not in table:
        raise TableError(f"column {name} missing, have {sorted(table)}")
    return table[name]

# ngspice wrdata reader

import math
from pathlib import Path

import numpy as np

from measure.series import MeasurementError


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns=(), increasing_scale=True):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into arrays by name.

    The first column is the scale. Every name in columns must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no wrdata file at {path}")
    with path.open() as handle:
        lines = handle.read().splitlines()

    # Read the header of names
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path} is empty")
    names = numbered[0][1]
    if len(set(names)) != len(names):
        raise MeasurementError(
            f"{path} repeats a column name; write it with 'set wr_singlescale' and 'set wr_vecnames'"
        )
    if all(is_number(name) for name in names):
        raise MeasurementError(f"{path} has no header of names; write it with 'set wr_vecnames'")

    # Read the rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path} line {number} has {len(fields)} fields, the header has {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path} line {number} holds a non-finite value")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path} holds a header but no data")
    table = np.array(rows)

    # Check the scale
    if increasing_scale and np.any(np.diff(table[:, 0]) <= 0):
        index = int(np.flatnonzero(np.diff(table[:, 0]) <= 0)[0])
        raise MeasurementError(f"{path} scale '{names[0]}' does not increase after data row {index + 1}")

    data = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in columns if name not in data]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} (it has {', '.join(names)})")
    return data

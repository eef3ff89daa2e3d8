from pathlib import Path

import numpy as np

from pirl.measure import MeasurementError


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale set.

    Every requested name must be in the header, and every row must be complete and finite.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


def read_printed(path):
    """Values of an ngspice "print all > file" of a one-point analysis, as name = number lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a name = number line") from None
    if not values:
        raise MeasurementError(f"{path}: empty")
    return values

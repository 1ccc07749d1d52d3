"""Reading ngspice output files."""

import numpy as np


def read_wrdata(path):
    """Numeric columns of an ngspice ``wrdata`` file as a 2-D array (rows, columns)."""
    rows = []
    width = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if width is None:
                width = len(values)
            elif len(values) != width:
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {width}")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data not finite")
    return data

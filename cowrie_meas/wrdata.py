import warnings
from pathlib import Path

import numpy as np


def read_wrdata(path, complex_values=False):
    """Read ngspice wrdata text output as (scale, [vector, ...])."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2, comments=None)
    except ValueError:
        _find_bad_line(path)
        raise
    if data.size == 0:
        raise ValueError(f"{path}: no data")

    # complex vectors are written as scale, real, imaginary
    group = 3 if complex_values else 2
    rows, columns = data.shape
    if columns % group:
        raise ValueError(f"{path}: {columns} columns is not a multiple of {group}")
    scale = data[:, 0]
    for index in range(group, columns, group):
        if not np.array_equal(data[:, index], scale):
            raise ValueError(f"{path}: scale in column {index + 1} differs from column 1")
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.isfinite(data).all(axis=1))[0])
        raise ValueError(f"{path}: non-finite value in data row {row + 1}")

    # equal neighbours are allowed because ngspice prints 9 digits, which can merge close time steps
    step = np.diff(scale)
    if np.any(step < 0):
        row = int(np.flatnonzero(step < 0)[0]) + 2
        raise ValueError(f"{path}: scale decreases at data row {row}")

    if complex_values:
        vectors = [data[:, i + 1] + 1j * data[:, i + 2] for i in range(0, columns, 3)]
    else:
        vectors = [data[:, i + 1] for i in range(0, columns, 2)]
    return scale, vectors


def _find_bad_line(path):
    """Raise a ValueError naming the first malformed line of a text table."""
    width = None
    with open(path) as file:
        for number, line in enumerate(file, 1):
            fields = line.split()
            if not fields:
                continue
            if width is None:
                width = len(fields)
            elif len(fields) != width:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise ValueError(f"{path}:{number}: non-numeric field {field!r}") from None

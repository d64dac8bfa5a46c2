"""Readers of ngspice wrdata tables."""

import numpy as np

from .extract import MeasureError


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors, each written as x, y pairs.

    Returns x and a list of y arrays.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    width = 2 * columns
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: expected {width} fields, got {len(fields)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    x = data[:, 0]
    for k in range(1, columns):
        if not np.allclose(data[:, 2 * k], x, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: columns have different x values")
    return x, [data[:, 2 * k + 1] for k in range(columns)]


def read_complex(path):
    """Read wrdata of real and imaginary parts written as two vectors."""
    x, (re, im) = read_wrdata(path, 2)
    return x, re + 1j * im

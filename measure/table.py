"""Readers of ngspice wrdata tables."""

import numpy as np

from .extract import MeasureError


def numbers(path, lines, width, first=1):
    """Rows of split lines as a float array, each of `width` fields, numbered from `first` in errors."""
    rows = []
    for number, fields in enumerate(lines, first):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: expected {width} fields, got {len(fields)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    return np.array(rows)


def read_named(path, columns):
    """Read an ngspice wrdata file written with one scale column and a line of names.

    Returns the scale and a list of `columns` arrays.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no table")
    data = numbers(path, lines[1:], columns + 1, first=2)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or inf")
    return data[:, 0], [data[:, k + 1] for k in range(columns)]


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
    data = numbers(path, lines, 2 * columns)
    x = data[:, 0]
    for k in range(1, columns):
        if not np.allclose(data[:, 2 * k], x, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: columns have different x values")
    return x, [data[:, 2 * k + 1] for k in range(columns)]


def read_complex(path):
    """Read wrdata of real and imaginary parts written as two vectors."""
    x, (re, im) = read_wrdata(path, 2)
    return x, re + 1j * im


def read_raw(path, plotname=None):
    """Read the real vectors of an ngspice binary rawfile of one plot.

    Returns a dict of name to array, the scale (frequency or time) included.
    With plotname given, a file of another plot is refused.
    """
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split("\t")
            parts = [p for p in parts if p != ""]
            if len(parts) < 3 or not parts[0].strip().isdigit():
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].strip())
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if plotname is not None and fields.get("plotname") != plotname:
        raise MeasureError(f"{path} holds plot {fields.get('plotname')!r}, not {plotname!r}")
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex plots are not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks its counts") from error
    if count != len(names) or count == 0:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: values hold NaN or inf")
    return {name: values[:, k].copy() for k, name in enumerate(names)}

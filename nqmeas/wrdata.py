"""Readers for ngspice wrdata files and header-less whitespace tables.

ngspice 45 `wrdata FILE a b ...` writes, for every vector, its scale column and then its value column, or its real
and imaginary columns when the vector is complex (AC). With `set wr_singlescale` the scale is written once, as the
first column. With `set wr_vecnames` the first line carries the vector names. Both forms are accepted here. The
form is told from the column count, which differs between them for two vectors or more, and for a single vector
the two forms are the same file. In the pair form every scale column must agree with the first.

A plain table of header-less columns (for example `x y vout` written by a control loop with `echo`) reads as the
single-scale form: its first column is the scale.
"""

import math
import os
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def resolve(name):
    """Path of a bench file: relative names are taken in $SIGNOFF_DIR when it is set."""
    path = Path(name)
    if path.is_absolute():
        return path
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / path if base else path


def _number(token):
    try:
        value = float(token)
    except ValueError:
        return None
    return value


def read_columns(name):
    """All numeric rows of a whitespace table as a 2-D array; a header of names may lead and repeat."""
    path = resolve(name)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: can't read ({error.strerror})") from error

    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = [_number(token) for token in tokens]

        # wr_vecnames header, repeated by appendwrite
        if all(value is None for value in values) and (header is None and not rows or tokens == header):
            header = tokens
            continue
        if any(value is None for value in values):
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value not finite: {line.strip()!r}")
        if rows and len(values) != len(rows[0]):
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, earlier rows have {len(rows[0])}")
        rows.append(values)

    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    return np.array(rows, dtype=float)


def read_wrdata(name, vectors, complex_values=False, min_rows=2):
    """Scale and a list of value arrays for `vectors` vectors, from either wrdata form."""
    data = read_columns(name)
    path = resolve(name)
    width = 2 if complex_values else 1
    paired = vectors * (1 + width)
    single = 1 + vectors * width
    columns = data.shape[1]

    if len(data) < min_rows:
        raise MeasurementError(f"{path}: {len(data)} rows, at least {min_rows} needed")

    if columns == paired:
        scales = data[:, :: 1 + width]
        scale = scales[:, 0]
        for index in range(1, vectors):
            if not np.allclose(scales[:, index], scale, rtol=1e-9, atol=1e-30):
                raise MeasurementError(f"{path}: scale column of vector {index + 1} differs from the first")
        starts = [index * (1 + width) + 1 for index in range(vectors)]
    elif columns == single:
        scale = data[:, 0]
        starts = [1 + index * width for index in range(vectors)]
    else:
        kind = "complex" if complex_values else "real"
        raise MeasurementError(
            f"{path}: {columns} columns, expected {paired} (wrdata) or {single} (wr_singlescale) "
            f"for {vectors} {kind} vector(s)"
        )

    if complex_values:
        values = [data[:, start] + 1j * data[:, start + 1] for start in starts]
    else:
        values = [data[:, start] for start in starts]
    return scale, values

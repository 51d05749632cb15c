"""Worst values of a named table: the lowest or highest of some columns over every row."""

import numpy as np

from .errors import MeasurementError
from .wrdata import read_columns, resolve


def read_named_table(name):
    """Column names from the first line and the numeric rows below it."""
    path = resolve(name)
    try:
        first = path.read_text().splitlines()[0].split()
    except (OSError, IndexError) as error:
        raise MeasurementError(f"{path}: no header line") from error
    if not first or any(_is_number(token) for token in first):
        raise MeasurementError(f"{path}: first line is not a header of names")
    data = read_columns(name)
    if data.shape[1] != len(first):
        raise MeasurementError(f"{path}: {data.shape[1]} columns, header names {len(first)}")
    return {column: data[:, index] for index, column in enumerate(first)}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def worst(table, figures):
    """figures: (name, 'min' or 'max', [columns]); returns {name: extreme over those columns and all rows}."""
    result = {}
    for name, kind, columns in figures:
        missing = [column for column in columns if column not in table]
        if missing:
            raise MeasurementError(f"{name}: no column {', '.join(missing)}")
        values = np.concatenate([table[column] for column in columns])
        result[name] = float(values.min() if kind == "min" else values.max())
    return result


def parse_figure(text, kind):
    """NAME=COL1,COL2 as (NAME, kind, [COL1, COL2])."""
    name, sep, columns = text.partition("=")
    if not sep or not name or not columns:
        raise MeasurementError(f"figure {text!r} is not NAME=COLUMN[,COLUMN...]")
    return name, kind, columns.split(",")

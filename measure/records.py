"""Numeric records written by ngspice's wrdata and print commands."""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, empty, short or unreadable."""


def read_columns(path, columns, minimum_rows=2):
    """The file's rows as an array of the given number of columns. Anything else raises."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
        if len(values) != columns:
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise RecordError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")
    return np.array(rows)


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")

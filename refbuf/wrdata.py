# ---------------------------------------------------------------------------
# wrdata.py -- readers for ngspice output files
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Raised when an input is missing, garbled or cannot give the figure."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_wrdata(path):
    """Vectors of a wrdata file written with wr_vecnames and wr_singlescale.

    The scale comes first. A complex vector stands in two columns under the
    same name and is returned as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    vectors, column = {"scale": table[:, 0]}, 1
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def read_columns(path, columns, rows=None):
    """A plain text table of numbers with a fixed column count, as a 2-D array."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    body = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if not body:
        raise MeasureError(f"{path} is empty")
    if any(len(words) != columns for words in body):
        raise MeasureError(f"{path}: every line must hold {columns} numbers")
    try:
        table = np.array([[float(word) for word in words] for words in body])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if rows is not None and len(table) != rows:
        raise MeasureError(f"{path} holds {len(table)} lines, not {rows}")
    return table


def printed_value(log_text, name):
    """The last value that a deck printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log_text)
    if not found:
        raise MeasureError(f"the run printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value

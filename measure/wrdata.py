"""Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A data file that can't be measured, with the file and the fault."""

    def __init__(self, path, fault):
        super().__init__(f"{path}: {fault}")
        self.path = Path(path)
        self.fault = fault


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_text(path):
    """The text of a data file, or a MeasureError that says why it can't be had."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(path, "file not found") from None
    except UnicodeDecodeError:
        raise MeasureError(path, "not a text file") from None
    except OSError as error:
        raise MeasureError(path, f"can't be read ({error.strerror})") from None


def data_lines(path):
    """The non-blank lines of a data file as (line number, tokens), the header first."""
    lines = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(path, "file is empty")
    return lines


def number_rows(path, rows, names):
    """The rows under a header of `names` as an array, every value a finite number."""
    values = np.empty((len(rows), len(names)))
    for row, (number, tokens) in enumerate(rows):
        if len(tokens) != len(names):
            raise MeasureError(path, f"line {number} has {len(tokens)} values, "
                                     f"expected {len(names)} (truncated?)")
        for column, token in enumerate(tokens):
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(path, f"line {number}: '{token}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(path, f"line {number}: {names[column]} is {token}")
            values[row, column] = value
    return values


def read_wrdata(path, columns):
    """Return {name: array} sorted on the first of `columns`, which is the scale."""
    path = Path(path)
    lines = data_lines(path)

    # header
    _, names = lines[0]
    if all(_is_number(token) for token in names):
        raise MeasureError(path, "first line holds no column names (wr_vecnames not set?)")
    if len(set(names)) != len(names) or set(names) != set(columns):
        raise MeasureError(path, f"columns are {' '.join(names)}, expected {' '.join(columns)}")

    values = number_rows(path, lines[1:], names)

    if len(values) < 2:
        raise MeasureError(path, f"{len(values)} data rows, at least 2 needed")

    # sort on the scale
    scale = columns[0]
    order = np.argsort(values[:, names.index(scale)], kind="stable")
    values = values[order]
    steps = np.diff(values[:, names.index(scale)])
    if np.any(steps == 0):
        index = int(np.argmax(steps == 0))
        numbers = sorted(lines[1 + order[i]][0] for i in (index, index + 1))
        raise MeasureError(path, f"{scale} {values[index, names.index(scale)]:g} repeats "
                                 f"(lines {numbers[0]} and {numbers[1]})")
    return {name: values[:, names.index(name)] for name in columns}

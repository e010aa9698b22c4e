"""Reader for ngspice wrdata records."""

import math
import re

import numpy as np

from kahshelf import MeasurementError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


def read_number(token, path, line_number):
    """A finite float from one token of a record."""
    if NUMBER.fullmatch(token):
        value = float(token)
        if math.isfinite(value):
            return value
    elif not NON_FINITE.fullmatch(token):
        raise MeasurementError(f"{path}:{line_number}: garbled value {token!r}")
    raise MeasurementError(f"{path}:{line_number}: non-finite value {token!r}")


def read(path):
    """Return the vector names and a (points, vectors) array of a record.

    The file is what ngspice writes with wr_singlescale and wr_vecnames set:
    one header line of names, then one row of numbers per point, scale first.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read record ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    numbered = [(number, tokens) for number, tokens in numbered if tokens]
    if not numbered:
        raise MeasurementError(f"{path}: empty record")

    header_line, names = numbered[0]
    if NUMBER.fullmatch(names[0]) or NON_FINITE.fullmatch(names[0]):
        raise MeasurementError(f"{path}:{header_line}: no header of vector names")
    rows = numbered[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.empty((len(rows), len(names)))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} values, header names {len(names)}")
        data[index] = [read_number(token, path, number) for token in tokens]

    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise MeasurementError(f"{path}:{bad}: {names[0]} is not strictly increasing")
    return names, data


def trace(path):
    """Return the scale and the first signal column of a record."""
    names, data = read(path)
    if len(names) < 2:
        raise MeasurementError(f"{path}: no signal column after {names[0]}")
    return data[:, 0], data[:, 1]

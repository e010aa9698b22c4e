"""Spread of the mismatch rows of a signoff run, from its spec/values.csv."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from kahshelf import MeasurementError

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def read_values(path):
    """{row: {where: value}} from a values.csv that signoff writes."""
    try:
        with open(path, newline="", encoding="ascii") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read values ({error})") from None
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise MeasurementError(f"{path}: no row,where,value header")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) < 3:
            raise MeasurementError(f"{path}:{number}: short line")
        try:
            value = float(row[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled value {row[2]!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        found.setdefault(row[0], {})[row[1]] = value
    return found


def samples(values, row):
    """The sample values of one row, in sample order."""
    taken = []
    for where, value in values.get(row, {}).items():
        match = SAMPLE.match(where)
        if match:
            taken.append((int(match.group(2)), value))
    if len(taken) < 2:
        raise MeasurementError(f"row {row}: {len(taken)} samples, at least 2 needed")
    return np.array([value for _, value in sorted(taken)])


def spread(values):
    """(least, greatest, mean, sigma) of an array, sigma with one degree of freedom taken."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError("at least 2 values needed for a spread")
    return float(values.min()), float(values.max()), float(values.mean()), float(values.std(ddof=1))


def summary(values, shelf_row, upper_row, typical_row):
    """Lines of the shelf spread and of the f_upper spread over its typical value."""
    typical = values.get(typical_row, {})
    if len(typical) != 1:
        raise MeasurementError(f"row {typical_row}: expected one typical value, found {len(typical)}")
    reference = next(iter(typical.values()))
    if not reference > 0:
        raise MeasurementError(f"row {typical_row}: typical f_upper must be positive")
    shelf = samples(values, shelf_row)
    ratio = samples(values, upper_row) / reference
    lines = [f"samples = {shelf.size}"]
    for name, data in (("shelf_db", shelf), ("f_upper_ratio", ratio)):
        least, greatest, mean, sigma = spread(data)
        lines += [f"{name}_min = {least:.5g}", f"{name}_max = {greatest:.5g}",
                  f"{name}_mean = {mean:.5g}", f"{name}_sigma = {sigma:.4g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kahshelf.mismatch", description=__doc__)
    parser.add_argument("values", help="spec/values.csv of an ac run with samples")
    parser.add_argument("--shelf-row", default="shelf_depth_mismatch")
    parser.add_argument("--upper-row", default="upper_transition_mismatch_lowest")
    parser.add_argument("--typical-row", default="upper_transition_typical")
    arguments = parser.parse_args(argv)
    try:
        lines = summary(read_values(Path(arguments.values)), arguments.shelf_row,
                        arguments.upper_row, arguments.typical_row)
    except MeasurementError as error:
        print(f"kahshelf.mismatch: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

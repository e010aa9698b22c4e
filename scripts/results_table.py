"""Results table of the datasheet, as reStructuredText, from the values.csv of a signoff run."""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


def read_values(path):
    """{row: {where: (value, unit, netlist)}} from a signoff values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    if not rows or set(rows[0]) < {"row", "where", "value", "unit", "netlist"}:
        raise ValueError(f"{path}: not a signoff values table")
    found = {}
    for row in rows:
        try:
            value = float(row["value"])
        except ValueError:
            raise ValueError(f"{path}: garbled value {row['value']!r} of {row['row']}") from None
        found.setdefault(row["row"], {})[row["where"]] = (value, row["unit"], row["netlist"])
    return found


def cell(entry):
    return "" if entry is None else f"{entry[0]:.4g}"


def table(values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Unit", *(f"     - {corner}" for corner in CORNERS), "     - Samples", "     - Netlist"]
    for name, places in values.items():
        samples = [entry[0] for where, entry in places.items() if where not in CORNERS]
        spread = f"{min(samples):.4g} to {max(samples):.4g}" if samples else ""
        first = next(iter(places.values()))
        lines += [f"   * - {name}", f"     - {first[1]}",
                  *(f"     - {cell(places.get(corner))}" for corner in CORNERS),
                  f"     - {spread}", f"     - {first[2]}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    arguments = parser.parse_args()
    try:
        print(table(read_values(arguments.values)))
    except ValueError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

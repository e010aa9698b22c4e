"""Tables of the datasheet as reStructuredText: the results of a signoff run, and the tuning by code."""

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


TUNING_COLUMNS = (("code", "Code", "{:.0f}"), ("itun1c_na", "I_tun1 (nA)", "{:.2f}"),
                  ("itun2c_na", "I_tun2 (nA)", "{:.1f}"), ("f1_fit_hz", "f1 (Hz)", "{:.0f}"),
                  ("f2_fit_hz", "f2 (kHz)", "{:.1f}"), ("f_lower_hz", "f_L (Hz)", "{:.0f}"),
                  ("f_upper_hz", "f_U (Hz)", "{:.0f}"), ("shelf_db", "Shelf (dB)", "{:.2f}"))


def tuning(path):
    """List table of the model's sweep over the codes."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no rows")
    cells = [[title for _, title, _ in TUNING_COLUMNS]]
    for row in rows:
        try:
            cells.append([form.format(float(row[name]) / (1e3 if name == "f2_fit_hz" else 1))
                          for name, _, form in TUNING_COLUMNS])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: a column is missing or garbled") from None

    # simple table, one line a code
    widths = [max(len(line[index]) for line in cells) for index in range(len(TUNING_COLUMNS))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip() for line in cells]
    out = [rule, text[0], rule, *text[1:], rule]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["results", "tuning"])
    parser.add_argument("path", type=Path, help="spec/values.csv of a signoff run, or doc/model_codes.csv")
    arguments = parser.parse_args()
    try:
        print(table(read_values(arguments.path)) if arguments.kind == "results" else tuning(arguments.path))
    except ValueError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

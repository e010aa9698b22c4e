"""Tuning table of the datasheet, as a reStructuredText table, from the model's sweep over the codes."""

import argparse
import csv
import sys
from pathlib import Path

TUNING_COLUMNS = (("code", "Code", "{:.0f}"), ("itun1c_na", "I_tun1 (nA)", "{:.2f}"),
                  ("itun2c_na", "I_tun2 (nA)", "{:.1f}"), ("f1_fit_hz", "f1 (Hz)", "{:.0f}"),
                  ("f2_fit_hz", "f2 (kHz)", "{:.1f}"), ("f_lower_hz", "f_L (Hz)", "{:.0f}"),
                  ("f_upper_hz", "f_U (Hz)", "{:.0f}"), ("shelf_db", "Shelf (dB)", "{:.2f}"))


def read_rows(path):
    """Rows, as dicts, of a CSV table whose comment lines start with '#'."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def tuning(path):
    """Simple table of the model's sweep over the codes, one line a code."""
    rows = read_rows(path)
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
    parser.add_argument("path", type=Path, help="the table that make model-codes writes, doc/model_codes.csv")
    arguments = parser.parse_args()
    try:
        print(tuning(arguments.path))
    except ValueError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

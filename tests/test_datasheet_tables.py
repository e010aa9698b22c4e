import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_tables  # noqa: E402

VALUES = """row,where,value,unit,netlist
shelf_depth,tt,5.18,dB,schematic
shelf_depth,slow,5.13,dB,schematic
shelf_depth,fast,5.19,dB,schematic
shelf_depth_mismatch,tt sample 1,5.30,dB,schematic
shelf_depth_mismatch,tt sample 2,5.06,dB,schematic
"""

CODES = """# generated
code,itun1c_na,itun2c_na,f1_fit_hz,f2_fit_hz,f_lower_hz,f_upper_hz,shelf_db
16,16.12,161.3,985.2,27000,858.7,1811,5.21
"""


def test_results_places_each_corner_and_the_sample_spread(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    text = datasheet_tables.table(datasheet_tables.read_values(path))
    rows = text.split("   * - ")
    shelf = next(row for row in rows if row.startswith("shelf_depth\n"))
    assert [line.strip("- ").strip() for line in shelf.split("\n")[1:6]] == ["dB", "5.18", "5.13", "5.19", ""]
    assert "5.06 to 5.3" in text


def test_results_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("5.13", "five"))
    with pytest.raises(ValueError):
        datasheet_tables.read_values(path)


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet_tables.read_values(tmp_path / "none.csv")


def test_tuning_line_in_kilohertz_for_f2(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text(CODES)
    lines = datasheet_tables.tuning(path).split("\n")
    assert lines[3].split() == ["16", "16.12", "161.3", "985", "27.0", "859", "1811", "5.21"]


def test_tuning_missing_column_fails(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text(CODES.replace("shelf_db", "shelf"))
    with pytest.raises(ValueError):
        datasheet_tables.tuning(path)

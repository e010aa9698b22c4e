import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_tables  # noqa: E402

CODES = """# generated
code,itun1c_na,itun2c_na,f1_fit_hz,f2_fit_hz,f_lower_hz,f_upper_hz,shelf_db
16,16.12,161.3,985.2,27000,858.7,1811,5.21
"""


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

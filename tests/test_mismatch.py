from pathlib import Path

import pytest

from kahshelf import MeasurementError
from kahshelf.mismatch import read_values, samples, spread, summary

CASE = Path(__file__).parent / "cases" / "mismatch_values.csv"


def figures(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


def test_known_spread():
    found = figures(summary(read_values(CASE), "shelf_depth_mismatch",
                            "upper_transition_mismatch_lowest", "upper_transition_typical"))
    assert found["samples"] == 3
    assert found["shelf_db_min"] == pytest.approx(5.0)
    assert found["shelf_db_max"] == pytest.approx(5.4)
    assert found["shelf_db_mean"] == pytest.approx(5.2)
    assert found["shelf_db_sigma"] == pytest.approx(0.2)
    assert found["f_upper_ratio_min"] == pytest.approx(0.9)
    assert found["f_upper_ratio_max"] == pytest.approx(1.1)
    assert found["f_upper_ratio_sigma"] == pytest.approx(0.1)


def test_samples_in_sample_order_whatever_the_file_order():
    assert list(samples(read_values(CASE), "shelf_depth_mismatch")) == [5.0, 5.4, 5.2]


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_spread_either_order(values):
    assert spread(values)[:3] == (1.0, 3.0, 2.0)


def test_row_without_samples_fails():
    with pytest.raises(MeasurementError):
        samples(read_values(CASE), "shelf_depth")


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text(CASE.read_text().replace("5.4", "5.4x"))
    with pytest.raises(MeasurementError):
        read_values(garbled)


def test_missing_file_and_header_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "absent.csv")
    headless = tmp_path / "values.csv"
    headless.write_text("\n".join(CASE.read_text().splitlines()[1:]))
    with pytest.raises(MeasurementError):
        read_values(headless)

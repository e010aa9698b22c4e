import numpy as np
import pytest

from kahshelf import MeasurementError, wave

GOOD = (
    " time            i(vload)       \n"
    " 0.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e-07  6.28318489e-07 \n"
    " 3.50000000e-07 -2.19911486e-06 \n"
)


def test_read_ngspice_record(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(GOOD)
    names, data = wave.read(path)
    assert names == ["time", "i(vload)"]
    assert data.shape == (3, 2)
    assert data[2, 0] == pytest.approx(3.5e-7)
    assert data[2, 1] == pytest.approx(-2.19911486e-6)


def test_read_noise_header_and_trace(tmp_path, write_record):
    f = np.logspace(1, 5, 41)
    path = write_record(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], f, 1e-12 / np.sqrt(f))
    x, y = wave.trace(path)
    assert x == pytest.approx(f, rel=1e-8)
    assert y[0] == pytest.approx(1e-12 / np.sqrt(10), rel=1e-8)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time            i(vload)       \n", "data rows"),
    (" time            i(vload)       \n 0.0e+00 1.0e+00 \n", "data rows"),
    (" 0.0e+00  1.0e+00 \n 1.0e-07  2.0e+00 \n 2.0e-07  3.0e+00 \n", "header"),
    (GOOD + " 4.0e-07  1.0e-0x \n", "garbled"),
    (GOOD + " 4.0e-07  1_000 \n", "garbled"),
    (GOOD + " 4.0e-07 \n", "values"),
    (GOOD + " 4.0e-07  1.0e+00  2.0e+00 \n", "values"),
    (GOOD + " 4.0e-07  nan \n", "non-finite"),
    (GOOD + " 4.0e-07  -inf \n", "non-finite"),
    (GOOD + " 3.50000000e-07  1.0e+00 \n", "strictly increasing"),
    (GOOD + " 2.0e-07  1.0e+00 \n", "strictly increasing"),
])
def test_read_rejects_bad_record(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        wave.read(path)


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        wave.read(tmp_path / "absent.txt")


def test_trace_needs_a_signal_column(tmp_path):
    path = tmp_path / "scale.txt"
    path.write_text(" time\n 0.0e+00\n 1.0e-07\n")
    with pytest.raises(MeasurementError, match="no signal column"):
        wave.trace(path)

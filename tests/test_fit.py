import math

import numpy as np
import pytest

from kahshelf import MeasurementError, fit, post


def response(f1=1e3, f2=25e3, gain_db=0.3, start=1.0, stop=1e5):
    f = np.logspace(math.log10(start), math.log10(stop), int(40 * math.log10(stop / start)) + 1)
    return f, fit.shelf_db(f, f1, f2, gain_db)


def test_shelf_db_known_points():
    # values of the design at mid code
    assert fit.shelf_db(0.01, 1e3, 25e3) == pytest.approx(0.0, abs=1e-6)
    assert fit.shelf_db(500, 1e3, 25e3) == pytest.approx(-0.71, abs=0.01)
    assert fit.shelf_db(6e3, 1e3, 25e3) == pytest.approx(-5.93, abs=0.01)
    assert fit.shelf_db(1e7, 1e3, 25e3) == pytest.approx(20 * math.log10(12.5e3 / 1e7), abs=0.01)


@pytest.mark.parametrize("f1, f2, gain_db", [(1e3, 25e3, 0.3), (889, 27e3, -0.1), (500, 12e3, 1.0)])
def test_fit_recovers_the_shelf(f1, f2, gain_db):
    f, g = response(f1, f2, gain_db)
    shelf = fit.fit(f, g)
    assert shelf.f1_hz == pytest.approx(f1, rel=1e-4)
    assert shelf.f2_hz == pytest.approx(f2, rel=1e-4)
    assert shelf.gain_db == pytest.approx(gain_db, abs=1e-4)
    assert shelf.rms_error_db < 1e-6


def test_shelf_db_without_an_upper_corner():
    assert fit.shelf_db(1e7, 1e3, math.inf) == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert fit.shelf_db(6e3, 1e3, math.inf) == pytest.approx(fit.shelf_db(6e3, 1e3, 1e12), abs=1e-6)


@pytest.mark.parametrize("f2", [math.inf, 400e3])
def test_fit_without_an_upper_corner_in_the_band(f2):
    f, g = response(889, f2, -0.05)
    shelf = fit.fit(f, g)
    assert shelf.f1_hz == pytest.approx(889, rel=1e-3)
    assert shelf.f2_hz == math.inf
    assert shelf.gain_db == pytest.approx(-0.05, abs=1e-3)


def test_fit_keeps_an_upper_corner_within_reach():
    f, g = response(889, 150e3, 0.0)
    assert fit.fit(f, g).f2_hz == pytest.approx(150e3, rel=1e-3)


def test_fit_tells_the_corners_apart():
    # the transfer function is not symmetric in w1 and w2, so a swap shows
    f, g = response(2e3, 25e3, 0.0)
    shelf = fit.fit(f, g)
    assert shelf.f1_hz == pytest.approx(2e3, rel=1e-3)
    assert shelf.f2_hz == pytest.approx(25e3, rel=1e-3)
    assert np.max(np.abs(fit.shelf_db(f, 25e3, 2e3) - g)) > 10


def test_fit_ignores_points_outside_the_band():
    f, g = response()
    g = np.where(f > 20e3, g + 3.0 * np.log10(f / 20e3), g)
    g = np.where(f < 20, g - 1.0, g)
    shelf = fit.fit(f, g)
    assert shelf.f1_hz == pytest.approx(1e3, rel=1e-4)
    assert shelf.f2_hz == pytest.approx(25e3, rel=1e-4)


def test_excess_finds_the_largest_rise():
    f, g = response()
    shelf = fit.fit(f, g)
    bump = 2.0 * np.exp(-np.log(f / 50e3) ** 2 / 0.02)
    dip = -3.0 * np.exp(-np.log(f / 30e3) ** 2 / 0.02)
    excess_db, excess_hz = fit.excess(f, g + bump + dip, shelf)
    assert excess_db == pytest.approx(2.0, abs=0.01)
    assert excess_hz == pytest.approx(50e3, rel=0.03)

    # a response below the fit everywhere gives a negative excess, not zero
    excess_db, _ = fit.excess(f, g + dip - 0.5, shelf)
    assert excess_db == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("start, stop", [(100, 1e5), (1, 10e3)])
def test_fit_rejects_a_short_record(start, stop):
    f, g = response(start=start, stop=stop)
    with pytest.raises(MeasurementError, match="short of"):
        fit.fit(f, g)


def test_excess_rejects_a_record_that_stops_early():
    f, g = response()
    shelf = fit.fit(f, g)
    keep = f <= 60e3
    with pytest.raises(MeasurementError, match="short of"):
        fit.excess(f[keep], g[keep], shelf)


def test_fit_rejects_too_few_points():
    f = np.array([1.0, 20.0, 200.0, 2e3, 20e3, 1e5])
    with pytest.raises(MeasurementError, match="at least"):
        fit.fit(f, fit.shelf_db(f, 1e3, 25e3))


def test_fit_rejects_bad_values():
    f, g = response()
    g[len(g) // 2] = np.nan
    with pytest.raises(MeasurementError):
        fit.fit(f, g)
    with pytest.raises(MeasurementError):
        fit.fit(f[::-1], g[::-1])


def test_ac_post(tmp_path, capsys, write_record):
    f, g = response(889, 27e3, 0.07)
    g = np.where(f > 20e3, g + 2.0 * np.log10(f / 20e3), g)
    write_record(tmp_path / "ac_gain.txt", ["frequency", "g"], f, g)
    assert post.main(["ac", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f1_fit_hz"]) == pytest.approx(889, rel=1e-3)
    assert float(figures["f2_fit_hz"]) == pytest.approx(27e3, rel=1e-3)
    assert float(figures["gain_fit_db"]) == pytest.approx(0.07, abs=1e-3)
    assert float(figures["fit_excess_db"]) == pytest.approx(2.0 * math.log10(5), abs=0.01)
    assert float(figures["fit_excess_hz"]) == pytest.approx(1e5)


def test_ac_post_without_an_upper_corner(tmp_path, capsys, write_record):
    f, g = response(889, math.inf, 0.0)
    write_record(tmp_path / "ac_gain.txt", ["frequency", "g"], f, g)
    assert post.main(["ac", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert "f2_fit_hz" not in figures
    assert float(figures["f1_fit_hz"]) == pytest.approx(889, rel=1e-3)
    assert any("no upper corner" in line for line in lines)


@pytest.mark.parametrize("text", [
    None,
    "",
    " frequency  g\n 1.0e+00  0.0e+00\n 1.0e+05  -1.8e+01\n",
    " frequency  g\n 1.0e+00  0.0e+00\n 1.0e+05  garbage\n",
])
def test_ac_post_rejects_bad_record(tmp_path, capsys, text):
    if text is not None:
        (tmp_path / "ac_gain.txt").write_text(text)
    assert post.main(["ac", "--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "error" in captured.err

import math

import numpy as np
import pytest

from kahshelf import MeasurementError, noise

FREQS = np.logspace(1, 5, 41)


def test_flat_density():
    assert noise.integrate(FREQS, np.full(FREQS.size, 3e-12)) == pytest.approx(
        3e-12 * math.sqrt(9900), rel=1e-9)


def test_one_over_f_density():
    k = 4e-20
    assert noise.integrate(FREQS, np.sqrt(k / FREQS)) == pytest.approx(
        math.sqrt(k * math.log(100)), rel=1e-9)


def test_band_between_points():
    f = np.logspace(math.log10(13), math.log10(77e3), 37)
    assert noise.integrate(f, np.full(f.size, 1.0), 150, 2500) == pytest.approx(
        math.sqrt(2350), rel=1e-9)


def test_mixed_density_against_analytic():
    white, k = 1e-24, 1e-20
    result = noise.integrate(FREQS, np.sqrt(white + k / FREQS))
    assert result == pytest.approx(math.sqrt(white * 9900 + k * math.log(100)), rel=2e-3)


def test_zero_density_segment():
    density = np.where(FREQS < 1000, 0.0, 1.0)
    result = noise.integrate(FREQS, density)
    assert math.sqrt(9000) < result < math.sqrt(9300)


@pytest.mark.parametrize("f, density, message", [
    (FREQS[FREQS >= 200], 1.0, "does not cover"),
    (FREQS[FREQS <= 5000], 1.0, "does not cover"),
    (FREQS, np.where(FREQS == FREQS[20], np.nan, 1.0), "non-finite"),
    (FREQS, np.where(FREQS == FREQS[20], -1.0, 1.0), "negative"),
    (FREQS[::-1], 1.0, "increasing"),
    (FREQS[:1], 1.0, "at least 2"),
])
def test_integrate_rejects(f, density, message):
    with pytest.raises(MeasurementError, match=message):
        noise.integrate(f, np.broadcast_to(density, np.shape(f)))


def test_integrate_rejects_bad_band():
    with pytest.raises(MeasurementError, match="band"):
        noise.integrate(FREQS, np.ones(FREQS.size), 1e4, 100)

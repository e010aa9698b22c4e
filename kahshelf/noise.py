"""Band integration of noise spectral densities."""

import math

import numpy as np

from kahshelf import MeasurementError, checked_pair

BAND_TOLERANCE = 1e-6


def _segment_power(f_low, f_high, p_low, p_high, a, b):
    """Integral of the density squared over [a, b] within one segment."""
    if p_low == 0 or p_high == 0:
        # log-log has no zero, so take this segment linearly
        slope = (p_high - p_low) / (f_high - f_low)
        return (p_low + slope * ((a + b) / 2 - f_low)) * (b - a)

    exponent = math.log(p_high / p_low) / math.log(f_high / f_low)
    p_a = p_low * (a / f_low) ** exponent
    span = math.log(b / a)
    x = (exponent + 1) * span
    # expm1(x) / x tends to 1 where the density goes as 1/f
    factor = 1.0 if abs(x) < 1e-12 else math.expm1(x) / x
    return p_a * a * span * factor


def integrate(f, density, f_low=100.0, f_high=1e4):
    """Return the rms over [f_low, f_high] of a density in units/sqrt(Hz).

    The density squared is interpolated log-log between the points, which is
    exact for any power law such as flat or 1/f noise.
    """
    f, density = checked_pair(f, density, ("frequency", "density"))
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasurementError("noise frequencies must be positive and strictly increasing")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise MeasurementError(f"bad noise band {f_low} to {f_high} Hz")
    if f[0] > f_low * (1 + BAND_TOLERANCE) or f[-1] < f_high * (1 - BAND_TOLERANCE):
        raise MeasurementError(
            f"spectrum from {f[0]:.6g} to {f[-1]:.6g} Hz does not cover"
            f" {f_low:.6g} to {f_high:.6g} Hz")

    # clip the band to the data within the tolerance
    f_low = max(f_low, f[0])
    f_high = min(f_high, f[-1])

    power = density ** 2
    total = 0.0
    for index in range(f.size - 1):
        a = max(f_low, f[index])
        b = min(f_high, f[index + 1])
        if b > a:
            total += _segment_power(f[index], f[index + 1], power[index], power[index + 1], a, b)
    return math.sqrt(total)

"""Least-squares fit of the shelf's transfer function to a measured response."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from kahshelf import MeasurementError, checked_pair

FIT_BAND_HZ = (20.0, 20e3)
EXCESS_BAND_HZ = (20e3, 100e3)
MIN_POINTS = 20

# An upper corner ten times above the band leaves 0.04 dB in it, no more than the
# fit's own error on the transistors, so the band does not determine it.
F2_REACH = 10

# starting grid for f1 and f2, wide enough for every code at every corner
START_F1_HZ = np.logspace(1.5, 4.5, 13)
START_F2_HZ = np.logspace(2.5, 5.5, 13)


@dataclass(frozen=True)
class ShelfFit:
    f1_hz: float
    f2_hz: float  # math.inf where the band shows no upper corner
    gain_db: float
    rms_error_db: float


def shelf_db(f, f1, f2, gain_db=0.0):
    """Magnitude in dB of g (w2/2)(s + 2 w1)/((s + w1)(s + w2)) at the frequencies f; f2 may be math.inf."""
    f = np.asarray(f, dtype=float)
    upper = 1.0 if math.isinf(f2) else f2 / np.hypot(f, f2)
    magnitude = upper * np.hypot(f, 2 * f1) / (2 * np.hypot(f, f1))
    return gain_db + 20 * np.log10(magnitude)


def _band(f, gain_db, band, minimum):
    f, gain_db = checked_pair(f, gain_db, ("frequency", "gain"))
    if np.any(np.diff(f) <= 0):
        raise MeasurementError("frequency is not strictly increasing")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasurementError(
            f"record spans {f[0]:.4g} to {f[-1]:.4g} Hz, short of {low:.4g} to {high:.4g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < minimum:
        raise MeasurementError(
            f"{np.count_nonzero(inside)} points from {low:.4g} to {high:.4g} Hz,"
            f" at least {minimum} needed")
    return f[inside], gain_db[inside]


def fit(f, gain_db, band=FIT_BAND_HZ):
    """Return the f1, f2 and flat gain that fit the response best in dB over `band`.

    The fit runs in log frequency, so the parameters stay positive. A coarse grid
    picks the start, because the surface has a shallow valley along f1 = f2 that a
    local search from one fixed start can fall into.
    """
    f, gain_db = _band(f, gain_db, band, MIN_POINTS)

    def residual(parameters):
        log_f1, log_f2, gain = parameters
        return shelf_db(f, math.exp(log_f1), math.exp(log_f2), gain) - gain_db

    best = None
    for f1 in START_F1_HZ:
        for f2 in START_F2_HZ[START_F2_HZ > 2 * f1]:
            model = shelf_db(f, f1, f2)
            gain = float(np.mean(gain_db - model))
            cost = float(np.sum((model + gain - gain_db) ** 2))
            if best is None or cost < best[0]:
                best = (cost, math.log(f1), math.log(f2), gain)

    result = least_squares(residual, best[1:], method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasurementError(f"shelf fit did not converge: {result.message}")
    log_f1, log_f2, gain = result.x
    f1, f2 = math.exp(log_f1), math.exp(log_f2)
    if not (f[0] < f1 < f[-1]):
        raise MeasurementError(f"fitted f1 of {f1:.4g} Hz lies outside the fitted band")
    if f2 > F2_REACH * f[-1]:
        f2 = math.inf
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return ShelfFit(f1, f2, float(gain), rms)


def excess(f, gain_db, shelf, band=EXCESS_BAND_HZ):
    """Return the largest rise of the response over the fitted shelf in `band`, in dB, and where."""
    f, gain_db = _band(f, gain_db, band, 2)
    above = gain_db - shelf_db(f, shelf.f1_hz, shelf.f2_hz, shelf.gain_db)
    index = int(np.argmax(above))
    return float(above[index]), float(f[index])

"""Tone amplitudes, settling, THD and the THD crossing, by least-squares sine fits."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from kahshelf import MeasurementError, checked_pair

GRID_POINTS_PER_PERIOD = 50
RECORD_POINTS_PER_PERIOD = 10
PERIOD_TOLERANCE = 1e-6


def _record(t, y):
    t, y = checked_pair(t, y, ("time", "signal"))
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return t, y


def _tone_fit(t, y, freqs, window):
    t, y = _record(t, y)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.ndim != 1 or freqs.size == 0:
        raise MeasurementError("no tone frequency given")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasurementError(f"tone frequencies must be positive: {freqs}")
    if np.unique(freqs).size != freqs.size:
        raise MeasurementError(f"repeated tone frequency: {freqs}")
    if not (math.isfinite(window) and window > 0):
        raise MeasurementError(f"window must be positive, not {window}")

    span = t[-1] - t[0]
    if span < window * (1 - 1e-9):
        raise MeasurementError(
            f"record spans {span:.6g} s, shorter than the {window:.6g} s window")
    for freq in freqs:
        cycles = freq * window
        if round(cycles) < 1 or abs(cycles - round(cycles)) > PERIOD_TOLERANCE * cycles:
            raise MeasurementError(
                f"window of {window:.6g} s holds {cycles:.9g} periods of {freq:.6g} Hz,"
                " not a whole number")

    # points covering the window
    start = max(t[-1] - window, t[0])
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    t_window = t[first:]
    y_window = y[first:]
    largest_step = float(np.max(np.diff(t_window)))
    if largest_step > 1 / (RECORD_POINTS_PER_PERIOD * freqs.max()):
        raise MeasurementError(
            f"time step of {largest_step:.3g} s in the window is too coarse for"
            f" {freqs.max():.6g} Hz ({RECORD_POINTS_PER_PERIOD} points a period needed)")

    # uniform grid, endpoint left out so that every tone spans whole periods
    count = max(math.ceil(GRID_POINTS_PER_PERIOD * freqs.max() * window), t_window.size)
    grid = start + window * np.arange(count) / count
    samples = CubicSpline(t_window, y_window)(grid)

    angles = 2 * np.pi * np.outer(grid, freqs)
    basis = np.hstack([np.ones((count, 1)), np.sin(angles), np.cos(angles)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError(f"tone fit is singular for {freqs} Hz")
    return freqs, coefficients[0], coefficients[1:1 + freqs.size], coefficients[1 + freqs.size:]


def tones(t, y, freqs, window):
    """Return the amplitude and phase of each tone over the last `window` seconds.

    The record is resampled onto a uniform grid and fitted with DC plus a
    sine and a cosine per tone. A tone is A sin(2 pi f t + phase), with t the
    simulation time, so the phase of a tone does not depend on the window.
    """
    _, _, sine, cosine = _tone_fit(t, y, freqs, window)
    return np.hypot(sine, cosine), np.arctan2(cosine, sine)


def settling(t, y, freqs, window, start, band=0.05):
    """Return the final mean and the time after `start` from which y stays within `band` of it.

    The tones and the mean are fitted over the last `window` seconds, and the
    tones are taken out of the whole record before the test, because the
    tones alone swing further than the band. The time is interpolated where
    the last excursion ends, and it is zero if there is none after `start`.
    """
    if not (math.isfinite(band) and 0 < band < 1):
        raise MeasurementError(f"band must lie between 0 and 1, not {band}")
    freqs, mean, sine, cosine = _tone_fit(t, y, freqs, window)
    t, y = _record(t, y)
    if not mean > 0:
        raise MeasurementError(f"final mean of {mean:.4g} is not positive, no settling band")
    if not (math.isfinite(start) and t[0] <= start < t[-1] - window):
        raise MeasurementError(
            f"start at {start:.6g} s must lie in the record before the final window")

    angles = 2 * np.pi * np.outer(t, freqs)
    rest = y - np.sin(angles) @ sine - np.cos(angles) @ cosine
    error = np.abs(rest - mean) - band * mean
    after = t >= start
    outside = np.flatnonzero(after & (error > 0))
    if outside.size == 0:
        return float(mean), 0.0
    last = int(outside[-1])
    if last == t.size - 1:
        raise MeasurementError("the record ends outside the settling band")
    fraction = error[last] / (error[last] - error[last + 1])
    settled = t[last] + fraction * (t[last + 1] - t[last])
    if settled > t[-1] - window:
        raise MeasurementError(
            f"settles at {settled:.6g} s, inside the final window that gives its mean")
    return float(mean), float(settled - start)


def thd(t, y, f0, window, harmonics=9):
    """Return THD in dB over harmonics 2..`harmonics`, and the fundamental amplitude."""
    if int(harmonics) != harmonics or harmonics < 2:
        raise MeasurementError(f"harmonics must be an integer of at least 2, not {harmonics}")
    amplitudes, _ = tones(t, y, f0 * np.arange(1, int(harmonics) + 1), window)
    fundamental = amplitudes[0]
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if not fundamental > 0:
        raise MeasurementError("no fundamental in the record, THD is not defined")
    if not distortion > 0:
        raise MeasurementError("no harmonic content at all, THD is not defined")
    return 20 * math.log10(distortion / fundamental), fundamental


def crossing(amplitudes, thd_db, target_db=-40.0):
    """Return the lowest amplitude at which THD reaches `target_db`.

    THD in dB is interpolated linearly against log amplitude between the two
    neighbouring amplitudes that bracket the target.
    """
    amplitudes, thd_db = checked_pair(amplitudes, thd_db, ("amplitudes", "THD"),
                                      "THD is not defined at every amplitude")
    if not math.isfinite(target_db):
        raise MeasurementError(f"target must be finite, not {target_db}")
    if np.any(amplitudes <= 0):
        raise MeasurementError(f"amplitudes must be positive: {amplitudes}")

    order = np.argsort(amplitudes)
    amplitudes = amplitudes[order]
    thd_db = thd_db[order]
    if np.any(np.diff(amplitudes) == 0):
        raise MeasurementError(f"repeated amplitude: {amplitudes}")

    offset = thd_db - target_db
    for index in range(amplitudes.size - 1):
        low, high = offset[index], offset[index + 1]
        if low == 0:
            return float(amplitudes[index])
        if low * high <= 0:
            fraction = low / (low - high)
            log_low, log_high = np.log(amplitudes[index:index + 2])
            return float(np.exp(log_low + fraction * (log_high - log_low)))
    raise MeasurementError(
        f"THD from {thd_db.min():.2f} to {thd_db.max():.2f} dB never reaches {target_db} dB")

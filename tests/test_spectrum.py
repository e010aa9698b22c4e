import math

import numpy as np
import pytest

from kahshelf import MeasurementError, spectrum


def two_tones(t, first, second, phase=0.0):
    return (3e-7 + first * np.sin(2 * np.pi * 500 * t + phase)
            + second * np.sin(2 * np.pi * 6000 * t - 1.1))


def test_tones_amplitude_and_phase(time_grid):
    t = time_grid(6e-3, 2e-6)
    y = two_tones(t, 1.0, 0.5, phase=0.7)

    # only the last 4 ms may count
    y[t < 1.5e-3] += 5.0
    amplitude, phase = spectrum.tones(t, y, [500, 6000], 4e-3)
    assert amplitude == pytest.approx([1.0, 0.5], rel=1e-5)
    assert phase == pytest.approx([0.7, -1.1], abs=1e-5)
    assert 20 * math.log10(amplitude[0] / amplitude[1]) == pytest.approx(6.0206, abs=0.01)


def test_tones_swapped_pair(time_grid):
    t = time_grid(4e-3, 2e-6, seed=2)
    amplitude, _ = spectrum.tones(t, two_tones(t, 0.5, 1.0), [500, 6000], 4e-3)
    assert 20 * math.log10(amplitude[0] / amplitude[1]) == pytest.approx(-6.0206, abs=0.01)


def test_tones_negative_amplitude_shifts_phase(time_grid):
    t = time_grid(4e-3, 2e-6, seed=3)
    positive = spectrum.tones(t, 0.8 * np.sin(2 * np.pi * 1000 * t + 0.4), [1000], 4e-3)
    negative = spectrum.tones(t, -0.8 * np.sin(2 * np.pi * 1000 * t + 0.4), [1000], 4e-3)
    assert positive[0] == pytest.approx([0.8], rel=1e-6)
    assert negative[0] == pytest.approx([0.8], rel=1e-6)
    shift = (negative[1][0] - positive[1][0]) % (2 * np.pi)
    assert shift == pytest.approx(np.pi, abs=1e-5)


def test_thd_known_answer(time_grid):
    t = time_grid(7e-3, 1e-6, seed=4)
    w = 2 * np.pi * 1000 * t
    y = 2e-6 * (np.sin(w) + 0.01 * np.sin(2 * w + 0.3) + 0.005 * np.sin(3 * w - 1.0))
    thd_db, fundamental = spectrum.thd(t, y, 1000, 5e-3)
    assert thd_db == pytest.approx(20 * math.log10(math.sqrt(1e-4 + 2.5e-5)), abs=0.05)
    assert thd_db == pytest.approx(-39.03, abs=0.05)
    assert fundamental == pytest.approx(2e-6, rel=1e-5)


def test_thd_counts_the_ninth_harmonic_only(time_grid):
    t = time_grid(5e-3, 1e-6, seed=5)
    w = 2 * np.pi * 1000 * t
    y = np.sin(w) + 0.01 * np.sin(9 * w) + 0.01 * np.sin(10 * w)
    thd_db, _ = spectrum.thd(t, y, 1000, 5e-3)
    assert thd_db == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("stop, window, freqs, message", [
    (3.9e-3, 4e-3, [500, 6000], "shorter than"),
    (6e-3, 4e-3, [500, 6100], "whole number"),
    (6e-3, 4.1e-3, [500], "whole number"),
    (6e-3, 4e-3, [500, 500], "repeated"),
    (6e-3, 4e-3, [-500], "positive"),
    (6e-3, 4e-3, [], "no tone"),
])
def test_tones_rejects_bad_window(time_grid, stop, window, freqs, message):
    t = time_grid(stop, 2e-6)
    with pytest.raises(MeasurementError, match=message):
        spectrum.tones(t, np.sin(2 * np.pi * 500 * t), freqs, window)


def test_tones_rejects_coarse_and_broken_records(time_grid):
    t = time_grid(4e-3, 5e-5)
    with pytest.raises(MeasurementError, match="too coarse"):
        spectrum.tones(t, np.sin(2 * np.pi * 6000 * t), [6000], 4e-3)

    t = time_grid(4e-3, 2e-6)
    y = np.sin(2 * np.pi * 500 * t)
    y[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        spectrum.tones(t, y, [500], 4e-3)
    with pytest.raises(MeasurementError, match="one length"):
        spectrum.tones(t, y[:-1], [500], 4e-3)


def test_thd_rejects_silent_record(time_grid):
    t = time_grid(5e-3, 2e-6)
    with pytest.raises(MeasurementError, match="not defined"):
        spectrum.thd(t, np.zeros_like(t), 1000, 5e-3)


AMPLITUDES = np.array([1e-7, 1e-6, 1e-5, 1e-4])
RISING = np.array([-70.0, -55.0, -45.0, -30.0])
EXPECTED = 1e-5 * 10 ** (1 / 3)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_crossing_any_order(order):
    found = spectrum.crossing(AMPLITUDES[order], RISING[order], -40)
    assert found == pytest.approx(EXPECTED, rel=1e-9)


def test_crossing_falling_thd():
    found = spectrum.crossing(AMPLITUDES[::-1], RISING, -40)
    assert found == pytest.approx(1e-7 * 10 ** (2 / 3), rel=1e-9)


def test_crossing_takes_the_lowest_bracket():
    found = spectrum.crossing([1e-6, 1e-5, 1e-4, 1e-3], [-50, -30, -50, -30], -40)
    assert found == pytest.approx(10 ** -5.5, rel=1e-9)
    found = spectrum.crossing([1e-3, 1e-4, 1e-5, 1e-6], [-30, -50, -30, -50], -40)
    assert found == pytest.approx(10 ** -5.5, rel=1e-9)


def test_crossing_on_a_point():
    assert spectrum.crossing([1e-6, 2e-6, 4e-6], [-50, -40, -30]) == pytest.approx(2e-6)


@pytest.mark.parametrize("amplitudes, thd_db, message", [
    (AMPLITUDES, RISING - 20, "never reaches"),
    (AMPLITUDES, RISING + 50, "never reaches"),
    (AMPLITUDES, [-70, np.nan, -45, -30], "not defined"),
    (AMPLITUDES, [-70, -55, -np.inf, -30], "not defined"),
    (AMPLITUDES[:1], RISING[:1], "at least 2"),
    (AMPLITUDES, RISING[:3], "one length"),
    ([1e-6, 1e-6, 1e-5], [-50, -45, -30], "repeated"),
    ([0.0, 1e-6, 1e-5], [-50, -45, -30], "positive"),
])
def test_crossing_rejects(amplitudes, thd_db, message):
    with pytest.raises(MeasurementError, match=message):
        spectrum.crossing(amplitudes, thd_db, -40)

"""Figures of the tran, ac, thd and dr benches from their ngspice records."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kahshelf import MeasurementError, fit, noise, spectrum, wave

# tran: two tones of equal input amplitude, after a supply ramp
TRAN_TONES_HZ = (500.0, 6000.0)
TRAN_WINDOW_S = 4e-3
RAMP_DONE = 0.999
SETTLE_BAND = 0.05

# thd and dr
THD_F0_HZ = 1e3
THD_WINDOW_S = 5e-3
THD_HARMONICS = 9
DR_TARGET_DB = -40.0
NOISE_BAND_HZ = (100.0, 1e4)

# noise listing: flicker sources of the OSDI MOS, the diodes and resistors, the poly resistors
FLICKER_SOURCE = re.compile(r"flicker|1overf|1/f")
SOURCES_MATCH = 0.01


def column(names, data, name, path):
    if name not in names[1:]:
        raise MeasurementError(f"{path}: no column {name!r} among {names}")
    return data[:, names.index(name)]


def ramp_end(t, supply, window):
    """Time at which the supply first comes within 0.1% of its mean over the last `window`."""
    final = float(np.mean(supply[t >= t[-1] - window]))
    if not final > 0:
        raise MeasurementError(f"final supply of {final:.4g} V is not positive")
    reached = np.flatnonzero(supply >= RAMP_DONE * final)
    if reached.size == 0 or reached[0] == 0:
        raise MeasurementError("the record holds no supply ramp")
    return float(t[reached[0]])


def tran_figures(directory):
    path = directory / "tran.txt"
    names, data = wave.read(path)
    t = data[:, 0]
    y = column(names, data, "iout", path)
    (a_low, a_high), _ = spectrum.tones(t, y, TRAN_TONES_HZ, TRAN_WINDOW_S)
    if not (a_low > 0 and a_high > 0):
        raise MeasurementError("a tone is missing from tran.txt, no shelf")

    # start-up, from the end of the supply ramp
    ramp = ramp_end(t, column(names, data, "vsupply", path), TRAN_WINDOW_S)
    mean, settle = spectrum.settling(t, y, TRAN_TONES_HZ, TRAN_WINDOW_S, ramp, SETTLE_BAND)
    peak = float(np.max(y[t >= ramp]))
    return [
        ("a500_na", a_low * 1e9),
        ("a6k_na", a_high * 1e9),
        ("shelf_db", 20 * math.log10(a_low / a_high)),
        ("iout_mean_ua", mean * 1e6),
        ("surge_peak_ua", peak * 1e6),
        ("settle_ms", settle * 1e3),
    ]


def ac_figures(directory):
    f, gain_db = wave.trace(directory / "ac_gain.txt")
    shelf = fit.fit(f, gain_db)
    excess_db, excess_hz = fit.excess(f, gain_db, shelf)
    upper = [("f2_fit_hz", shelf.f2_hz)] if math.isfinite(shelf.f2_hz) else []
    if not upper:
        print(f"ac: no upper corner below {fit.F2_REACH * fit.FIT_BAND_HZ[1]:g} Hz, so no f2_fit_hz")
    return [
        ("f1_fit_hz", shelf.f1_hz),
        *upper,
        ("gain_fit_db", shelf.gain_db),
        ("fit_rms_db", shelf.rms_error_db),
        ("fit_excess_db", excess_db),
        ("fit_excess_hz", excess_hz),
    ]


def thd_figures(directory):
    t, y = wave.trace(directory / "thd.txt")
    thd_db, fundamental = spectrum.thd(t, y, THD_F0_HZ, THD_WINDOW_S, THD_HARMONICS)
    return [("fund_ua", fundamental * 1e6), ("thd_db", thd_db)]


def read_amplitudes(path):
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read amplitudes ({error})") from None
    amplitudes = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            value = float(line)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled amplitude {line.strip()!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{path}:{number}: amplitude must be positive, not {value}")
        amplitudes.append(value)
    if len(amplitudes) < 2:
        raise MeasurementError(f"{path}: {len(amplitudes)} amplitudes, at least 2 needed")
    return amplitudes


def dr_figures(directory):
    amplitudes = read_amplitudes(directory / "dr_amps.txt")

    # a record beyond the list means the amplitudes belong to another run
    extra = directory / f"dr_a{len(amplitudes)}.txt"
    if extra.exists():
        raise MeasurementError(f"{extra} has no amplitude in dr_amps.txt")

    figures = []
    thd_values = []
    for index in range(len(amplitudes)):
        t, y = wave.trace(directory / f"dr_a{index}.txt")
        thd_db, _ = spectrum.thd(t, y, THD_F0_HZ, THD_WINDOW_S, THD_HARMONICS)
        figures.append((f"thd_a{index}_db", thd_db))
        thd_values.append(thd_db)

    peak = spectrum.crossing(amplitudes, thd_values, DR_TARGET_DB)
    signal_rms = peak / math.sqrt(2)
    f, density = wave.trace(directory / "dr_noise.txt")
    noise_rms = noise.integrate(f, density, *NOISE_BAND_HZ)
    if not noise_rms > 0:
        raise MeasurementError("zero output noise in dr_noise.txt, no dynamic range")
    for device, total, flicker in noise_parts(directory / "dr_contributors.txt"):
        print(f"noise contributor {device}: {total * 1e9:.3g} nA rms, flicker {flicker * 1e9:.3g} nA rms")
    figures += [
        ("a1pct_ua_rms", signal_rms * 1e6),
        ("noise_na_rms", noise_rms * 1e9),
        ("dr_db", 20 * math.log10(signal_rms / noise_rms)),
    ]
    return figures


def _owner(name, devices):
    """The longest device name that name extends by '_SOURCE', or None."""
    owner = None
    for index, letter in enumerate(name):
        if letter == "_" and name[:index] in devices:
            owner = name[:index]
    return owner


def noise_parts(path, count=12):
    """The largest output noise contributors of an ngspice noise2 listing, as (device, total, flicker).

    The listing gives the integrated rms output noise of every noise source of every device
    (onoise_total_DEVICE_SOURCE) and of the output (onoise_total). The sources are
    uncorrelated, so a device's total and its flicker part are the root-sum-square of its
    own sources. The line that ngspice gives each device of the kit's OSDI models is
    not that (0.70 nA of sources came out as 1.23 nA), so it is left aside. Every source
    together must give the output's total, or the listing is incomplete.
    """
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read noise contributors ({error})") from None

    # every line in order, since the OSDI MOS name two of their sources 'flicker'
    outputs, listed = [], []
    for line in lines:
        if not line.startswith("onoise_total"):
            continue
        name, sign, value = line.partition(" = ")
        name = name.strip()
        try:
            number = float(value) if sign else math.nan
        except ValueError:
            number = math.nan
        if not (math.isfinite(number) and number >= 0):
            raise MeasurementError(f"{path}: garbled line {line.strip()!r}")
        if name == "onoise_total":
            outputs.append(number)
        elif name.startswith("onoise_total_") and len(name) > len("onoise_total_"):
            listed.append((name.removeprefix("onoise_total_"), number))
        else:
            raise MeasurementError(f"{path}: garbled line {line.strip()!r}")
    if len(outputs) != 1:
        raise MeasurementError(f"{path}: {len(outputs)} lines of onoise_total, 1 expected")

    names = {name for name, _ in listed}
    devices = {owner for name in names if (owner := _owner(name, names))}

    powers, flicker = {}, {}
    for name, number in listed:
        if name in devices:
            continue
        owner = _owner(name, devices)
        if owner is None:
            raise MeasurementError(f"{path}: {name} is no source of any listed device")
        powers[owner] = powers.get(owner, 0.0) + number ** 2
        if FLICKER_SOURCE.search(name.removeprefix(owner)):
            flicker[owner] = flicker.get(owner, 0.0) + number ** 2
    if not powers:
        raise MeasurementError(f"{path}: no noise sources")

    total = math.sqrt(sum(powers.values()))
    if abs(total - outputs[0]) > SOURCES_MATCH * outputs[0]:
        raise MeasurementError(f"{path}: the sources add up to {total:.4g}, the output total is {outputs[0]:.4g}")
    ranked = sorted(powers, key=powers.get, reverse=True)[:count]
    return [(name, math.sqrt(powers[name]), math.sqrt(flicker.get(name, 0.0))) for name in ranked]


BENCHES = {"tran": tran_figures, "ac": ac_figures, "thd": thd_figures, "dr": dr_figures}


def figures(bench, directory):
    """Return the (name, value) figures of one bench."""
    directory = Path(directory)
    if not directory.is_dir():
        raise MeasurementError(f"{directory} is not a directory")
    results = BENCHES[bench](directory)
    for name, value in results:
        if not math.isfinite(value):
            raise MeasurementError(f"{bench}: {name} is not finite ({value})")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kahshelf.post",
        description="Print the figures of a bench from its ngspice records.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="folder of the records (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("kahshelf.post: error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(arguments.bench, directory)
    except MeasurementError as error:
        print(f"kahshelf.post: error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

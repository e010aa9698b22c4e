"""Plots of the datasheet, from the bench records of one signoff sim run and the model sweeps."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from datasheet_tables import read_rows  # noqa: E402
from kahshelf import MeasurementError, post, spectrum, wave  # noqa: E402

CORNERS = (("tt", "tt, 1.2 V, 27 C"), ("slow", "ss, 1.08 V, 0 C"), ("fast", "ff, 1.32 V, 70 C"))
SIZE = (6, 3.6)


def new_axes(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(figure, axes, path):
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_table(path, columns):
    """Columns of a CSV file whose comment lines start with '#', as lists of floats."""
    rows = read_rows(path)
    try:
        return [[row[name] if name == "sweep" else float(row[name]) for row in rows] for name in columns]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: column or value missing or garbled ({error})") from None


def response(spec, output):
    figure, axes = new_axes("Mid-code response, extracted core and model", "frequency (Hz)", "|iout / iin| (dB)")
    for (corner, label), colour in zip(CORNERS, ("C0", "C1", "C2")):
        f, gain = wave.trace(spec / "ac" / corner / "ac_gain.txt")
        axes.semilogx(f, gain, color=colour, label=f"transistors, {label}")
        f, gain = wave.trace(spec / "model" / corner / "model_ac.txt")
        axes.semilogx(f, gain, color=colour, linestyle="--", linewidth=1, label=f"model, {corner}")
    axes.set_xlim(20, 1e5)
    save(figure, axes, output)


def noise_spectrum(spec, output):
    figure, axes = new_axes("Output noise, extracted core, mid code", "frequency (Hz)", "output noise (pA/rtHz)")
    for corner, label in CORNERS:
        f, density = wave.trace(spec / "dr" / corner / "dr_noise.txt")
        axes.loglog(f, density * 1e12, label=label)
    save(figure, axes, output)


def ladder(folder):
    """(amplitudes in uA, THD in dB) of the dr bench's ladder in one run folder."""
    amplitudes = post.read_amplitudes(folder / "dr_amps.txt")
    values = []
    for index in range(len(amplitudes)):
        t, y = wave.trace(folder / f"dr_a{index}.txt")
        values.append(spectrum.thd(t, y, post.THD_F0_HZ, post.THD_WINDOW_S, post.THD_HARMONICS)[0])
    return [amplitude * 1e6 for amplitude in amplitudes], values


def thd_amplitude(spec, model_csv, output):
    figure, axes = new_axes("THD at 1 kHz against amplitude, extracted core and model", "input amplitude (uA peak)", "THD (dB)")
    for corner, label in CORNERS:
        amplitudes, values = ladder(spec / "dr" / corner)
        axes.plot(amplitudes, values, marker="o", label=f"transistors, {label}")
    sweep, amplitudes, values = read_table(model_csv, ("sweep", "amplitude_ua_peak", "thd_db"))
    axes.plot([a for s, a in zip(sweep, amplitudes) if s == "amplitude"],
              [v for s, v in zip(sweep, values) if s == "amplitude"], color="k", linestyle="--", label="model, tt")
    axes.axhline(-40, color="grey", linewidth=0.8)
    save(figure, axes, output)


def tuning(model_csv, output):
    figure, axes = new_axes("Transition frequencies against code, model at tt", "dac_code", "frequency (Hz)")
    codes, upper, lower, pole = read_table(model_csv, ("code", "f_upper_hz", "f_lower_hz", "f1_fit_hz"))
    axes.semilogy(codes, upper, marker=".", label="f_upper (4 dB below 100 Hz)")
    axes.semilogy(codes, lower, marker=".", label="f_lower (1 dB below 500 Hz)")
    axes.semilogy(codes, pole, marker=".", label="f1, fitted shelf pole")
    save(figure, axes, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of a signoff sim run of ac, model and dr at tt, slow, fast")
    parser.add_argument("doc", type=Path, help="folder with the model sweeps, where the PNGs go")
    arguments = parser.parse_args()
    try:
        response(arguments.spec, arguments.doc / "response.png")
        noise_spectrum(arguments.spec, arguments.doc / "noise.png")
        thd_amplitude(arguments.spec, arguments.doc / "model_thd.csv", arguments.doc / "thd.png")
        tuning(arguments.doc / "model_codes.csv", arguments.doc / "tuning.png")
    except ValueError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Plots the datasheet's response curve (doc/response.png) from the ac bench records."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kahshelf import MeasurementError, wave  # noqa: E402

CORNERS = (("tt", "tt, 1.2 V, 27 C"), ("slow", "ss, 1.08 V, 0 C"), ("fast", "ff, 1.32 V, 70 C"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds one ac run folder a corner")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, label in CORNERS:
        try:
            f, gain = wave.trace(Path(arguments.runs) / corner / "ac_gain.txt")
        except MeasurementError as error:
            print(f"plot_response: {error}", file=sys.stderr)
            return 1
        axes.semilogx(f, gain, label=label)
    axes.set_xlim(20, 1e5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("iout / iin (dB)")
    axes.set_title("Mid-code response, schematic, signoff sim ac")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

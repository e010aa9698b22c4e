"""Measurements on the ngspice records of the shelving filter benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A record or result that no figure can be taken from."""


def checked_pair(first, second, names, non_finite=None):
    """Both sequences as float arrays, checked to be 1-D, of one length, at least 2 long and finite."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape:
        raise MeasurementError(f"{names[0]} and {names[1]} must be 1-D arrays of one length")
    if first.size < 2:
        raise MeasurementError(f"{first.size} points of {names[1]}, at least 2 needed")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(non_finite or f"non-finite value in {names[0]} or {names[1]}")
    return first, second


def run_ngspice(folder, deck):
    """Run one deck in batch in folder, keep its output as the deck's .log, and return
    (exit code, output, error lines)."""
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = run.stdout + "\n" + run.stderr
    (Path(folder) / (Path(deck).stem + ".log")).write_text(output)
    errors = [line for line in output.split("\n") if re.match(r"\s*(Error|error:)", line)]
    return run.returncode, output, errors


def command_environment():
    """(folder, netlist text, header path, supply, temperature) that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                os.environ["SIGNOFF_HEADER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, OSError, ValueError) as error:
        raise MeasurementError("needs SIGNOFF_DIR, SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_VDD and "
                               f"SIGNOFF_TEMP ({error})") from None

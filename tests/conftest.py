"""Shared helpers for the measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def _time_grid(stop, step, seed=1):
    """Non-uniform time points from 0 to `stop`, steps between 0.3 and 1.7 `step`."""
    rng = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * rng.random(int(2 * stop / step) + 10))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < stop - 0.3 * step]
    return np.append(t, stop)


def _write_record(path, names, *columns):
    """Write columns the way ngspice wrdata does with wr_vecnames and wr_singlescale."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture
def time_grid():
    return _time_grid


@pytest.fixture
def write_record():
    return _write_record

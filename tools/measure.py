"""Helpers shared by the transient post scripts."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from tools.fitting import FitError, threshold_max_gm
from tools.wrdata import TableError, column

UNIT_DRAIN_V = 0.05
GRID_STEP_V = 2e-3


def run_folder():
    """The bench's run folder and the corner's vref, from signoff's environment."""
    folder = os.environ.get("SIGNOFF_DIR")
    vref = os.environ.get("SIGNOFF_VREF")
    if not folder or not vref:
        raise TableError("SIGNOFF_DIR and SIGNOFF_VREF must be set")
    try:
        vref = float(vref)
    except ValueError:
        raise TableError(f"SIGNOFF_VREF {vref} is not a number") from None
    return Path(folder), vref


def read_values(path, required):
    """Return {name: float} from 'name = value' lines, failing on a missing or garbled value."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        if not equals:
            raise TableError(f"{path}:{number}: no '=' in {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {name.strip()} has no value ({text.strip()!r})") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {name.strip()} is not finite")
        values[name.strip()] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise TableError(f"{path}: missing {', '.join(missing)}")
    return values


def sample(table, name, times):
    """Interpolate one waveform of a transient table at the given times."""
    time = column(table, "time")
    if np.any(np.diff(time) <= 0):
        raise TableError("time is not strictly increasing")
    times = np.asarray(times, dtype=float)
    if np.any(times < time[0]) or np.any(times > time[-1]):
        raise TableError(f"sample time outside the transient of {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(times, time, column(table, name))


def ramp_threshold(table, gate_name, current_name):
    """Threshold of the unit device from its gate ramp, resampled on an even grid."""
    gate = column(table, gate_name)
    current = -column(table, current_name)
    rising = np.concatenate(([True], np.diff(gate) > 0))
    gate = gate[rising]
    current = current[rising]
    if len(gate) < 10 or np.any(np.diff(gate) <= 0):
        raise FitError("unit device ramp is not rising")
    grid = np.arange(gate[0], gate[-1], GRID_STEP_V)
    return threshold_max_gm(grid, np.interp(grid, gate, current), UNIT_DRAIN_V)


def run_post(name, compute):
    """Run a post script's computation on its run folder and print its figures."""
    try:
        folder, vref = run_folder()
        result = compute(folder, vref)
    except (KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0

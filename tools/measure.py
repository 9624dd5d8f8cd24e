"""Helpers shared by the benches' figure scripts."""

import math
from pathlib import Path

import numpy as np

from tools.wrdata import TableError, column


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

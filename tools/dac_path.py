"""String DAC path figures."""

import os
import sys
from pathlib import Path

import numpy as np

from tools.wrdata import TableError, column, read_wrdata

LEVELS = 256
FIRST_CODE = 96
SOURCE_OHM = 100.0


def thevenin(string_ohm, code):
    """Resistance of the string seen from tap code, with the reference source on top."""
    below = string_ohm * code / LEVELS
    above = string_ohm * (LEVELS - code) / LEVELS + SOURCE_OHM
    return below * above / (below + above)


def string_figures(taps):
    """INL in LSB against the line through tap 0 and the top of the string, and the string's resistance."""
    index = column(taps, "index")
    volts = column(taps, "tap_volts")
    amps = column(taps, "string_amps")
    if len(index) != LEVELS + 1 or not np.array_equal(index, np.arange(LEVELS + 1)):
        raise TableError(f"taps 0 to {LEVELS} expected, got {len(index)} rows")
    if not np.all(np.diff(volts) > 0):
        raise TableError("tap voltages do not rise along the string")
    if not np.all(amps > 0):
        raise TableError("string current is not positive")

    lsb = (volts[-1] - volts[0]) / LEVELS
    ideal = volts[0] + lsb * index
    inl = (volts - ideal) / lsb
    return {"inl_lsb": float(np.max(np.abs(inl))), "string_kohm": float((volts[-1] - volts[0]) / amps[0] / 1e3)}


def path_figures(codes, string_ohm):
    """Worst path resistance, leakage error, gate capacitance and path time constant over the codes."""
    code = column(codes, "codes")
    gate = column(codes, "gate_volts")
    tap = column(codes, "tap_volts")
    path = column(codes, "path_ohm")
    path_farad = column(codes, "path_farad")
    gate_farad = column(codes, "gate_farad")
    expected = np.arange(FIRST_CODE, LEVELS)
    if len(code) != len(expected) or not np.array_equal(code, expected):
        raise TableError(f"codes {FIRST_CODE} to {LEVELS - 1} expected, got {len(code)} rows")
    if not np.all(path > 0) or not np.all(gate_farad > 0) or not np.all(path_farad > 0):
        raise TableError("path resistance or capacitance is not positive")

    # Scale the drop across the switches to the whole path, because the same
    # leakage current also flows through the string's Thevenin resistance.
    switches = path - thevenin(string_ohm, code)
    if not np.all(switches > 0):
        raise TableError("path resistance is below the string's own Thevenin resistance")
    leak = np.abs(tap - gate) * path / switches

    worst = int(np.argmax(path))
    return {
        "path_kohm": float(path[worst] / 1e3),
        "path_code": int(code[worst]),
        "leak_mv": float(np.max(leak) * 1e3),
        "gate_cap_pf": float(np.max(gate_farad) * 1e12),
        "path_tau_ns": float(np.max(path * path_farad) * 1e9),
    }


def figures_from(taps_path, codes_path):
    print(f"reading {taps_path} and {codes_path}")
    found = string_figures(read_wrdata(taps_path))
    found |= path_figures(read_wrdata(codes_path), found["string_kohm"] * 1e3)
    return found


def figures(folder):
    folder = Path(folder)
    return figures_from(folder / "dac_taps.txt", folder / "dac_codes.txt")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except TableError as error:
        print(f"dac_path: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Attenuator linearity figures."""

import os
import sys
from pathlib import Path

import numpy as np

from tools.fitting import FitError, crossing, threshold_max_gm, window_fit
from tools.wrdata import TableError, column, read_wrdata

UNIT_DRAIN_V = 0.05
WINDOW_TOP_V = 1.2
WINDOW_OFFSET_V = 0.15
FLOOR_OFFSET_V = 0.25
CODES = 256
FULL_SCALE_CODE = 255
LOWER_LEVEL = 24
UPPER_LEVEL = 72
ITERATION_LIMIT = 20
ITERATION_TOLERANCE_V = 1e-4
FLOAT_TOLERANCE_V = 1e-6


def iterate_intercept(vg, tap, start):
    """Anchor the window at the line's own intercept until it stops moving.

    Returns (intercept, converged, iterations). The iteration can slide into the
    subthreshold knee, where the window runs out of points: the last good value is kept.
    """
    anchor = start
    for iteration in range(1, ITERATION_LIMIT + 1):
        try:
            intercept = window_fit(vg, tap, anchor, WINDOW_TOP_V, WINDOW_OFFSET_V)["intercept"]
        except FitError:
            return anchor, False, iteration
        if abs(intercept - anchor) < ITERATION_TOLERANCE_V:
            return intercept, True, iteration
        anchor = intercept
    return anchor, False, ITERATION_LIMIT


def figures(taps, unit, vref):
    """Figures and notes from the gate sweep and the unit-device sweep."""
    vg = column(taps, "v-sweep")
    tap3 = column(taps, "v(tap3)")
    unit_vg = column(unit, "v-sweep")
    unit_id = -column(unit, "i(vunit_drain)")
    notes = []

    vt = threshold_max_gm(unit_vg, unit_id, UNIT_DRAIN_V)
    fit = window_fit(vg, tap3, vt, WINDOW_TOP_V, WINDOW_OFFSET_V)
    eta = fit["slope"]
    step = vref / CODES
    lower = LOWER_LEVEL * step
    upper = UPPER_LEVEL * step

    floor_vg = vt - FLOOR_OFFSET_V
    if floor_vg < vg[0]:
        raise FitError(f"floor point {floor_vg:.3f} V lies below the sweep")

    result = {
        "nonlinearity_pct": fit["nonlinearity_pct"],
        "eta_top": eta,
        "headroom_codes": FULL_SCALE_CODE - (fit["intercept"] + upper / eta) / step,
    }

    # Give the floor only where the gate still sets tap3, which it does while tap3 falls with the
    # gate all the way down from the window. Below that, tap3 floats on leakage.
    below = (vg >= floor_vg) & (vg <= vt + WINDOW_OFFSET_V)
    if np.all(np.diff(tap3[below]) >= -FLOAT_TOLERANCE_V):
        result["floor_mv"] = float(np.interp(floor_vg, vg, tap3)) * 1e3
    else:
        lowest = vg[below][int(np.argmin(tap3[below]))]
        notes.append(f"floor_mv not given, tap3 stops following the gate below {lowest:.3f} V and floats on "
                     "leakage at the floor point")

    # Take the residual where the line meets level 24, which exists even when the tap
    # never falls that low
    result["residual_low_mv"] = float(fit["residual"]((lower - fit["tap_offset"]) / eta)) * 1e3

    # Report a missing crossing in words, since no number stands for the two-point intercept
    try:
        lower_vg = crossing(vg, tap3, lower)
        upper_vg = crossing(vg, tap3, upper)
    except FitError as error:
        notes.append(f"two_point_error_mv not computed, the tap has no crossing: {error}")
    else:
        result["two_point_error_mv"] = ((3 * lower_vg - upper_vg) / 2 - fit["intercept"]) * 1e3

    result["vt_device_v"] = vt
    intercept, converged, iterations = iterate_intercept(vg, tap3, vt)
    if converged:
        result["vt_iterated_v"] = intercept
    else:
        notes.append(f"vt_iterated_v not given, the iteration stopped after {iterations} steps without converging")
    return result, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vref = os.environ.get("SIGNOFF_VREF")
    if not folder or not vref:
        print("SIGNOFF_DIR and SIGNOFF_VREF must be set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        vref = float(vref)
    except ValueError:
        print(f"SIGNOFF_VREF {vref} is not a number", file=sys.stderr)
        return 2

    try:
        taps = read_wrdata(folder / "linearity_taps.txt")
        unit = read_wrdata(folder / "linearity_unit.txt")
        result, notes = figures(taps, unit, vref)
    except (TableError, FitError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

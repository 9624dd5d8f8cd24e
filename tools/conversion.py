"""Whole-sensor conversion figures."""

import os
import sys

import numpy as np

from tools.fitting import window_fit
from tools.measure import ramp_threshold, read_values, run_post, sample
from tools.wrdata import TableError, read_wrdata

# The routed logic's power stays out of the transistor figure until the flow reports it, so
# the power row carries its allowance from the budget instead.
LOGIC_ALLOWANCE_UW = 30.0
RESET_LOW_V = 0.1
SAMPLE_BEFORE_STEP_S = 5e-9
STAIR_TOLERANCE_V = 5e-3

TIMES = ["t_release", "t_done", "period", "t_force", "stair_time", "stair_start", "stair_step",
         "stair_count", "vdd_current", "vref_current"]


def bits(values, prefix, width):
    """Integer from the registers read as 0 and 1 levels, MSB first."""
    number = 0
    for bit in range(width - 1, -1, -1):
        level = values[f"{prefix}{bit}"]
        if 0.1 < level < 0.9:
            raise TableError(f"{prefix}{bit} reads {level}, neither 0 nor 1")
        number = number * 2 + (level > 0.5)
    return number


def reference_line(wave, values):
    """Gate and tap3 at the end of every stair of the reference sweep."""
    count = int(values["stair_count"])
    if count != values["stair_count"] or count < 5:
        raise TableError(f"stair count {values['stair_count']} is not usable")
    ends = values["t_force"] + values["stair_time"] * np.arange(1, count + 1) - SAMPLE_BEFORE_STEP_S
    reset = sample(wave, "v(xtop.rst)", ends)
    if np.any(reset > RESET_LOW_V):
        raise TableError(f"tap reset is asserted during the reference sweep ({reset.max():.3f} V)")

    # Check that the deck's staircase is the one described, so no sample falls on a ramp
    gate = sample(wave, "v(gate)", ends)
    expected = values["stair_start"] + values["stair_step"] * np.arange(count)
    if np.any(np.abs(gate - expected) > STAIR_TOLERANCE_V):
        worst = int(np.argmax(np.abs(gate - expected)))
        raise TableError(f"stair {worst} reads {gate[worst]:.4f} V, expected {expected[worst]:.4f} V")
    return gate, sample(wave, "v(tap3)", ends)


def figures(values, wave, vdd, vref):
    vt_code = bits(values, "vt", 10)
    c1 = bits(values, "ca", 8)
    c2 = bits(values, "cb", 8)
    if vt_code != max(3 * c1 + 1 - c2, 0):
        raise TableError(f"vt_code {vt_code} does not follow from c1 {c1} and c2 {c2}")

    threshold = ramp_threshold(wave, "v(unit_gate)", "i(vunit)")
    gate, tap = reference_line(wave, values)
    line = window_fit(gate, tap, threshold, top=vref)

    analog_uw = -(values["vdd_current"] * vdd + values["vref_current"] * vref) * 1e6
    if analog_uw <= 0:
        raise TableError(f"supplies deliver {analog_uw:.3g} uW, expected a positive power")

    reported = vt_code * vref / 512
    return {
        "cycles": (values["t_done"] - values["t_release"]) / values["period"],
        "vt_error_mv": (reported - line["intercept"]) * 1e3,
        "power_uw": analog_uw + LOGIC_ALLOWANCE_UW,
        "analog_power_uw": analog_uw,
        "vt_code": vt_code,
        "c1": c1,
        "c2": c2,
        "vt_reported_v": reported,
        "vt_line_v": line["intercept"],
        "vt_device_v": threshold,
        "eta_line": line["slope"],
    }


def compute(folder, vref):
    names = TIMES + [f"vt{bit}" for bit in range(10)] + [f"ca{bit}" for bit in range(8)] \
        + [f"cb{bit}" for bit in range(8)]
    values = read_values(folder / "conversion_result.txt", names)
    wave = read_wrdata(folder / "conversion_wave.txt")
    return figures(values, wave, float(os.environ["SIGNOFF_VDD"]), vref)


def main():
    return run_post("conversion", compute)


if __name__ == "__main__":
    sys.exit(main())

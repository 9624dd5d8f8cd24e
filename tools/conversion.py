"""Whole-sensor conversion figures."""

import os
import sys

import numpy as np

from tools.fitting import window_fit
from tools.knee_correction import KNEE_FILE, clamp_code, read_knee
from tools.measure import ramp_threshold, read_values, run_post, sample
from tools.wrdata import TableError, column, read_wrdata

# The logic is not in the transistor figure. The power row adds the larger of its allowance
# and the routed logic's power from flow/run.py (typical corner, activity 0.1), as that run
# printed it on this machine, because benches share no results.
LOGIC_ALLOWANCE_UW = 30.0
LOGIC_FLOW_UW = 36.4
LOGIC_UW = max(LOGIC_ALLOWANCE_UW, LOGIC_FLOW_UW)
RESET_LOW_V = 0.1
SAMPLE_BEFORE_STEP_S = 5e-9
SAMPLE_BEFORE_STROBE_S = 0.5e-9
STAIR_TOLERANCE_V = 5e-3
CODES = 256
BITS = 8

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


def trial_codes(found):
    """Codes tried by one successive-approximation search that ended at found, in order."""
    return [(found >> (BITS - trial)) << (BITS - trial) | 1 << (BITS - 1 - trial) for trial in range(BITS)]


def strobe_edges(wave, vdd):
    """Times at which the logic's strobe rises through half the supply."""
    time = column(wave, "time")
    high = column(wave, "v(strobe)") > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:])
    level = column(wave, "v(strobe)")
    fraction = (vdd / 2 - level[rising]) / (level[rising + 1] - level[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def lower_crossing(wave, c1, vdd):
    """tap3 at the strobe of the trials at c1 and c1 + 1."""
    edges = strobe_edges(wave, vdd)
    if len(edges) != 2 * BITS:
        raise TableError(f"{len(edges)} strobes in the calibration, expected {2 * BITS}")
    trials = trial_codes(c1)
    result = {}
    for name, code in (("c1", c1), ("c1p1", c1 + 1)):
        if code > CODES - 1 or code == 0:
            continue
        if code not in trials:
            raise TableError(f"code {code} was never tried in search 1 ({trials})")
        strobe = edges[trials.index(code)]
        result[f"tap3_strobe_{name}_mv"] = sample(wave, "v(tap3)", [strobe - SAMPLE_BEFORE_STROBE_S])[0] * 1e3
    return result


def figures(values, wave, vdd, vref, knee=0):
    vt_code = bits(values, "vt", 10)
    c1 = bits(values, "ca", 8)
    c2 = bits(values, "cb", 8)
    two_point = 3 * c1 + 1 - c2
    if vt_code != clamp_code(two_point + knee):
        raise TableError(f"vt_code {vt_code} does not follow from c1 {c1}, c2 {c2} and knee {knee}")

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
        "two_point_vt_error_mv": (two_point * vref / 512 - line["intercept"]) * 1e3,
        "power_uw": analog_uw + LOGIC_UW,
        "analog_power_uw": analog_uw,
        "vt_code": vt_code,
        "two_point_code": two_point,
        "knee_codes": knee,
        "c1": c1,
        "c2": c2,
        "vt_reported_v": reported,
        "vt_line_v": line["intercept"],
        "vt_device_v": threshold,
        "eta_line": line["slope"],
        **lower_crossing(wave, c1, vdd),
    }


def compute(folder, vref):
    names = TIMES + [f"vt{bit}" for bit in range(10)] + [f"ca{bit}" for bit in range(8)] \
        + [f"cb{bit}" for bit in range(8)]
    values = read_values(folder / "conversion_result.txt", names)
    wave = read_wrdata(folder / "conversion_wave.txt")
    return figures(values, wave, float(os.environ["SIGNOFF_VDD"]), vref, read_knee(KNEE_FILE))


def main():
    return run_post("conversion", compute)


if __name__ == "__main__":
    sys.exit(main())

"""Whole-sensor conversion figures."""

import subprocess
import sys

import numpy as np

from tools.fitting import FitError, threshold_max_gm, window_fit
from tools.knee_correction import KNEE_FILE, SCALE, KneeError, Readout, read_map
from tools.measure import read_values, sample
from tools.spice_runs import (ROOT, BenchError, corner_includes, environment, print_figures, progress, run_spice,
                              write_deck)
from tools.wrdata import TableError, column, read_wrdata

# The logic is not in the transistor figure. The power row adds the larger of its allowance
# and the routed logic's power from flow/run.py (typical corner, activity 0.1), as that run
# printed it on this machine, because benches share no results.
LOGIC_ALLOWANCE_UW = 30.0
LOGIC_FLOW_UW = 36.8
LOGIC_UW = max(LOGIC_ALLOWANCE_UW, LOGIC_FLOW_UW)
RESET_LOW_V = 0.1
SAMPLE_BEFORE_STROBE_S = 0.5e-9
CODES = 256
BITS = 8
UNIT_DRAIN_V = 0.05

# Points where the conversion's operating point meets the DC sweep, and how far they may differ.
# Another mismatch draw moves the unit device's current by several percent and tap3 by a
# millivolt or so.
UNIT_GATE_V = 0.6
SAME_DRAW_TOLERANCE = 2e-3
SAME_TAP_TOLERANCE_V = 20e-6

TIMES = ["t_release", "t_done", "period", "vdd_current", "vref_current"]


def bits(values, prefix, width):
    """Integer from the registers read as 0 and 1 levels, MSB first."""
    number = 0
    for bit in range(width - 1, -1, -1):
        level = values[f"{prefix}{bit}"]
        if 0.1 < level < 0.9:
            raise TableError(f"{prefix}{bit} reads {level}, neither 0 nor 1")
        number = number * 2 + (level > 0.5)
    return number


def reference_line(sweep_table, wave):
    """Gate and tap3 of the DC sweep, and the unit device's threshold, checked to come from the
    conversion's own mismatch draw."""
    sweep = column(sweep_table, "v-sweep")
    current = -column(sweep_table, "i(vunit)")
    gate = column(sweep_table, "v(gate)")
    tap = column(sweep_table, "v(tap3)")
    dc_current = float(np.interp(UNIT_GATE_V, sweep, current))
    tran_current = -float(column(wave, "i(vunit)")[0])
    if not dc_current > 0 or abs(tran_current / dc_current - 1) > SAME_DRAW_TOLERANCE:
        raise TableError(f"unit device carries {tran_current:.6g} A in the conversion and {dc_current:.6g} A "
                         f"in the DC reference at {UNIT_GATE_V} V, so the runs drew different mismatch")
    held_gate = float(column(wave, "v(gate)")[0])
    if not gate[0] <= held_gate <= gate[-1]:
        raise TableError(f"gate starts the conversion at {held_gate:.4f} V, outside the DC sweep")
    difference = float(column(wave, "v(tap3)")[0]) - float(np.interp(held_gate, gate, tap))
    if abs(difference) > SAME_TAP_TOLERANCE_V:
        raise TableError(f"tap3 at {held_gate:.4f} V differs by {difference * 1e3:.3f} mV between the conversion "
                         "and the DC reference, so the runs drew different mismatch")
    threshold = threshold_max_gm(sweep, current, UNIT_DRAIN_V)
    return gate, tap, threshold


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


def figures(values, wave, sweep_table, vdd, vref, readout=Readout.knee(0)):
    vt_code = bits(values, "vt", 10)
    c1 = bits(values, "ca", 8)
    c2 = bits(values, "cb", 8)
    two_point = 3 * c1 + 1 - c2
    if vt_code != readout.code(c1, c2):
        raise TableError(f"vt_code {vt_code} does not follow from c1 {c1} and c2 {c2} under {readout}")

    gate, tap, threshold = reference_line(sweep_table, wave)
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
        "map_c1_weight": readout.c1_weight / SCALE,
        "map_c2_weight": readout.c2_weight / SCALE,
        "map_offset_codes": readout.offset / SCALE,
        "c1": c1,
        "c2": c2,
        "vt_reported_v": reported,
        "vt_line_v": line["intercept"],
        "vt_device_v": threshold,
        "eta_line": line["slope"],
        **lower_crossing(wave, c1, vdd),
    }


def build_sequencer(folder):
    """Icarus image of the sequencer, named relative to the run folder, because ngspice lowers the
    case of model parameters and a corner's folder name has capitals."""
    image = folder / "toltap_sar.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-o", str(image),
                            str(ROOT / "rtl/toltap_sar.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"Icarus build of the sequencer failed: {build.stderr.strip()}")
    return image.name


def convert(folder, includes, vdd, vref, readout):
    """One calibration on transistors and the DC reference of the same draw, with their figures."""
    image = build_sequencer(folder)
    write_deck(ROOT / "benches/conversion_dc.sp", folder / "conversion_dc.sp", includes)
    run_spice(folder / "conversion_dc.sp", folder, "conversion")
    write_deck(ROOT / "benches/conversion.sp", folder / "conversion.sp", includes,
               {"$ROOT/build/rtl/toltap_sar.vvp": image})
    run_spice(folder / "conversion.sp", folder, "conversion")
    return read_figures(folder, vdd, vref, readout)


def read_figures(folder, vdd, vref, readout):
    names = TIMES + [f"vt{bit}" for bit in range(10)] + [f"ca{bit}" for bit in range(8)] \
        + [f"cb{bit}" for bit in range(8)]
    values = read_values(folder / "conversion_result.txt", names)
    wave = read_wrdata(folder / "conversion_wave.txt")
    return figures(values, wave, read_wrdata(folder / "conversion_dc.txt"), vdd, vref, readout)


def main():
    try:
        corner = environment()
        includes, _ = corner_includes(corner)
        result = convert(corner["folder"], includes, corner["vdd"], corner["vref"], read_map(KNEE_FILE))
    except (BenchError, TableError, FitError, KneeError, KeyError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    progress("done", "conversion")
    return print_figures(result)


if __name__ == "__main__":
    sys.exit(main())

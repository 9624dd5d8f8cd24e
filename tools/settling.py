"""Gate and tap settling figures."""

import sys

import numpy as np

from tools.measure import ramp_threshold, run_post, sample
from tools.wrdata import TableError, column, read_wrdata

WINDOW_OFFSET_V = 0.15
WINDOW_TOLERANCE_V = 0.01
HOLD_BEFORE_RELEASE_S = 1e-9
HOLD_MINIMUM_TAP_V = 0.02


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[int(np.argmax(np.abs(values)))])


def figures(wave, schedule, cases, finals, vref):
    period = float(column(schedule, "period")[0])
    reset_end = float(column(schedule, "reset_end")[0])
    strobe_start = float(column(schedule, "strobe_start")[0])
    if not 0 < reset_end < strobe_start <= period:
        raise TableError("schedule is not reset, then strobe, inside one period")

    final = {int(code): (gate, tap) for code, gate, tap in
             zip(column(finals, "code"), column(finals, "gate"), column(finals, "tap3"))}
    threshold = ramp_threshold(wave, "v(unit_gate)", "i(vunit)")
    low = threshold + WINDOW_OFFSET_V

    gate_errors, tap_errors, holds, used = [], [], [], []
    for start, code in zip(column(cases, "start"), column(cases, "code")):
        code = int(code)
        if code not in final:
            raise TableError(f"no operating point for code {code}")
        gate_final, tap_final = final[code]
        read = start + strobe_start
        gate_error = float(sample(wave, "v(gate)", [read])[0]) - gate_final
        tap_error = float(sample(wave, "v(tap3)", [read])[0]) - tap_final
        if tap_final > HOLD_MINIMUM_TAP_V:
            held = float(sample(wave, "v(tap3)", [start + reset_end - HOLD_BEFORE_RELEASE_S])[0])
            holds.append(held / tap_final * 100)
        if low <= gate_final <= vref + WINDOW_TOLERANCE_V:
            gate_errors.append(gate_error)
            tap_errors.append(tap_error)
            used.append(code)
        print(f"case code {code:3d} at {start * 1e9:6.0f} ns: gate {gate_error * 1e3:+8.3f} mV, "
              f"tap {tap_error * 1e3:+8.3f} mV{'' if code in used else ' (outside the window)'}",
              file=sys.stderr)

    if not used:
        raise TableError(f"no case ends inside the window from {low:.3f} V")
    if not holds:
        raise TableError("no case shows the tap under reset")
    gate_worst = worst(gate_errors)
    tap_worst = worst(tap_errors)
    return {
        "settle_error_mv": max(abs(gate_worst), abs(tap_worst)) * 1e3,
        "gate_error_mv": gate_worst * 1e3,
        "tap_error_mv": tap_worst * 1e3,
        "reset_hold_pct": max(holds),
        "window_cases": len(used),
        "vt_device_v": threshold,
    }


def compute(folder, vref):
    return figures(read_wrdata(folder / "settling_wave.txt"),
                   read_wrdata(folder / "settling_schedule.txt"),
                   read_wrdata(folder / "settling_cases.txt"),
                   read_wrdata(folder / "settling_final.txt"), vref)


def main():
    return run_post("settling", compute)


if __name__ == "__main__":
    sys.exit(main())

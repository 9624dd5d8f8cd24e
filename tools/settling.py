"""Gate and tap settling bench."""

import sys

import numpy as np

from tools.fitting import FitError, threshold_max_gm
from tools.measure import sample
from tools.settling_deck import WINDOW_OFFSET_V, low_code, render
from tools.spice_runs import (ROOT, BenchError, corner_includes, environment, print_figures, progress, run_spice,
                              write_deck)
from tools.wrdata import TableError, column, read_wrdata

UNIT_DRAIN_V = 0.05
WINDOW_TOLERANCE_V = 0.01
HOLD_BEFORE_RELEASE_S = 1e-9
HOLD_MINIMUM_TAP_V = 0.02


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[int(np.argmax(np.abs(values)))])


def unit_threshold(sweep):
    """The unit device's threshold, which anchors the window, from its DC sweep at 50 mV."""
    return threshold_max_gm(column(sweep, "v-sweep"), -column(sweep, "i(vtriode)"), UNIT_DRAIN_V)


def window_low_end(final, low):
    """Lowest code whose settled gate lies in the window, checked against the code below it."""
    inside = [code for code, (gate, _) in final.items() if gate >= low]
    if not inside:
        raise TableError(f"no operating point lies in the window from {low:.4f} V")
    code = min(inside)
    if code - 1 not in final:
        raise TableError(f"code {code} is the lowest in the window, but code {code - 1} has no operating point")
    return code


def check_low_end_steps(codes, code):
    """The bench must step to the window's low end from code 0 and from full scale."""
    before = [0] + list(codes[:-1])
    starts = {start for start, end in zip(before, codes) if end == code}
    missing = {0, 255} - starts
    if missing:
        raise TableError(f"no step to the window's low end, code {code}, from code "
                         f"{', '.join(str(start) for start in sorted(missing))}")


def figures(wave, schedule, cases, finals, vref, threshold):
    period = float(column(schedule, "period")[0])
    reset_end = float(column(schedule, "reset_end")[0])
    strobe_start = float(column(schedule, "strobe_start")[0])
    if not 0 < reset_end < strobe_start <= period:
        raise TableError("schedule is not reset, then strobe, inside one period")

    final = {int(code): (gate, tap) for code, gate, tap in
             zip(column(finals, "code"), column(finals, "gate"), column(finals, "tap3"))}
    low = threshold + WINDOW_OFFSET_V
    codes = [int(code) for code in column(cases, "code")]
    low_end = window_low_end(final, low)
    check_low_end_steps(codes, low_end)

    gate_errors, tap_errors, holds, used = [], [], [], []
    for start, code in zip(column(cases, "start"), codes):
        if code not in final:
            raise TableError(f"no operating point for code {code}")
        gate_final, tap_final = final[code]
        read = start + strobe_start
        gate_error = float(sample(wave, "v(gate)", [read])[0]) - gate_final
        tap_error = float(sample(wave, "v(tap3)", [read])[0]) - tap_final
        if tap_final > HOLD_MINIMUM_TAP_V:
            held = float(sample(wave, "v(tap3)", [start + reset_end - HOLD_BEFORE_RELEASE_S])[0])
            holds.append(held / tap_final * 100)
        inside = low <= gate_final <= vref + WINDOW_TOLERANCE_V
        if inside:
            gate_errors.append(gate_error)
            tap_errors.append(tap_error)
            used.append(code)
        print(f"case code {code:3d} at {start * 1e9:6.0f} ns: gate {gate_error * 1e3:+8.3f} mV, "
              f"tap {tap_error * 1e3:+8.3f} mV{'' if inside else ' (outside the window)'}",
              file=sys.stderr)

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
        "window_code": low_end,
        "vt_device_v": threshold,
    }


def read_figures(folder, vref):
    """Figures from the tables of a run folder."""
    threshold = unit_threshold(read_wrdata(folder / "unit_sweep.txt"))
    return figures(read_wrdata(folder / "settling_wave.txt"),
                   read_wrdata(folder / "settling_schedule.txt"),
                   read_wrdata(folder / "settling_cases.txt"),
                   read_wrdata(folder / "settling_final.txt"), vref, threshold)


def settle(corner):
    """Sweep the unit device, then run every case with the steps into the window's low end."""
    folder = corner["folder"]
    includes, top = corner_includes(corner)

    # find the window's low end
    write_deck(ROOT / "benches/model_unit.sp", folder / "unit.sp", includes)
    run_spice(folder / "unit.sp", folder, "settling")
    threshold = unit_threshold(read_wrdata(folder / "unit_sweep.txt"))
    low = low_code(threshold, corner["vref"])
    progress(f"unit device threshold {threshold:.4f} V, window from code {low}", "settling")

    # run the cases
    deck = folder / "settling.sp"
    deck.write_text(render(low, top))
    run_spice(deck, folder, "settling")
    return read_figures(folder, corner["vref"])


def main():
    try:
        result = settle(environment())
    except (BenchError, TableError, FitError, KeyError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    progress("done", "settling")
    return print_figures(result)


if __name__ == "__main__":
    sys.exit(main())

import numpy as np
import pytest

from tools import settling
from tools.fitting import FitError
from tools.wrdata import TableError, read_wrdata

FINALS = {255: (1.195, 0.46), 150: (0.703, 0.12), 60: (0.28, 0.001)}


def unit_current(gate, vt=0.5):
    smooth = 0.02 * np.log1p(np.exp((gate - vt) / 0.02))
    return 2e-4 * (smooth - 0.025) * 0.05 + 1e-12


def write_table(path, header, rows):
    lines = [" " + " ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return read_wrdata(path)


def tables(tmp_path, errors, holds=(0.10, 0.15, 0.0)):
    """Cases at 300, 600 and 900 ns with the given (gate, tap) errors at the strobe."""
    codes = [255, 150, 60]
    time = np.arange(0, 1.2e-6 + 1e-12, 1e-9)
    gate = np.zeros_like(time)
    tap = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = (index + 1) * 300e-9
        gate_final, tap_final = FINALS[code]
        gate_error, tap_error = errors[index]
        inside = time >= start - 1e-12
        gate[inside] = gate_final + gate_error
        tap[inside & (time < start + 50e-9)] = holds[index] * tap_final
        tap[inside & (time >= start + 50e-9)] = tap_final + tap_error
    unit_gate = np.interp(time, [0, 1.2e-6], [0.1, 1.1])
    wave = write_table(tmp_path / "wave.txt", ["time", "v(gate)", "v(tap3)", "v(unit_gate)", "i(vunit)"],
                       np.column_stack([time, gate, tap, unit_gate, -unit_current(unit_gate)]))
    schedule = write_table(tmp_path / "schedule.txt", ["period", "reset_end", "strobe_start"],
                           [[300e-9, 50e-9, 250e-9]])
    cases = write_table(tmp_path / "cases.txt", ["start", "code"],
                        [[(index + 1) * 300e-9, code] for index, code in enumerate(codes)])
    finals = write_table(tmp_path / "finals.txt", ["code", "gate", "tap3"],
                         [[code, *FINALS[code]] for code in codes])
    return wave, schedule, cases, finals


def test_known_errors(tmp_path):
    print("errors of 0.4, -0.7 mV on the gate and 0.2, -1.3 mV on the tap")
    errors = [(0.4e-3, 0.2e-3), (-0.7e-3, -1.3e-3), (50e-3, 50e-3)]
    result = settling.figures(*tables(tmp_path, errors), 1.2)
    assert result["settle_error_mv"] == pytest.approx(1.3, abs=1e-6)
    assert result["gate_error_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert result["tap_error_mv"] == pytest.approx(-1.3, abs=1e-6)
    assert result["reset_hold_pct"] == pytest.approx(15, abs=1e-6)
    assert result["window_cases"] == 2


def test_worst_in_either_order(tmp_path):
    print("the worst case is found whichever case carries it")
    errors = [(-0.9e-3, 0.6e-3), (0.3e-3, 0.1e-3), (0.0, 0.0)]
    result = settling.figures(*tables(tmp_path, errors, holds=(0.18, 0.05, 0.0)), 1.2)
    assert result["settle_error_mv"] == pytest.approx(0.9, abs=1e-6)
    assert result["gate_error_mv"] == pytest.approx(-0.9, abs=1e-6)
    assert result["tap_error_mv"] == pytest.approx(0.6, abs=1e-6)
    assert result["reset_hold_pct"] == pytest.approx(18, abs=1e-6)


def test_missing_operating_point_fails(tmp_path):
    print("a case without its operating point must fail")
    wave, schedule, cases, finals = tables(tmp_path, [(0, 0)] * 3)
    finals = write_table(tmp_path / "short.txt", ["code", "gate", "tap3"], [[255, *FINALS[255]]])
    with pytest.raises(TableError):
        settling.figures(wave, schedule, cases, finals, 1.2)


def test_no_case_in_window_fails(tmp_path):
    print("a bench whose cases all end below the window must fail")
    wave, schedule, _, finals = tables(tmp_path, [(0, 0)] * 3)
    cases = write_table(tmp_path / "low.txt", ["start", "code"], [[900e-9, 60]])
    with pytest.raises(TableError):
        settling.figures(wave, schedule, cases, finals, 1.2)


def test_bad_schedule_fails(tmp_path):
    print("a strobe before the reset release must fail")
    wave, _, cases, finals = tables(tmp_path, [(0, 0)] * 3)
    schedule = write_table(tmp_path / "bad.txt", ["period", "reset_end", "strobe_start"],
                           [[300e-9, 260e-9, 250e-9]])
    with pytest.raises(TableError):
        settling.figures(wave, schedule, cases, finals, 1.2)


def test_missing_files_fail(tmp_path, monkeypatch):
    print("a run folder without its tables must fail")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    assert settling.main() == 1


def test_flat_unit_ramp_fails(tmp_path):
    print("a unit device that never turns on must fail")
    wave, schedule, cases, finals = tables(tmp_path, [(0, 0)] * 3)
    time = wave["time"]
    flat = write_table(tmp_path / "flat.txt", ["time", "v(gate)", "v(tap3)", "v(unit_gate)", "i(vunit)"],
                       np.column_stack([time, wave["v(gate)"], wave["v(tap3)"], np.full_like(time, 0.3),
                                        np.zeros_like(time)]))
    with pytest.raises((TableError, FitError)):
        settling.figures(flat, schedule, cases, finals, 1.2)

import numpy as np
import pytest

from tools import settling
from tools.fitting import FitError
from tools.wrdata import TableError, read_wrdata

# Settled gate and tap3 at each code. With the unit device at 0.55 V the window starts at 0.70 V,
# so code 150 is its lowest code and 149 lies just below it.
THRESHOLD = 0.55
FINALS = {0: (0.0, 1.8), 60: (0.28, 0.001), 149: (0.698, 0.118), 150: (0.703, 0.12), 255: (1.195, 0.46)}
CODES = [0, 150, 255, 150, 60]


def unit_current(gate, vt):
    """Triode current at 50 mV with a smooth turn-on and mobility falling with overdrive."""
    overdrive = 0.02 * np.log1p(np.exp((gate - vt - 0.025) / 0.02))
    return 1e-5 * overdrive / (1 + 1.5 * overdrive) + 1e-12


def write_table(path, header, rows):
    lines = [" " + " ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return read_wrdata(path)


def tables(tmp_path, errors, holds=None, codes=CODES, finals=FINALS):
    """Cases 300 ns apart with the given (gate, tap) errors at the strobe, and their finals."""
    holds = holds or [0.0] * len(codes)
    time = np.arange(0, (len(codes) + 1) * 300e-9 + 1e-12, 1e-9)
    gate = np.zeros_like(time)
    tap = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = (index + 1) * 300e-9
        gate_final, tap_final = finals[code]
        gate_error, tap_error = errors[index]
        inside = time >= start - 1e-12
        gate[inside] = gate_final + gate_error
        tap[inside & (time < start + 50e-9)] = holds[index] * tap_final
        tap[inside & (time >= start + 50e-9)] = tap_final + tap_error
    wave = write_table(tmp_path / "wave.txt", ["time", "v(gate)", "v(tap3)"],
                       np.column_stack([time, gate, tap]))
    schedule = write_table(tmp_path / "schedule.txt", ["period", "reset_end", "strobe_start"],
                           [[300e-9, 50e-9, 250e-9]])
    cases = write_table(tmp_path / "cases.txt", ["start", "code"],
                        [[(index + 1) * 300e-9, code] for index, code in enumerate(codes)])
    final = write_table(tmp_path / "finals.txt", ["code", "gate", "tap3"],
                        [[code, *values] for code, values in sorted(finals.items())])
    return wave, schedule, cases, final


def test_known_errors(tmp_path):
    print("errors of 0.4 and -0.7 mV on the gate and 0.2 and -1.3 mV on the tap")
    errors = [(5e-3, 5e-3), (0.4e-3, 0.2e-3), (0.0, 0.0), (-0.7e-3, -1.3e-3), (50e-3, 50e-3)]
    result = settling.figures(*tables(tmp_path, errors, holds=[0, 0.15, 0.1, 0, 0]), 1.2, THRESHOLD)
    assert result["settle_error_mv"] == pytest.approx(1.3, abs=1e-6)
    assert result["gate_error_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert result["tap_error_mv"] == pytest.approx(-1.3, abs=1e-6)
    assert result["reset_hold_pct"] == pytest.approx(15, abs=1e-6)
    assert result["window_cases"] == 3
    assert result["window_code"] == 150


def test_worst_in_either_order(tmp_path):
    print("the worst case is found whichever case carries it")
    errors = [(0, 0), (0.3e-3, 0.1e-3), (-0.9e-3, 0.6e-3), (0.2e-3, 0.0), (0, 0)]
    result = settling.figures(*tables(tmp_path, errors, holds=[0, 0.05, 0.18, 0, 0]), 1.2, THRESHOLD)
    assert result["settle_error_mv"] == pytest.approx(0.9, abs=1e-6)
    assert result["gate_error_mv"] == pytest.approx(-0.9, abs=1e-6)
    assert result["tap_error_mv"] == pytest.approx(0.6, abs=1e-6)
    assert result["reset_hold_pct"] == pytest.approx(18, abs=1e-6)


def test_lower_threshold_moves_the_low_end(tmp_path):
    print("with the unit device 5 mV lower, code 149 starts the window and code 148 is needed")
    with pytest.raises(TableError, match="148"):
        settling.figures(*tables(tmp_path, [(0, 0)] * 5), 1.2, THRESHOLD - 0.005)


def test_low_end_needs_steps_from_both_ends(tmp_path):
    print("a bench without a step from full scale to the window's low end must fail")
    codes = [0, 150, 60, 150, 255]
    with pytest.raises(TableError, match="255"):
        settling.figures(*tables(tmp_path, [(0, 0)] * 5, codes=codes), 1.2, THRESHOLD)


def test_missing_operating_point_fails(tmp_path):
    print("a case without its operating point must fail")
    wave, schedule, cases, _ = tables(tmp_path, [(0, 0)] * 5)
    finals = write_table(tmp_path / "short.txt", ["code", "gate", "tap3"],
                         [[code, *FINALS[code]] for code in (0, 149, 150, 255)])
    with pytest.raises(TableError, match="code 60"):
        settling.figures(wave, schedule, cases, finals, 1.2, THRESHOLD)


def test_no_final_in_window_fails(tmp_path):
    print("a bench whose finals all lie below the window must fail")
    with pytest.raises(TableError):
        settling.figures(*tables(tmp_path, [(0, 0)] * 5), 1.2, 1.2)


def test_bad_schedule_fails(tmp_path):
    print("a strobe before the reset release must fail")
    wave, _, cases, finals = tables(tmp_path, [(0, 0)] * 5)
    schedule = write_table(tmp_path / "bad.txt", ["period", "reset_end", "strobe_start"],
                           [[300e-9, 260e-9, 250e-9]])
    with pytest.raises(TableError):
        settling.figures(wave, schedule, cases, finals, 1.2, THRESHOLD)


def test_unit_threshold_follows_the_device(tmp_path):
    print("the unit sweep's threshold lies within 15 mV of the device's and moves with it")
    gate = np.arange(0, 1.2 + 1e-9, 0.002)
    found = []
    for vt in (0.45, 0.55):
        sweep = write_table(tmp_path / f"unit{vt}.txt", ["v-sweep", "i(vsat)", "i(vtriode)"],
                            np.column_stack([gate, -unit_current(gate, vt), -unit_current(gate, vt)]))
        found.append(settling.unit_threshold(sweep))
    assert found[0] == pytest.approx(0.45, abs=0.015)
    assert found[1] - found[0] == pytest.approx(0.1, abs=1e-3)


def test_flat_unit_sweep_fails(tmp_path):
    print("a unit device that never turns on must fail")
    gate = np.arange(0, 1.2 + 1e-9, 0.002)
    sweep = write_table(tmp_path / "flat.txt", ["v-sweep", "i(vsat)", "i(vtriode)"],
                        np.column_stack([gate, np.zeros_like(gate), np.zeros_like(gate)]))
    with pytest.raises(FitError):
        settling.unit_threshold(sweep)


def test_missing_files_fail(tmp_path):
    print("a run folder without its tables must fail")
    with pytest.raises(TableError):
        settling.read_figures(tmp_path, 1.2)


def test_missing_environment_fails(monkeypatch):
    print("the bench outside signoff, with no run folder, must fail")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settling.main() == 1

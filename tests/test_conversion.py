import numpy as np
import pytest

from tools import conversion
from tools.fitting import FitError
from tools.knee_correction import read_knee
from tools.wrdata import TableError, read_wrdata

VT_LINE = 0.55
ETA = 0.7


def unit_current(gate, vt=0.5):
    smooth = 0.02 * np.log1p(np.exp((gate - vt) / 0.02))
    return 2e-4 * (smooth - 0.025) * 0.05 + 1e-12


# Sixteen strobes of the calibration, before the reference staircase in this made-up wave
STROBES = 1.0e-6 + 300e-9 * np.arange(16)


def make_wave(path, reset_level=0.0, strobes=STROBES):
    time = np.arange(0, 5.6e-6 + 41 * 200e-9, 1e-9)
    unit_gate = np.interp(time, [0, 5e-6], [0.1, 1.1])
    stair = np.clip(np.floor((time - 5.6e-6) / 200e-9), 0, None)
    gate = np.where(time >= 5.6e-6, 0.4 + 0.02 * stair, 0.0)
    tap = ETA * np.maximum(gate - VT_LINE, 0)
    strobe = np.zeros_like(time)

    # Hold tap3 at 100 mV plus the trial number in mV before each strobe
    for trial, start in enumerate(strobes):
        strobe[(time >= start - 0.1e-9) & (time < start + 50e-9)] = 1.8
        tap[(time > start - 200e-9) & (time < start + 50e-9)] = 0.100 + trial * 1e-3

    reset = np.full_like(time, reset_level)
    rows = np.column_stack([time, gate, tap, reset, strobe, unit_gate, -unit_current(unit_gate)])
    lines = [" time v(gate) v(tap3) v(xtop.rst) v(strobe) v(unit_gate) i(vunit)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def make_values(c1=150, c2=215, vt_code=236, **changes):
    values = {"t_release": 220e-9, "t_done": 5.353e-6, "period": 100e-9, "t_force": 5.6e-6,
              "stair_time": 200e-9, "stair_start": 0.4, "stair_step": 0.02, "stair_count": 41,
              "vdd_current": -50e-6, "vref_current": -12.5e-6}
    for prefix, number, width in (("vt", vt_code, 10), ("ca", c1, 8), ("cb", c2, 8)):
        for bit in range(width):
            values[f"{prefix}{bit}"] = float((number >> bit) & 1)
    values.update(changes)
    return values


def test_known_conversion(tmp_path):
    print("line intercept 0.55 V, vt_code 236 reads 0.553125 V")
    wave = read_wrdata(make_wave(tmp_path / "wave.txt"))
    result = conversion.figures(make_values(), wave, 1.8, 1.2)
    assert result["vt_error_mv"] == pytest.approx(3.125, abs=0.01)
    assert result["vt_line_v"] == pytest.approx(VT_LINE, abs=1e-5)
    assert result["eta_line"] == pytest.approx(ETA, abs=1e-6)
    assert result["cycles"] == pytest.approx(51.33, abs=0.01)
    assert result["power_uw"] == pytest.approx(90 + 15 + 36.4, abs=1e-6)
    assert result["analog_power_uw"] == pytest.approx(105, abs=1e-6)
    assert (result["vt_code"], result["c1"], result["c2"]) == (236, 150, 215)
    assert result["vt_device_v"] == pytest.approx(0.5, abs=0.02)
    assert result["two_point_code"] == 236 and result["knee_codes"] == 0
    assert result["two_point_vt_error_mv"] == pytest.approx(3.125, abs=0.01)


def test_trial_codes():
    print("search trials for c1 150 and the ends of the range")
    assert conversion.trial_codes(150) == [128, 192, 160, 144, 152, 148, 150, 151]
    assert conversion.trial_codes(255) == [128, 192, 224, 240, 248, 252, 254, 255]
    assert conversion.trial_codes(0) == [128, 64, 32, 16, 8, 4, 2, 1]


def test_lower_crossing_figures(tmp_path):
    print("c1 150 is trial 6 and c1 + 1 trial 7")
    wave = read_wrdata(make_wave(tmp_path / "wave.txt"))
    result = conversion.figures(make_values(), wave, 1.8, 1.2)
    assert result["tap3_strobe_c1_mv"] == pytest.approx(106.0, abs=1e-3)
    assert result["tap3_strobe_c1p1_mv"] == pytest.approx(107.0, abs=1e-3)


def test_lower_crossing_at_other_trials(tmp_path):
    print("c1 151 is trial 7 and c1 + 1 = 152 trial 4")
    wave = read_wrdata(make_wave(tmp_path / "wave.txt"))
    result = conversion.figures(make_values(c1=151, vt_code=239), wave, 1.8, 1.2)
    assert result["tap3_strobe_c1_mv"] == pytest.approx(107.0, abs=1e-3)
    assert result["tap3_strobe_c1p1_mv"] == pytest.approx(104.0, abs=1e-3)


def test_knee_moves_reported_code(tmp_path):
    print("a knee of 10 codes adds 23.4 mV to the reported VT and leaves the two-point figure")
    wave = read_wrdata(make_wave(tmp_path / "wave.txt"))
    result = conversion.figures(make_values(vt_code=246), wave, 1.8, 1.2, knee=10)
    assert result["vt_error_mv"] == pytest.approx(3.125 + 23.4375, abs=0.01)
    assert result["two_point_vt_error_mv"] == pytest.approx(3.125, abs=0.01)
    with pytest.raises(TableError):
        conversion.figures(make_values(vt_code=236), wave, 1.8, 1.2, knee=10)


def test_missing_strobe_fails(tmp_path):
    print("fifteen strobes must fail")
    wave = read_wrdata(make_wave(tmp_path / "wave.txt", strobes=STROBES[:15]))
    with pytest.raises(TableError):
        conversion.figures(make_values(), wave, 1.8, 1.2)


def test_error_below_line(tmp_path):
    print("vt_code 232 reads below the line")
    wave = read_wrdata(make_wave(tmp_path / "wave.txt"))
    result = conversion.figures(make_values(c1=150, c2=219, vt_code=232), wave, 1.8, 1.2)
    assert result["vt_error_mv"] == pytest.approx(232 * 1.2 / 512 * 1e3 - 550, abs=0.01)
    assert result["vt_error_mv"] < 0


def test_clamped_result_accepted(tmp_path):
    print("a clamped result of 0 is consistent")
    wave = read_wrdata(make_wave(tmp_path / "wave.txt"))
    result = conversion.figures(make_values(c1=10, c2=200, vt_code=0), wave, 1.8, 1.2)
    assert result["vt_code"] == 0


@pytest.mark.parametrize("changes", [
    {"vt_code": 235},
    {"ca3": 0.5},
    {"vdd_current": 50e-6, "vref_current": 0.0},
    {"stair_count": 40.5},
    {"stair_step": 0.025},
    {"stair_time": 150e-9},
])
def test_inconsistent_values_fail(tmp_path, changes):
    print(f"inconsistent values {changes} must fail")
    wave = read_wrdata(make_wave(tmp_path / "wave.txt"))
    vt_code = changes.pop("vt_code", 236)
    with pytest.raises((TableError, FitError)):
        conversion.figures(make_values(vt_code=vt_code, **changes), wave, 1.8, 1.2)


def test_reset_during_reference_fails(tmp_path):
    print("a tap held in reset during the reference sweep must fail")
    wave = read_wrdata(make_wave(tmp_path / "wave.txt", reset_level=1.8))
    with pytest.raises(TableError):
        conversion.figures(make_values(), wave, 1.8, 1.2)


def run_folder(tmp_path, monkeypatch, wave=True, values=True):
    if wave:
        make_wave(tmp_path / "conversion_wave.txt")
    if values:
        values = make_values(vt_code=236 + read_knee())
        (tmp_path / "conversion_result.txt").write_text(
            "".join(f"{name} = {value}\n" for name, value in values.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_main_reads_run_folder(tmp_path, monkeypatch, capsys):
    print("the post script reads its run folder and the committed knee, and prints figures")
    run_folder(tmp_path, monkeypatch)
    assert conversion.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["two_point_vt_error_mv"]) == pytest.approx(3.125, abs=0.01)
    assert float(printed["knee_codes"]) == read_knee()
    assert float(printed["vt_error_mv"]) == pytest.approx(3.125 + read_knee() * 1.2 / 512 * 1e3, abs=0.01)


@pytest.mark.parametrize("text", ["", "t_done = \n", "t_done 5e-6\n"])
def test_missing_or_garbled_result_fails(tmp_path, monkeypatch, text):
    print("a missing or garbled result file must fail")
    run_folder(tmp_path, monkeypatch, values=False)
    (tmp_path / "conversion_result.txt").write_text(text)
    assert conversion.main() == 1


def test_missing_wave_fails(tmp_path, monkeypatch):
    print("a missing waveform must fail")
    run_folder(tmp_path, monkeypatch, wave=False)
    assert conversion.main() == 1

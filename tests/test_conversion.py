import numpy as np
import pytest

from tools import conversion
from tools.fitting import FitError
from tools.knee_correction import Readout, read_map
from tools.wrdata import TableError, read_wrdata

VT_LINE = 0.55
ETA = 0.7


def unit_current(gate, vt=0.5):
    smooth = 0.02 * np.log1p(np.exp((gate - vt) / 0.02))
    return 2e-4 * (smooth - 0.025) * 0.05 + 1e-12


# Sixteen strobes of the calibration in this made-up wave
STROBES = 1.0e-6 + 300e-9 * np.arange(16)


def write_table(path, names, rows):
    lines = [" " + " ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def make_wave(path, strobes=STROBES, unit_scale=1.0, held_shift=0.0):
    time = np.arange(0, 6e-6, 1e-9)
    tap = np.zeros_like(time)
    gate = np.zeros_like(time)
    strobe = np.zeros_like(time)

    # Start with the gate held near 0.9 V and tap3 on the DC line there
    gate[0] = 0.8998
    tap[0] = ETA * (gate[0] - VT_LINE) + held_shift

    # Hold tap3 at 100 mV plus the trial number in mV before each strobe
    for trial, start in enumerate(strobes):
        strobe[(time >= start - 0.1e-9) & (time < start + 50e-9)] = 1.8
        tap[(time > start - 200e-9) & (time < start + 50e-9)] = 0.100 + trial * 1e-3

    unit = np.full_like(time, -unit_current(conversion.UNIT_GATE_V) * unit_scale)
    rows = np.column_stack([time, gate, tap, np.zeros_like(time), strobe, unit])
    return write_table(path, ["time", "v(gate)", "v(tap3)", "v(xtop.rst)", "v(strobe)", "i(vunit)"], rows)


def make_sweep(path, line=VT_LINE, eta=ETA, bend=0.0):
    """DC sweep of the gate and the unit device; bend adds a knee below the window."""
    sweep = np.round(np.arange(0.3, 1.2001, 0.002), 6)
    gate = sweep - 0.0005
    tap = eta * (gate - line) + bend * np.exp(-(gate - line) / 0.01)
    rows = np.column_stack([sweep, gate, tap, -unit_current(sweep)])
    return write_table(path, ["v-sweep", "v(gate)", "v(tap3)", "i(vunit)"], rows)


def make_values(c1=150, c2=215, vt_code=236, **changes):
    values = {"t_release": 220e-9, "t_done": 5.353e-6, "period": 100e-9,
              "vdd_current": -50e-6, "vref_current": -12.5e-6}
    for prefix, number, width in (("vt", vt_code, 10), ("ca", c1, 8), ("cb", c2, 8)):
        for bit in range(width):
            values[f"{prefix}{bit}"] = float((number >> bit) & 1)
    values.update(changes)
    return values


def tables(tmp_path, **wave):
    return read_wrdata(make_wave(tmp_path / "wave.txt", **wave)), read_wrdata(make_sweep(tmp_path / "sweep.txt"))


def test_known_conversion(tmp_path):
    print("line intercept 0.55 V, vt_code 236 reads 0.553125 V")
    wave, sweep = tables(tmp_path)
    result = conversion.figures(make_values(), wave, sweep, 1.8, 1.2)
    assert result["vt_error_mv"] == pytest.approx(3.125, abs=0.01)
    assert result["vt_line_v"] == pytest.approx(VT_LINE, abs=1e-5)
    assert result["eta_line"] == pytest.approx(ETA, abs=1e-6)
    assert result["cycles"] == pytest.approx(51.33, abs=0.01)
    assert result["power_uw"] == pytest.approx(90 + 15 + 36.8, abs=1e-6)
    assert result["analog_power_uw"] == pytest.approx(105, abs=1e-6)
    assert (result["vt_code"], result["c1"], result["c2"]) == (236, 150, 215)
    assert result["vt_device_v"] == pytest.approx(0.5, abs=0.02)
    assert result["two_point_code"] == 236
    assert (result["map_c1_weight"], result["map_c2_weight"], result["map_offset_codes"]) == (3, -1, 1)
    assert result["two_point_vt_error_mv"] == pytest.approx(3.125, abs=0.01)


def test_reference_is_the_dc_line(tmp_path):
    print("a knee below the window leaves the intercept, and a line 10 mV higher moves the error by -10 mV")
    wave, _ = tables(tmp_path)
    bent = read_wrdata(make_sweep(tmp_path / "bent.txt", bend=0.02))
    assert conversion.figures(make_values(), wave, bent, 1.8, 1.2)["vt_line_v"] == pytest.approx(VT_LINE, abs=2e-4)
    higher = read_wrdata(make_sweep(tmp_path / "higher.txt", line=VT_LINE + 0.01))
    wave = read_wrdata(make_wave(tmp_path / "higher_wave.txt", held_shift=-ETA * 0.01))
    result = conversion.figures(make_values(), wave, higher, 1.8, 1.2)
    assert result["vt_error_mv"] == pytest.approx(3.125 - 10, abs=0.01)


@pytest.mark.parametrize("scale", [1.01, 0.99, 1.003])
def test_another_draw_fails(tmp_path, scale):
    print(f"a unit device carrying {scale} times the DC sweep's current in the conversion must fail")
    wave, sweep = tables(tmp_path, unit_scale=scale)
    with pytest.raises(TableError, match="different mismatch"):
        conversion.figures(make_values(), wave, sweep, 1.8, 1.2)


@pytest.mark.parametrize("shift", [30e-6, -30e-6, 1e-3])
def test_another_attenuator_draw_fails(tmp_path, shift):
    print(f"tap3 {shift * 1e3:+.3f} mV off the DC sweep at the held gate must fail, and 5 uV passes")
    wave, sweep = tables(tmp_path, held_shift=shift)
    with pytest.raises(TableError, match="different mismatch"):
        conversion.figures(make_values(), wave, sweep, 1.8, 1.2)
    wave, sweep = tables(tmp_path, held_shift=5e-6)
    assert conversion.figures(make_values(), wave, sweep, 1.8, 1.2)["vt_code"] == 236


def test_trial_codes():
    print("search trials for c1 150 and the ends of the range")
    assert conversion.trial_codes(150) == [128, 192, 160, 144, 152, 148, 150, 151]
    assert conversion.trial_codes(255) == [128, 192, 224, 240, 248, 252, 254, 255]
    assert conversion.trial_codes(0) == [128, 64, 32, 16, 8, 4, 2, 1]


def test_lower_crossing_figures(tmp_path):
    print("c1 150 is trial 6 and c1 + 1 trial 7")
    wave, sweep = tables(tmp_path)
    result = conversion.figures(make_values(), wave, sweep, 1.8, 1.2)
    assert result["tap3_strobe_c1_mv"] == pytest.approx(106.0, abs=1e-3)
    assert result["tap3_strobe_c1p1_mv"] == pytest.approx(107.0, abs=1e-3)


def test_lower_crossing_at_other_trials(tmp_path):
    print("c1 151 is trial 7 and c1 + 1 = 152 trial 4")
    wave, sweep = tables(tmp_path)
    result = conversion.figures(make_values(c1=151, vt_code=239), wave, sweep, 1.8, 1.2)
    assert result["tap3_strobe_c1_mv"] == pytest.approx(107.0, abs=1e-3)
    assert result["tap3_strobe_c1p1_mv"] == pytest.approx(104.0, abs=1e-3)


def test_map_moves_reported_code(tmp_path):
    print("a knee of 10 codes adds 23.4 mV to the reported VT and leaves the two-point figure")
    wave, sweep = tables(tmp_path)
    result = conversion.figures(make_values(vt_code=246), wave, sweep, 1.8, 1.2, Readout.knee(10))
    assert result["vt_error_mv"] == pytest.approx(3.125 + 23.4375, abs=0.01)
    assert result["two_point_vt_error_mv"] == pytest.approx(3.125, abs=0.01)
    with pytest.raises(TableError):
        conversion.figures(make_values(vt_code=236), wave, sweep, 1.8, 1.2, Readout.knee(10))

    print("weights 2 and -0.5 with 10 codes of offset give 2 * 150 - 107.5 + 10 = 202.5, reported as 203")
    readout = Readout(512, -128, 2560)
    result = conversion.figures(make_values(vt_code=203), wave, sweep, 1.8, 1.2, readout)
    assert result["vt_code"] == 203 and result["two_point_code"] == 236
    with pytest.raises(TableError):
        conversion.figures(make_values(vt_code=202), wave, sweep, 1.8, 1.2, readout)


def test_missing_strobe_fails(tmp_path):
    print("fifteen strobes must fail")
    wave, sweep = tables(tmp_path, strobes=STROBES[:15])
    with pytest.raises(TableError):
        conversion.figures(make_values(), wave, sweep, 1.8, 1.2)


def test_error_below_line(tmp_path):
    print("vt_code 232 reads below the line")
    wave, sweep = tables(tmp_path)
    result = conversion.figures(make_values(c1=150, c2=219, vt_code=232), wave, sweep, 1.8, 1.2)
    assert result["vt_error_mv"] == pytest.approx(232 * 1.2 / 512 * 1e3 - 550, abs=0.01)
    assert result["vt_error_mv"] < 0


def test_clamped_result_accepted(tmp_path):
    print("a clamped result of 0 is consistent")
    wave, sweep = tables(tmp_path)
    result = conversion.figures(make_values(c1=10, c2=200, vt_code=0), wave, sweep, 1.8, 1.2)
    assert result["vt_code"] == 0


@pytest.mark.parametrize("changes", [
    {"vt_code": 235},
    {"ca3": 0.5},
    {"vdd_current": 50e-6, "vref_current": 0.0},
])
def test_inconsistent_values_fail(tmp_path, changes):
    print(f"inconsistent values {changes} must fail")
    wave, sweep = tables(tmp_path)
    vt_code = changes.pop("vt_code", 236)
    with pytest.raises((TableError, FitError)):
        conversion.figures(make_values(vt_code=vt_code, **changes), wave, sweep, 1.8, 1.2)


def run_folder(tmp_path, monkeypatch, wave=True, values=True, sweep=True):
    if wave:
        make_wave(tmp_path / "conversion_wave.txt")
    if sweep:
        make_sweep(tmp_path / "conversion_dc.txt")
    if values:
        values = make_values(vt_code=read_map().code(150, 215))
        (tmp_path / "conversion_result.txt").write_text(
            "".join(f"{name} = {value}\n" for name, value in values.items()))


def test_read_figures_reads_run_folder(tmp_path):
    print("the run folder's three files and the committed map give the figures")
    run_folder(tmp_path, None)
    result = conversion.read_figures(tmp_path, 1.8, 1.2, read_map())
    assert result["two_point_vt_error_mv"] == pytest.approx(3.125, abs=0.01)
    assert result["vt_code"] == read_map().code(150, 215)


@pytest.mark.parametrize("text", ["", "t_done = \n", "t_done 5e-6\n"])
def test_missing_or_garbled_result_fails(tmp_path, text):
    print("a missing or garbled result file must fail")
    run_folder(tmp_path, None, values=False)
    (tmp_path / "conversion_result.txt").write_text(text)
    with pytest.raises(TableError):
        conversion.read_figures(tmp_path, 1.8, 1.2, read_map())


@pytest.mark.parametrize("missing", ["wave", "sweep"])
def test_missing_wave_or_sweep_fails(tmp_path, missing):
    print(f"a missing {missing} must fail")
    run_folder(tmp_path, None, **{missing: False})
    with pytest.raises(TableError):
        conversion.read_figures(tmp_path, 1.8, 1.2, read_map())


def test_command_needs_its_environment(monkeypatch):
    print("the command without signoff's environment must fail")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert conversion.main() == 1

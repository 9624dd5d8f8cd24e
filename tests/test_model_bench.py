import numpy as np
import pytest

from tools import model_bench
from tools.model_bench import BenchError
from tests.raw_files import write_raw
from tools.wrdata import TableError

VREF = 1.2


def write_string_op(path, values, garble=None):
    """Binary raw file of one operating point, optionally with one value not finite."""
    numbers = list(values.values())
    if garble is not None:
        numbers[garble] = float("nan")
    write_raw(path, list(values), [numbers], plot="Operating Point")


def string_values(scale=0.999):
    values = {"v(vdd)": 1.8, "v(lvl24)": 24 * VREF / 256 * scale, "v(lvl72)": 72 * VREF / 256 * scale}
    for code in range(1, 256):
        if code not in (24, 72):
            values[f"v(xdac.t{code})"] = code * VREF / 256 * scale
    return values


def test_string_levels_known_answer(tmp_path):
    print("reading a string operating point with every tap 0.1% low")
    write_string_op(tmp_path / "string_op.raw", string_values())
    gate, levels = model_bench.string_levels(tmp_path)
    assert gate[0] == 0
    assert gate[128] == pytest.approx(0.6 * 0.999, rel=1e-9)
    assert levels[24] == pytest.approx(0.1125 * 0.999, rel=1e-9)
    assert levels[72] == pytest.approx(0.3375 * 0.999, rel=1e-9)


def test_string_levels_fail_on_a_missing_or_garbled_tap(tmp_path):
    print("checking that a missing tap, a garbled value or a falling tap fails")
    values = string_values()
    del values["v(xdac.t200)"]
    write_string_op(tmp_path / "string_op.raw", values)
    with pytest.raises(TableError, match="t200"):
        model_bench.string_levels(tmp_path)

    write_string_op(tmp_path / "string_op.raw", string_values(), garble=5)
    with pytest.raises(BenchError, match="finite"):
        model_bench.string_levels(tmp_path)

    values = string_values()
    values["v(xdac.t100)"], values["v(xdac.t101)"] = values["v(xdac.t101)"], values["v(xdac.t100)"]
    write_string_op(tmp_path / "string_op.raw", values)
    with pytest.raises(TableError, match="rise"):
        model_bench.string_levels(tmp_path)

    with pytest.raises(BenchError, match="no such file"):
        model_bench.string_levels(tmp_path / "missing")


def test_trip_point():
    print("reading the comparator's trip point")
    assert model_bench.printed_mv("note\ntrip_mv = 2.99219\n", "trip_mv") == pytest.approx(2.99219e-3)
    assert model_bench.printed_mv("trip_mv = -1.5\n", "trip_mv") == pytest.approx(-1.5e-3)
    for text in ("", "trip_mv = nan\n", "trip_mv = 1\ntrip_mv = 2\n"):
        with pytest.raises((TableError, ValueError)):
            model_bench.printed_mv(text, "trip_mv")


def test_upper_offset():
    print("reading the comparator bench's upper offset, and failing on a missing or garbled one")
    log = "delay_ns = 2.8\noffset_mv = 0.039\noffset_upper_mv = -0.0547\n"
    assert model_bench.printed_mv(log, "offset_upper_mv") == pytest.approx(-0.0547e-3)
    for text in ("offset_mv = 0.039\n", "offset_upper_mv = nan\n", "offset_upper_mv = 1\noffset_upper_mv = 2\n"):
        with pytest.raises((TableError, ValueError)):
            model_bench.printed_mv(text, "offset_upper_mv")


def test_sequence_follows_the_search():
    print("listing the charging run's slots for c1 = 111 and c1 = 127")
    assert model_bench.sequence(111) == [255, 0, 128, 64, 96, 112, 104, 108, 110, 111]
    assert model_bench.sequence(127) == [255, 0, 128, 64, 96, 112, 120, 124, 126, 127]
    with pytest.raises(BenchError):
        model_bench.sequence(255)


def pwl_points(line):
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_write_sequence(tmp_path):
    print("writing the charging run's sources for slots 255, 0, 128, 110, 111, 96, 112")
    slots = [255, 0, 128, 110, 111, 96, 112]
    model_bench.write_sequence(tmp_path / "sequence.spice", slots, 1.8)
    lines = {line.split()[0]: line for line in (tmp_path / "sequence.spice").read_text().splitlines()
             if line.startswith("V")}
    assert len(lines) == 10

    # read each slot's code in the middle of the slot
    for slot, code in enumerate(slots):
        middle = slot * 300e-9 + 150e-9
        read = 0
        for bit in range(8):
            time, value = pwl_points(lines[f"Vcode{bit}"])
            assert np.all(np.diff(time) >= 0)
            read |= (np.interp(middle, time, value) > 0.9) << bit
        assert read == code

    # check reset and strobe in the preamble and in slot 3
    time, reset = pwl_points(lines["Vtap_rst"])
    time_strobe, strobe = pwl_points(lines["Vstrobe"])
    for moment in (20e-9, 280e-9, 320e-9, 580e-9):
        assert np.interp(moment, time, reset) == pytest.approx(0)
        assert np.interp(moment, time_strobe, strobe) == pytest.approx(0)
    start = 900e-9
    assert np.interp(start + 20e-9, time, reset) == pytest.approx(1.8)
    assert np.interp(start + 100e-9, time, reset) == pytest.approx(0)
    assert np.interp(start + 240e-9, time_strobe, strobe) == pytest.approx(0)
    assert np.interp(start + 270e-9, time_strobe, strobe) == pytest.approx(1.8)


CALIBRATION = "\n".join(
    [f"trial code {code} sel72 0 tap3 0.1{code:03d} cmp 0" for code in range(8)]
    + [f"trial code {code} sel72 1 tap3 0.3{code:03d} cmp 1" for code in range(8)]
    + ["result c1 111 c2 189 vt_code 176"]) + "\n"


def test_parse_calibration():
    print("reading the model's calibration log")
    result = model_bench.parse_calibration(CALIBRATION)
    assert (result["c1"], result["c2"], result["vt_code"]) == (111, 189, 176)
    assert len(result["trials"]) == 16
    assert result["trials"][9] == (1, 1, pytest.approx(0.3001), 1)


def test_parse_calibration_fails_on_a_short_log():
    print("checking that a missing result or a missing trial fails")
    with pytest.raises(TableError, match="result"):
        model_bench.parse_calibration(CALIBRATION.replace("result", "reslut"))
    with pytest.raises(TableError, match="15 trials"):
        model_bench.parse_calibration(CALIBRATION.replace("trial code 3 sel72 0", "trial code x sel72 0"))


def test_model_bench_needs_one_known_part(capsys):
    print("checking the model bench's parts")
    assert model_bench.main([]) == 2
    assert model_bench.main(["fits"]) == 2
    assert model_bench.main(["fit", "agreement"]) == 2
    assert "usage" in capsys.readouterr().err


def test_model_bench_fails_outside_signoff(monkeypatch):
    print("running the fit part with no corner settings")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["fit"]) == 1


def test_static_figures_in_printed_units():
    print("converting the static fits to printed units")
    fit = {"device": {"threshold": 0.556, "slope_factor": 1.39, "specific_current": 117e-9},
           "window_threshold": 0.571, "levels": {24: 0.1123, 72: 0.3370}, "k": 0.0194, "eta": 0.732}
    figures = model_bench.static_figures(fit)
    assert figures["eta"] == pytest.approx(0.732)
    assert figures["specific_current_na"] == pytest.approx(117)
    assert figures["level24_mv"] == pytest.approx(112.3)
    assert figures["level72_mv"] == pytest.approx(337.0)
    assert figures["chain_ratio"] == pytest.approx(0.0194)

"""String DAC path figures."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import dac_path
from tools.wrdata import TableError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VREF = 1.2
STRING_OHM = 96e3


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" " + "  ".join(names)] + [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def taps_table(errors=None):
    """An exact string with tap errors given in LSB."""
    index = np.arange(257, dtype=float)
    volts = index * VREF / 256
    for tap, error in (errors or {}).items():
        volts[tap] += error * VREF / 256
    return {"index": index, "tap_volts": volts, "string_amps": np.full(257, VREF / STRING_OHM)}


def codes_table(path_peak=None, cap_peak=None, drop=None):
    """Codes 96 to 255 on a 40 kOhm path, 0.2 pF gate and no drop, with given peaks."""
    codes = np.arange(96, 256, dtype=float)
    taps = codes * VREF / 256
    path = np.full(len(codes), 40e3)
    gate_farad = np.full(len(codes), 0.2e-12)
    gate = taps.copy()
    for code, ohm in (path_peak or {}).items():
        path[code - 96] = ohm
    for code, farad in (cap_peak or {}).items():
        gate_farad[code - 96] = farad
    for code, volts in (drop or {}).items():
        gate[code - 96] -= volts
    return {"codes": codes, "gate_volts": gate, "tap_volts": taps, "path_ohm": path,
            "path_farad": np.full(len(codes), 0.5e-12), "gate_farad": gate_farad}


def run_figures(tmp_path, taps, codes):
    write_table(tmp_path / "dac_taps.txt", taps)
    write_table(tmp_path / "dac_codes.txt", codes)
    return dac_path.figures(tmp_path)


def test_ideal_string_has_no_inl(tmp_path):
    print("checking an exact string")
    found = run_figures(tmp_path, taps_table(), codes_table())
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["string_kohm"] == pytest.approx(96, rel=1e-9)


@pytest.mark.parametrize("errors", [{100: 0.3, 200: -0.6}, {100: -0.6, 200: 0.3}, {100: 0.6, 200: -0.3}, {100: -0.3, 200: 0.6}])
def test_inl_takes_the_largest_error_of_either_sign(tmp_path, errors):
    print(f"checking tap errors {errors}")
    found = run_figures(tmp_path, taps_table(errors), codes_table())
    assert found["inl_lsb"] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("peak_code", [100, 250])
def test_path_takes_the_highest_resistance(tmp_path, peak_code):
    print(f"checking a 55 kOhm peak at code {peak_code}")
    other = 350 - peak_code
    found = run_figures(tmp_path, taps_table(), codes_table(path_peak={peak_code: 55e3, other: 50e3}))
    assert found["path_kohm"] == pytest.approx(55, rel=1e-9)
    assert found["path_code"] == peak_code


def test_path_time_constant(tmp_path):
    print("checking the path time constant")
    found = run_figures(tmp_path, taps_table(), codes_table(path_peak={180: 50e3}))
    assert found["path_tau_ns"] == pytest.approx(50e3 * 0.5e-12 * 1e9, rel=1e-9)


@pytest.mark.parametrize("order", [(0.3e-12, 0.35e-12), (0.35e-12, 0.3e-12)])
def test_gate_capacitance_takes_the_largest(tmp_path, order):
    print(f"checking gate capacitances {order}")
    found = run_figures(tmp_path, taps_table(), codes_table(cap_peak={120: order[0], 230: order[1]}))
    assert found["gate_cap_pf"] == pytest.approx(0.35, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_drop_is_scaled_to_the_whole_path(tmp_path, sign):
    print(f"checking a leakage drop of sign {sign}")
    drop = {128: sign * 2e-6, 200: -sign * 1e-6}
    found = run_figures(tmp_path, taps_table(), codes_table(drop=drop))

    # Thevenin at code 128 with the 100 Ohm source above the string
    below, above = 48e3, 48e3 + 100
    thevenin = below * above / (below + above)
    expected = 2e-6 * 40e3 / (40e3 - thevenin) * 1e3
    assert found["leak_mv"] == pytest.approx(expected, rel=1e-6)


def test_recorded_slow_corner_run():
    print("checking the tables of a slow-corner run")
    found = dac_path.figures_from(CASES / "dac_ss_taps.txt", CASES / "dac_ss_codes.txt")
    assert found["path_kohm"] == pytest.approx(46.40, rel=1e-3)
    assert found["path_code"] == 202
    assert found["string_kohm"] == pytest.approx(105.21, rel=1e-3)
    assert found["gate_cap_pf"] == pytest.approx(0.2491, rel=1e-3)


def garble(table, name, index, value):
    table = dict(table)
    table[name] = np.array(table[name], dtype=float)
    table[name][index] = value
    return table


@pytest.mark.parametrize("taps, codes", [
    (garble(taps_table(), "tap_volts", 50, 0.0), codes_table()),
    (garble(taps_table(), "string_amps", 0, -1e-5), codes_table()),
    (taps_table(), garble(codes_table(), "codes", 10, 300.0)),
    (taps_table(), garble(codes_table(), "path_ohm", 10, -5.0)),
    (taps_table(), garble(codes_table(), "path_ohm", 10, 1e3)),
    (taps_table(), garble(codes_table(), "gate_farad", 10, 0.0)),
    ({name: values[:200] for name, values in taps_table().items()}, codes_table()),
    (taps_table(), {name: values[:100] for name, values in codes_table().items()}),
    (taps_table(), {name: values for name, values in codes_table().items() if name != "gate_volts"}),
])
def test_bad_tables_fail(tmp_path, taps, codes):
    print("checking that a bad table fails")
    with pytest.raises(TableError):
        run_figures(tmp_path, taps, codes)


def test_missing_table_fails(tmp_path):
    print("checking that a missing table fails")
    write_table(tmp_path / "dac_taps.txt", taps_table())
    with pytest.raises(TableError):
        dac_path.figures(tmp_path)


def test_text_in_table_fails(tmp_path):
    print("checking that a garbled number fails")
    write_table(tmp_path / "dac_taps.txt", taps_table())
    path = write_table(tmp_path / "dac_codes.txt", codes_table())
    path.write_text(path.read_text().replace("4.0000000000e+04", "failed", 1))
    with pytest.raises(TableError):
        dac_path.figures(tmp_path)


def run_script(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "tools.dac_path"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    print("running the post script on good tables")
    write_table(tmp_path / "dac_taps.txt", taps_table({30: 0.25}))
    write_table(tmp_path / "dac_codes.txt", codes_table(path_peak={140: 52e3}))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "path_kohm = 52\n" in done.stdout
    assert "inl_lsb = 0.25\n" in done.stdout


@pytest.mark.parametrize("folder", ["empty", None])
def test_script_fails_without_tables(tmp_path, folder):
    print(f"running the post script with {folder or 'no'} folder")
    done = run_script(tmp_path if folder else None)
    assert done.returncode != 0
    assert "path_kohm" not in done.stdout

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def write_tables(folder, tap3, vt=0.55):
    vg = np.linspace(0, 1.2, 601)
    lines = [" v-sweep v(tap1) v(tap2) v(tap3)"]
    for v, t in zip(vg, tap3(vg)):
        lines.append(f" {v:.6e} {t / 3:.6e} {2 * t / 3:.6e} {t:.6e}")
    (folder / "linearity_taps.txt").write_text("\n".join(lines) + "\n")

    # Smooth triode sweep whose gm peak extrapolates close to vt
    smooth = 0.02 * np.log1p(np.exp((vg - vt) / 0.02))
    current = 2e-4 * np.maximum(smooth - 0.025, 1e-9) * 0.05
    lines = [" v-sweep i(vunit_drain)"] + [f" {v:.6e} {-i:.6e}" for v, i in zip(vg, current)]
    (folder / "linearity_unit.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    result = subprocess.run([sys.executable, "-m", "tools.linearity"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VREF": "1.2",
                                            "PATH": "/usr/bin:/bin"})
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return result, values


def test_straight_tap(tmp_path):
    print("a straight tap of slope 0.72 from 0.5 V")
    write_tables(tmp_path, lambda vg: np.maximum(0.72 * (vg - 0.5), 0) + 1e-4 * vg)
    result, values = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["eta_top"] == pytest.approx(0.7201, abs=1e-3)
    assert values["nonlinearity_pct"] == pytest.approx(0, abs=0.01)
    assert values["vt_device_v"] == pytest.approx(0.55, abs=0.02)
    assert values["two_point_error_mv"] == pytest.approx(0, abs=0.5)
    assert values["residual_low_mv"] == pytest.approx(0, abs=0.1)
    upper = 0.5 + 0.3375 / 0.7201
    assert values["headroom_codes"] == pytest.approx(255 - upper / (1.2 / 256), abs=0.3)
    assert values["vt_iterated_v"] == pytest.approx(0.5, abs=0.002)


def test_bent_tap(tmp_path):
    print("a tap lifted by 10 mV at the lower crossing")
    bend = lambda vg: 0.01 * np.exp(-(vg - 0.7) / 0.05)
    write_tables(tmp_path, lambda vg: np.maximum(0.7 * (vg - 0.45), 0) + np.minimum(bend(vg), 0.1))
    result, values = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["nonlinearity_pct"] > 1.0
    # A lifted lower end makes the lower crossing early and the two-point intercept low
    assert values["residual_low_mv"] > 1.0
    assert values["two_point_error_mv"] < -1.0


def test_floor_above_level(tmp_path):
    print("a tap that never falls to level 24 gets no two-point figure")
    write_tables(tmp_path, lambda vg: np.maximum(0.7 * (vg - 0.45), 0.15))
    result, values = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "two_point_error_mv" not in values
    assert values["residual_low_mv"] > 30
    assert "no crossing" in result.stdout
    assert values["floor_mv"] == pytest.approx(150, abs=0.1)


def test_floating_floor_left_out(tmp_path):
    print("a tap that turns up again below the window gets no floor")
    write_tables(tmp_path, lambda vg: np.maximum(0.7 * (vg - 0.45), 0.15) + 5 * np.maximum(0.4 - vg, 0) ** 2)
    result, values = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "floor_mv" not in values
    assert "floats on leakage" in result.stdout
    assert values["eta_top"] == pytest.approx(0.70, abs=0.01)


def test_iteration_that_runs_off_the_sweep_left_out(tmp_path):
    print("a tap bent all the way up gets no iterated intercept")
    write_tables(tmp_path, lambda vg: 1e-4 * np.exp(vg / 0.1))
    result, values = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "vt_iterated_v" not in values
    assert "without converging" in result.stdout
    assert "floor_mv" in values


def test_missing_table_fails(tmp_path):
    write_tables(tmp_path, lambda vg: 0.7 * vg)
    (tmp_path / "linearity_unit.txt").unlink()
    result, values = run(tmp_path)
    assert result.returncode != 0
    assert values == {}


def test_garbled_table_fails(tmp_path):
    write_tables(tmp_path, lambda vg: 0.7 * vg)
    path = tmp_path / "linearity_taps.txt"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    result, values = run(tmp_path)
    assert result.returncode != 0
    assert values == {}


def test_missing_folder_variable_fails():
    result = subprocess.run([sys.executable, "-m", "tools.linearity"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0

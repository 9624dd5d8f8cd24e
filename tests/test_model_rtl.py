import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tests.test_model import GARBLED_LINES
from tools.model import (CODES, SCALAR_NAMES, charge_rate, current_function, default_params, read_params,
                         settled_gate, tap_at, write_params)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SOURCES = [ROOT / "rtl/toltap_sar.sv", ROOT / "rtl/toltap_model.sv", ROOT / "tests/rtl/toltap_model_tb.sv"]
TAP_TOLERANCE = 1e-7


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    path = tmp_path_factory.mktemp("model_rtl") / "toltap_model_tb.vvp"
    print("building the model testbench in Icarus")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-o", str(path), *map(str, SOURCES)],
                   check=True, timeout=120)
    return path


def run(image, *arguments):
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=120,
                          cwd=image.parent)


def run_clean(image, *arguments):
    result = run(image, *arguments)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    assert "FATAL" not in result.stdout + result.stderr
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, "testbench printed no summary"
    return result.stdout


def variables(text):
    """The model's variables as the testbench printed them."""
    values = dict(re.findall(r"^variable (\S+) (\S+)$", text, re.MULTILINE))
    assert len(values) == len(SCALAR_NAMES) + CODES, "testbench printed a short list of variables"
    params = {name: float(values[name]) for name in SCALAR_NAMES}
    params["gate_level"] = np.array([float(values[f"gate_{code}"]) for code in range(CODES)])
    return params


def rows(text, name):
    return [line.split()[1:] for line in text.splitlines() if line.startswith(name + " ")]


def assert_same_params(found, expected, relative=0.0):
    for name in SCALAR_NAMES:
        assert found[name] == pytest.approx(expected[name], rel=relative, abs=0), name
    assert np.allclose(found["gate_level"], expected["gate_level"], rtol=relative, atol=0)


@pytest.mark.parametrize("case", [None, "model_ff.txt"])
def test_functions_match_the_twin(image, case):
    print(f"comparing the model's functions with the twin, {case or 'default variables'}")
    arguments = ["+mode=functions"] + ([f"+model_params={CASES / case}"] if case else [])
    text = run_clean(image, *arguments)
    params = variables(text)
    expected = read_params(CASES / case) if case else default_params()
    # the SystemVerilog reader may round the last digit of a number differently
    assert_same_params(params, expected, relative=0.0 if case is None else 1e-14)

    checked = 0
    for x, value in rows(text, "current_function"):
        assert float(value) == pytest.approx(
            current_function(float(x), params["slope_factor"], params["thermal_voltage"]), rel=1e-12)
        checked += 1
    for start, code, elapsed, value in rows(text, "settled_gate"):
        assert float(value) == pytest.approx(settled_gate(float(start), int(code), float(elapsed), params), abs=1e-12)
        checked += 1
    for gate, tap, value in rows(text, "charge_rate"):
        assert float(value) == pytest.approx(charge_rate(float(gate), float(tap), params), rel=1e-9)
        checked += 1
    taps = rows(text, "tap_at")
    for start, code, release, strobe, value in taps:
        twin = tap_at(float(start), int(code), float(release), float(strobe), params)
        assert abs(float(value) - twin) < TAP_TOLERANCE, f"code {code} from {start} V"
        checked += 1
    print(f"{checked} values agree, {len(taps)} of them tap_at")
    assert len(taps) == 48 and len(rows(text, "settled_gate")) == 8 and len(rows(text, "charge_rate")) == 8
    assert len(rows(text, "current_function")) >= 14


@pytest.mark.parametrize("case", [None, "model_ff.txt"])
def test_running_model_follows_tap_at(image, case):
    print(f"running the sequencer with the model, {case or 'default variables'}")
    arguments = ["+mode=sequence"] + ([f"+model_params={CASES / case}"] if case else [])
    text = run_clean(image, *arguments)
    params = variables(text)
    passed, failed = map(int, re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)[-1])
    assert failed == 0 and passed == 33

    strobes = rows(text, "strobe")
    assert len(strobes) == 16
    for number, (start, code, release, strobe, tap3, decision) in enumerate(strobes):
        assert float(release) == pytest.approx(50e-9, rel=1e-9)
        assert float(strobe) == pytest.approx(250e-9, rel=1e-9)
        twin = tap_at(float(start), int(code), float(release), float(strobe), params)
        assert abs(float(tap3) - twin) < TAP_TOLERANCE, f"strobe at code {code}"
        level, offset = ("level24", "offset24") if number < 8 else ("level72", "offset72")
        assert int(decision) == int(float(tap3) - params[level] > params[offset])
    print("c1, c2:", re.findall(r"^c1 .*$", text, re.MULTILINE))


def test_load_sets_every_variable(image, tmp_path):
    print("loading a parameter file written by write_params")
    params = default_params() | {
        "vref": 1.21, "tau_gate": 23.5e-9, "level24": 0.11301, "level72": 0.33911, "threshold": 0.6298,
        "slope_factor": 1.5506, "thermal_voltage": 0.020091, "specific_current": 1.0964e-7, "s4": 98.0,
        "seq": 1.812345, "tap_capacitance": 9.3e-13, "tap_start": -0.0312, "offset24": -0.0021,
        "offset72": 0.0017, "step": 0.7e-9,
    }
    params["gate_level"] = np.arange(CODES) * 1.21 / CODES - 3e-4 * np.cos(np.arange(CODES) / 5.0)
    path = tmp_path / "params.txt"
    write_params(path, params)
    found = variables(run_clean(image, "+mode=functions", f"+model_params={path}"))
    assert_same_params(found, params, relative=1e-14)
    assert found["threshold"] != default_params()["threshold"]




def assert_fatal(result):
    print(result.stdout[-600:], result.stderr[-600:])
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "passed," not in result.stdout


@pytest.mark.parametrize("line", GARBLED_LINES)
def test_garbled_file_is_fatal(image, tmp_path, line):
    print(f"loading a parameter file with the line {line!r}")
    path = tmp_path / "params.txt"
    write_params(path, default_params())
    path.write_text(path.read_text() + line + "\n")
    assert_fatal(run(image, "+mode=functions", f"+model_params={path}"))


def test_committed_garbled_case_is_fatal(image):
    print("loading the committed garbled parameter file")
    assert_fatal(run(image, "+mode=functions", f"+model_params={CASES / 'model_garbled.txt'}"))


def test_missing_file_is_fatal(image, tmp_path):
    print("loading a parameter file that does not exist")
    assert_fatal(run(image, "+mode=functions", f"+model_params={tmp_path / 'absent.txt'}"))

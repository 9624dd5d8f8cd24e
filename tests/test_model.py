import math
from pathlib import Path

import numpy as np
import pytest

from tools.fitting import FitError
from tools.model import (CODES, current_function, dc_tap, default_params, design_seq, chain_ratio,
                         fit_chain_ratio, fit_gate_settling, fit_tap_charging, fit_unit_device,
                         integrate, inverse_current_function, model_eta, read_params, seq_from_ratio,
                         settled_gate, tap_at, write_params)
from tools.wrdata import TableError

CASES = Path(__file__).resolve().parent / "cases"
THERMAL_VOLTAGE = 0.025865
DEVICE = {"threshold": 0.5745, "slope_factor": 1.51, "thermal_voltage": THERMAL_VOLTAGE}


def unit_sweep(threshold, slope_factor, specific_current, thermal_voltage=THERMAL_VOLTAGE):
    gate = np.round(np.arange(0, 1.2 + 1e-9, 2e-3), 6)
    return gate, specific_current * current_function(gate - threshold, slope_factor, thermal_voltage)


def test_current_function_and_inverse():
    print("F(0) is ln^2 2, F follows the square law far above threshold, and the inverse undoes F")
    n, ut = 1.5, 0.026
    assert current_function(0.0, n, ut) == pytest.approx(math.log(2) ** 2, rel=1e-14)
    assert current_function(5.0, n, ut) == pytest.approx((5.0 / (2 * n * ut)) ** 2, rel=1e-14)
    assert current_function(np.array([5.0]), n, ut)[0] == pytest.approx((5.0 / (2 * n * ut)) ** 2, rel=1e-14)
    x = np.linspace(-0.6, 1.5, 211)
    assert np.allclose(inverse_current_function(current_function(x, n, ut), n, ut), x, atol=1e-10, rtol=0)
    scalars = np.array([current_function(float(value), n, ut) for value in x])
    assert np.allclose(scalars, current_function(x, n, ut), rtol=1e-14, atol=0)


def test_inverse_rejects_non_positive():
    print("the inverse of F exists only for positive values")
    for bad in (0.0, -1.0, np.nan):
        with pytest.raises(FitError):
            inverse_current_function(np.array([1.0, bad]), 1.5, 0.026)


def test_dc_tap_solves_the_chain():
    print("dc_tap satisfies F(x - t) = k F(x) and sits on the floor -nUT ln k far below threshold")
    gate = np.linspace(0, 1.2, 121)
    k = 0.0186
    tap = dc_tap(gate, k, **DEVICE)
    x = gate - DEVICE["threshold"]
    n, ut = DEVICE["slope_factor"], THERMAL_VOLTAGE
    assert np.allclose(current_function(x - tap, n, ut), k * current_function(x, n, ut), rtol=1e-9, atol=0)
    floor = dc_tap(-0.5, k, 0.5, n, ut)
    assert floor == pytest.approx(-n * ut * math.log(k), rel=1e-3)
    assert np.all(np.diff(tap[gate > 0.3]) > 0)


def test_model_eta_square_law():
    print("eta is 1 - sqrt(k) where both devices follow the square law")
    device = {"threshold": 0.0, "slope_factor": 1.5, "thermal_voltage": 0.001}
    for k in (0.0186, 0.04):
        assert model_eta(k, device, 1.0, 2.0) == pytest.approx(1 - math.sqrt(k), abs=1e-12)


def test_model_eta_falls_with_k():
    print("a larger chain ratio lowers eta at the typical device")
    low = model_eta(0.0186, DEVICE, 0.72, 1.2)
    high = model_eta(2 * 0.0186, DEVICE, 0.72, 1.2)
    assert 0.6 < high < low < 0.8
    for k, low, high in ((0.0, 0.72, 1.2), (math.nan, 0.72, 1.2), (0.0186, math.nan, 1.2), (0.0186, 1.2, 1.19)):
        with pytest.raises(FitError):
            model_eta(k, DEVICE, low, high)


def test_seq_and_ratio():
    print("seq from a fitted k gives back k, and the design's seq is 1/(1/8 + 1/12 + 1/20)")
    assert design_seq() == pytest.approx(1 / (1 / 8 + 1 / 12 + 1 / 20), rel=1e-15)
    assert chain_ratio(102, seq_from_ratio(0.0172, 102)) == pytest.approx(0.0172, rel=1e-14)
    for bad in (0.0, 1.0, -0.1, math.nan):
        with pytest.raises(FitError):
            seq_from_ratio(bad, 102)


@pytest.mark.parametrize("threshold, slope_factor, specific_current, thermal_voltage", [
    (0.5745, 1.51, 1.62e-7, 0.025865),
    (0.5118, 1.49, 2.53e-7, 0.03431),
    (0.6298, 1.55, 1.10e-7, 0.020091),
])
def test_unit_device_known_answer(threshold, slope_factor, specific_current, thermal_voltage):
    print(f"recovering VT {threshold}, n {slope_factor}, Is {specific_current} from a twin sweep")
    gate, current = unit_sweep(threshold, slope_factor, specific_current, thermal_voltage)
    device = fit_unit_device(gate, current, thermal_voltage)
    assert device["threshold"] == pytest.approx(threshold, abs=1e-6)
    assert device["slope_factor"] == pytest.approx(slope_factor, rel=1e-6)
    assert device["specific_current"] == pytest.approx(specific_current, rel=1e-5)
    assert device["thermal_voltage"] == thermal_voltage


def test_unit_device_ignores_strong_inversion():
    print("a current that bends far above the window leaves the fit where it was")
    gate, current = unit_sweep(0.5745, 1.51, 1.62e-7)
    bent = current / (1 + 3.0 * np.maximum(gate - 0.5745 - 0.5, 0))
    device = fit_unit_device(gate, bent, THERMAL_VOLTAGE)
    assert device["threshold"] == pytest.approx(0.5745, abs=1e-6)
    assert device["specific_current"] == pytest.approx(1.62e-7, rel=1e-5)


@pytest.mark.parametrize("gate, current", [
    ([], []),
    (np.linspace(0, 1.2, 601), np.full(600, 1e-6)),
    (np.linspace(0, 1.2, 601), np.where(np.arange(601) == 300, np.nan, 1e-6)),
    (np.linspace(0, 1.2, 601), np.linspace(-1e-9, 1e-5, 601)),
    (np.linspace(1.2, 0, 601), np.linspace(1e-5, 1e-9, 601)),
    (np.linspace(0, 1.2, 4), np.array([1e-12, 1e-9, 1e-7, 1e-6])),
])
def test_unit_device_garbled_sweep_fails(gate, current):
    print("garbled unit sweep with", len(gate), "points")
    with pytest.raises(FitError):
        fit_unit_device(gate, current, THERMAL_VOLTAGE)


def test_unit_device_needs_a_thermal_voltage():
    print("a missing thermal voltage fails")
    gate, current = unit_sweep(0.5745, 1.51, 1.62e-7)
    for bad in (0.0, -0.025, math.nan):
        with pytest.raises(FitError):
            fit_unit_device(gate, current, bad)


def test_unit_device_sweep_short_of_threshold_fails():
    print("a sweep that ends below threshold has no window to fit")
    gate, current = unit_sweep(0.5745, 1.51, 1.62e-7)
    with pytest.raises(FitError):
        fit_unit_device(gate[:100], current[:100], THERMAL_VOLTAGE)


def chain_sweep(k):
    gate = np.round(np.arange(0, 1.2 + 1e-9, 2e-3), 6)
    tap = dc_tap(gate, k, **DEVICE)
    # float tap3 up on leakage far below threshold, as the transistor sweep does
    leakage = np.interp(gate, [0.0, 0.2, 0.3], [1.7, 1.7, 0.2])
    return gate, np.where(gate < 0.3, leakage, tap)


UPPER = 72 * 1.2 / 256


@pytest.mark.parametrize("k", [0.0172, 0.0186, 0.0372])
def test_chain_ratio_known_answer(k):
    print(f"recovering k {k} from a twin sweep with a leakage branch at low gate")
    gate, tap = chain_sweep(k)
    assert np.any((tap[gate < 0.3] > 0.05) & (tap[gate < 0.3] < 0.45))
    assert fit_chain_ratio(gate, tap, DEVICE, UPPER) == pytest.approx(k, rel=2e-3)


def test_chain_ratio_reads_the_given_level():
    print("the crossing of the given level sets k, whatever the sweep does above it")
    gate, tap = chain_sweep(0.0186)
    bent = np.where(gate > 0.95, tap - 0.02 * (gate - 0.95), tap)
    assert fit_chain_ratio(gate, bent, DEVICE, UPPER) == pytest.approx(0.0186, rel=2e-3)
    assert fit_chain_ratio(gate, tap, DEVICE, 0.25) == pytest.approx(0.0186, rel=2e-3)
    doubled = fit_chain_ratio(gate, dc_tap(gate, 0.0372, **DEVICE), DEVICE, UPPER)
    assert doubled == pytest.approx(0.0372, rel=2e-3)


@pytest.mark.parametrize("gate, tap", [
    ([], []),
    (np.linspace(0, 1.2, 601), np.linspace(0, 0.6, 600)),
    (np.linspace(0, 1.2, 601), np.where(np.arange(601) == 400, np.nan, 0.2)),
])
def test_chain_ratio_garbled_sweep_fails(gate, tap):
    print("garbled chain sweep with", len(gate), "points")
    with pytest.raises(FitError):
        fit_chain_ratio(gate, tap, DEVICE, UPPER)


def test_chain_ratio_without_a_crossing_fails():
    print("a tap that never rises through the level has nothing to fit")
    gate = np.linspace(0, 1.2, 601)
    with pytest.raises(FitError):
        fit_chain_ratio(gate, 0.5 + 0.1 * gate, DEVICE, UPPER)
    with pytest.raises(FitError):
        fit_chain_ratio(gate, 0.1 * gate, DEVICE, UPPER)
    with pytest.raises(FitError):
        fit_chain_ratio(*chain_sweep(0.0186), DEVICE, float("nan"))


def gate_step(start, final, tau, kick=0.0):
    time = np.arange(0, 600e-9, 0.25e-9)
    step_time = 100e-9
    gate = np.where(time < step_time, start, final + (start - final) * np.exp(-(time - step_time) / tau))
    # M4's kick at release carries the gate past its final value, and a later step that
    # lands inside the fit window must not enter the fit either
    gate = gate + kick * (time >= 150e-9) * np.exp(-(time - 150e-9) / 30e-9)
    gate = np.where(time >= 400e-9, final + 0.3 * (start - final), gate)
    return time, gate, step_time


@pytest.mark.parametrize("start, final, tau", [(0.0, 0.6, 21.7e-9), (0.6, 0.3, 21.7e-9), (0.45, 0.525, 11e-9)])
def test_gate_settling_known_answer(start, final, tau):
    print(f"recovering tau {tau * 1e9:.1f} ns from a step of {start} to {final} V")
    time, gate, step_time = gate_step(start, final, tau)
    assert fit_gate_settling(time, gate, step_time, start, final) == pytest.approx(tau, rel=1e-9)


def test_gate_settling_stops_before_a_kick():
    print("a kick at release past the final value ends the fit window")
    time, gate, step_time = gate_step(0.0, 0.6, 21.7e-9, kick=0.07)
    assert fit_gate_settling(time, gate, step_time, 0.0, 0.6) == pytest.approx(21.7e-9, rel=1e-9)


def test_gate_settling_failures():
    print("a missing step, a NaN, unequal lengths and a flat gate fail")
    time, gate, step_time = gate_step(0.0, 0.6, 21.7e-9)
    with pytest.raises(FitError):
        fit_gate_settling([], [], step_time, 0.0, 0.6)
    with pytest.raises(FitError):
        fit_gate_settling(time, np.where(np.arange(len(gate)) == 500, np.nan, gate), step_time, 0.0, 0.6)
    with pytest.raises(FitError):
        fit_gate_settling(time, gate[:-1], step_time, 0.0, 0.6)
    with pytest.raises(FitError):
        fit_gate_settling(time, np.zeros_like(time), step_time, 0.0, 0.6)
    with pytest.raises(FitError):
        fit_gate_settling(time, gate, step_time, 0.6, 0.6)
    with pytest.raises(FitError):
        fit_gate_settling(time, gate, math.nan, 0.0, 0.6)


def charging_params():
    params = default_params()
    params.update(tap_capacitance=9.1e-13, tap_start=-0.035, tau_gate=21e-9, seq=seq_from_ratio(0.0175, 102))
    return params


def charging_trial(params, code, previous, step_time=3e-6, kick=0.0):
    """A trial in the sequencer's timing, made with the twin."""
    start = params["gate_level"][previous]
    trace = []
    integrate(start, code, 50e-9, params["tap_start"], 250e-9, params, trace)
    elapsed, tap = np.array(trace).T
    held = np.arange(-20e-9, 50e-9, 0.5e-9)
    time = step_time + np.concatenate((held, [50e-9], elapsed, elapsed[-1] + np.arange(1, 41) * 1e-9))
    tap = np.concatenate((np.zeros(len(held)), [params["tap_start"]], tap, np.full(40, tap[-1])))
    since = np.maximum(time - step_time, 0)
    gate = np.where(time < step_time, start, params["gate_level"][code]
                    + (start - params["gate_level"][code]) * np.exp(-since / params["tau_gate"]))
    gate = gate + kick * (since >= 50e-9) * np.exp(-(since - 50e-9) / 40e-9)
    return {"time": time, "gate": gate, "tap3": tap, "code": code, "step_time": step_time,
            "release_time": step_time + 50e-9, "strobe_time": step_time + 250e-9}


def bracketing_codes(params):
    values = [tap_at(params["gate_level"][code], code, 50e-9, 250e-9, params) for code in range(CODES)]
    below = max(code for code in range(CODES) if values[code] < params["level24"])
    return below, below + 1


@pytest.mark.parametrize("capacitance, tap_start", [(9.1e-13, -0.035), (4.6e-13, -0.02), (9.1e-13, 0.01)])
def test_tap_charging_known_answer(capacitance, tap_start):
    print(f"recovering C {capacitance * 1e15:.0f} fF and a start of {tap_start * 1e3:.0f} mV from two twin trials")
    truth = charging_params()
    truth.update(tap_capacitance=capacitance, tap_start=tap_start)
    low, high = bracketing_codes(truth)
    trials = [charging_trial(truth, low, low - 1), charging_trial(truth, high, high - 16, step_time=4.2e-6)]
    fit = fit_tap_charging(trials, default_params() | {"seq": truth["seq"], "tau_gate": truth["tau_gate"]})

    # The model starts from tap3 1 ns after release, which the twin's own trial has
    # already moved, so C comes back close rather than exact.
    expected_start = np.mean([np.interp(trial["release_time"] + 1e-9, trial["time"], trial["tap3"])
                              for trial in trials])
    assert fit["tap_start"] == pytest.approx(expected_start, abs=1e-12)
    assert abs(fit["tap_start"] - tap_start) < 0.012
    assert fit["tap_capacitance"] == pytest.approx(capacitance, rel=0.03)
    fitted = truth | fit
    for trial in trials:
        model = tap_at(trial["gate"][0], trial["code"], 50e-9, 250e-9, fitted)
        recorded = np.interp(trial["strobe_time"], trial["time"], trial["tap3"])
        print(f"  code {trial['code']}: model {model * 1e3:.3f} mV, trial {recorded * 1e3:.3f} mV")
        assert abs(model - recorded) < 0.2e-3


def test_tap_charging_uses_the_closed_form_gate():
    print("a kick on the recorded gate after release leaves C where it was")
    truth = charging_params()
    low, high = bracketing_codes(truth)
    plain = [charging_trial(truth, low, low - 1), charging_trial(truth, high, high - 16)]
    kicked = [charging_trial(truth, low, low - 1, kick=0.018), charging_trial(truth, high, high - 16, kick=0.018)]
    first = fit_tap_charging(plain, truth)
    second = fit_tap_charging(kicked, truth)
    assert second["tap_capacitance"] == pytest.approx(first["tap_capacitance"], rel=1e-9)


def test_tap_charging_accepts_a_trial_cut_at_the_step():
    print("a trial whose waveform starts on the step, a rounding error after it, still fits")
    truth = charging_params()
    low, high = bracketing_codes(truth)
    trials = []
    for code, previous in ((low, low - 1), (high, high - 16)):
        trial = charging_trial(truth, code, previous)
        inside = trial["time"] >= trial["step_time"]
        trial.update(time=trial["time"][inside] + 1e-16, gate=trial["gate"][inside], tap3=trial["tap3"][inside])
        trials.append(trial)
    fit = fit_tap_charging(trials, truth)
    assert fit["tap_capacitance"] == pytest.approx(truth["tap_capacitance"], rel=0.03)


def test_tap_charging_failures():
    print("no trials, a missing key, a NaN, a bad code, times outside the waveform and a flat tap fail")
    truth = charging_params()
    good = charging_trial(truth, 100, 99)
    with pytest.raises(FitError):
        fit_tap_charging([], truth)
    for key in ("time", "gate", "tap3", "code", "strobe_time"):
        broken = dict(good)
        del broken[key]
        with pytest.raises(FitError):
            fit_tap_charging([broken], truth)
    broken = dict(good, tap3=np.where(np.arange(len(good["tap3"])) == 200, np.nan, good["tap3"]))
    with pytest.raises(FitError):
        fit_tap_charging([broken], truth)
    for code in (-1, 256, 1.5, True):
        with pytest.raises(FitError):
            fit_tap_charging([dict(good, code=code)], truth)
    with pytest.raises(FitError):
        fit_tap_charging([dict(good, strobe_time=good["time"][-1] + 1e-9)], truth)
    with pytest.raises(FitError):
        fit_tap_charging([dict(good, step_time=good["time"][0] - 1e-9)], truth)
    with pytest.raises(FitError):
        fit_tap_charging([dict(good, release_time=good["strobe_time"])], truth)
    with pytest.raises(FitError):
        fit_tap_charging([dict(good, gate=good["gate"][:-1])], truth)
    with pytest.raises(FitError):
        fit_tap_charging([dict(good, tap3=np.full(len(good["tap3"]), 1.0))], truth)


def test_settled_gate_closed_form():
    print("the gate covers 1 - 1/e of its step in one time constant")
    params = default_params()
    gate = settled_gate(0.0, 128, params["tau_gate"], params)
    assert gate == pytest.approx(0.6 * (1 - math.exp(-1)), rel=1e-14)
    assert settled_gate(0.9, 128, np.array([0.0]), params)[0] == pytest.approx(0.9, rel=1e-15)


@pytest.mark.parametrize("code", [150, 200, 255])
def test_tap_at_settles_on_the_dc_tap(code):
    print(f"tap3 at code {code} charges to the DC solution with k = seq / (s4 + seq)")
    params = default_params()
    k = chain_ratio(params["s4"], params["seq"])
    settled = tap_at(params["gate_level"][code], code, 50e-9, 3e-6, params)
    device = {name: params[name] for name in ("threshold", "slope_factor", "thermal_voltage")}
    assert settled == pytest.approx(float(dc_tap(params["gate_level"][code], k, **device)), abs=1e-6)


def test_tap_at_lands_on_the_strobe():
    print("a half step more or less before the strobe moves tap3 by the charging of that time")
    params = default_params()
    exact = tap_at(0.52, 111, 50e-9, 250e-9, params)
    early = tap_at(0.52, 111, 50e-9, 249.75e-9, params)
    assert 0 < exact - early < 1e-3
    assert tap_at(0.52, 111, 50e-9, 50e-9, params) == params["tap_start"]


def test_params_round_trip(tmp_path):
    print("write_params and read_params give back every variable exactly")
    params = default_params() | {"threshold": 0.51176, "offset24": -1.3e-3, "step": 0.25e-9}
    params["gate_level"] = params["gate_level"] + 1e-4 * np.sin(np.arange(CODES))
    path = tmp_path / "params.txt"
    write_params(path, params)
    back = read_params(path)
    for name, value in params.items():
        assert np.array_equal(back[name], value), name


def test_committed_case_reads(tmp_path):
    print("the committed ff parameter file reads and writes back unchanged")
    path = CASES / "model_ff.txt"
    params = read_params(path)
    write_params(tmp_path / "copy.txt", params)
    assert (tmp_path / "copy.txt").read_text() == path.read_text()
    assert params["tap_start"] < 0 and params["step"] < 0.5e-9
    assert params["thermal_voltage"] == pytest.approx(0.03431, rel=1e-3)


GARBLED_LINES = [
    "threshold = abc",
    "threshold 0.5",
    "threshold =",
    "= 0.5",
    "threshold = nan",
    "threshold = inf",
    "threshold = 0.5 V",
    "threshold = 1_0",
    "thres hold = 0.5",
    "bogus = 0.5",
    "gate_256 = 0.1",
    "gate_07 = 0.1",
    "step = 2e-9",
]


@pytest.mark.parametrize("line", GARBLED_LINES)
def test_garbled_params_fail(tmp_path, line):
    print(f"a parameter file with the line {line!r} fails")
    path = tmp_path / "params.txt"
    write_params(path, default_params())
    text = path.read_text().replace("threshold = 0.5564\n", line + "\n")
    if line.startswith(("step", "gate_")):
        text = path.read_text() + line + "\n"
    path.write_text(text)
    with pytest.raises(TableError):
        read_params(path)


def test_committed_garbled_case_fails():
    print("the committed garbled parameter file fails")
    with pytest.raises(TableError):
        read_params(CASES / "model_garbled.txt")


def test_missing_or_repeated_params_fail(tmp_path):
    print("a missing file, a missing variable and a repeated variable fail")
    with pytest.raises(TableError):
        read_params(tmp_path / "absent.txt")
    path = tmp_path / "params.txt"
    write_params(path, default_params())
    good = path.read_text()
    path.write_text("".join(line for line in good.splitlines(keepends=True) if not line.startswith("gate_17 ")))
    with pytest.raises(TableError):
        read_params(path)
    path.write_text(good + "offset24 = 0.001\n")
    with pytest.raises(TableError):
        read_params(path)
    path.write_text(good + "\n\n")
    assert read_params(path)["threshold"] == 0.5564


def test_write_params_rejects_bad_values(tmp_path):
    print("a non-finite variable or a short gate table is not written")
    with pytest.raises(TableError):
        write_params(tmp_path / "a.txt", default_params() | {"tap_start": math.nan})
    with pytest.raises(TableError):
        write_params(tmp_path / "b.txt", default_params() | {"gate_level": np.zeros(255)})
    with pytest.raises(TableError):
        write_params(tmp_path / "c.txt", default_params() | {"step": 1.5e-9})
    assert not any(tmp_path.iterdir())

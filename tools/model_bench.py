"""Model bench."""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tools import model
from tools.comparator_scan import comparator_scan
from tools.conversion import convert, trial_codes
from tools.fitting import FitError, threshold_max_gm
from tools.knee_correction import KNEE_FILE, read_map
from tools.measure import sample
from tools.spice_runs import (EDGE_S, GATE_SLOT, PREAMBLE, RELEASE_S, ROOT, SAMPLE_BEFORE_STROBE_S, SLOT_S,
                              STROBE_S, BenchError, corner_includes, environment, operating_point, print_figures,
                              progress, run_spice, write_deck, write_sequence)
from tools.wrdata import TableError, column, read_wrdata

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
UNIT_DRAIN_V = 0.05
WINDOW_OFFSET_V = 0.15
CODES = 256
LEVELS = (24, 72)
FIRST_TRIAL = 128

# corners of the step window after each strobe, as in benches/step_window.spice
WINDOW_SPACING_S = 0.25e-9

# Folder of the transfer sweep, which runs beside the conversion
TRANSFER_FOLDER = "transfer"

# Wall time of one calibration of the model
LOGIC_LIMIT_S = 300


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def unit_device(folder, corner):
    """VT, n and Is of one unit device, and its max-gm threshold for the window."""
    table = read_wrdata(folder / "unit_sweep.txt")
    gate = column(table, "v-sweep")
    device = model.fit_unit_device(gate, -column(table, "i(vsat)"), corner["thermal_voltage"])
    window_threshold = threshold_max_gm(gate, -column(table, "i(vtriode)"), UNIT_DRAIN_V)
    return device, window_threshold


def string_levels(folder):
    """DC gate voltage at every code and the two comparison levels, from the string."""
    values = operating_point(folder / "string_op.raw")
    names = {24: "v(lvl24)", 72: "v(lvl72)"}
    gate = np.zeros(CODES)
    for code in range(1, CODES):
        name = names.get(code, f"v(xdac.t{code})")
        if name not in values:
            raise TableError(f"string operating point has no {name}")
        gate[code] = values[name]
    if np.any(np.diff(gate) <= 0):
        raise TableError("string taps do not rise with the code")
    return gate, {level: gate[level] for level in LEVELS}


def printed_mv(log, name):
    """The one figure name printed in mV in a run's log, in volts."""
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise TableError(f"run printed {len(found)} values of {name}")
    value = float(found[0]) * 1e-3
    if not np.isfinite(value):
        raise TableError(f"{name} is not finite")
    return value


def upper_trip(folder, includes):
    """Trip point at level 72 from the comparator's own bench, where tap3 has settled."""
    write_deck(ROOT / "benches/comparator.sp", folder / "comparator.sp", includes)
    return printed_mv(run_spice(folder / "comparator.sp", folder), "offset_upper_mv")


def sequence(c1):
    """Codes of the charging run's slots: the preamble, then every trial of the search that ends
    at c1, so that each bracketing trial has the conversion's whole history."""
    trials = trial_codes(c1)
    for code in (c1, c1 + 1):
        if code not in trials:
            raise BenchError(f"code {code} is not a trial of the search that ends at {c1}")
    return list(PREAMBLE) + trials


def bracketing_slots(slots, c1):
    """Slots of the trials at c1 and c1 + 1."""
    return [slots.index(c1), slots.index(c1 + 1)]


def charging_trials(folder, slots, c1):
    """Waveforms of the two bracketing trials, times from the start of the run."""
    wave = read_wrdata(folder / "charging_wave.txt")
    trials = []
    for slot in bracketing_slots(slots, c1):
        start = slot * SLOT_S
        time = column(wave, "time")
        inside = (time >= start) & (time <= start + SLOT_S)
        trials.append({
            "time": time[inside],
            "gate": column(wave, "v(gate)")[inside],
            "tap3": column(wave, "v(tap3)")[inside],
            "code": slots[slot],
            "step_time": start,
            "release_time": start + RELEASE_S + EDGE_S / 2,
            "strobe_time": start + STROBE_S + EDGE_S / 2,
            "gate_at_step": sample(wave, "v(gate)", [start])[0],
            "tap3_at_strobe": sample(wave, "v(tap3)", [start + STROBE_S + EDGE_S / 2 - SAMPLE_BEFORE_STROBE_S])[0],
        })
    return trials


def gate_time_constant(folder, gate_level):
    """Time constant of the gate's step from code 0 to the first trial of a search."""
    wave = read_wrdata(folder / "charging_wave.txt")
    start = GATE_SLOT * SLOT_S
    time = column(wave, "time")
    inside = (time >= start) & (time <= start + SLOT_S)
    return model.fit_gate_settling(time[inside], column(wave, "v(gate)")[inside], start,
                                   sample(wave, "v(gate)", [start])[0], gate_level[FIRST_TRIAL])


def run_logic(folder, params_path):
    """One calibration of the sequencer with the model in Icarus."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    image = folder / "model_calibration.vvp"
    sources = [ROOT / "rtl/toltap_sar.sv", ROOT / "rtl/toltap_model.sv", ROOT / "benches/model_calibration.sv"]
    progress("building the sequencer and the model in Icarus")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-o", str(image),
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"Icarus build failed: {build.stderr.strip()}")
    progress("running one calibration on the model")
    try:
        run = subprocess.run(["vvp", "-n", str(image), f"+model_params={params_path}"], cwd=folder,
                             capture_output=True, text=True, timeout=LOGIC_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"model calibration ran past {LOGIC_LIMIT_S} s") from None
    (folder / "model_calibration.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError("model calibration failed, see model_calibration.log")
    return parse_calibration(run.stdout)


def parse_calibration(text):
    """Trials and result of the model's calibration log."""
    trials = [(int(code), int(select), float(tap), int(decision)) for code, select, tap, decision in
              re.findall(r"^trial code (\d+) sel72 (\d) tap3 (\S+) cmp (\d)$", text, re.M)]
    result = re.findall(r"^result c1 (\d+) c2 (\d+) vt_code (\d+)$", text, re.M)
    if len(result) != 1:
        raise TableError(f"model calibration printed {len(result)} result lines")
    if len(trials) != 16:
        raise TableError(f"model calibration printed {len(trials)} trials, expected 16")
    c1, c2, vt_code = map(int, result[0])
    return {"trials": trials, "c1": c1, "c2": c2, "vt_code": vt_code}


def model_strobe(params, slots, slot):
    """The model's tap3 at the strobe of one slot, its gate carried through the slots before."""
    gate = params["gate_level"][slots[0]]
    for code in slots[1:slot]:
        gate = model.settled_gate(gate, code, SLOT_S, params)
    return model.tap_at(gate, slots[slot], RELEASE_S, STROBE_S, params)


def run_transfer(folder, top):
    """Top tap against the forced gate on the top level, swept in a folder of its own."""
    folder.mkdir(exist_ok=True)
    write_deck(ROOT / "benches/model_transfer.sp", folder / "transfer.sp", top)
    run_spice(folder / "transfer.sp", folder)
    return read_wrdata(folder / "transfer_sweep.txt")


def fit_static(corner, includes, top, transfer=None):
    """Unit device, string levels and chain ratio, and the model's slope over the window. The
    transfer sweep is run here unless its table is given."""
    folder = corner["folder"]

    # fit the unit device
    write_deck(ROOT / "benches/model_unit.sp", folder / "unit.sp", includes)
    run_spice(folder / "unit.sp", folder)
    device, window_threshold = unit_device(folder, corner)

    # read the string
    write_deck(ROOT / "benches/model_string.sp", folder / "string.sp", includes)
    run_spice(folder / "string.sp", folder)
    gate_level, levels = string_levels(folder)

    # fit k on the top level
    if transfer is None:
        transfer = run_transfer(folder / TRANSFER_FOLDER, top)
    k = model.fit_chain_ratio(column(transfer, "v-sweep"), column(transfer, "v(tap3)"), device, levels[72])
    eta = model.model_eta(k, device, window_threshold + WINDOW_OFFSET_V, corner["vref"])
    return {"device": device, "window_threshold": window_threshold, "gate_level": gate_level,
            "levels": levels, "k": k, "eta": eta}


def static_figures(fit):
    device = fit["device"]
    return {
        "eta": fit["eta"],
        "threshold_v": device["threshold"],
        "window_threshold_v": fit["window_threshold"],
        "slope_factor": device["slope_factor"],
        "specific_current_na": device["specific_current"] * 1e9,
        "chain_ratio": fit["k"],
        "level24_mv": fit["levels"][24] * 1e3,
        "level72_mv": fit["levels"][72] * 1e3,
    }


def fit_bench(corner):
    """The model's static fits alone, the short part that the model fault reruns."""
    includes, top = corner_includes(corner)
    return static_figures(fit_static(corner, includes, top))


def agreement_bench(corner):
    """Static fits, a transistor conversion, the charging and trip runs, and the model's calibration."""
    folder = corner["folder"]
    includes, top = corner_includes(corner)

    # convert on transistors, with the transfer sweep run beside the conversion
    pool = ThreadPoolExecutor(max_workers=1)
    try:
        transfer = pool.submit(run_transfer, folder / TRANSFER_FOLDER, top)
        transistor = convert(folder, includes, corner["vdd"], corner["vref"], read_map(KNEE_FILE))
        fit = fit_static(corner, includes, top, transfer.result())
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    device = fit["device"]
    gate_level, levels, k = fit["gate_level"], fit["levels"], fit["k"]

    # fit C and the start value on the bracketing codes
    c1 = int(transistor["c1"])
    slots = sequence(c1)
    write_sequence(folder / "sequence.spice", slots, corner["vdd"])
    write_deck(ROOT / "benches/model_charging.sp", folder / "charging.sp", top)
    run_spice(folder / "charging.sp", folder)
    trials = charging_trials(folder, slots, c1)
    params = {
        "vref": corner["vref"],
        "gate_level": gate_level,
        "level24": levels[24],
        "level72": levels[72],
        "threshold": device["threshold"],
        "slope_factor": device["slope_factor"],
        "thermal_voltage": corner["thermal_voltage"],
        "specific_current": device["specific_current"],
        "s4": model.M4_UNITS,
        "seq": k * model.M4_UNITS / (1 - k),
        "offset24": 0.0,
        "offset72": 0.0,
        "tau_gate": gate_time_constant(folder, gate_level),
        "step": 0.5e-9,
    }
    params.update(model.fit_tap_charging(trials, params))

    # Take the lower trip point from the scan in place, because tap3 still rises there and the
    # comparator's preamp lags it, and the upper one from the comparator's own bench, where tap3
    # has settled.
    scan = comparator_scan(folder, includes, slots, c1, corner["vdd"], window_s=WINDOW_SPACING_S)
    offsets = {24: scan["trip_c1_mv"] * 1e-3, 72: upper_trip(folder, includes)}
    params["offset24"] = offsets[24]
    params["offset72"] = offsets[72]
    params_path = folder / "model_params.txt"
    model.write_params(params_path, params)

    # run the model and compare
    logic = run_logic(folder, params_path)
    result = {
        "vt_code_error": logic["vt_code"] - transistor["vt_code"],
        "model_vt_code": logic["vt_code"],
        "transistor_vt_code": transistor["vt_code"],
        "model_c1": logic["c1"],
        "transistor_c1": c1,
        "model_c2": logic["c2"],
        "transistor_c2": transistor["c2"],
    }
    for name, slot, trial in zip(("c1", "c1p1"), bracketing_slots(slots, c1), trials):
        key = f"tap3_strobe_{name}_mv"
        if key in transistor:
            result[f"transistor_{key}"] = transistor[key]
        result[f"model_{key}"] = model_strobe(params, slots, slot) * 1e3
        result[f"charging_{key}"] = trial["tap3_at_strobe"] * 1e3
    result.update(static_figures(fit))
    result.update({
        "tap_capacitance_ff": params["tap_capacitance"] * 1e15,
        "tap_start_mv": params["tap_start"] * 1e3,
        "tau_gate_ns": params["tau_gate"] * 1e9,
        "offset24_mv": offsets[24] * 1e3,
        "offset72_mv": offsets[72] * 1e3,
        "transistor_vt_error_mv": transistor["vt_error_mv"],
    })
    result.update(scan)
    return result


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parts = {"fit": fit_bench, "agreement": agreement_bench}
    if len(arguments) != 1 or arguments[0] not in parts:
        print(f"model: usage: python3 -m tools.model_bench {{{'|'.join(parts)}}}", file=sys.stderr)
        return 2
    try:
        corner = environment()
        corner["thermal_voltage"] = thermal_voltage(corner["temperature"])
        result = parts[arguments[0]](corner)
    except (BenchError, TableError, FitError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return print_figures(result)


if __name__ == "__main__":
    sys.exit(main())

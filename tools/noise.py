"""Noise estimate of the conversion."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tools import spice_runs
from tools.conversion import convert as conversion_run
from tools.fitting import FitError
from tools.knee_correction import KNEE_FILE, SCALE, KneeError, read_map
from tools.measure import read_values
from tools.spice_runs import ROOT, BenchError, corner_includes, environment, write_deck
from tools.wrdata import TableError, column, read_wrdata

BOLTZMANN = 1.380649e-23
KELVIN_OFFSET = 273.15
VT_CODES = 512
DEFAULT_A = 3.0
DEFAULT_B = -1.0
TRIALS = {"c1": "lower", "c2": "upper"}
PAIR_GATES = ("outa", "outb")
PAIR_SOURCE = "sat"

# Checks on what the runs return
TOP_DECADE_SHARE = 0.05
TOTALS_TOLERANCE = 0.05
FLAT_TOLERANCE = 0.1
SEGMENT_TOLERANCE = 0.05

ESTIMATE_NOTE = ("noise: small-signal estimate from .noise on the extracted blocks, "
                 "not a noise transient, since ngspice's devices are silent in a transient")
CORE_NAMES = ("gate", "tap3", "tap3_step", "gate_step", "capacitance", "release_kept")
PART_SUFFIXES = ("_thermal", "_1overf")
OVERALL = ("onoise_spectrum", "inoise_spectrum", "onoise_total", "inoise_total")
GROUPS = {
    "string": ("_r.xtop.xdac.",),
    "tree": (".m.xtop.xdac.",),
    "mux": (".m.xtop.xmux.",),
    "attenuator": (".m.xtop.xatten.",),
}
DOC_ROWS = (
    ("c1_code", "c1 found by the conversion", "code"),
    ("c2_code", "c2 found by the conversion", "code"),
    ("comparator_noise_lower_uv", "Comparator at 0.1125 V", "uV"),
    ("comparator_pair_noise_lower_uv", "StrongARM pair's part of it", "uV"),
    ("comparator_noise_upper_uv", "Comparator at 0.3375 V", "uV"),
    ("tap3_channel_noise_c1_uv", "Attenuator channels at tap3, c1 trial", "uV"),
    ("tap3_channel_noise_c2_uv", "Attenuator channels at tap3, c2 trial", "uV"),
    ("tap3_reset_ktc_c1_uv", "Reset kT/C on tap3 at release", "uV"),
    ("tap3_reset_kept_c1", "Share of a step at release left at the c1 strobe", ""),
    ("tap3_noise_c1_uv", "tap3 at the c1 trial", "uV"),
    ("tap3_noise_c2_uv", "tap3 at the c2 trial", "uV"),
    ("level_noise_lower_uv", "Level 24 at the comparator", "uV"),
    ("level_noise_upper_uv", "Level 72 at the comparator", "uV"),
    ("gate_bandwidth_c1_mhz", "Gate bandwidth at the c1 trial", "MHz"),
    ("gate_noise_c1_uv", "Gate at the c1 trial", "uV"),
    ("gate_noise_c2_uv", "Gate at the c2 trial", "uV"),
    ("tap3_step_c1_mv", "tap3 change per code at c1", "mV"),
    ("tap3_step_c2_mv", "tap3 change per code at c2", "mV"),
    ("input_noise_c1_uv", "Input-referred noise at c1", "uV"),
    ("input_noise_c2_uv", "Input-referred noise at c2", "uV"),
    ("c1_noise_codes", "c1 noise", "codes rms"),
    ("c2_noise_codes", "c2 noise", "codes rms"),
    ("vt_noise_codes", "VT noise", "codes rms"),
    ("vt_noise_mv", "VT noise", "mV rms"),
    ("segment_noise_ratio", "String segment's noise over 4kTR", ""),
)


def progress(text):
    spice_runs.progress(text, "noise")


# Spectra

def integrate(frequency, power):
    """Integral of a power spectral density over its points, by trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise TableError("a spectrum needs matching frequency and power columns of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise TableError("spectrum is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise TableError("spectrum frequencies must be positive and rising")
    if np.any(power < 0):
        raise TableError("spectrum has a negative power density")
    weighted = power * frequency
    return float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(np.log(frequency))))


def settled_power(frequency, power, name):
    """Integrated power, failing when the sweep stops before the spectrum has fallen away."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    total = integrate(frequency, power)
    if total <= 0:
        raise TableError(f"{name}: no noise power")
    top = frequency >= frequency[-1] / 10
    share = integrate(frequency[top], power[top]) / total
    if share > TOP_DECADE_SHARE:
        raise TableError(f"{name}: {share:.1%} of the power lies in the sweep's top decade")
    return total


def same_grid(first, second, name):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-6, atol=0):
        raise TableError(f"{name}: frequency points differ between the runs")


def preamp_noise(frequency, output_density, pin_gain):
    """Input-referred preamp noise over its bandwidth, its low-frequency gain and noise bandwidth."""
    pin_gain = np.asarray(pin_gain, dtype=float)
    gain = float(pin_gain[0])
    if not gain > 0:
        raise TableError(f"preamp gain {gain} is not positive")
    power = settled_power(frequency, np.asarray(output_density, dtype=float) ** 2, "preamp output")
    bandwidth = integrate(frequency, (pin_gain / gain) ** 2)
    return math.sqrt(power) / gain, gain, bandwidth


def pair_noise(frequency, pair_power, transfer, source_gain, pin_gain):
    """The StrongARM pair's noise at the comparator's input, over the preamp's bandwidth.

    The pair's output noise over the transfer from the input source gives its noise at that
    input. Times the preamp's gain from the same source it is the pair's own gate-referred
    noise, which is limited by the preamp's response and divided by its gain.
    """
    transfer = np.asarray(transfer, dtype=float)
    pin_gain = np.asarray(pin_gain, dtype=float)
    if np.any(transfer <= 0):
        raise TableError("the input has no path to the pair's outputs")
    gain = float(pin_gain[0])
    if not gain > 0:
        raise TableError(f"preamp gain {gain} is not positive")
    gate_referred = np.asarray(pair_power, dtype=float) * (np.asarray(source_gain, dtype=float) / transfer) ** 2
    power = settled_power(frequency, gate_referred * (pin_gain / gain) ** 2, "StrongARM pair")
    return math.sqrt(power) / gain


def reset_ktc(capacitance, temperature):
    """rms of kT/C, in volts, for a capacitance in farads at a temperature in C."""
    if not capacitance > 0:
        raise TableError(f"tap3 capacitance {capacitance} is not positive")
    return math.sqrt(BOLTZMANN * (temperature + KELVIN_OFFSET) / capacitance)


# Combination

def crossing_noise(comparator_uv, tap3_uv, level_uv, gate_uv, tap3_step_mv, gate_step_mv):
    """Input-referred noise at one crossing in uV, and the same in codes of the search.

    A gate change moves tap3 as a code does, so the gate's noise reaches the input scaled by
    tap3's change per code over the gate's.
    """
    parts = (comparator_uv, tap3_uv, level_uv, gate_uv)
    if not all(math.isfinite(part) and part >= 0 for part in parts):
        raise ValueError(f"noise parts must be finite and not negative, got {parts}")
    if not (tap3_step_mv > 0 and gate_step_mv > 0):
        raise ValueError(f"tap3 ({tap3_step_mv} mV) and the gate ({gate_step_mv} mV) must rise with the code")
    gate_at_input = gate_uv * tap3_step_mv / gate_step_mv
    total = math.sqrt(comparator_uv ** 2 + tap3_uv ** 2 + level_uv ** 2 + gate_at_input ** 2)
    return total, total / (tap3_step_mv * 1e3)


def vt_noise(c1_codes, c2_codes, a=DEFAULT_A, b=DEFAULT_B, vref=1.2):
    """rms of VT = a*c1 + b*c2 + k0 in VT codes and in mV, c1 and c2 taken as independent."""
    if not all(math.isfinite(value) and value >= 0 for value in (c1_codes, c2_codes)):
        raise ValueError(f"code noise must be finite and not negative, got {c1_codes} and {c2_codes}")
    codes = math.hypot(a * c1_codes, b * c2_codes)
    return codes, codes * vref / VT_CODES * 1e3


def combine(parts, a=DEFAULT_A, b=DEFAULT_B, vref=1.2):
    """Figures of c1, c2 and VT from the parts of one corner."""
    result = {}
    for trial, crossing in TRIALS.items():
        total, codes = crossing_noise(parts[f"comparator_noise_{crossing}_uv"], parts[f"tap3_noise_{trial}_uv"],
                                      parts[f"level_noise_{crossing}_uv"], parts[f"gate_noise_{trial}_uv"],
                                      parts[f"tap3_step_{trial}_mv"], parts[f"gate_step_{trial}_mv"])
        result[f"input_noise_{trial}_uv"] = total
        result[f"{trial}_noise_codes"] = codes
    codes, millivolts = vt_noise(result["c1_noise_codes"], result["c2_noise_codes"], a, b, vref)
    result.update({"vt_map_a": a, "vt_map_b": b, "vt_noise_codes": codes, "vt_noise_mv": millivolts})
    return result


# Result files

def read_raw(path):
    """Names and values of a binary raw file, with v(name) written as name."""
    names, data = spice_runs.read_raw(path)
    return [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names], data


def raw_column(names, data, name):
    if name not in names:
        raise TableError(f"no vector {name}")
    return data[:, names.index(name)]


def generator_totals(names, prefix):
    """Vectors of whole noise generators under prefix, without each generator's parts."""
    present = set(names)
    totals = []
    for name in names:
        if not name.startswith(prefix) or name in OVERALL:
            continue
        bases = [name.rpartition(".")[0]] + [name[:-len(suffix)] for suffix in PART_SUFFIXES
                                             if name.endswith(suffix)]
        if not any(base in present for base in bases):
            totals.append(name)
    return totals


def subcircuit(netlist, name):
    """Lines of one subcircuit of a netlist, continuation lines joined."""
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b", netlist, re.S | re.M | re.I)
    if not match:
        raise TableError(f"netlist has no subcircuit {name}")
    return re.sub(r"\n\+", " ", match.group(0)).splitlines()


def pair_devices(netlist):
    """Instance names of the StrongARM's input pair in the comparator's netlist."""
    found = {}
    for line in subcircuit(netlist, "toltap_comparator"):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, gate, source, _, model = (field.lower() for field in fields[1:6])
        if "pfet" in model and gate in PAIR_GATES and PAIR_SOURCE in (drain, source):
            found.setdefault(gate, []).append(fields[0].lower())
    if sorted(found) != sorted(PAIR_GATES):
        raise TableError(f"comparator netlist has no pair device on {', '.join(set(PAIR_GATES) - set(found))}")
    return [device for devices in found.values() for device in devices]


def spectrum(path, name="onoise_spectrum"):
    table = read_wrdata(path)
    return column(table, "frequency"), column(table, name)


# Parts from the runs

def segment_check(folder, temperature):
    values = read_values(folder / "noise_segment.txt", ["segment_ohm", "segment_density"])
    expected = 4 * BOLTZMANN * (temperature + KELVIN_OFFSET) * values["segment_ohm"]
    ratio = values["segment_density"] ** 2 / expected
    if abs(ratio - 1) > SEGMENT_TOLERANCE:
        raise TableError(f"a string segment makes {ratio:.3g} times 4kTR of noise in .noise, "
                         "so the string's share of the estimate would be wrong")
    return {"segment_ohm": values["segment_ohm"], "segment_noise_ratio": ratio}


def comparator_parts(folder, crossing, pair):
    frequency, output = spectrum(folder / f"comparator_track_{crossing}.txt")
    gain_frequency, pin = spectrum(folder / f"comparator_track_gain_{crossing}.txt", "pin_gain")
    same_grid(frequency, gain_frequency, "comparator track")
    preamp, gain, bandwidth = preamp_noise(frequency, output, pin)

    names, data = read_raw(folder / f"comparator_decide_{crossing}.raw")
    decide_frequency = raw_column(names, data, "frequency")
    generators = [name for name in generator_totals(names, "onoise")
                  if any(f".xdut.{device}." in name for device in pair)]
    if not generators:
        raise TableError(f"comparator_decide_{crossing}.raw has no generator of the pair {pair}")
    pair_power = sum(raw_column(names, data, name) ** 2 for name in generators)
    inoise = raw_column(names, data, "inoise_spectrum")
    if np.any(inoise <= 0):
        raise TableError(f"comparator_decide_{crossing}.raw: input noise is not positive")
    transfer = raw_column(names, data, "onoise_spectrum") / inoise
    held = read_wrdata(folder / f"comparator_decide_gain_{crossing}.txt")
    same_grid(decide_frequency, column(held, "frequency"), "comparator decide")
    pair_part = pair_noise(decide_frequency, pair_power, transfer, column(held, "source_gain"),
                           column(held, "pin_gain"))
    return {
        f"comparator_preamp_noise_{crossing}_uv": preamp * 1e6,
        f"comparator_pair_noise_{crossing}_uv": pair_part * 1e6,
        f"comparator_noise_{crossing}_uv": math.hypot(preamp, pair_part) * 1e6,
        f"comparator_gain_{crossing}": gain,
        f"comparator_bandwidth_{crossing}_mhz": bandwidth / 1e6,
    }, (frequency, (pin / gain) ** 2)


def in_group(name, stem, group):
    return name[len(stem):].startswith(GROUPS[group])


def single_pole_noise(frequency, power):
    """Low-frequency density, -3 dB frequency and the rms that a single pole there would pass.

    The gate's spectrum falls slowly past its pole, because the string and the tree are an RC
    line, so the gate's noise is taken over the noise bandwidth of its dominant pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    low = power[0]
    if not low > 0:
        raise TableError("no noise at the lowest frequency")
    below = np.flatnonzero(power <= low / 2)
    if len(below) == 0 or below[0] == 0:
        raise TableError("the spectrum never falls to half its low-frequency density")
    upper = below[0]
    lower = upper - 1
    # interpolate the half-power point in log-log
    fraction = (math.log(low / 2) - math.log(power[lower])) / (math.log(power[upper]) - math.log(power[lower]))
    corner = math.exp(math.log(frequency[lower]) + fraction * (math.log(frequency[upper]) - math.log(frequency[lower])))
    flat = frequency <= corner / 10
    if np.count_nonzero(flat) < 2 or np.any(np.abs(power[flat] / low - 1) > FLAT_TOLERANCE):
        raise TableError("the spectrum is not flat for a decade below its corner")
    return low, corner, math.sqrt(low * corner * math.pi / 2)


def group_spectra(path, groups, name):
    """Frequency, the output's noise power, and the power of each group of generators."""
    names, data = read_raw(path)
    columns = {vector: number for number, vector in enumerate(names)}
    frequency = raw_column(names, data, "frequency")
    whole = np.zeros(len(frequency))
    powers = {group: np.zeros(len(frequency)) for group in groups}
    for generator in generator_totals(names, "onoise"):
        power = data[:, columns[generator]] ** 2
        whole += power
        for group in groups:
            if in_group(generator, "onoise", group):
                powers[group] += power
    total = raw_column(names, data, "onoise_spectrum") ** 2
    if abs(integrate(frequency, whole) / integrate(frequency, total) - 1) > TOTALS_TOLERANCE:
        raise TableError(f"{name}: the generators' spectra do not add up to the output's")
    return frequency, total, powers


def gate_groups(folder, trial):
    """The gate's noise from the string and the tree over the gate's bandwidth."""
    name = f"gate at the {trial} trial"
    frequency, total, powers = group_spectra(folder / f"gate_spectra_{trial}.raw", ("string", "tree"), name)
    low, corner, rms = single_pole_noise(frequency, total)
    share = (powers["string"][0] + powers["tree"][0]) / low
    if abs(share - 1) > TOTALS_TOLERANCE:
        raise TableError(f"{name}: the string and the tree give {share:.1%} of the low-frequency noise")
    return {
        "string": rms * math.sqrt(powers["string"][0] / low),
        "tree": rms * math.sqrt(powers["tree"][0] / low),
        "total": rms,
        "bandwidth": corner,
        "density": math.sqrt(low),
    }


def group_noise(path, groups, weight, name):
    """rms noise of some blocks' generators at one output, as the preamp passes it."""
    frequency, _, powers = group_spectra(path, groups, name)
    same_grid(frequency, weight[0], name)
    return math.sqrt(settled_power(frequency, sum(powers.values()) * weight[1], name))


def core_parts(folder, trial, weight, temperature):
    crossing = TRIALS[trial]
    values = read_values(folder / "noise_core.txt", [f"{name}_{trial}" for name in CORE_NAMES])

    # gate from the string and the tree
    gate = gate_groups(folder, trial)
    if gate["string"] <= 0:
        raise TableError(f"the string's segments make no noise at the gate at the {trial} trial")

    # tap3 from the attenuator's channels and the reset
    channels = group_noise(folder / f"tap3_spectra_{trial}.raw", ("attenuator",), weight,
                           f"tap3 at the {trial} trial")
    capacitance = values[f"capacitance_{trial}"]
    ktc = reset_ktc(capacitance, temperature)
    kept = abs(values[f"release_kept_{trial}"])
    if kept > 1:
        raise TableError(f"a step of tap3 at release grows {kept:.3g} times by the strobe of the {trial} trial")

    # level from the string, the tree and the mux
    level = group_noise(folder / f"level_spectra_{trial}.raw", ("string", "tree", "mux"), weight,
                        f"level at the {trial} trial")

    return {
        f"gate_{trial}_v": values[f"gate_{trial}"],
        f"gate_step_{trial}_mv": values[f"gate_step_{trial}"] * 1e3,
        f"gate_density_{trial}_nv": gate["density"] * 1e9,
        f"gate_bandwidth_{trial}_mhz": gate["bandwidth"] / 1e6,
        f"gate_string_noise_{trial}_uv": gate["string"] * 1e6,
        f"gate_tree_noise_{trial}_uv": gate["tree"] * 1e6,
        f"gate_noise_{trial}_uv": gate["total"] * 1e6,
        f"tap3_dc_{trial}_mv": values[f"tap3_{trial}"] * 1e3,
        f"tap3_dc_step_{trial}_mv": values[f"tap3_step_{trial}"] * 1e3,
        f"tap3_capacitance_{trial}_pf": capacitance * 1e12,
        f"tap3_channel_noise_{trial}_uv": channels * 1e6,
        f"tap3_reset_ktc_{trial}_uv": ktc * 1e6,
        f"tap3_reset_kept_{trial}": kept,
        f"tap3_reset_strobe_{trial}_uv": ktc * kept * 1e6,
        f"tap3_noise_{trial}_uv": math.hypot(channels, ktc * kept) * 1e6,
        f"level_noise_{crossing}_uv": level * 1e6,
    }


# Runs

def convert(corner, includes):
    """c1, c2 and tap3's change per code at c1, from one transistor conversion."""
    found = conversion_run(corner["folder"], includes, corner["vdd"], corner["vref"], read_map(KNEE_FILE))
    for name in ("tap3_strobe_c1_mv", "tap3_strobe_c1p1_mv"):
        if name not in found:
            raise TableError(f"the conversion gives no {name}, so tap3's change per code at c1 is unknown")
    return {
        "c1_code": int(found["c1"]),
        "c2_code": int(found["c2"]),
        "tap3_step_c1_mv": found["tap3_strobe_c1p1_mv"] - found["tap3_strobe_c1_mv"],
        "tap3_strobe_c1_mv": found["tap3_strobe_c1_mv"],
    }


def estimate(corner, a, b):
    folder = corner["folder"]
    includes, top = corner_includes(corner)
    parts = {}

    # check that a string segment makes noise
    progress("checking a string segment's noise")
    write_deck(ROOT / "benches/noise_segment.sp", folder / "noise_segment.sp", includes[:1])
    spice_runs.run_spice(folder / "noise_segment.sp", folder, "noise")
    parts.update(segment_check(folder, corner["temperature"]))

    # find c1 and c2
    progress("finding c1 and c2 in a conversion")
    parts.update(convert(corner, includes))
    if not 0 <= parts["c1_code"] < 255 or not 0 <= parts["c2_code"] < 255:
        raise TableError(f"c1 {parts['c1_code']} or c2 {parts['c2_code']} has no code above it")

    # comparator
    progress("reading the comparator's noise at both crossings")
    write_deck(ROOT / "benches/noise_comparator.sp", folder / "noise_comparator.sp", includes)
    spice_runs.run_spice(folder / "noise_comparator.sp", folder, "noise")
    pair = pair_devices(corner["netlist"].read_text())
    weights = {}
    for crossing in TRIALS.values():
        found, weights[crossing] = comparator_parts(folder, crossing, pair)
        parts.update(found)

    # gate, tap3 and level at each trial
    progress(f"reading the gate, tap3 and the level at codes {parts['c1_code']} and {parts['c2_code']}")
    (folder / "noise_trials.spice").write_text(
        "".join(f".csparam code_{trial}={parts[f'{trial}_code']}\n" for trial in TRIALS))
    write_deck(ROOT / "benches/noise_core.sp", folder / "noise_core.sp", top)
    spice_runs.run_spice(folder / "noise_core.sp", folder, "noise")
    for trial, crossing in TRIALS.items():
        parts.update(core_parts(folder, trial, weights[crossing], corner["temperature"]))

    # The c2 trial is nearly a DC crossing, so its step per code is the DC one.
    parts["tap3_step_c2_mv"] = parts["tap3_dc_step_c2_mv"]
    parts["vref_v"] = corner["vref"]

    write_parts(folder / "noise_parts.txt", parts)
    parts.update(combine(parts, a, b, corner["vref"]))
    return parts


def write_parts(path, parts):
    Path(path).write_text("".join(f"{name} = {value:.9g}\n" for name, value in parts.items()))


def recombine(path, a, b):
    parts = read_values(path, ["vref_v"])
    parts.update(combine(parts, a, b, parts["vref_v"]))
    return parts


# Record

def read_printed(path):
    """Figures printed by one run of this bench, from signoff's log of the command."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for name, text in re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.M):
        try:
            found[name] = float(text)
        except ValueError:
            raise TableError(f"{path}: {name} has no value ({text!r})") from None
    if "vt_noise_mv" not in found:
        raise TableError(f"{path}: no vt_noise_mv, the run did not finish")
    return found


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise BenchError("git cannot name the commit")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write_record(runs, target):
    """doc/noise.md from the runs of each corner, in the order given."""
    logs = {}
    for folder in runs:
        found = sorted(Path(folder).glob("spec/noise/*/command.log"))
        if len(found) != 1:
            raise TableError(f"{folder}: expected one noise run, found {len(found)}")
        logs[found[0].parent.name] = read_printed(found[0])
    corners = list(logs)
    maps = {(logs[corner]["vt_map_a"], logs[corner]["vt_map_b"]) for corner in corners}
    if len(maps) != 1:
        raise TableError("the runs used different VT maps")
    a, b = maps.pop()
    lines = [
        "# Noise estimate",
        "",
        "ngspice's devices make no noise in a transient, so every decision of a simulated conversion is",
        "deterministic and the datasheet gives no repeatability. This page gives an estimate instead. It",
        "is a small-signal estimate from `.noise` on the extracted blocks, not a measured repeatability,",
        "and it gives the rms noise of c1, c2 and the VT code at each lock corner.",
        "",
        "## Parts",
        "",
        "At each corner the bench runs one conversion to find c1 and c2, and then reads each part of the",
        "noise at the trials of those codes. Every spectrum is integrated from 1 kHz to 10 GHz.",
        "",
        "| Part | Operating point | Integrated over |",
        "|---|---|---|",
        "| Comparator preamp | Strobe low, inputs at the crossing's common mode through 50 kOhm and "
        "20 kOhm without noise | Its own response, divided by its low-frequency gain |",
        "| StrongARM input pair | Strobe high, the pair's outputs held near vss as when a decision starts "
        "| The preamp's response from its inp pin, divided by its gain |",
        "| tap3, attenuator channels | Gate forced at the trial code's DC voltage | The preamp's response |",
        "| tap3, reset kT/C | tap3's capacitance at 100 MHz when the reset is let go | Scaled by the share "
        "of a step at release that is left at the strobe, from a transient at the trial's gate voltage |",
        "| Level | String tap, tree and mux at the trial | The preamp's response |",
        "| Gate | String and tree at the trial code | The noise bandwidth of the gate's dominant pole |",
        "",
        "At the c2 trial tap3 settles well before the strobe, and the transient leaves no part of the reset",
        "step there that it can resolve.",
        "",
        "The parts at tap3 and the level are summed in power at the comparator's input. The gate's part",
        "reaches the input scaled by tap3's change per code over the gate's. The sum at each crossing is",
        "divided by tap3's change per code there, which for c1 is the difference of tap3 at the strobes",
        "of the c1 and c1 + 1 trials of the conversion, and for c2 the DC step, because the c2 trial is",
        f"nearly a DC crossing. For VT = a c1 + b c2 + k0 with a = {a:g} and b = {b:g}, the noise is",
        "sqrt((a sigma_c1)^2 + (b sigma_c2)^2) codes of vref/512.",
        "",
        "## Results",
        "",
        f"The figures come from `make noise` on commit {commit_name()}. Each corner's run is in",
        "build/noise/ under the corner's name.",
        "",
        "| Figure | Unit | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for name, label, unit in DOC_ROWS:
        cells = [format_value(logs[corner].get(name)) for corner in corners]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "Every run checks that one segment of the string, as tools/gen_dac.py writes it, makes 4kTR of",
        "thermal noise in `.noise` with the kit's models that signoff loads, and that the string has a",
        "share of the gate's noise. Loaded through the kit's libs.tech/ngspice library instead, a",
        "res_high_po_2p85 segment made no noise at all, because its resistance there is an expression of",
        "its own voltage.",
        "",
        "## What the estimate leaves out",
        "",
        "The StrongARM is clocked, and `.noise` sees one operating point. The estimate covers its input",
        "pair's thermal and flicker noise at the bias it has as a decision starts. The noise of its",
        "regeneration and of its cross-coupled devices, and the kT/C of its reset nets, are not covered.",
        "tap3's channel noise is read at the DC operating point of the trial's gate voltage, while at the",
        "c1 trial tap3 is still charging at the strobe. The gate's and the level's noise both come from the",
        "string but are added as if independent, which overstates their sum. The reference source and the",
        "logic's output cells are taken as noiseless, and flicker noise below 1 kHz is left out.",
        "",
        "## Running it",
        "",
        "`make noise` runs the bench at the five lock corners one after another and writes this page.",
        "Set NOISE_CORNERS to run fewer corners. To read the VT noise of another map from a finished run,",
        "give its parts file to the script, for example",
        "`python3 -m tools.noise --parts build/noise/tt_027C_1v80/spec/noise/tt_027C_1v80/noise_parts.txt"
        " --a 2 --b 1`.",
        "",
    ]
    Path(target).write_text("\n".join(lines))


def format_value(value):
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.noise", description="Noise estimate of the conversion")
    parser.add_argument("--a", type=float, help="weight of c1 in the VT map, the committed map's if not given")
    parser.add_argument("--b", type=float, help="weight of c2 in the VT map, the committed map's if not given")
    parser.add_argument("--parts", type=Path, help="recombine the parts file of an earlier run, no simulation")
    parser.add_argument("--record", nargs="+", type=Path, metavar="RUN", help="write doc/noise.md from these runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/noise.md")
    options = parser.parse_args(arguments)
    try:
        if options.record:
            write_record(options.record, options.doc)
            progress(f"wrote {options.doc}")
            return 0
        print(ESTIMATE_NOTE, flush=True)
        readout = read_map(KNEE_FILE)
        if options.a is None:
            options.a = readout.c1_weight / SCALE
        if options.b is None:
            options.b = readout.c2_weight / SCALE
        if options.parts:
            result = recombine(options.parts, options.a, options.b)
        else:
            corner = environment()
            result = estimate(corner, options.a, options.b)
    except (BenchError, TableError, FitError, KneeError, ValueError, KeyError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return spice_runs.print_figures(result)


if __name__ == "__main__":
    sys.exit(main())

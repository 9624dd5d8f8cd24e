"""Real-number model of the analog core and its parameter fits."""

import math
import re
from pathlib import Path

import numpy as np

from tools.fitting import MINIMUM_POINTS, FitError, crossing, fit_line
from tools.size_attenuator import UNIT_COUNTS
from tools.wrdata import TableError

CODES = 256
VREF = 1.2
M4_UNITS = float(UNIT_COUNTS[3])
CHAIN_UNITS = tuple(float(count) for count in UNIT_COUNTS[:3])
LOWER_LEVEL = 24
UPPER_LEVEL = 72

# Above this argument ln(1 + exp(z)) equals z to double precision
ASYMPTOTE = 40.0

# Unit-device fit window, in volts of gate about the threshold
UNIT_WINDOW_LOW = -0.1
UNIT_WINDOW_HIGH = 0.45
UNIT_ITERATIONS = 50

# Gate settling fit window, as the fraction of the step still to go
SETTLING_HIGH = 0.5
SETTLING_LOW = 0.01

# Charging fit. The strobe error weighs a hundred times the mean square along the path,
# because the strobe value alone decides the bit.
START_DELAY = 1e-9
STROBE_WEIGHT = 100.0
CAPACITANCE_RANGE = (2e-14, 2e-11)

GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0
SEARCH_POINTS = 61
SEARCH_ITERATIONS = 100
SEARCH_TOLERANCE = 1e-10

# Plain decimal numbers only, as the SystemVerilog model's reader takes them
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
MAXIMUM_STEP = 1e-9

# Full steps stop when less than this much beyond one step is left
STEP_SLACK = 1e-6

SCALAR_NAMES = (
    "vref", "tau_gate", "level24", "level72", "threshold", "slope_factor", "thermal_voltage",
    "specific_current", "s4", "seq", "tap_capacitance", "tap_start", "offset24", "offset72", "step",
)


def design_seq():
    """Equivalent unit count of the triode chain M3 to M1."""
    return 1.0 / sum(1.0 / units for units in CHAIN_UNITS)


def chain_ratio(s4, seq):
    """k of F(x - t3) = k F(x), from the unit counts."""
    return seq / (s4 + seq)


def seq_from_ratio(k, s4):
    """Equivalent chain units that give the fitted k with M4 of s4 units."""
    if not (math.isfinite(k) and 0 < k < 1):
        raise FitError(f"chain ratio {k} must lie between 0 and 1")
    return k * s4 / (1.0 - k)


def default_params():
    """Typical-corner values, the same as the SystemVerilog model's defaults, rounded from the
    model bench at tt_027C_1v80 on the extracted core."""
    return {
        "vref": VREF,
        "tau_gate": 21.9e-9,
        "gate_level": np.arange(CODES) * VREF / CODES,
        "level24": LOWER_LEVEL * VREF / CODES,
        "level72": UPPER_LEVEL * VREF / CODES,
        "threshold": 0.5564,
        "slope_factor": 1.390,
        "thermal_voltage": 0.025865,
        "specific_current": 1.173e-7,
        "s4": M4_UNITS,
        "seq": 4.034,
        "tap_capacitance": 1.16e-12,
        "tap_start": -0.052,
        "offset24": 1.1e-3,
        "offset72": 0.04e-3,
        "step": 0.5e-9,
    }


# Device equations

def current_function(x, slope_factor, thermal_voltage):
    """F(x) = ln^2(1 + exp(x / 2nUT)), the unit device's current over Is."""
    scale = 2.0 * slope_factor * thermal_voltage
    # Take the scalar path through math, which the transient integration calls on every stage
    if np.ndim(x) == 0:
        z = float(x) / scale
        root = z if z > ASYMPTOTE else math.log(1.0 + math.exp(z))
        return root * root
    z = np.asarray(x, dtype=float) / scale
    root = np.where(z > ASYMPTOTE, z, np.log(1.0 + np.exp(np.minimum(z, ASYMPTOTE))))
    return root * root


def inverse_current_function(y, slope_factor, thermal_voltage):
    """x with F(x) = y, for y > 0."""
    y = np.asarray(y, dtype=float)
    if np.any(~np.isfinite(y)) or np.any(y <= 0):
        raise FitError("current function is inverted only for positive values")
    root = np.sqrt(y)
    # ln(exp(u) - 1) written as u + ln(1 - exp(-u)), which neither overflows nor cancels
    z = np.where(root > ASYMPTOTE, root, root + np.log(-np.expm1(-root)))
    return 2.0 * slope_factor * thermal_voltage * z


def dc_tap(gate, k, threshold, slope_factor, thermal_voltage):
    """tap3 in DC, the solution of F(x - t) = k F(x) with x = gate - threshold."""
    x = np.asarray(gate, dtype=float) - threshold
    inner = inverse_current_function(k * current_function(x, slope_factor, thermal_voltage),
                                     slope_factor, thermal_voltage)
    return x - inner


def model_eta(k, device, low, high):
    """Least-squares slope of the DC tap over gate voltages from low to high."""
    if not all(math.isfinite(value) for value in (k, low, high)) or not 0 < k < 1:
        raise FitError(f"eta needs a chain ratio between 0 and 1 and a finite window, got {k}, {low}, {high}")
    gate = np.arange(low, high + 1e-12, 2e-3)
    if len(gate) < MINIMUM_POINTS:
        raise FitError(f"eta window {low:.4f} V to {high:.4f} V is too short")
    tap = dc_tap(gate, k, device["threshold"], device["slope_factor"], device["thermal_voltage"])
    return fit_line(gate, tap)[0]


# Transient equations

def charge_rate(gate, tap, params):
    """dV/dt of tap3 from M4's current less the chain's."""
    n = params["slope_factor"]
    ut = params["thermal_voltage"]
    vt = params["threshold"]
    upper = current_function(gate - tap - vt, n, ut)
    lower = current_function(gate - vt, n, ut)
    current = params["specific_current"] * (params["s4"] * upper - params["seq"] * (lower - upper))
    return current / params["tap_capacitance"]


def settled_gate(start, code, elapsed, params):
    """Gate voltage elapsed seconds after a step to code from start."""
    final = params["gate_level"][code]
    if np.ndim(elapsed) == 0:
        return final + (start - final) * math.exp(-elapsed / params["tau_gate"])
    return final + (start - final) * np.exp(-np.asarray(elapsed, dtype=float) / params["tau_gate"])


def rk4_step(gate_at_step, code, elapsed, tap, width, params):
    """One classical Runge-Kutta step of tap3, the gate taken from its closed form."""
    half = elapsed + width / 2.0
    k1 = charge_rate(settled_gate(gate_at_step, code, elapsed, params), tap, params)
    k2 = charge_rate(settled_gate(gate_at_step, code, half, params), tap + width / 2.0 * k1, params)
    k3 = charge_rate(settled_gate(gate_at_step, code, half, params), tap + width / 2.0 * k2, params)
    k4 = charge_rate(settled_gate(gate_at_step, code, elapsed + width, params), tap + width * k3, params)
    return tap + width / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)


def integrate(gate_at_step, code, start_delay, tap, end_delay, params, trace=None):
    """tap3 at end_delay after the step, from tap at start_delay, on the model's own grid.

    Full steps run from start_delay and the last one is shortened to land on end_delay.
    trace, a list, collects (elapsed, tap3) after every step.
    """
    step = params["step"]
    elapsed = start_delay
    while end_delay - elapsed > step * (1.0 + STEP_SLACK):
        tap = rk4_step(gate_at_step, code, elapsed, tap, step, params)
        elapsed = elapsed + step
        if trace is not None:
            trace.append((elapsed, tap))
    if end_delay > elapsed:
        tap = rk4_step(gate_at_step, code, elapsed, tap, end_delay - elapsed, params)
        if trace is not None:
            trace.append((end_delay, tap))
    return tap


def tap_at(gate_at_step, code, release_delay, strobe_delay, params):
    """tap3 at strobe_delay after a step to code, with tap_rst released release_delay after it."""
    return float(integrate(gate_at_step, code, release_delay, params["tap_start"], strobe_delay, params))


# Fits

def _sweep(x, y, names):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise FitError(f"{names} must be one-dimensional")
    if len(x) != len(y):
        raise FitError(f"{names} have {len(x)} and {len(y)} values")
    if len(x) < MINIMUM_POINTS:
        raise FitError(f"{names} have {len(x)} points, need {MINIMUM_POINTS}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{names} hold a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{names}: the swept variable is not strictly increasing")
    return x, y


def _bracketed_minimum(objective, low, high):
    """Minimum of objective over [low, high]: a grid brackets it, golden sections refine it."""
    grid = np.linspace(low, high, SEARCH_POINTS)
    values = np.array([objective(point) for point in grid])
    if not np.all(np.isfinite(values)):
        raise FitError("objective is not finite over the search range")
    best = int(np.argmin(values))
    if best == 0 or best == len(grid) - 1:
        raise FitError(f"minimum lies at the edge of the search range {low:.4g} to {high:.4g}")

    # shrink the bracket around the grid's best point
    left, right = grid[best - 1], grid[best + 1]
    inner_left = right - GOLDEN * (right - left)
    inner_right = left + GOLDEN * (right - left)
    value_left = objective(inner_left)
    value_right = objective(inner_right)
    for _ in range(SEARCH_ITERATIONS):
        if right - left < SEARCH_TOLERANCE:
            break
        if value_left < value_right:
            right, inner_right, value_right = inner_right, inner_left, value_left
            inner_left = right - GOLDEN * (right - left)
            value_left = objective(inner_left)
        else:
            left, inner_left, value_left = inner_left, inner_right, value_right
            inner_right = left + GOLDEN * (right - left)
            value_right = objective(inner_right)
    return (left + right) / 2.0


def _log_current(gate, threshold, slope_factor, log_specific, thermal_voltage):
    """ln I of the saturated unit device, with its derivatives in VT, n and ln Is."""
    scale = 2.0 * slope_factor * thermal_voltage
    z = (gate - threshold) / scale
    root = np.where(z > ASYMPTOTE, z, np.logaddexp(0.0, np.minimum(z, ASYMPTOTE)))
    sigmoid = 0.5 * (1.0 + np.tanh(z / 2.0))
    value = log_specific + 2.0 * np.log(root)
    common = 2.0 * sigmoid / root
    jacobian = np.column_stack((-common / scale, -common * z / slope_factor, np.ones_like(z)))
    return value, jacobian


def _start_device(gate, current, thermal_voltage):
    """Rough n from the steepest subthreshold slope and VT from sqrt(I) extrapolation."""
    useful = current > current.max() * 1e-6
    slope = np.gradient(np.log(current), gate)
    slope_factor = 1.0 / (thermal_voltage * slope[useful].max())
    root = np.sqrt(current)
    gain = np.gradient(root, gate)
    peak = int(np.argmax(gain))
    threshold = gate[peak] - root[peak] / gain[peak]
    return threshold, slope_factor


def fit_unit_device(gate, current, thermal_voltage):
    """VT, n and Is of one saturated unit device, from its DC gate sweep."""
    gate, current = _sweep(gate, current, "gate and current")
    if not (math.isfinite(thermal_voltage) and thermal_voltage > 0):
        raise FitError(f"thermal voltage {thermal_voltage} must be positive")
    if np.any(current <= 0):
        raise FitError("device current must be positive over the whole sweep")
    threshold, slope_factor = _start_device(gate, current, thermal_voltage)
    if not (math.isfinite(threshold) and math.isfinite(slope_factor) and slope_factor > 0):
        raise FitError("sweep gives no starting point for the device fit")

    # Fit ln I from VT - 0.1 V to VT + 0.45 V, so that every point counts by its relative
    # error. Over the top tap's window M4 runs from just below threshold to 0.2 V above it and
    # the chain up to 0.6 V above it, and this span gave the model's DC tap3 the smallest
    # departure from the transistors' over the window at all three corners (1.0 to 1.8 mV rms,
    # against 0.5 to 10 mV from VT - 0.3 V to VT + 0.35 V, which bends the knee too far at ff).
    log_current = np.log(current)
    log_specific = 0.0
    windows = set()
    for _ in range(UNIT_ITERATIONS):
        inside = (gate >= threshold + UNIT_WINDOW_LOW) & (gate <= threshold + UNIT_WINDOW_HIGH)
        if np.count_nonzero(inside) < MINIMUM_POINTS:
            raise FitError(f"device window about {threshold:.3f} V holds too few points")

        # stop once the window repeats, since it moves in whole sweep steps
        window = (int(np.argmax(inside)), int(np.count_nonzero(inside)))
        if window in windows:
            break
        windows.add(window)
        values, _ = _log_current(gate[inside], threshold, slope_factor, 0.0, thermal_voltage)
        log_specific = float(np.mean(log_current[inside] - values))
        threshold, slope_factor, log_specific = _levenberg_marquardt(
            gate[inside], log_current[inside], (threshold, slope_factor, log_specific), thermal_voltage)
    else:
        raise FitError("device window did not settle")

    if not 0.5 < slope_factor < 5:
        raise FitError(f"slope factor {slope_factor:.3f} is not physical")
    return {
        "threshold": float(threshold),
        "slope_factor": float(slope_factor),
        "specific_current": float(math.exp(log_specific)),
        "thermal_voltage": float(thermal_voltage),
    }


def _levenberg_marquardt(gate, log_current, start, thermal_voltage):
    parameters = np.array(start, dtype=float)

    def residual(point):
        value, jacobian = _log_current(gate, point[0], point[1], point[2], thermal_voltage)
        return log_current - value, jacobian

    error, jacobian = residual(parameters)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(200):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        trial = parameters + np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        if trial[1] <= 0:
            damping *= 10.0
            continue
        trial_error, trial_jacobian = residual(trial)
        trial_cost = float(trial_error @ trial_error)
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-14 * max(cost, 1e-30) or np.max(np.abs(trial - parameters)) < 1e-12
            parameters, error, jacobian, cost = trial, trial_error, trial_jacobian, trial_cost
            damping = max(damping / 10.0, 1e-12)
            if converged:
                break
        else:
            damping *= 10.0
            if damping > 1e12:
                break
    return tuple(float(value) for value in parameters)


def fit_chain_ratio(gate, tap3, device, level):
    """k of the whole chain, from the gate at which a DC sweep of tap3 rises through level.

    The bench gives the upper level, so that the model's DC tap3 crosses it at the
    transistors' gate and c2 agrees, whatever the shape of the transfer away from it.
    """
    gate, tap3 = _sweep(gate, tap3, "gate and tap3")
    if not (math.isfinite(level) and level > 0):
        raise FitError(f"level {level} must be positive")
    threshold = device["threshold"]
    slope_factor = device["slope_factor"]
    thermal_voltage = device["thermal_voltage"]

    # Keep to the rising branch, because below threshold tap3 floats up on leakage
    above = gate >= threshold
    if np.count_nonzero(above) < MINIMUM_POINTS:
        raise FitError("sweep holds too few points above threshold")
    overdrive = crossing(gate[above], tap3[above], level) - threshold
    ratio = current_function(overdrive - level, slope_factor, thermal_voltage) \
        / current_function(overdrive, slope_factor, thermal_voltage)
    if not 0 < ratio < 1:
        raise FitError(f"chain ratio {ratio} is not between 0 and 1")
    return float(ratio)


def fit_gate_settling(time, gate, step_time, start, final):
    """First-order time constant of the gate after one code step from start to final."""
    time, gate = _sweep(time, gate, "time and gate")
    if not all(math.isfinite(value) for value in (step_time, start, final)):
        raise FitError("step time, start and final must be finite")
    if abs(final - start) < 1e-6:
        raise FitError("gate step is too small to fit")

    # Fit ln of the fraction still to go through the step instant, so the closed form needs
    # no delay term, and drop the first half of the step, where the tree slews.
    after = time > step_time
    remaining = (gate[after] - final) / (start - final)
    elapsed = time[after] - step_time

    # end at the first point below the window, before any kick or later step
    below = np.nonzero(remaining < SETTLING_LOW)[0]
    end = below[0] if len(below) else len(remaining)
    inside = (remaining <= SETTLING_HIGH) & (np.arange(len(remaining)) < end)
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise FitError(f"gate settling has {np.count_nonzero(inside)} points between "
                       f"{SETTLING_HIGH} and {SETTLING_LOW} of the step")
    elapsed = elapsed[inside]
    decay = -np.log(remaining[inside])
    rate = float(elapsed @ decay) / float(elapsed @ elapsed)
    if rate <= 0:
        raise FitError("gate does not settle toward its final value")
    return 1.0 / rate


def _trial(trial, number):
    """Checked arrays and times of one charging trial."""
    try:
        time, tap3 = _sweep(trial["time"], trial["tap3"], f"trial {number} time and tap3")
        _, gate = _sweep(time, trial["gate"], f"trial {number} time and gate")
        code = trial["code"]
        step_time = float(trial["step_time"])
        release_time = float(trial["release_time"])
        strobe_time = float(trial["strobe_time"])
    except KeyError as error:
        raise FitError(f"trial {number} has no {error}") from None
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise FitError(f"trial {number} code {code!r} is not a code")
    if not all(math.isfinite(value) for value in (step_time, release_time, strobe_time)):
        raise FitError(f"trial {number} has a time that is not finite")
    # allow the step a picosecond before the waveform, which may start on the step itself
    if not time[0] - 1e-12 <= step_time < release_time < release_time + START_DELAY < strobe_time <= time[-1]:
        raise FitError(f"trial {number} times are out of order or outside the waveform")
    return {
        "time": time, "gate": gate, "tap3": tap3, "code": int(code),
        "step_time": step_time, "release_time": release_time, "strobe_time": strobe_time,
    }


def fit_tap_charging(trials, params):
    """tap3's capacitance and starting value, from top-level transients in the logic's timing."""
    if len(trials) == 0:
        raise FitError("no charging trials")
    checked = [_trial(trial, number) for number, trial in enumerate(trials, start=1)]
    start = float(np.mean([np.interp(trial["release_time"] + START_DELAY, trial["time"], trial["tap3"])
                           for trial in checked]))
    fitted = dict(params, tap_start=start)

    # Drive the model with its own closed-form gate, as it runs in the logic, so that C also
    # takes up the gate's departure from first order (tree slew, M4's kick at release).
    for trial in checked:
        trial["gate_at_step"] = float(np.interp(trial["step_time"], trial["time"], trial["gate"]))
        trial["target"] = float(np.interp(trial["strobe_time"], trial["time"], trial["tap3"]))

    def objective(log_capacitance):
        fitted["tap_capacitance"] = math.exp(log_capacitance)
        total = 0.0
        for trial in checked:
            trace = []
            final = integrate(trial["gate_at_step"], trial["code"], trial["release_time"] - trial["step_time"],
                              start, trial["strobe_time"] - trial["step_time"], fitted, trace)
            elapsed, model = np.array(trace).T
            keep = elapsed >= trial["release_time"] - trial["step_time"] + START_DELAY
            recorded = np.interp(trial["step_time"] + elapsed[keep], trial["time"], trial["tap3"])
            path = float(np.mean((model[keep] - recorded) ** 2))
            total += STROBE_WEIGHT * (final - trial["target"]) ** 2 + path
        return total

    low, high = CAPACITANCE_RANGE
    capacitance = math.exp(_bracketed_minimum(objective, math.log(low), math.log(high)))
    return {"tap_capacitance": capacitance, "tap_start": start}


# Parameter file

def write_params(path, params):
    """Write the model's variables as 'name = value' lines, gate levels as gate_0 to gate_255."""
    levels = np.asarray(params["gate_level"], dtype=float)
    if levels.shape != (CODES,):
        raise TableError(f"gate_level has shape {levels.shape}, expected ({CODES},)")
    lines = [f"{name} = {float(params[name])!r}" for name in SCALAR_NAMES]
    lines += [f"gate_{code} = {float(value)!r}" for code, value in enumerate(levels)]
    values = [float(params[name]) for name in SCALAR_NAMES] + list(levels)
    if not all(math.isfinite(value) for value in values):
        raise TableError("a model variable is not finite")
    if not 0 < params["step"] <= MAXIMUM_STEP:
        raise TableError(f"step {params['step']:g} s is outside 0 to {MAXIMUM_STEP:g} s")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Model variables from a parameter file, failing on an unknown, missing or garbled entry."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    gate_names = {f"gate_{code}": code for code in range(CODES)}
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals:
            raise TableError(f"{path}:{number}: no '=' in {line!r}")
        if name not in SCALAR_NAMES and name not in gate_names:
            raise TableError(f"{path}:{number}: unknown variable {name!r}")
        if name in values:
            raise TableError(f"{path}:{number}: {name} given twice")
        if not NUMBER.fullmatch(text.strip()):
            raise TableError(f"{path}:{number}: {name} has no number ({text.strip()!r})")
        value = float(text)
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {name} is not finite")
        values[name] = value

    missing = [name for name in (*SCALAR_NAMES, *gate_names) if name not in values]
    if missing:
        raise TableError(f"{path}: missing {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    if not 0 < values["step"] <= MAXIMUM_STEP:
        raise TableError(f"{path}: step {values['step']:g} s is outside 0 to {MAXIMUM_STEP:g} s")
    params = {name: values[name] for name in SCALAR_NAMES}
    params["gate_level"] = np.array([values[name] for name in gate_names])
    return params

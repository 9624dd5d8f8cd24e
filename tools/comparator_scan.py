"""Comparator scan in place at the lower crossing."""

import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tools.spice_runs import (EDGE_S, PREAMBLE, ROOT, SLOT_S, STROBE_S, BenchError, progress, pwl, read_raw,
                              run_spice, write_deck, write_probe_top, write_sequence)

# Scan of tap3 less the level, in mV, at the conversion's step and at one ten times finer. The
# finer step costs about three times as much a point, so it takes every other point.
SCAN_MV = {5e-9: np.round(np.arange(-3.0, 3.01, 0.5), 3), 0.5e-9: np.round(np.arange(-3.0, 3.01, 1.0), 3)}
COARSE_S = 5e-9
FINE_S = 0.5e-9
FINE_FACTOR = 10
WINDOW_S = 5e-9

# Forcing of the preceding trial's decision, and the bisections that follow it
FORCE_V = 16e-3
HISTORY_SPAN_MV = 0.5
HISTORY_HALVINGS = 4
WIDE_SPAN_MV = 3.0
WIDE_HALVINGS = 7
TRIP_HALVINGS = 3

# Times inside a trial, from its start: tap less level is read 0.5 ns before the strobe's
# midpoint, as the conversion reads tap3, and the decision 11.5 ns after it.
READ_S = STROBE_S + EDGE_S / 2 - 0.5e-9
DECIDE_S = 262e-9
REPLAY_TOLERANCE_V = 0.1e-3

# Runs of one scan at once after the continuous run, each single-threaded in a folder of its own:
# the coarse and fine scans of both trials, then the c1 trip and the forced trials as each
# trial's coarse scan ends.
SCAN_WORKERS = 4


class ScanError(BenchError):
    pass


def state_at(names, values, time):
    """Every node voltage at one time, by linear interpolation."""
    if names[0] != "time":
        raise ScanError("raw file does not start with time")
    times = values[:, 0]
    if not times[0] - 1e-15 <= time <= times[-1] + 1e-15:
        raise ScanError(f"{time:.4g} s lies outside the run, {times[0]:.4g} to {times[-1]:.4g} s")
    return {name: float(np.interp(time, times, values[:, index]))
            for index, name in enumerate(names) if name.startswith("v(")}


def write_state(path, state):
    """Initial conditions of every node, leaving out the devices' internal nodes."""
    lines = [f".ic {name}={value:.12g}" for name, value in state.items()
             if not re.search(r"#\w+\)$", name)]
    if not any(line.startswith(".ic v(tap3)=") for line in lines):
        raise ScanError("saved state has no tap3")
    Path(path).write_text("* written by the comparator scan\n" + "\n".join(lines) + "\n")


def shift_sources(text, start):
    """Source lines of the sequence, with every piecewise-linear wave begun at start."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^(\S+ \S+ \S+) pwl\((.*)\)$", line)
        if not match:
            if line.startswith("*"):
                lines.append(line)
                continue
            raise ScanError(f"sequence line not understood: {line!r}")
        numbers = [float(number) for number in match.group(2).split()]
        times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
        later = times > start + 1e-15
        points = [(0.0, float(np.interp(start, times, levels)))]
        points += [(time - start, level) for time, level in zip(times[later], levels[later])]
        lines.append(f"{match.group(1)} pwl(" + " ".join(f"{time:.12g} {level:.6g}" for time, level in points)
                     + ")")
    return "\n".join(lines) + "\n"


def parse_points(path, vdd):
    """Points of one scan run: step, probe, tap less level and decision."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip() != "done":
        raise ScanError(f"{path}: run did not finish")
    points = []
    for line in lines[:-1]:
        fields = line.split()
        if len(fields) != 6 or fields[0] != "point":
            raise ScanError(f"{path}: line not understood: {line!r}")
        try:
            step, probe, tap, level, decision = (float(field) for field in fields[1:])
        except ValueError:
            raise ScanError(f"{path}: garbled line {line!r}") from None
        if not all(np.isfinite([step, probe, tap, level, decision])):
            raise ScanError(f"{path}: value that is not finite in {line!r}")
        if 0.2 * vdd < decision < 0.8 * vdd:
            raise ScanError(f"{path}: undecided output {decision:.3f} V at probe {probe * 1e3:.3f} mV")
        points.append({"step": step, "probe": probe, "tap": tap, "level": level,
                       "input_mv": (tap + probe - level) * 1e3, "high": decision > vdd / 2})
    if not points:
        raise ScanError(f"{path}: no points")
    return points


def disorder(decisions):
    """Fewest decisions to change so that they rise once with the input, decisions given in
    the order of the input."""
    decisions = [bool(decision) for decision in decisions]
    return min(sum(decisions[:split]) + sum(not decision for decision in decisions[split:])
               for split in range(len(decisions) + 1))


def trip_point(points):
    """Tap less level at the turn, midway between the highest low decision below the lowest
    high one, in mV."""
    ordered = sorted(points, key=lambda point: point["probe"])
    highs = [index for index, point in enumerate(ordered) if point["high"]]
    if not highs or not any(not point["high"] for point in ordered):
        raise ScanError("points do not decide both ways")
    lows = [index for index in range(highs[0]) if not ordered[index]["high"]]
    if not lows:
        raise ScanError("no low decision below the lowest high one")
    return (ordered[lows[-1]]["input_mv"] + ordered[highs[0]]["input_mv"]) / 2


def trial_disorder(points):
    """Decisions of one trial out of order with the input, over both steps together. A decision
    that only one step makes at some input counts as one out of order, so does a flip at
    either step. The two steps read tap3 a little apart, so the points are ordered by the
    input that each read and not by the probe."""
    steps = {point["step"] for point in points}
    if steps != {COARSE_S, FINE_S}:
        raise ScanError(f"scan ran at steps {sorted(steps)}, expected {COARSE_S} and {FINE_S}")
    ordered = sorted(points, key=lambda point: point["input_mv"])
    return disorder([point["high"] for point in ordered])


def write_window(path, strobes, spacing):
    """A source whose corners hold the step short for a few nanoseconds after each strobe, or
    none when spacing is None."""
    # ngspice lands a step on every corner and starts again at a tenth of the gap to the next
    # one, so corners 0.25 ns apart hold the step near 25 ps, well inside the latch's
    # regeneration time constant of about 0.15 ns.
    if spacing is None:
        Path(path).write_text("* no window on the step\n")
        return
    count = int(round(WINDOW_S / spacing))
    points = [(0.0, 0)]
    for strobe in strobes:
        points += [(strobe + index * spacing, index % 2) for index in range(count + 1)]
    Path(path).write_text("* written by the comparator scan\n"
                          f"Vwindow window 0 {pwl(points)}\nRwindow window 0 1meg\n")


class Runner:
    """Runs the scan's decks in one folder of its own and counts them."""

    def __init__(self, folder, includes, vdd):
        self.folder = Path(folder)
        self.includes = includes
        self.vdd = vdd
        self.runs = 0

    def run(self, template, name, replace):
        deck = self.folder / f"{name}.sp"
        write_deck(ROOT / template, deck, self.includes, replace)
        self.runs += 1
        run_spice(deck, self.folder)

    def save_state(self, name, sources, state, window, force, stop, start=0.0):
        """Run from a saved state, or from the preamble, and return the raw file's contents."""
        raw = f"{name}.raw"
        (self.folder / raw).unlink(missing_ok=True)
        self.run("benches/model_scan_state.sp", name, {
            "$SOURCES": sources, "$STATE": state, "$WINDOW": window, "$FORCE": f"{force:.9g}",
            "$STOP": f"{stop:.12g}", "$FROM": f"{start:.12g}", "$RAW": raw})
        return read_raw(self.folder / raw)

    def points(self, name, sources, state, window, start, probes, step, low=0.0, high=0.0, halvings=0):
        """Decisions at each probe value, then a bisection between low and high at the coarse step."""
        result = self.folder / f"{name}.txt"
        result.unlink(missing_ok=True)
        self.run("benches/model_scan.sp", name, {
            "$SOURCES": sources, "$STATE": state, "$WINDOW": window, "$START": f"{start:.9g}",
            "$PROBES": vector_lines("probes", probes), "$STEPS": vector_lines("steps", [step]),
            "$PROBECOUNT": str(len(probes)), "$STEPCOUNT": "1",
            "$LOW": f"{low:.9g}", "$HIGH": f"{high:.9g}", "$HALVINGS": str(halvings), "$RESULT": result.name})
        return parse_points(result, self.vdd)


def vector_lines(name, values):
    """Control lines that make a vector of the values, one element a line. ngspice reads a list
    such as 0 -1m as a difference, and a vector of one element as a scalar, so the vector
    gets one spare element."""
    lines = [f"let {name} = vector({len(values) + 1})"]
    lines += [f"let {name}[{index}] = {value:.9g}" for index, value in enumerate(values)]
    return "\n".join(lines)


def check_forced(names, values, high, vdd, label):
    """The forced trial decided as it was forced."""
    decision = state_at(names, values, values[-1, 0])["v(cmp)"]
    if (decision > vdd / 2) != high:
        raise ScanError(f"{label}: forcing {'high' if high else 'low'} decided the other way")


def history_trip(runner, label, sources, state, window, start, natural_mv, centre_mv):
    """Trip point at the conversion's step after a forced decision. The bisection starts about
    the trip after the real trial, and is run again from wide checked bounds when every point
    decided one way."""
    low = (centre_mv - HISTORY_SPAN_MV - natural_mv) * 1e-3
    high = (centre_mv + HISTORY_SPAN_MV - natural_mv) * 1e-3
    points = runner.points(label, sources, state, window, start, [], COARSE_S, low, high, HISTORY_HALVINGS)
    if len({point["high"] for point in points}) == 2:
        return trip_point(points)
    progress(f"scan: {label} not bracketed within {HISTORY_SPAN_MV} mV, widening")
    low = (centre_mv - WIDE_SPAN_MV - natural_mv) * 1e-3
    high = (centre_mv + WIDE_SPAN_MV - natural_mv) * 1e-3
    points = runner.points(f"{label}_wide", sources, state, window, start, [low, high], COARSE_S, low, high,
                           WIDE_HALVINGS)
    if points[0]["high"] or not points[1]["high"]:
        raise ScanError(f"{label}: no trip point within {WIDE_SPAN_MV} mV of {centre_mv:.2f} mV")
    return trip_point(points)


def input_at(names, values, time):
    """Tap less level at one time, in mV."""
    state = state_at(names, values, time)
    return (state["v(tap3)"] - state["v(xtop.level)"]) * 1e3, state


def write_files(folder, files):
    """A task's own folder, with the include files that its decks read."""
    folder.mkdir(exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


def scan_trial(runner, label, files, natural_mv, step):
    """Decisions of one trial at one step, over the scan's inputs about the natural one. The
    coarse scan starts with the natural input itself, which replays the continuous run."""
    probes = [(value - natural_mv) * 1e-3 for value in SCAN_MV[step]]
    if step == COARSE_S:
        probes.insert(0, 0.0)
    progress(f"scan: {label} trial, {len(probes)} points at a {step * 1e9:g} ns step")
    return runner.points(f"scan_{label}_{step:.0e}", files["sources"], files["state"], files[step], 0.0, probes,
                         step)


def refine_trip(runner, files, coarse, trip):
    """Trip point of the c1 trial, bisected between the coarse decisions either side of the turn."""
    low = max(point["probe"] for point in coarse if not point["high"] and point["input_mv"] < trip)
    high = min(point["probe"] for point in coarse if point["high"] and point["input_mv"] > trip)
    refined = runner.points("scan_c1_trip", files["sources"], files["state"], files[COARSE_S], 0.0, [], COARSE_S,
                            low, high, TRIP_HALVINGS)
    return trip_point(coarse + refined)


def forced_trip(runner, label, files, high, natural_before_mv, natural_mv, trip):
    """Trip point of a trial after the trial before it was forced high or low, to the same
    input either side."""
    way = "high" if high else "low"
    progress(f"scan: {label} trial after a forced {way} decision")
    force = (1 if high else -1) * FORCE_V - natural_before_mv * 1e-3
    names, values = runner.save_state(f"scan_{label}_after_{way}_state", files["sources_before"],
                                      files["state_before"], files[COARSE_S], force, SLOT_S, SLOT_S - EDGE_S)
    check_forced(names, values, high, runner.vdd, f"{label} before")
    forced_state = f"scan_{label}_after_{way}.spice"
    write_state(runner.folder / forced_state, state_at(names, values, SLOT_S))
    return history_trip(runner, f"scan_{label}_after_{way}", files["sources"], forced_state, files[COARSE_S],
                        force, natural_mv, trip)


def comparator_scan(folder, includes, slots, c1, vdd, window_s=None, workers=SCAN_WORKERS):
    """Decisions of the comparator in place at the c1 and c1 + 1 trials, each after its own
    preceding trial, and their dependence on that trial's decision. window_s, when given, holds
    the coarse step to that spacing for WINDOW_S after each strobe and the fine step to a tenth
    of it. After one continuous run of the search, the runs of each trial start from its saved
    state, and up to workers of them run at once, each in a folder of its own."""
    folder = Path(folder)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = Runner(folder, includes, vdd)
    write_probe_top(folder / "toltap_probe.spice")
    probe_top = (folder / "toltap_probe.spice").read_text()
    write_sequence(folder / "scan_sequence.spice", slots, vdd)
    sequence_text = (folder / "scan_sequence.spice").read_text()
    (folder / "scan_nothing.spice").write_text("* no saved state\n")
    trials = {"c1": slots.index(c1), "c1p1": slots.index(c1 + 1)}
    if min(trials.values()) <= len(PREAMBLE):
        raise ScanError("a scanned trial has no trial of the search before it")
    spacing = {COARSE_S: window_s, FINE_S: None if window_s is None else window_s / FINE_FACTOR}
    windows = {}
    for step, value in spacing.items():
        path = folder / f"scan_window_{step:.0e}.spice"
        write_window(path, [STROBE_S], value)
        windows[step] = path.read_text()
    strobes = [slot * SLOT_S + STROBE_S for slot in range(len(PREAMBLE), len(slots))]
    write_window(folder / "scan_window_prefix.spice", strobes, window_s)

    # run the search continuously to the later trial's decision
    progress("scan: continuous run of the search")
    last = max(trials.values())
    names, values = runner.save_state("scan_prefix", "scan_sequence.spice", "scan_nothing.spice",
                                      "scan_window_prefix.spice", 0.0, last * SLOT_S + DECIDE_S + EDGE_S)

    # the saved states at the start of each trial and of the one before, and the inputs read there
    files, names_of, natural, reference, natural_before = {}, {}, {}, {}, {}
    for label, slot in trials.items():
        start = slot * SLOT_S
        before = start - SLOT_S
        natural[label], reference[label] = input_at(names, values, start + READ_S)
        natural_before[label], _ = input_at(names, values, before + READ_S)
        names_of[label] = {"sources": f"scan_{label}_sources.spice", "state": f"scan_{label}_state.spice",
                           "sources_before": f"scan_{label}_before_sources.spice",
                           "state_before": f"scan_{label}_before_state.spice",
                           COARSE_S: f"scan_window_{COARSE_S:.0e}.spice", FINE_S: f"scan_window_{FINE_S:.0e}.spice"}
        named = names_of[label]
        write_state(folder / named["state"], state_at(names, values, start))
        write_state(folder / named["state_before"], state_at(names, values, before))
        files[label] = {
            "toltap_probe.spice": probe_top,
            named["sources"]: shift_sources(sequence_text, start),
            named["state"]: (folder / named["state"]).read_text(),
            named["sources_before"]: shift_sources(sequence_text, before),
            named["state_before"]: (folder / named["state_before"]).read_text(),
            named[COARSE_S]: windows[COARSE_S],
            named[FINE_S]: windows[FINE_S],
        }
    runners = []

    def task_runner(label, part):
        task = Runner(write_files(folder / f"scan_{label}_{part}", files[label]), includes, vdd)
        runners.append(task)
        return task

    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        scans = {(label, step): pool.submit(scan_trial, task_runner(label, part), label, names_of[label],
                                            natural[label], step)
                 for step, part in ((COARSE_S, "coarse"), (FINE_S, "fine")) for label in trials}
        later = {}
        for label in trials:
            coarse = scans[label, COARSE_S].result()
            trip = trip_point(coarse)
            if label == "c1":
                later[label, "trip"] = pool.submit(refine_trip, task_runner(label, "trip"), names_of[label], coarse,
                                                   trip)
            for high in (True, False):
                way = "high" if high else "low"
                later[label, way] = pool.submit(forced_trip, task_runner(label, f"after_{way}"), label,
                                                names_of[label], high, natural_before[label], natural[label], trip)
        results = {key: future.result() for key, future in {**scans, **later}.items()}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)

    figures = {}
    disorder_count = 0
    history = {}
    table = ["trial step probe_mv input_mv high"]
    for label in trials:
        points = results[label, COARSE_S] + results[label, FINE_S]
        replay = [point for point in points if point["step"] == COARSE_S and point["probe"] == 0.0][0]
        offset_mv = (replay["tap"] - reference[label]["v(tap3)"]) * 1e3
        if abs(offset_mv) > REPLAY_TOLERANCE_V * 1e3:
            raise ScanError(f"{label}: tap3 started from the saved state reads {offset_mv:+.3f} mV off the "
                            "continuous run")
        count = trial_disorder(points)
        disorder_count += count
        figures[f"scan_{label}_disorder"] = count
        figures[f"scan_{label}_trip_mv"] = trip_point(results[label, COARSE_S])
        figures[f"scan_{label}_trip_fine_mv"] = trip_point(results[label, FINE_S])
        figures[f"scan_{label}_replay_mv"] = offset_mv
        table += [f"{label} {point['step']:.3g} {point['probe'] * 1e3:+.4f} {point['input_mv']:+.4f} "
                  f"{int(point['high'])}" for point in points]
        if label == "c1":
            figures["trip_c1_mv"] = results[label, "trip"]
        history[label] = results[label, "high"] - results[label, "low"]
        figures[f"scan_{label}_after_high_mv"] = results[label, "high"]
        figures[f"scan_{label}_after_low_mv"] = results[label, "low"]

    (folder / "scan_points.txt").write_text("\n".join(table) + "\n")
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["scan_disorder"] = disorder_count
    figures["trip_history_mv"] = worst(history.values())
    figures["scan_cpu_s"] = (cpu_after.ru_utime + cpu_after.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime)
    figures["scan_runs"] = runner.runs + sum(task.runs for task in runners)
    return figures


def worst(values):
    """The value furthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise ScanError("no values")
    return max(values, key=abs)

"""Long records on the real-number model."""

import argparse
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from tools import model
from tools.crossings import figures
from tools.model_bench import BenchError, run_logic

CONFIG = "signoff/toltap.toml"
CORNERS = ("tt_027C_1v80", "ss_n40C_1v71", "ff_125C_1v89")
RUNS = Path("build/signoff/toltap/spec/model")
OUTPUT = Path("build/model_records")
DOC = Path("doc")
TITLES = {
    "threshold": ("# VT code against a threshold shift on the model\n\n"
                  "Written by `make model-threshold` (tools/model_records.py) after a whole "
                  "`signoff run signoff/toltap.toml`. Each corner's parameters are those that the model "
                  "bench of that run fitted on the extracted core at that corner, and only the model's "
                  "threshold is moved. An ideal sensor moves its VT code by the shift in "
                  "codes of 2.34375 mV.\n"),
    "crossing": ("# Lower crossing moved across one code at ff\n\n"
                 "Written by `make model-crossing` (tools/model_records.py). The model bench runs at "
                 "ff_125C_1v89 on the extracted core with vref stepped by 2.2 mV, which moves the "
                 "lower crossing by about 0.1 code a step, and each run fits the model and converts on "
                 "the transistors.\n"),
}
LSB_V = 1.2 / 512
SHIFTS_MV = np.arange(-60, 61, 10)

# The lower crossing at ff moves by about one code for 22 mV of vref, since the gate of each
# code and both levels scale with it, so 2.2 mV steps move it by about 0.1 code.
CROSSING_CORNER = "ff_125C_1v89"
VREF_STEP_V = 2.2e-3
VREF_STEPS = 11
AGREEMENT_CODES = 2


def threshold_sweep(runs, corner):
    """VT code of the model against a shift of its threshold, other parameters as fitted."""
    source = runs / corner / "model_params.txt"
    params = model.read_params(source)
    folder = OUTPUT / f"threshold.{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for shift in SHIFTS_MV:
        shifted = dict(params, threshold=params["threshold"] + shift * 1e-3)
        path = folder / f"params_{shift:+d}.txt"
        model.write_params(path, shifted)
        result = run_logic(folder, path.resolve())
        rows.append((int(shift), result["c1"], result["c2"], result["vt_code"]))
        print(f"{corner} shift {shift:+d} mV: c1 {result['c1']} c2 {result['c2']} "
              f"vt_code {result['vt_code']}", flush=True)
    return source, rows


def threshold_table(source, corner, rows):
    """Markdown table of one corner's sweep, each code move against the shift in codes."""
    base = dict((shift, code) for shift, _, _, code in rows)[0]
    lines = [f"### {corner}", "", f"Parameters from {source}.", "",
             "| Threshold shift | c1 | c2 | VT code | Code move | Shift in codes | Difference |",
             "|---|---|---|---|---|---|---|"]
    for shift, c1, c2, code in rows:
        ideal = shift * 1e-3 / LSB_V
        lines.append(f"| {shift:+d} mV | {c1} | {c2} | {code} | {code - base:+d} | {ideal:+.1f} | "
                     f"{code - base - ideal:+.1f} |")
    return lines + [""]


def vref_values():
    middle = (VREF_STEPS - 1) / 2
    return [1.2 + (step - middle) * VREF_STEP_V for step in range(VREF_STEPS)]


def crossing_steps(jobs=None):
    """Model bench at ff with vref stepped, so the lower crossing moves across one code."""
    values = ",".join(f"{value:.5f}" for value in vref_values())
    words = ["signoff", "sim", CONFIG, "model", "--corner", CROSSING_CORNER, "--samples", "0",
             "--at", f"vref={values}"] + (["-j", str(jobs)] if jobs else [])
    print(f"running {shlex.join(words)}", flush=True)
    start = time.monotonic()
    process = subprocess.run(words, capture_output=True, text=True)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "crossing.log").write_text(process.stdout + process.stderr)
    print(f"finished in {time.monotonic() - start:.0f} s", flush=True)
    return shlex.join(words), parse_crossing(process.stdout, VREF_STEPS)


def parse_crossing(text, count):
    """(vref, figures) of every model line that signoff printed, in order of vref."""
    results = []
    for line in re.findall(r"^model [^:\n]+: .*$", text, re.M):
        values = figures("model", line)
        setting = re.search(r"vref=([0-9.]+)", line.split(":")[0])
        names = ("vt_code_error", "model_c1", "transistor_c1", "model_vt_code", "transistor_vt_code")
        if values is None or setting is None or any(name not in values for name in names):
            raise BenchError(f"unreadable result line {line!r}")
        if any(not isinstance(values[name], float) for name in names):
            raise BenchError(f"a figure of {line!r} is not a number")
        results.append((float(setting.group(1)), values))
    if len(results) != count:
        raise BenchError(f"{len(results)} of {count} runs gave figures")
    return sorted(results, key=lambda item: item[0])


def crossing_table(command, results):
    lines = ["| vref | Transistor c1 | Model c1 | Transistor VT code | Model VT code | Difference |",
             "|---|---|---|---|---|---|"]
    misses = 0
    c1_differs = 0
    for vref, values in results:
        error = values["vt_code_error"]
        misses += abs(error) > AGREEMENT_CODES
        c1_differs += values["model_c1"] != values["transistor_c1"]
        lines.append(f"| {vref:.5f} V | {values['transistor_c1']:.0f} | {values['model_c1']:.0f} | "
                     f"{values['transistor_vt_code']:.0f} | {values['model_vt_code']:.0f} | {error:+.0f} |")
    summary = (f"Command: `{command}`. {len(results)} runs, {misses} outside ±{AGREEMENT_CODES} codes, "
               f"{c1_differs} with c1 differing between the model and the transistors.")
    return [summary, ""] + lines + [""], misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("threshold", "crossing"))
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="folder of the model bench's runs, one subfolder a corner")
    parser.add_argument("--jobs", type=int, help="cores for the crossing record's runs")
    args = parser.parse_args(argv)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    try:
        if args.record == "threshold":
            lines = []
            for corner in CORNERS:
                source, rows = threshold_sweep(args.runs, corner)
                lines += threshold_table(source, corner, rows)
            misses = 0
        else:
            command, results = crossing_steps(args.jobs)
            lines, misses = crossing_table(command, results)
    except (BenchError, ValueError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    path = DOC / f"model_{args.record}.md"
    path.write_text(TITLES[args.record] + "\n" + "\n".join(lines))
    print("\n".join(lines))
    print(f"wrote {path}")
    if args.record == "crossing":
        print(f"{misses} runs outside the agreement row")
    return 0


if __name__ == "__main__":
    sys.exit(main())

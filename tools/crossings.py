"""Crossing runs."""

import argparse
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "tools/crossings.toml"
OUTPUT = Path("build/crossings")

# Case label, corner and the supply or temperature moved off it
CASES = (
    ("ss, -40 C, 1.71 V", "ss_n40C_1v71", None),
    ("ss, -40 C, 1.89 V", "ss_n40C_1v71", "vdd=1.89"),
    ("ff, 125 C, 1.71 V", "ff_125C_1v89", "vdd=1.71"),
    ("ss, low res and cap", "ss_n40C_1v71_rclow", None),
    ("ff, high res and cap", "ff_125C_1v89_rchigh", None),
)

# Shortest bench of each block and the rows it answers to, as figure, min, max
ROWS = {
    "comparator": (("delay_ns", None, 20.0),),
    "dac_path": (("path_kohm", None, 60.0),),
    "linearity": (("eta_top", 0.70, 0.75), ("headroom_codes", 5.0, None),
                  ("nonlinearity_pct", None, 1.0)),
    "settling": (("settle_error_mv", None, 1.0),),
}


def command(bench, corner, at, schematic=False):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if at:
        words += ["--at", at]
    if schematic:
        words.append("--schematic")
    return words


def figures(bench, text):
    """Figures of the bench's result line, or None when it printed none."""
    match = re.search(rf"^{re.escape(bench)} [^:\n]+: (.*)$", text, re.M)
    if not match:
        return None
    values = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            values[name.strip()] = value.strip()
    return values


def judge(bench, values):
    """Met or missed for each row of the bench."""
    verdicts = []
    for name, low, high in ROWS[bench]:
        value = values.get(name) if values else None
        if not isinstance(value, float):
            verdicts.append((name, None, "no figure"))
            continue
        met = (low is None or value >= low) and (high is None or value <= high)
        verdicts.append((name, value, "met" if met else "missed"))
    return verdicts


def run_bench(bench, cases, folder, schematic):
    """Run one bench at every case in turn, since each bench has one run folder."""
    results = []
    for label, corner, at in cases:
        words = command(bench, corner, at, schematic)
        print(f"running {bench} at {label}: {shlex.join(words)}", flush=True)
        start = time.monotonic()
        process = subprocess.run(words, capture_output=True, text=True)
        seconds = time.monotonic() - start
        text = process.stdout + process.stderr
        name = f"{bench}.{corner}{'.' + at.replace('=', '') if at else ''}.log"
        (folder / name).write_text(text)
        values = figures(bench, text)
        verdicts = judge(bench, values)
        summary = ", ".join(f"{row} {state}" for row, _, state in verdicts)
        print(f"finished {bench} at {label} in {seconds:.0f} s: {summary}", flush=True)
        results.append({"bench": bench, "case": label, "command": shlex.join(words),
                        "text": text, "values": values, "verdicts": verdicts,
                        "status": process.returncode, "seconds": seconds})
    return results


def line_of(result):
    match = re.search(rf"^{re.escape(result['bench'])} [^:\n]+: .*$", result["text"], re.M)
    if match:
        return match.group(0)
    tail = [line for line in result["text"].splitlines() if line.strip()][-3:]
    return "no figures, exit status {}: {}".format(result["status"], " | ".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=sorted(ROWS),
                        help="run only this bench (repeatable)")
    parser.add_argument("--case", action="append", type=int, choices=range(1, len(CASES) + 1),
                        help="run only this case, counted from 1 (repeatable)")
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematics of drawn blocks too")
    args = parser.parse_args(argv)

    benches = args.bench or list(ROWS)
    cases = [CASES[number - 1] for number in args.case] if args.case else list(CASES)
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # run the benches, one lane each
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        lanes = list(pool.map(lambda bench: run_bench(bench, cases, OUTPUT, args.schematic),
                              benches))
    results = [result for lane in lanes for result in lane]

    # write the printed lines and the verdicts
    lines = []
    for result in results:
        lines.append(f"$ {result['command']}")
        lines.append(line_of(result))
        for row, value, state in result["verdicts"]:
            shown = "" if value is None else f" {value:.4g}"
            lines.append(f"  {row}{shown}: {state}")
        lines.append("")
    (OUTPUT / "results.txt").write_text("\n".join(lines))
    print("\n".join(lines))
    print(f"wrote {OUTPUT / 'results.txt'}")

    broken = [result for result in results if result["values"] is None]
    missed = [result for result in results
              if any(state == "missed" for _, _, state in result["verdicts"])]
    print(f"{len(results)} runs, {len(broken)} without figures, {len(missed)} with a missed row")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

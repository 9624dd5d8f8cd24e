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

# Shortest bench of each block
BENCHES = ("comparator", "dac_path", "linearity", "settling")

# Case label, corner, the supply or temperature moved off it, and the benches that run there
CASES = (
    ("ss, -40 C, 1.71 V", "ss_n40C_1v71", None, BENCHES),
    ("ss, -40 C, 1.89 V", "ss_n40C_1v71", "vdd=1.89", BENCHES),
    ("ff, 125 C, 1.71 V", "ff_125C_1v89", "vdd=1.71", BENCHES),
    ("ss, low res and cap", "ss_n40C_1v71_rclow", None, BENCHES),
    ("ff, high res and cap", "ff_125C_1v89_rchigh", None, BENCHES),
    # Slow transistors hot with slow passives, where the gate recovers slowest from M4's kick
    ("ss, 125 C, 1.71 V, high res and cap", "ss_n40C_1v71", "temp=125", ("settling",)),
    # Typical transistors hot, and slow ones hot at the high supply, which no lock corner holds
    ("tt, 125 C, 1.71 V", "tt_125C_1v71", None, ("settling",)),
    ("ss, 125 C, 1.89 V, high res and cap", "ss_125C_1v89_rchigh", None, ("settling",)),
)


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


def verdicts(text):
    """signoff's own row lines, as (row, verdict) pairs."""
    return re.findall(r"^row (\S+), (.*)$", text, re.M)


def run_bench(bench, cases, folder, schematic):
    """Run one bench at every case in turn, since each bench has one run folder."""
    results = []
    for label, corner, at, benches in cases:
        if bench not in benches:
            continue
        words = command(bench, corner, at, schematic)
        print(f"running {bench} at {label}: {shlex.join(words)}", flush=True)
        start = time.monotonic()
        process = subprocess.run(words, capture_output=True, text=True)
        seconds = time.monotonic() - start
        text = process.stdout + process.stderr
        name = f"{bench}.{corner}{'.' + at.replace('=', '') if at else ''}.log"
        (folder / name).write_text(text)
        values = figures(bench, text)
        rows = verdicts(text)
        summary = ", ".join(f"{row} {state.split(':')[0]}" for row, state in rows) or "no row judged"
        print(f"finished {bench} at {label} in {seconds:.0f} s: {summary}", flush=True)
        results.append({"bench": bench, "case": label, "command": shlex.join(words),
                        "text": text, "values": values, "verdicts": rows,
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
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run only this bench (repeatable)")
    parser.add_argument("--case", action="append", type=int, choices=range(1, len(CASES) + 1),
                        help="run only this case, counted from 1 (repeatable)")
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematics of drawn blocks too")
    args = parser.parse_args(argv)

    benches = args.bench or list(BENCHES)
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
        for row, state in result["verdicts"]:
            lines.append(f"  {row}: {state}")
        lines.append("")
    (OUTPUT / "results.txt").write_text("\n".join(lines))
    print("\n".join(lines))
    print(f"wrote {OUTPUT / 'results.txt'}")

    broken = [result for result in results if result["values"] is None]
    missed = [result for result in results
              if any(not state.startswith("met") for _, state in result["verdicts"])]
    print(f"{len(results)} runs, {len(broken)} without figures, {len(missed)} with a row not met")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

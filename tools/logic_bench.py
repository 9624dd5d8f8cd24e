"""Logic bench and reset test of the sequencer around the real-number model."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = [RTL / "toltap_sar.sv", RTL / "toltap_model.sv"]
BENCHES = {"logic_bench": ROOT / "benches/logic_bench.sv", "logic_reset": ROOT / "benches/logic_reset.sv"}
COMPILE_LIMIT_S = 60
RUN_LIMIT_S = 300

LOGIC_PREFIX = "logic bench:"
RESET_PREFIX = "reset test:"
LOGIC_SUMMARY = re.compile(r"^logic bench: (\d+) calibrations, (\d+) failures$")
RESET_SUMMARY = re.compile(r"^reset test: (\d+) unknown after reset, (\d+) unknown after calibration$")


class BenchError(RuntimeError):
    pass


def summary_line(text, prefix, pattern):
    """The groups of the one summary line that starts with prefix."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{prefix}' summary line, found {len(lines)}")
    found = pattern.match(lines[0])
    if not found:
        raise BenchError(f"garbled summary line {lines[0]!r}")
    return [int(group) for group in found.groups()]


def parse_logic(text):
    """(calibrations, failures) of the logic bench, checked against its FAIL lines."""
    calibrations, failures = summary_line(text, LOGIC_PREFIX, LOGIC_SUMMARY)
    if calibrations == 0:
        raise BenchError("the logic bench ran no calibration")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise BenchError(f"summary counts {failures} failures, the log lists {listed}")
    if failures > calibrations:
        raise BenchError(f"{failures} failures in {calibrations} calibrations")
    return calibrations, failures


def parse_reset(text):
    """Unknown output bits of the reset test, after reset and after its calibration."""
    after_reset, after_calibration = summary_line(text, RESET_PREFIX, RESET_SUMMARY)
    return after_reset + after_calibration


def check_output(name, text):
    """Fail on a fatal or error message, even when vvp exits with code 0."""
    if re.search(r"^(FATAL|ERROR)\b", text, re.MULTILINE):
        raise BenchError(f"{name} stopped on an error")


def run(name, folder):
    """Compile and run one testbench in folder, returning its output."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    sources = [*SOURCES, BENCHES[name]]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"{path}: no such file")

    # compile
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(RTL), "-o", str(image), *map(str, sources)]
    print(f"{name}: compiling", file=sys.stderr)
    try:
        build = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: iverilog took over {COMPILE_LIMIT_S} s") from None
    if build.stderr:
        print(build.stderr, end="", file=sys.stderr)
    if build.returncode != 0:
        raise BenchError(f"{name}: iverilog failed with code {build.returncode}")

    # run
    print(f"{name}: running", file=sys.stderr)
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                timeout=RUN_LIMIT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: vvp took over {RUN_LIMIT_S} s") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    print(text, end="", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp failed with code {result.returncode}")
    check_output(name, text)
    return text


def measure(folder):
    """The figures of both testbenches run in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    calibrations, failures = parse_logic(run("logic_bench", folder))
    unknown = parse_reset(run("logic_reset", folder))
    return {"failures": failures, "unknown_outputs": unknown, "calibrations": calibrations}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("give --folder or set SIGNOFF_DIR")
        figures = measure(Path(folder).resolve())
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

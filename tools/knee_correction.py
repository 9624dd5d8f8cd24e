"""Knee correction of the VT code from recorded conversion errors."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

KNEE_FILE = Path("rtl/toltap_knee.svh")
RECORD_FILE = Path("doc/knee_record.csv")
LSB_MV = 1.2 / 512 * 1e3
CODE_MAX = 1023
DEFINE = re.compile(r"^`define TOLTAP_KNEE_CODES (-?\d+)\s*$", re.MULTILINE)
FIGURE = re.compile(r"^two_point_vt_error_mv = (\S+)$", re.MULTILINE)


class KneeError(ValueError):
    pass


def clamp_code(code):
    """The logic's result register, clamped at 0 and at its full scale."""
    return min(max(code, 0), CODE_MAX)


def read_knee(path=KNEE_FILE):
    """The knee correction in VT codes, from the logic's include file."""
    path = Path(path)
    if not path.is_file():
        raise KneeError(f"{path}: no such file")
    found = DEFINE.findall(path.read_text())
    if len(found) != 1:
        raise KneeError(f"{path}: expected one TOLTAP_KNEE_CODES define, found {len(found)}")
    return int(found[0])


def knee_from_errors(errors_mv):
    """Codes that move the midpoint of the smallest and largest two-point error to zero."""
    if len(errors_mv) < 2:
        raise KneeError(f"{len(errors_mv)} recorded errors, need at least two")
    if not all(math.isfinite(error) for error in errors_mv):
        raise KneeError("a recorded error is not finite")
    middle = (min(errors_mv) + max(errors_mv)) / 2
    return -round(middle / LSB_MV)


def collect(run_folder):
    """(corner, sample, error) from every conversion post log below a signoff run folder."""
    rows = []
    for log in sorted(Path(run_folder).rglob("post.log")):
        parts = log.relative_to(run_folder).parts
        if "conversion" not in parts:
            continue
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise KneeError(f"{log}: no two_point_vt_error_mv")
        corner, _, sample = parts[parts.index("conversion") + 1].partition("_sample_")
        rows.append((corner, sample or "nominal", float(found[0])))
    if not rows:
        raise KneeError(f"{run_folder}: no conversion post logs")
    return rows


def write_record(rows, run, path=RECORD_FILE):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {run}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "sample", "two_point_vt_error_mv"])
        writer.writerows(rows)


def read_record(path=RECORD_FILE):
    """The run's description and its recorded errors."""
    path = Path(path)
    if not path.is_file():
        raise KneeError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise KneeError(f"{path}: first line must name the run")
    rows = list(csv.DictReader(lines[1:]))
    try:
        errors = [float(row["two_point_vt_error_mv"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise KneeError(f"{path}: {error}") from None
    return lines[0][2:], errors


def write_knee(knee, run, errors, path=KNEE_FILE):
    path.write_text(
        "// Toltap knee correction, written by tools/knee_correction.py from doc/knee_record.csv\n"
        f"// Run: {run}\n"
        f"// Two-point VT error {min(errors):.1f} to {max(errors):.1f} mV over {len(errors)} conversions\n"
        f"`define TOLTAP_KNEE_CODES {knee}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="FOLDER", help="signoff run folder to record first")
    parser.add_argument("--run", help="description of that run, with --collect")
    arguments = parser.parse_args()

    try:
        if arguments.collect:
            if not arguments.run:
                raise KneeError("--collect needs --run")
            rows = collect(Path(arguments.collect))
            write_record(rows, arguments.run)
            print(f"recorded {len(rows)} conversions in {RECORD_FILE}")
        run, errors = read_record()
        knee = knee_from_errors(errors)
        write_knee(knee, run, errors)
    except (KneeError, OSError) as error:
        print(f"knee_correction: {error}", file=sys.stderr)
        return 1
    print(f"knee {knee} codes ({knee * LSB_MV:.1f} mV) from {len(errors)} errors, "
          f"{min(errors):.1f} to {max(errors):.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""VT error at recorded points of the operating box."""

import argparse
import sys
from pathlib import Path

import numpy as np

from tools.knee_correction import (FIELDS, KNEE_FILE, KneeError, Readout, collect, map_errors_mv, read_map,
                                   read_record, write_record)

STATUS_FIELDS = FIELDS + ["status"]


def collect_points(run_folder):
    """Every conversion below a signoff run folder, a failed one kept with its status."""
    return collect(run_folder, keep_failed=True)


def write_points(rows, run, path):
    write_record(rows, run, path, STATUS_FIELDS)


def read_points(path):
    return read_record(path, STATUS_FIELDS)


def errors_under(readout, rows):
    """VT error of every converted row under a readout map, in mV."""
    done = [row for row in rows if row["status"] == "ok"]
    return done, map_errors_mv(readout, [row["c1"] for row in done], [row["c2"] for row in done],
                               [row["vt_line_v"] for row in done])


def by_corner(readout, rows):
    """Nominal error and the samples' range at each corner, in mV."""
    done, errors = errors_under(readout, rows)
    corners = {}
    for row, error in zip(done, errors):
        entry = corners.setdefault(row["corner"], {"nominal": None, "samples": []})
        if row["sample"] == "nominal":
            entry["nominal"] = error
        else:
            entry["samples"].append(error)
    lines = []
    for corner, entry in corners.items():
        nominal = "no nominal run" if entry["nominal"] is None else f"{entry['nominal']:+.1f} mV"
        samples = (f", {len(entry['samples'])} samples {min(entry['samples']):+.1f} to {max(entry['samples']):+.1f} mV"
                   if entry["samples"] else "")
        lines.append(f"{corner}: {nominal}{samples}")
    return lines


def summary(readout, rows):
    done, errors = errors_under(readout, rows)
    lines = [f"{row['corner']} {row['sample']}: c1 {row['c1']:.0f}, c2 {row['c2']:.0f}, "
             f"error {error:+.1f} mV" for row, error in zip(done, errors)]
    failed = [f"{row['corner']} {row['sample']}: failed" for row in rows if row["status"] != "ok"]
    if len(errors):
        worst = int(np.argmax(np.abs(errors)))
        lines.append(f"worst {errors[worst]:+.1f} mV at {done[worst]['corner']} {done[worst]['sample']}, "
                     f"range {errors.min():+.1f} to {errors.max():+.1f} mV under {readout}")
    return lines + failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="FOLDER", help="signoff run folder to record first")
    parser.add_argument("--run", help="description of that run, with --collect")
    parser.add_argument("--record", required=True, help="CSV record of the points")
    parser.add_argument("--map", type=int, nargs=3, metavar=("C1", "C2", "OFFSET"),
                        help="judge under this map, in 1/256 of a code, in place of the committed one")
    arguments = parser.parse_args()
    try:
        if arguments.collect:
            if not arguments.run:
                raise KneeError("--collect needs --run")
            write_points(collect_points(Path(arguments.collect)), arguments.run, arguments.record)
        run, rows = read_points(arguments.record)
        readout = Readout(*arguments.map) if arguments.map else read_map(KNEE_FILE)
    except (KneeError, OSError) as error:
        print(f"box_points: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.record}: {run}")
    print("\n".join(summary(readout, rows) + by_corner(readout, rows)))
    return 0 if all(row["status"] == "ok" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

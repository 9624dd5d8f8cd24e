"""Readout map of the VT code from recorded conversions."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

KNEE_FILE = Path("rtl/toltap_knee.svh")
RECORD_FILE = Path("doc/knee_record.csv")
VREF = 1.2
LSB_MV = VREF / 512 * 1e3
CODE_MAX = 1023

# The map's weights are integers over 2**SHIFT, and the logic rounds half up before it clamps.
SHIFT = 8
SCALE = 1 << SHIFT
NAMES = ("TOLTAP_MAP_C1", "TOLTAP_MAP_C2", "TOLTAP_MAP_OFFSET")
WEIGHT_C2_LIMIT = 2.0

# A fitted map is kept only if its worst error at the own points lies within this of its worst at
# the five corners.
OWN_POINTS_MARGIN_MV = 5.0

# Corners whose nominal runs set a fitted map
FIT_CORNERS = ("tt_027C_1v80", "ss_n40C_1v71", "ff_125C_1v89", "fs_125C_1v89", "ff_n40C_1v71")
FIELDS = ["corner", "sample", "c1", "c2", "vt_line_v", "two_point_vt_error_mv"]
TEXT_FIELDS = ("corner", "sample", "status")
FIGURE = re.compile(r"^(c1|c2|vt_line_v|two_point_vt_error_mv) = (\S+)$", re.MULTILINE)


class KneeError(ValueError):
    pass


class Readout:
    """VT code = (c1_weight * c1 + c2_weight * c2 + offset) / 2**SHIFT, rounded and clamped."""

    def __init__(self, c1_weight, c2_weight, offset):
        self.c1_weight, self.c2_weight, self.offset = int(c1_weight), int(c2_weight), int(offset)

    @classmethod
    def knee(cls, codes):
        """The plain two-point code, 3 c1 - c2 + 1, plus a knee correction in codes."""
        return cls(3 * SCALE, -SCALE, (1 + codes) * SCALE)

    def code(self, c1, c2):
        total = self.c1_weight * c1 + self.c2_weight * c2 + self.offset + SCALE // 2
        return clamp_code(total >> SHIFT)

    def exact(self, c1, c2):
        """The map before rounding, in codes."""
        return (self.c1_weight * np.asarray(c1) + self.c2_weight * np.asarray(c2) + self.offset) / SCALE

    def knee_codes(self):
        """Codes added to the plain two-point code at the weights 3 and -1, or None."""
        if (self.c1_weight, self.c2_weight) != (3 * SCALE, -SCALE) or self.offset % SCALE:
            return None
        return self.offset // SCALE - 1

    def __eq__(self, other):
        return (self.c1_weight, self.c2_weight, self.offset) == (other.c1_weight, other.c2_weight, other.offset)

    def __repr__(self):
        return (f"Readout({self.c1_weight / SCALE:.4f} c1 {self.c2_weight / SCALE:+.4f} c2 "
                f"{self.offset / SCALE:+.3f})")


def clamp_code(code):
    """The logic's result register, clamped at 0 and at its full scale."""
    return min(max(code, 0), CODE_MAX)


def read_map(path=KNEE_FILE):
    """The readout map, from the logic's include file."""
    path = Path(path)
    if not path.is_file():
        raise KneeError(f"{path}: no such file")
    text = path.read_text()
    values = []
    for name in NAMES:
        found = re.findall(rf"^`define {name} (-?\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or len(re.findall(rf"^`define {name}\b", text, re.MULTILINE)) != 1:
            raise KneeError(f"{path}: expected one {name} define with an integer")
        values.append(int(found[0]))
    return Readout(*values)


def knee_from_errors(errors_mv):
    """Codes that move the midpoint of the smallest and largest two-point error to zero."""
    if len(errors_mv) < 2:
        raise KneeError(f"{len(errors_mv)} recorded errors, need at least two")
    if not all(math.isfinite(error) for error in errors_mv):
        raise KneeError("a recorded error is not finite")
    middle = (min(errors_mv) + max(errors_mv)) / 2
    return -round(middle / LSB_MV)


def fit_map(c1, c2, line_v, c2_limit=WEIGHT_C2_LIMIT):
    """Weights and offset on the grid of the logic whose largest error against the line's
    intercept is least, with the weight on c2 within c2_limit."""
    c1, c2 = np.asarray(c1, dtype=float), np.asarray(c2, dtype=float)
    target = np.asarray(line_v, dtype=float) * 1e3 / LSB_MV
    if not (len(c1) == len(c2) == len(target)) or len(c1) < 4:
        raise KneeError(f"{len(c1)} conversions, need at least four to fit three coefficients")
    if not np.all(np.isfinite(np.concatenate([c1, c2, target]))):
        raise KneeError("a recorded conversion is not finite")

    # Search coarse, then fine around the best, with the offset at the midpoint each time.
    def search(c1_weights, c2_weights):
        a = c1_weights[:, None, None]
        b = c2_weights[None, :, None]
        residual = target - a * c1 - b * c2
        spread = residual.max(axis=2) - residual.min(axis=2)
        index = np.unravel_index(np.argmin(spread), spread.shape)
        middle = (residual.max(axis=2) + residual.min(axis=2))[index] / 2
        return c1_weights[index[0]], c2_weights[index[1]], middle

    limit = int(c2_limit * SCALE)
    a, b, _ = search(np.arange(-8 * SCALE, 8 * SCALE + 1, 8) / SCALE, np.arange(-limit, limit + 1, 8) / SCALE)
    near = np.arange(-8, 9) / SCALE
    a, b, offset = search(a + near, np.clip(b + near, -c2_limit, c2_limit))
    return Readout(round(a * SCALE), round(b * SCALE), round(offset * SCALE))


def map_errors_mv(readout, c1, c2, line_v):
    """Reported VT less the line's intercept for each conversion, with the logic's rounding."""
    codes = np.array([readout.code(int(one), int(two)) for one, two in zip(c1, c2)])
    return codes * LSB_MV - np.asarray(line_v, dtype=float) * 1e3


def exact_errors_mv(readout, c1, c2, line_v):
    """Map less the line's intercept before the logic's rounding, in mV."""
    return readout.exact(c1, c2) * LSB_MV - np.asarray(line_v, dtype=float) * 1e3


def rounding_mv(readout):
    """Largest error that the rounding of c1 and c2 can add, each within half a code of its
    crossing, plus the logic's own rounding of the result."""
    return (abs(readout.c1_weight) + abs(readout.c2_weight)) / SCALE / 2 * LSB_MV + LSB_MV / 2


def feasibility(readout, rows, noise_codes=0.0):
    """Worst error of a map at the recorded conversions, and that worst grown by the rounding of
    c1 and c2 and by three sigma of the VT code's noise, in mV."""
    errors = exact_errors_mv(readout, [row["c1"] for row in rows], [row["c2"] for row in rows],
                             [row["vt_line_v"] for row in rows])
    worst = float(np.max(np.abs(errors)))
    return worst, worst + rounding_mv(readout) + 3 * noise_codes * LSB_MV


def judge_at_points(readout, corner_rows, point_rows):
    """Worst error under the map at the fit corners and at the own points, and whether the
    points lie within the margin of the corners."""
    def worst(rows):
        errors = map_errors_mv(readout, [row["c1"] for row in rows], [row["c2"] for row in rows],
                               [row["vt_line_v"] for row in rows])
        return float(np.max(np.abs(errors)))
    if not point_rows:
        raise KneeError("no own points to judge the map at")
    corners, points = worst(corner_rows), worst(point_rows)
    return corners, points, points <= corners + OWN_POINTS_MARGIN_MV


def collect(run_folder, keep_failed=False):
    """Rows of every conversion below a signoff run folder, from its command logs. A conversion
    that printed no figures fails the collection, or is kept as failed."""
    rows = []
    for log in sorted(Path(run_folder).rglob("command.log")):
        parts = log.relative_to(run_folder).parts
        if "conversion" not in parts:
            continue
        found = dict(FIGURE.findall(log.read_text()))
        missing = [name for name in FIELDS[2:] if name not in found]
        if missing and not keep_failed:
            raise KneeError(f"{log}: no {', '.join(missing)}")
        corner, _, sample = parts[parts.index("conversion") + 1].partition("_sample_")
        rows.append({"corner": corner, "sample": sample or "nominal",
                     **{name: float("nan") if missing else float(found[name]) for name in FIELDS[2:]},
                     "status": "failed" if missing else "ok"})
    if not rows:
        raise KneeError(f"{run_folder}: no conversion logs")
    return rows


def write_record(rows, run, path=RECORD_FILE, fields=FIELDS):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {run}\n")
        writer = csv.DictWriter(handle, fields, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row[name] if name in TEXT_FIELDS else f"{row[name]:.6g}" for name in fields})


def read_record(path=RECORD_FILE, fields=FIELDS):
    """The run's description and its recorded conversions."""
    path = Path(path)
    if not path.is_file():
        raise KneeError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise KneeError(f"{path}: first line must name the run")
    rows = []
    for row in csv.DictReader(lines[1:]):
        if "status" in fields and row.get("status") not in ("ok", "failed"):
            raise KneeError(f"{path}: row {row} has no status")
        try:
            rows.append({name: row[name] if name in TEXT_FIELDS else float(row[name]) for name in fields})
        except (KeyError, TypeError, ValueError) as error:
            raise KneeError(f"{path}: {error}") from None
    if not rows:
        raise KneeError(f"{path}: no conversions")
    return lines[0][2:], rows


def readout_from_record(rows, kind):
    """The knee alone from every row, or a fitted map from the nominal runs of the fit corners."""
    if kind == "knee":
        return Readout.knee(knee_from_errors([row["two_point_vt_error_mv"] for row in rows]))
    nominal = [row for row in rows if row["sample"] == "nominal" and row["corner"] in FIT_CORNERS]
    corners = sorted({row["corner"] for row in nominal})
    if corners != sorted(FIT_CORNERS):
        raise KneeError(f"record has nominal runs at {corners}, the fit needs {list(FIT_CORNERS)}")
    return fit_map([row["c1"] for row in nominal], [row["c2"] for row in nominal],
                   [row["vt_line_v"] for row in nominal])


def write_map(readout, run, kind, errors_mv, path=KNEE_FILE):
    how = ("knee correction added to 3 c1 - c2 + 1, from the midpoint of the two-point errors"
           if kind == "knee" else "map fitted on the nominal runs of the five lock corners")
    path.write_text(
        "// Toltap readout map, written by tools/knee_correction.py from doc/knee_record.csv\n"
        f"// Run: {run}\n"
        f"// {how}, {min(errors_mv):.1f} to {max(errors_mv):.1f} mV over the record's "
        f"{len(errors_mv)} conversions\n"
        f"// VT code = ({NAMES[0]} c1 + {NAMES[1]} c2 + {NAMES[2]}) / {SCALE}, rounded half up, "
        f"clamped at 0 and {CODE_MAX}\n"
        f"`define {NAMES[0]} {readout.c1_weight}\n"
        f"`define {NAMES[1]} {readout.c2_weight}\n"
        f"`define {NAMES[2]} {readout.offset}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="FOLDER", help="signoff run folder to record first")
    parser.add_argument("--run", help="description of that run, with --collect")
    parser.add_argument("--kind", choices=("knee", "map"), default="knee",
                        help="knee correction alone, or weights fitted on the five corners")
    parser.add_argument("--points", help="own points' record, which a fitted map must hold")
    parser.add_argument("--noise", type=float, default=0.0, help="rms noise of the VT code, in codes")
    arguments = parser.parse_args()

    try:
        if arguments.collect:
            if not arguments.run:
                raise KneeError("--collect needs --run")
            rows = collect(Path(arguments.collect))
            write_record(rows, arguments.run)
            print(f"recorded {len(rows)} conversions in {RECORD_FILE}")
        run, rows = read_record()
        readout = readout_from_record(rows, arguments.kind)
        errors = map_errors_mv(readout, [row["c1"] for row in rows], [row["c2"] for row in rows],
                               [row["vt_line_v"] for row in rows])
        worst, bound = feasibility(readout, rows, arguments.noise)
        print(f"{readout}: worst {worst:.1f} mV over the record before rounding, {bound:.1f} mV with the "
              f"rounding of c1 and c2 ({rounding_mv(readout):.1f} mV) and 3 sigma of noise")
        if arguments.kind == "map":
            from tools.box_points import read_points
            if not arguments.points:
                raise KneeError("a fitted map needs --points, the own points that it must hold")
            _, points = read_points(arguments.points)
            done = [row for row in points if row["status"] == "ok"]
            corners, at_points, kept = judge_at_points(readout, rows, done)
            print(f"worst {corners:.1f} mV at the record's conversions and {at_points:.1f} mV at "
                  f"{len(done)} own points")
            if not kept:
                raise KneeError(f"map not kept, the own points lie more than {OWN_POINTS_MARGIN_MV} mV "
                                "past the corners")
        write_map(readout, run, arguments.kind, errors)
    except (KneeError, OSError) as error:
        print(f"knee_correction: {error}", file=sys.stderr)
        return 1
    print(f"{readout} from {len(rows)} conversions, {errors.min():.1f} to {errors.max():.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())

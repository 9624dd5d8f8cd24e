"""gm/ID tables from ngspice."""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tools.wrdata import TableError, column, read_wrdata

# Bin edges in um, read from the kit's continuous models
SHORT_L_EDGES = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2)
SHORT_W_EDGES = (0.42, 0.55, 1.0, 3.0, 5.0, 7.0)

FLAVOURS = {
    "nfet_01v8": {
        "polarity": 1,
        "lengths": (0.35, 0.75, 1.5, 3.0, 6.0),
        "l_edges": SHORT_L_EDGES,
        "w_edges": SHORT_W_EDGES,
    },
    "pfet_01v8": {
        "polarity": -1,
        "lengths": (0.35, 0.75, 1.5, 3.0, 6.0),
        "l_edges": SHORT_L_EDGES,
        "w_edges": SHORT_W_EDGES,
    },
    # The lvt NMOS has no model under L = 0.42 um
    "nfet_01v8_lvt": {
        "polarity": 1,
        "lengths": (0.45, 0.75, 1.5, 3.0, 6.0),
        "l_edges": (0.42,) + SHORT_L_EDGES[3:],
        "w_edges": (0.42, 1.0, 3.0, 5.0, 7.0),
    },
    "pfet_01v8_lvt": {
        "polarity": -1,
        "lengths": (0.45, 0.75, 1.25, 3.0, 6.0),
        "l_edges": (0.35, 0.5, 1.0, 1.5, 2.0, 4.0, 8.0, 20.2),
        "w_edges": SHORT_W_EDGES,
    },
}

WIDTH = 2.0

CORNERS = {
    "tt_027C_1v80": ("tt", 27.0, 1.80),
    "ss_n40C_1v71": ("ss", -40.0, 1.71),
    "ff_125C_1v89": ("ff", 125.0, 1.89),
}

QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg")

COLUMNS = ("vgs", "id", "gm", "gds", "gm_id", "id_w", "gm_gds", "vth", "vdsat", "cgg", "ft")


class GmidError(RuntimeError):
    pass


def check_bin(flavour, width, length):
    """Refuse a size outside the flavour's models or on a bin edge."""
    spec = FLAVOURS[flavour]
    for name, value, edges in (("L", length, spec["l_edges"]), ("W", width, spec["w_edges"])):
        if value < edges[0] - 1e-9:
            raise GmidError(f"{flavour} {name} = {value} um is under the smallest model ({edges[0]} um)")
        for edge in edges:
            if abs(value - edge) < 1e-6:
                raise GmidError(f"{flavour} {name} = {value} um lies on a bin edge")


def device_name(index, flavour):
    return f"@m.x{index}.msky130_fd_pr__{flavour}"


def deck_text(flavour, corner, lib, table, width=WIDTH, lengths=None, step=0.01):
    """Return an ngspice deck that sweeps VGS of one flavour at every length."""
    process, temp, vdd = CORNERS[corner]
    spec = FLAVOURS[flavour]
    lengths = spec["lengths"] if lengths is None else lengths
    sign = spec["polarity"]

    lines = [
        f"* gm/ID sweep {flavour} {corner}",
        f".lib {lib} {process}",
        f".temp {temp}",
        "Vg g 0 0",
        f"Vd d 0 {sign * vdd / 2:.4f}",
    ]
    for index, length in enumerate(lengths, start=1):
        check_bin(flavour, width, length)
        junction = width * 0.29
        perimeter = 2 * (width + 0.29)
        lines.append(
            f"X{index} d g 0 0 sky130_fd_pr__{flavour} W={width} L={length} nf=1 "
            f"ad={junction:.4g} as={junction:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        )

    saves = []
    lets = []
    names = []
    for index in range(1, len(lengths) + 1):
        for quantity in QUANTITIES:
            vector = f"{device_name(index, flavour)}[{quantity}]"
            saves.append(vector)
            lets.append(f"let {quantity}_{index} = abs({vector})")
            names.append(f"{quantity}_{index}")

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(saves),
        f"dc vg 0 {sign * vdd:.4f} {sign * step:.4f}",
        *lets,
        f"wrdata {table} " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text):
    """Fail on any error that ngspice reported, since a voided run can still write a table."""
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered or "could not find" in lowered or "singular matrix" in lowered:
            raise GmidError(f"ngspice: {line.strip()}")


def parse_table(path, flavour, lengths, width, vdd, step=0.01):
    """Return {length: dict of columns} from one sweep's wrdata table."""
    try:
        table = read_wrdata(path)
        sweep = np.abs(column(table, "v-sweep"))
        expected = int(round(vdd / step)) + 1
        if len(sweep) != expected:
            raise GmidError(f"{path}: {len(sweep)} sweep points, expected {expected}")
        if np.any(np.diff(sweep) <= 0):
            raise GmidError(f"{path}: sweep not monotonic")

        result = {}
        for index, length in enumerate(lengths, start=1):
            values = {quantity: np.abs(column(table, f"{quantity}_{index}")) for quantity in QUANTITIES}
            current = values["id"]
            if np.any(current <= 0):
                raise GmidError(f"{path}: zero drain current for L = {length}")
            gds = values["gds"]
            if np.any(gds <= 0):
                raise GmidError(f"{path}: zero output conductance for L = {length}")
            cgg = values["cgg"]
            if np.any(cgg <= 0):
                raise GmidError(f"{path}: zero gate capacitance for L = {length}")
            result[length] = {
                "vgs": sweep,
                "id": current,
                "gm": values["gm"],
                "gds": gds,
                "gm_id": values["gm"] / current,
                "id_w": current / width,
                "gm_gds": values["gm"] / gds,
                "vth": values["vth"],
                "vdsat": values["vdsat"],
                "cgg": cgg,
                "ft": values["gm"] / (2 * math.pi * cgg),
            }
    except TableError as error:
        raise GmidError(str(error)) from None
    return result


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for values in zip(*(rows[name] for name in COLUMNS)):
            writer.writerow([f"{value:.6e}" for value in values])


def run_sweep(flavour, corner, lib, outdir, step):
    """Run one flavour at one corner and write a CSV for each length."""
    spec = FLAVOURS[flavour]
    vdd = CORNERS[corner][2]
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        table = Path(work) / "table.txt"
        deck = Path(work) / "sweep.sp"
        deck.write_text(deck_text(flavour, corner, lib, table, step=step))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
        if run.returncode != 0:
            raise GmidError(f"ngspice exited {run.returncode} on {flavour} {corner}")
        check_log(run.stdout + run.stderr)
        sweeps = parse_table(table, flavour, spec["lengths"], WIDTH, vdd, step)

    written = []
    for length, rows in sweeps.items():
        path = Path(outdir) / f"{flavour}_W{WIDTH:g}_L{length:g}_{corner}.csv"
        write_csv(path, rows)
        written.append(path)
    return written


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise GmidError(f"{lib}: no model library")
    return lib


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make gm/ID tables in ngspice.")
    parser.add_argument("outdir", help="folder for the CSV tables")
    parser.add_argument("--flavour", action="append", choices=sorted(FLAVOURS))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--step", type=float, default=0.01, help="VGS step in V")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    try:
        lib = model_library()
        outdir = Path(args.outdir)
        outdir.mkdir(parents=True, exist_ok=True)
        jobs = [(flavour, corner)
                for corner in (args.corner or CORNERS)
                for flavour in (args.flavour or FLAVOURS)]

        # Run two sweeps at a time, each ngspice on one thread
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run_sweep, flavour, corner, lib, outdir, args.step): (flavour, corner)
                       for flavour, corner in jobs}
            for future, (flavour, corner) in futures.items():
                written = future.result()
                print(f"gmid: {flavour} {corner}: {len(written)} tables", flush=True)
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

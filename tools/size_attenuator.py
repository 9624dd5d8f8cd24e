"""Attenuator sizing and netlist."""

import argparse
import sys
from pathlib import Path

import numpy as np


class SizingError(ValueError):
    pass


# nfet_01v8 model bins in um, outer limits included
LENGTH_EDGES = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2)
WIDTH_EDGES = (0.42, 0.55, 1.0, 3.0, 5.0, 7.0, 1010.0)

# Sizes closer than one 5 nm grid step to an edge count as on it
EDGE_TOLERANCE = 0.005

# Unit device of every attenuator device
UNIT_WIDTH = 0.5
UNIT_LENGTH = 2.5

# Typical-corner targets of tap1, tap2 and tap3
TARGET_ETAS = (0.24, 0.48, 0.725)

# Starting top-device count, set before any simulation
START_TOP_UNITS = 24

# Unit counts of M1 to M4 in the netlist
UNIT_COUNTS = (8, 12, 20, 204)

# Reset switch, outside the deep n-well
RESET_WIDTH = 24.0
RESET_LENGTH = 0.45

# Contacted source or drain strip beside each gate, in um
DIFFUSION_LENGTH = 0.29


def betas_from_etas(etas, beta_top):
    """Width-to-length ratios of the triode devices for rising tap factors (equation 16)."""
    etas = np.asarray(etas, dtype=float)
    if etas.ndim != 1 or len(etas) == 0:
        raise SizingError("need at least one tap factor")
    if not np.all(np.isfinite(etas)) or np.any(etas <= 0) or np.any(etas >= 1):
        raise SizingError(f"tap factors {etas} must lie between 0 and 1")
    if np.any(np.diff(etas) <= 0):
        raise SizingError(f"tap factors {etas} must rise from the bottom tap")
    if not beta_top > 0:
        raise SizingError("top device ratio must be positive")
    below = np.concatenate(([0.0], etas[:-1]))
    return beta_top * (1 - etas[-1]) ** 2 / ((1 - below) ** 2 - (1 - etas) ** 2)


def etas_from_betas(betas):
    """Level-1 tap factors for triode ratios followed by the saturated top ratio (equations 12, 13)."""
    betas = np.asarray(betas, dtype=float)
    if betas.ndim != 1 or len(betas) < 2:
        raise SizingError("need at least one triode device and the top device")
    if not np.all(np.isfinite(betas)) or np.any(betas <= 0):
        raise SizingError(f"device ratios {betas} must be positive")
    triode = betas[:-1]
    top = betas[-1]
    beta_chain = 1 / np.sum(1 / triode)
    top_term = 1 + top / beta_chain
    etas = []
    for k in range(1, len(triode) + 1):
        if k == len(triode):
            etas.append(1 - np.sqrt(1 / top_term))
        else:
            beta_above = 1 / np.sum(1 / triode[k:])
            etas.append(1 - np.sqrt((1 + top / beta_above) / top_term))
    return np.array(etas)


def ratios(widths, lengths, length_reduction=0.0):
    """W/L of each device, with the channel shortened by length_reduction in all."""
    widths = np.asarray(widths, dtype=float)
    lengths = np.asarray(lengths, dtype=float) - length_reduction
    if np.any(lengths <= 0):
        raise SizingError("length reduction leaves no channel")
    return widths / lengths


def even_units(value):
    """Nearest even unit count, at least two."""
    if not np.isfinite(value) or value <= 0:
        raise SizingError(f"unit count {value} must be positive")
    return max(2, 2 * int(round(value / 2)))


def unit_counts(target_etas, top_units):
    """Even unit counts of the triode devices and the top device from equation 16."""
    if top_units % 2:
        raise SizingError(f"top device count {top_units} is odd")
    betas = betas_from_etas(target_etas, top_units)
    return tuple(even_units(beta) for beta in betas) + (int(top_units),)


def check_bins(width, length, width_edges=WIDTH_EDGES, length_edges=LENGTH_EDGES):
    """Fail unless width and length both lie inside one model bin."""
    for name, value, edges in (("W", width, width_edges), ("L", length, length_edges)):
        if not np.isfinite(value):
            raise SizingError(f"{name} {value} is not finite")
        if value < edges[0] - EDGE_TOLERANCE or value > edges[-1] + EDGE_TOLERANCE:
            raise SizingError(f"{name} = {value} um lies outside the model's range")
        for edge in edges:
            if abs(value - edge) < EDGE_TOLERANCE:
                raise SizingError(f"{name} = {value} um sits on the bin edge at {edge} um")


def _geometry(width):
    area = width * DIFFUSION_LENGTH
    perimeter = 2 * (width + DIFFUSION_LENGTH)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def netlist(counts=UNIT_COUNTS, width=UNIT_WIDTH, length=UNIT_LENGTH,
            reset_width=RESET_WIDTH, reset_length=RESET_LENGTH):
    """Text of the toltap_atten subcircuit."""
    check_bins(width, length)
    check_bins(reset_width, reset_length)
    if len(counts) != 4 or any(count < 2 or count % 2 for count in counts):
        raise SizingError(f"unit counts {counts} must be four even numbers")

    start = unit_counts(TARGET_ETAS, START_TOP_UNITS)
    level1 = etas_from_betas(counts)
    devices = (
        ("M1", "tap1", "vss", "bottom triode device"),
        ("M2", "tap2", "tap1", "triode device"),
        ("M3", "tap3", "tap2", "top triode device"),
        ("M4", "vdd", "tap3", "saturated top device"),
    )

    lines = [
        "* Toltap attenuator, generated by tools/size_attenuator.py, do not edit",
        "*",
        f"* Unit nfet_01v8 W={width} L={length}, inside one bin. Narrow to keep the gate load low, and no",
        "* longer than needed, because tap3's settling time grows with the square of L.",
        f"* Equation 16 at eta {TARGET_ETAS[0]}, {TARGET_ETAS[1]} and {TARGET_ETAS[2]} gives units "
        + ", ".join(str(count) for count in start) + ".",
        "* M4 is raised to 102 units against a chain of 4, 6 and 10, because the knee near threshold",
        "* pulls the fitted slope of tap3 well below the level-1 figure, most at ff and 125 C. The slope",
        "* reaches 0.703 at ff with about 98 units and 0.745 at ss and -40 C with about 106, and the",
        f"* count lies midway. Every count is then doubled, to {', '.join(str(count) for count in counts)}, "
        "because tap3's",
        "* own load (comparator input, well and wiring) held its settling at the window's low end",
        "* past 1 mV when hot. Doubling the chain's current dilutes that load.",
        "* Level-1 factors of these counts: " + ", ".join(f"{eta:.3f}" for eta in level1) + ".",
        "* Every device sits in its own p-well with body on its source. The p-well junctions to the",
        "* deep n-well are placed in the top level.",
        "",
        ".subckt toltap_atten vdd vss gate tap1 tap2 tap3 rst",
    ]
    for (name, drain, source, role), count in zip(devices, counts):
        lines.append("")
        lines.append(f"* {name}, {role}, {count} units")
        for unit in range(1, count + 1):
            lines.append(f"X{name}_{unit} {drain} gate {source} {source} sky130_fd_pr__nfet_01v8 "
                         f"W={width} L={length} nf=1 {_geometry(width)}")
    lines += [
        "",
        "* Tap reset in the substrate, wide enough to hold tap3 under a fifth of its settled value",
        "* against the wide M4, long enough to keep its leakage negligible when hot",
        f"XMR tap3 rst vss vss sky130_fd_pr__nfet_01v8 W={reset_width} L={reset_length} nf=1 "
        f"{_geometry(reset_width)}",
        ".ends toltap_atten",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", type=Path, help="write the subcircuit to this file")
    args = parser.parse_args(argv)

    print(f"checking unit W={UNIT_WIDTH} L={UNIT_LENGTH} against the nfet_01v8 bins")
    check_bins(UNIT_WIDTH, UNIT_LENGTH)
    start = unit_counts(TARGET_ETAS, START_TOP_UNITS)
    print("equation 16 ratios:", " ".join(f"{beta:.2f}" for beta in betas_from_etas(TARGET_ETAS, START_TOP_UNITS)))
    print("starting unit counts:", " ".join(str(count) for count in start))
    print("level-1 factors of the start:", " ".join(f"{eta:.4f}" for eta in etas_from_betas(start)))
    print("netlist unit counts:", " ".join(str(count) for count in UNIT_COUNTS))
    print("level-1 factors of the netlist:", " ".join(f"{eta:.4f}" for eta in etas_from_betas(UNIT_COUNTS)))
    if args.write:
        args.write.write_text(netlist())
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tools.fitting import threshold_max_gm, window_fit  # noqa: E402
from tools.wrdata import TableError, column, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_027C_1v80", "ss_n40C_1v71", "ff_125C_1v89", "fs_125C_1v89", "ff_n40C_1v71")
COLOURS = {"tt_027C_1v80": "tab:blue", "ss_n40C_1v71": "tab:green", "ff_125C_1v89": "tab:red",
           "fs_125C_1v89": "tab:orange", "ff_n40C_1v71": "tab:purple"}
VREF = 1.2
UNIT_DRAIN_V = 0.05
SAMPLES = 8
SIZE = (6.0, 3.6)
DPI = 110
# picture widths in pixels, the comparator narrower because it stands upright
DRAWN = {"toltap_atten": 1200, "toltap_comparator": 640, "toltap_dac": 1200, "toltap_mux": 400}


def progress(text):
    print(f"plots: {text}", flush=True)


def transfer(spec, output):
    """tap3 against the gate with its least-squares line over the window, every corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "linearity" / corner
        taps = read_wrdata(folder / "linearity_taps.txt")
        unit = read_wrdata(folder / "linearity_unit.txt")
        gate = column(taps, "v-sweep")
        tap3 = column(taps, "v(tap3)")
        threshold = threshold_max_gm(column(unit, "v-sweep"), -column(unit, "i(vunit_drain)"), UNIT_DRAIN_V)
        line = window_fit(gate, tap3, threshold, top=VREF)
        shown = gate >= threshold - 0.1
        axes.plot(gate[shown], tap3[shown] * 1e3, color=COLOURS[corner], label=f"{corner}, η {line['slope']:.3f}")
        low, high = line["window"]
        axes.plot([low, high], line["line"]([low, high]) * 1e3, color=COLOURS[corner], linestyle="--", linewidth=0.8)
    for level in (24, 72):
        axes.axhline(level * VREF / 256 * 1e3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("Gate (V)")
    axes.set_ylabel("tap3 (mV)")
    axes.set_ylim(0, 700)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def run_figures(path):
    """Figures of one conversion's log, 'name = value' lines."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M))
    if "vt_error_mv" not in found:
        raise TableError(f"{path}: no vt_error_mv")
    return {name: float(value) for name, value in found.items()}


def vt_error(spec, output):
    """VT error at each corner and mismatch sample."""
    figure, axes = plt.subplots(figsize=SIZE)
    for position, corner in enumerate(CORNERS):
        nominal = run_figures(spec / "conversion" / corner / "command.log")["vt_error_mv"]
        samples = [run_figures(spec / "conversion" / f"{corner}_sample_{number}" / "command.log")["vt_error_mv"]
                   for number in range(1, SAMPLES + 1)]
        axes.scatter(np.full(SAMPLES, position) + np.linspace(-0.15, 0.15, SAMPLES), samples,
                     color=COLOURS[corner], marker="o", s=18, label="mismatch samples" if position == 0 else None)
        axes.scatter([position], [nominal], color="black", marker="x", s=40,
                     label="nominal" if position == 0 else None)
    for limit in (-20, 20):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
    axes.set_ylabel("VT error (mV)")
    axes.set_ylim(-40, 40)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def conversion(spec, output, corner="tt_027C_1v80"):
    """Gate and tap3 through one calibration."""
    wave = read_wrdata(spec / "conversion" / corner / "conversion_wave.txt")
    values = run_figures(spec / "conversion" / corner / "command.log")
    time = column(wave, "time")
    start = 0.42e-6
    shown = time >= start - 0.1e-6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((time[shown] - start) * 1e6, column(wave, "v(gate)")[shown], label="gate", linewidth=0.9)
    axes.plot((time[shown] - start) * 1e6, column(wave, "v(tap3)")[shown], label="tap3", linewidth=0.9)
    for level in (24, 72):
        axes.axhline(level * VREF / 256, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("Time from reset release (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"{corner}: c1 {values['c1']:.0f}, c2 {values['c2']:.0f}, VT code {values['vt_code']:.0f}",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def layouts(folder):
    """Pictures of the drawn blocks, through KLayout's Python."""
    python = os.environ.get("PYTHON_EXE", "python3")
    for cell, width in DRAWN.items():
        layout = ROOT / "build/layout" / f"{cell}.gds"
        if not layout.is_file():
            raise TableError(f"{layout}: no such file, run make layout first")
        subprocess.run([python, str(ROOT / "tools/layout_png.py"), str(layout), str(folder / f"{cell}_layout.png"),
                        "--width", str(width)], check=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/toltap/spec",
                        help="spec folder of a whole signoff run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        progress(f"reading {args.spec}")
        transfer(args.spec, args.output / "plot_transfer.png")
        progress("wrote the transfer plot")
        vt_error(args.spec, args.output / "plot_vt_error.png")
        progress("wrote the VT error plot")
        conversion(args.spec, args.output / "plot_conversion.png")
        progress("wrote the conversion plot")
        layouts(args.output)
        progress("wrote the layout pictures")
    except (TableError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""String DAC netlist generator."""

import argparse
import sys
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent.parent / "spice" / "toltap_dac.spice"
PORTS = "vdd vss vref b0 b1 b2 b3 b4 b5 b6 b7 gate lvl24 lvl72"
LEVELS = 256
OUTPUT_TAPS = {24: "lvl24", 72: "lvl72"}

# String segment
# The 5.73 um bar with 1 um of body gives 129 Ohm a segment and 33 kOhm in all at
# typical (44 uW from 1.2 V). The gate must recover from the kick of the 204-unit
# M4 at release within 200 ns when hot with high res. The 2.85 um bar of the same
# body (257 Ohm) left 2.5 mV at the strobe there, and its 140 Ohm of head leaves no
# shorter body that halves it.
SEGMENT = "sky130_fd_pr__res_high_po_5p73"
SEGMENT_LENGTH = 1.0

# Tree switches, (nfet W, L, pfet W, L) in um for levels 1 (taps) to 4 (gate)
# Both halves are low-threshold, because a regular pair is off near 0.9 V at
# ss, -40 C and 1.71 V. The pfet carries the upper part of the range, where the
# nfet has under 0.7 V of drive, so it is the wider half. Level 1 is the
# narrowest because its 256 gates put their diffusion on the string taps, and
# that capacitance, not the gate net's, sets how long the string takes to
# recover after a step. Levels 3 and 4 are wider since only 20 gates sit on
# their select lines. The worst path at ss, -40 C and 1.71 V is then 46 kOhm
# near 0.95 V. Off switches leak under 0.02 mV into the path at ff and 125 C,
# because an off pfet has its gate at least 0.5 V above the signal and an off
# nfet sees a negative gate drive wherever its lower side is above ground.
SWITCHES = {
    1: (1.2, 0.45, 1.5, 0.4),
    2: (1.5, 0.45, 2.5, 0.4),
    3: (2.5, 0.45, 4.0, 0.4),
    4: (2.5, 0.45, 4.0, 0.4),
}

# Decoder and select drivers, regular devices at L = 0.17 um inside the
# 0.15 to 0.18 um bin
# A level-1 select line carries 64 switch gates, about 0.3 pF, which these
# drivers slew in about 1 ns at ss.
INPUT_INVERTER = (0.75, 1.5)
NAND = (1.5, 1.5)
SELECT_INVERTER = (1.5, 2.5)
LOGIC_LENGTH = 0.17

DIFFUSION = 0.29


def mos(name, drain, gate, source, body, model, width, length):
    area = round(width * DIFFUSION, 4)
    perimeter = round(2 * (width + DIFFUSION), 4)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width} L={length} nf=1 "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def tap(index):
    if index == 0:
        return "vss"
    if index == LEVELS:
        return "vref"
    return OUTPUT_TAPS.get(index, f"t{index}")


def node(level, index):
    """Output node of one tree level; level 0 is the string."""
    if level == 0:
        return tap(index)
    if level == 4:
        return "gate"
    return f"n{level}_{index}"


def string_lines():
    lines = ["* string, tap k at k/256 of vref"]
    for index in range(LEVELS):
        lines.append(f"XR{index} {tap(index + 1)} {tap(index)} vss {SEGMENT} l={SEGMENT_LENGTH}")
    return lines


def tree_lines():
    lines = []
    for level in range(1, 5):
        nfet_width, nfet_length, pfet_width, pfet_length = SWITCHES[level]
        inputs = LEVELS // 4 ** (level - 1)
        lines.append(f"* tree level {level}, {inputs} transmission gates")
        for index in range(inputs):
            source, drain, select = node(level - 1, index), node(level, index // 4), index % 4
            lines.append(mos(f"N{level}_{index}", source, f"s{level}_{select}", drain, "vss",
                             "nfet_01v8_lvt", nfet_width, nfet_length))
            lines.append(mos(f"P{level}_{index}", source, f"s{level}b_{select}", drain, "vdd",
                             "pfet_01v8_lvt", pfet_width, pfet_length))
    return lines


def inverter(name, input_node, output_node, sizes):
    nfet_width, pfet_width = sizes
    return [mos(f"{name}N", output_node, input_node, "vss", "vss", "nfet_01v8", nfet_width, LOGIC_LENGTH),
            mos(f"{name}P", output_node, input_node, "vdd", "vdd", "pfet_01v8", pfet_width, LOGIC_LENGTH)]


def nand(name, first, second, output_node):
    nfet_width, pfet_width = NAND
    return [mos(f"{name}N1", output_node, first, f"{name.lower()}_x", "vss", "nfet_01v8", nfet_width, LOGIC_LENGTH),
            mos(f"{name}N2", f"{name.lower()}_x", second, "vss", "vss", "nfet_01v8", nfet_width, LOGIC_LENGTH),
            mos(f"{name}P1", output_node, first, "vdd", "vdd", "pfet_01v8", pfet_width, LOGIC_LENGTH),
            mos(f"{name}P2", output_node, second, "vdd", "vdd", "pfet_01v8", pfet_width, LOGIC_LENGTH)]


def decoder_lines():
    lines = []
    for level in range(1, 5):
        low, high = f"b{2 * level - 2}", f"b{2 * level - 1}"
        lines.append(f"* level {level} decoder from {high} {low}")
        lines += inverter(f"I{level}L", low, f"{low}n", INPUT_INVERTER)
        lines += inverter(f"I{level}H", high, f"{high}n", INPUT_INVERTER)
        for select in range(4):
            low_node = low if select & 1 else f"{low}n"
            high_node = high if select & 2 else f"{high}n"
            lines += nand(f"D{level}_{select}", low_node, high_node, f"s{level}b_{select}")
            lines += inverter(f"S{level}_{select}", f"s{level}b_{select}", f"s{level}_{select}", SELECT_INVERTER)
    return lines


def netlist():
    lines = ["* toltap_dac, generated by tools/gen_dac.py (edit the script, not this file)",
             f".subckt toltap_dac {PORTS}"]
    lines += string_lines() + tree_lines() + decoder_lines()
    lines.append(".ends toltap_dac")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the netlist on disk differs")
    args = parser.parse_args(argv)
    text = netlist()

    # Compare or write
    if args.check:
        if not OUTPUT.is_file() or OUTPUT.read_text() != text:
            print(f"{OUTPUT} is not what tools/gen_dac.py writes")
            return 1
        print(f"{OUTPUT} is up to date")
        return 0
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT}, {text.count(chr(10)) - 2} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())

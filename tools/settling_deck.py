"""Settling deck writer."""

import math

from tools.spice_runs import EDGE_S, RELEASE_S, SLOT_S, STROBE_S

WINDOW_OFFSET_V = 0.15
CODES = 256

# Steps where every tree level switches (127/128, 191/192), to full scale, and to where the
# switches are weakest. The steps into the window's low end come first and follow the corner.
# Each starts from a whole slot at its starting code, because the sensor's state before the first
# slot is an operating point with tap3 released, which no trial of the logic leaves.
FIXED_CODES = [191, 192, 191, 127, 128, 127, 255, 186, 0, 186, 96, 255]

TEMPLATE = """\
Toltap settling in the logic's own sequence
* Written by the settling bench for one corner, with steps into the window's low end at codes
* {low} and {above}.
{includes}

* supplies and reference
Vvdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
Vref_source vref_source 0 {{vref}}
Rref vref_source vref 100

* logic outputs into the sensor's output cells
{code_sources}
Vtap_rst tap_rst 0 dc 0 pwl({reset_wave})
Vstrobe strobe 0 dc 0 pwl({strobe_wave})
Vsel72 sel72 0 0

* sensor
Xtop vdd 0 vref code0 code1 code2 code3 code4 code5 code6 code7 tap_rst strobe sel72 cmp gate tap3 toltap

* Damp the trapezoidal rule slightly, because the latch's regeneration at each strobe
* otherwise stalls the time step.
.option xmu=0.4

* Factor with KLU, which gives the same figures as Sparse in a fifth less time.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save gate tap3 high

* run every case in one transient
tran 5n {stop:.4g}
wrdata settling_wave.txt v(gate) v(tap3)

* take the finals from the operating point at each final code
echo "code gate tap3" > settling_final.txt
{finals}
echo "period reset_end strobe_start" > settling_schedule.txt
echo "{period:.6g} {reset_end:.6g} {strobe_start:.6g}" >> settling_schedule.txt
echo "start code" > settling_cases.txt
{cases}
.endc
.end
"""


def low_code(threshold, vref):
    """Lowest code whose ideal string level lies at or above VT + 0.15 V."""
    code = math.ceil((threshold + WINDOW_OFFSET_V) * CODES / vref - 1e-9)
    if not 1 <= code <= CODES - 2:
        raise ValueError(f"window's low end {threshold + WINDOW_OFFSET_V:.4f} V lies outside the string")
    return code


def case_codes(low):
    """Codes of the cases in order, each a step from the one before it.

    The reference's drop on its 100 Ohm source can leave code low just below the window, so the
    steps from 0 and from 255 go to low and to low + 1.
    """
    return [0, low, 255, low, 0, low + 1, 255, low + 1] + FIXED_CODES


def final_codes(low):
    """Codes whose operating point the bench takes: every final and the code below the low end."""
    return sorted(set(case_codes(low)) | {low - 1})


def pwl_text(points):
    """PWL points as text, each level a multiple of vdd."""
    return " ".join(f"{time:.4g} {{vdd*{value}}}" for time, value in points)


def bit_wave(codes, bit):
    """PWL points of one code bit over the case list, with 1 ns edges at each bit start."""
    points = [(0.0, 0)]
    level = 0
    for index, code in enumerate(codes, start=1):
        new = (code >> bit) & 1
        if new != level:
            start = index * SLOT_S
            points.append((start, level))
            points.append((start + EDGE_S, new))
            level = new
    return pwl_text(points)


def pulse_wave(count, start, end):
    """PWL points of a pulse repeated in every bit period of the case list."""
    points = [(0.0, 0)]
    for index in range(1, count + 1):
        base = index * SLOT_S
        points += [(base + start, 0), (base + start + EDGE_S, 1), (base + end, 1), (base + end + EDGE_S, 0)]
    return pwl_text(points)


def render(low, includes):
    """The whole deck for the window's low end at code low, after the corner's include lines."""
    codes = case_codes(low)
    stop = (len(codes) + 1) * SLOT_S
    code_sources = "\n".join(
        f"Vcode{bit} code{bit} 0 dc 0 pwl({bit_wave(codes, bit)})" for bit in range(8))

    lines = ["op", "set level_high = \"$&v(high)\""]
    for code in final_codes(low):
        for bit in range(8):
            value = "$level_high" if (code >> bit) & 1 else "0"
            lines.append(f"alter Vcode{bit} dc = {value}")
        lines.append("op")
        lines.append(f'echo "{code} $&v(gate) $&v(tap3)" >> settling_final.txt')
    cases = [f'echo "{index * SLOT_S:.6g} {code}" >> settling_cases.txt'
             for index, code in enumerate(codes, start=1)]
    return TEMPLATE.format(
        low=low, above=low + 1,
        includes="\n".join(f".include {path}" for path in includes),
        code_sources=code_sources,
        reset_wave=pulse_wave(len(codes), 0.0, RELEASE_S),
        strobe_wave=pulse_wave(len(codes), STROBE_S, SLOT_S - EDGE_S),
        stop=stop,
        finals="\n".join(lines),
        period=SLOT_S, reset_end=RELEASE_S, strobe_start=STROBE_S,
        cases="\n".join(cases))

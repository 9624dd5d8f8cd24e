# Toltap datasheet

Toltap is an on-die monitor of the SKY130 nfet_01v8 threshold voltage, for a processor's adaptive
voltage scaling. After each calibration it reports VT, the intercept of the attenuator's top-tap
line (see Accuracy), as a 10-bit code in steps of 2.34375 mV. That intercept lies below the
threshold of a single unit device. At the five lock corners the reading is 129 to 226 mV below the
unit device's extrapolated threshold (conversion bench), so do not take the code for a single
transistor's threshold. It needs no trim. The reading lies within ±20 mV of that intercept at the
five lock corners of the operating box, with their mismatch samples and 16 further seeds at the
two box corners, and at eight points between them, with 0.8 mV of margin at the worst (see
Accuracy).

A 256-level resistor string from the 1.2 V reference drives the common gate of a four-device
active attenuator. The top device (M4) is saturated and the three below it are in triode, each in
its own p-well with its body on its source, so the top tap follows η·(Vg − VT). A comparator
compares that tap with levels 24 and 72 of the same string, and the calibration logic finds the
codes c1 and c2 at which the tap crosses them. Because the levels stand in a ratio of exactly
three, 3·c1 − c2 + 1 reads VT with η cancelled. The logic reports VT through a fixed readout map
of c1 and c2 instead, which follows the threshold over temperature better.

```
                 vref (1.2 V)
                   |
   code[7:0] --> toltap_dac ----------- gate ------> toltap_atten --- tap3 ---> toltap_comparator --- cmp ---> toltap_sar
                   | lvl24, lvl72                    (M4 saturated,             (PMOS preamp,              (two 8-bit SAR
                   v                                  M3..M1 triode,             StrongARM, SR latch)       searches, VT code)
                toltap_mux --- level ---------------- tap reset) ----------------^
   sel72 -------^                                                 ^ tap_rst                ^ strobe
```

## Pins

The analog core is the subcircuit toltap in spice/toltap.spice. The calibration logic is the
module toltap_sar in rtl/toltap_sar.sv, placed and routed on sky130_fd_sc_hd.

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd | core | supply | 1.8 V supply, also the deep n-well of the attenuator |
| vss | core | supply | ground |
| vref | core | input | 1.2 V reference for the string, from a source of at most 100 Ω |
| code0 to code7 | core | input | DAC code from the logic |
| tap_rst_in | core | input | tap reset from the logic, high grounds tap3 |
| strobe_in | core | input | comparator strobe from the logic, rising edge decides |
| sel72_in | core | input | level select from the logic, high selects level 72 |
| cmp | core | output | comparator decision, high when tap3 lies above the level |
| gate, tap3 | core | output | attenuator gate and top tap, for test only, load them with at most 10 fF |
| clk | logic | input | 10 MHz clock |
| rst_n | logic | input | asynchronous reset, active low, its release starts a calibration |
| cmp | logic | input | from the core's cmp |
| code[7:0], tap_rst, strobe, sel72 | logic | output | to the core's inputs of the same names |
| vt_code[9:0] | logic | output | VT = vt_code · vref / 512, held with done |
| c1[7:0], c2[7:0] | logic | output | the two crossing codes, held with done |
| done | logic | output | high from the end of a calibration until the next reset |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.71 V to 1.89 V |
| Junction temperature | −40 C to 125 C |
| Reference vref | 1.2 V, source resistance up to 100 Ω |
| Clock | 10 MHz, edges of 1 ns |
| Process | the SKY130 tt, ss, ff and fs corners, with the passives' own corners |

## Calibration

Assert rst_n and release it. The logic synchronises the release for two cycles, runs search 1
against level 24 for 24 cycles and search 2 against level 72 for 24 cycles, and writes the result
in the next cycle, 51 cycles in all. done then rises and vt_code, c1 and c2 hold until the next
reset. Each trial of a search takes three cycles:

| Time from the trial's start | Clock edge | Event |
|---|---|---|
| 0 ns | rising | code takes the trial value and tap_rst rises |
| 50 ns | falling | tap_rst falls and tap3 starts to charge |
| 250 ns | falling | strobe rises and the comparator decides |
| 300 ns | rising | cmp is sampled, strobe falls and the next trial starts |

The code is kept when cmp is low, so c1 and c2 are the largest codes whose tap stays below each
level. The logic reports vt_code = (79·c1 + 512·c2 − 60065) / 256, rounded half up and clamped to 0
and 1023 (see Readout map).
After the last trial the code returns to 0 and the tap stays released, so the chain draws no
current while the result is held.

## Readout map

Near threshold the whole chain runs in weak inversion, so in DC tap3 never falls to level 24 at
any corner. The lower crossing is set by how far tap3 charges in the 200 ns after its release,
which puts the plain two-point code 52 to 104 mV below the intercept of the tap's line over the
five corners, and the gap shrinks by 29 to 39 mV from −40 C to 125 C. The logic therefore reads VT
as a·c1 + b·c2 + k0 with fixed a = 0.309, b = 2.000 and k0 = −234.63 codes, the same for every
part, fitted on the extracted core's conversions at the five lock corners (doc/knee_record.csv)
and judged at points between them (doc/own_points.csv). The map holds only at the 10 MHz clock, so
keep the clock at 10 MHz. c1 and c2 stay readable, and 3·c1 − c2 + 1 is the plain code of the
specification.

## Results

Every figure below comes from one clean-clone run of `.ci/run` on this machine at commit a374545,
with the readout map in use, whose `signoff run signoff/toltap.toml` ran every bench at the five lock corners.
The clean-clone run at e048ed4, with the model bench's scan run in parallel, gave every figure of
the table below again to the digits shown. fs is
fs_125C_1v89 (the slowest n-channel, hot, high supply, low passives) and ff cold is ff_n40C_1v71
(fast, cold, low supply, high passives). The attenuator, the comparator, the DAC and the mux are
extracted from their layouts (capacitance only), and the kit cells are schematics, with the top
level's wire loads between the blocks and well junctions. The model rows compare the real-number model with a
transistor conversion in the same run. The logic rows come from the logic bench around the model
and from the kit's OpenROAD flow in the same run.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | fs | ff cold | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Top-tap nonlinearity | ≤ 1% | 4.04% | 3.00% | 5.39% | 5.36% | 3.07% | extracted | linearity |
| Top-tap η | 0.70 to 0.75 | 0.732 | 0.744 | 0.704 | | | extracted | linearity |
| Upper-crossing headroom | ≥ 5 codes | 67.4 | 47.8 | 94.7 | 82.4 | 55.8 | extracted | linearity |
| Settling, gate and tap at the strobe | ≤ 1 mV | 0.238 mV | 0.514 mV | 0.627 mV | 0.905 mV | 0.109 mV | extracted | settling |
| Calibration cycles | ≤ 64 | 51.3 | 51.3 | 51.3 | 51.3 | 51.3 | extracted | conversion |
| VT error, readout map | ±20 mV | −3.6 mV | +0.8 mV | −14.0 mV | +13.9 mV | −12.2 mV | extracted | conversion |
| VT error, 8 mismatch samples, readout map | ±20 mV | −6.7 to −0.1 mV | −3.0 to +3.6 mV | −13.3 to −7.9 mV | +7.8 to +18.6 mV | −18.3 to −9.5 mV | extracted | conversion |
| Two-point VT error, 3·c1 − c2 + 1 | | −92.6 mV | −88.3 mV | −74.9 mV | −51.8 mV | −103.6 mV | extracted | conversion |
| Power, with 36.8 uW of routed logic | ≤ 200 uW | 137.6 uW | | | | | extracted, routed logic | conversion |
| Comparator delay, ±0.5 mV | ≤ 20 ns | 2.82 ns | 4.19 ns | 2.04 ns | 2.18 ns | 3.29 ns | extracted | comparator |
| Comparator offset, 8 samples, 0.1125 V | ±4 mV | −3.99 to +1.66 mV | −3.99 to +1.65 mV | −4.13 to +1.60 mV | −4.13 to +1.60 mV | −4.09 to +1.65 mV | extracted | comparator |
| Comparator offset, 8 samples, 0.3375 V | ±4 mV | −4.04 to +1.66 mV | −4.04 to +1.65 mV | −4.18 to +1.60 mV | −4.18 to +1.60 mV | −4.12 to +1.65 mV | extracted | comparator |
| DAC path resistance, codes 96 to 255 | ≤ 60 kΩ | | 35.3 kΩ | | | | extracted | dac_path |
| tap3 shift from well leakage at the c1 strobe | ±0.3 mV | | | 0.086 mV | 0.098 mV | | extracted | well_leakage |
| Comparator decisions out of order in place, c1 and c1 + 1 trials | 0 | 0 | 0 | 0 | 0 | 0 | extracted | model (scan) |
| Trip point after a high less after a low decision | ±0.3 mV | +0.002 mV | 0.000 mV | −0.055 mV | −0.049 mV | 0.000 mV | extracted | model (scan) |
| Model VT code less the transistor VT code | ±2 codes | 0 | 0 | +2 | −1 | 0 | model, extracted | model |
| Model η | 0.70 to 0.75 | 0.732 | 0.749 | 0.706 | | | model | model_fit |
| Logic bench failures, 55 calibrations | 0 | 0 | | | | | RTL and model | logic |
| Outputs unknown after reset | 0 | 0 | | | | | RTL | logic |
| Setup and hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 8.13 ns, 0.223 ns | | | | | routed logic | flow |
| Violations after detailed routing | 0 | 0 | | | | | routed logic | flow |

### Accuracy

The reported VT is judged against the intercept of tap3's least-squares line over VT + 0.15 V to
1.2 V, where VT is the threshold of the unit device (nfet_01v8, W 0.5 um, L 2.5 um, body on
source), by linear extrapolation at its peak gm with 50 mV on the drain, less 25 mV. The same VT
starts the settling row's steps. The line comes from a DC sweep of the same unit device and
attenuator draw as the conversion. Under the readout map it reads:

| Corner | c1 | c2 | Nominal | 8 mismatch samples | 16 further seeds |
|---|---|---|---|---|---|
| tt_027C_1v80 | 109 | 189 | −3.6 mV | −6.7 to −0.1 mV | |
| ss_n40C_1v71 | 130 | 208 | +0.8 mV | −3.0 to +3.6 mV | |
| ff_125C_1v89 | 81 | 160 | −14.0 mV | −13.3 to −7.9 mV | |
| fs_125C_1v89 | 95 | 173 | +13.9 mV | +7.8 to +18.6 mV | +5.5 to +16.9 mV |
| ff_n40C_1v71 | 121 | 200 | −12.2 mV | −18.3 to −9.5 mV | −19.2 to −8.2 mV |

At eight points between the lock corners that no fit uses (doc/own_points.csv, `make
own-points`, one conversion each without mismatch):

| Point | Process | Temperature | Supply | c1 | c2 | Error |
|---|---|---|---|---|---|---|
| tt_n40C_1v80 | tt | −40 C | 1.80 V | 126 | 204 | −5.2 mV |
| tt_125C_1v80 | tt | 125 C | 1.80 V | 86 | 164 | −4.6 mV |
| tt_125C_1v89 | tt | 125 C | 1.89 V | 86 | 164 | −3.2 mV |
| ss_125C_1v71 | ss, high passives | 125 C | 1.71 V | 91 | 168 | +4.1 mV |
| sf_n40C_1v71 | sf, high passives | −40 C | 1.71 V | 117 | 195 | −18.4 mV |
| sf_027C_1v80 | sf | 27 C | 1.80 V | 100 | 180 | −16.5 mV |
| fs_027C_1v80 | fs | 27 C | 1.80 V | 118 | 198 | +10.7 mV |
| fs_n40C_1v89 | fs, low passives | −40 C | 1.89 V | 135 | 213 | +8.1 mV |

The accuracy is the worst over the corners, their samples, the further seeds and the own points:

| Temperature | Worst reading | Where |
|---|---|---|
| −40 C | −19.2 mV | ff_n40C_1v71, a further seed |
| 27 C | −16.5 mV | sf_027C_1v80 |
| 125 C | +18.6 mV | fs_125C_1v89, a mismatch sample |

The worst of the recorded conversions lies 0.8 mV inside ±20 mV. The readout map's script adds to
the fit's worst error before the logic's rounding (17.8 mV) the rounding that c1 and c2 can bring
on another part ((|a| + |b|)/2 codes and half a code, 3.9 mV) and three sigma of the VT code's
noise, which gives 23.0 mV, so a part whose crossings round the other way can read past ±20 mV.
The plain two-point code with one knee correction, and the same with a charge dummy on tap3, were
tried first (doc/attempts/vt_error_1.md and _2.md) and left ±33.7 mV and ±26.9 mV.

The VT code's noise is an estimate from .noise on the extracted blocks (doc/noise.md), because
ngspice's devices make no noise in a transient, so every decision of a simulated conversion is
deterministic. Under the map it is 0.10 to 0.17 codes (0.23 to 0.39 mV) rms over the five corners,
most of it from the comparator's preamp at the upper crossing, which the map weighs by 2.

The specification's stretch rows (nonlinearity 0.5%, VT error ±10 mV) are printed and gate
nothing. The VT error meets ±10 mV at tt and ss, and the nonlinearity meets 0.5% at none.

### Rows not met

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| Top-tap nonlinearity | ≤ 1% | 3.00% at ss (4.04% tt, 5.39% ff, 5.36% fs, 3.07% ff cold) | tap3 solves F(x − t3) = k·F(x) with every body on its source, so only η and n·UT move the knee at the low end of the window, and no W, L or split of the chain does. Three attempts are recorded in doc/attempts/ |
| Settling at the window's low end in three crossing runs outside the lock corners: ss at 125 C and 1.71 V and at 125 C and 1.89 V, both with high res and cap, and tt at 125 C and 1.71 V | ≤ 1 mV | 1.94, 1.50 and 1.21 mV as built (the gate, extracted, crossing runs). 1.29, 1.23 and 0.84 mV with one and a half times the attenuator's units, drawn and extracted, and a second bar in every string segment and tree switches twice as wide, edited into the extracted DAC, not built | At the window's low end M4 conducts in weak inversion, and its depletion capacitance, with the body on tap3, ties the gate to tap3. With the gate held, tap3 settles with about 51 ns when slow and hot, so a stiffer gate path leaves tap3 1.4 to 1.5 mV low, and a softer one leaves the gate high. Six attempts are recorded in doc/attempts/ |
| Comparator offset, 8 samples | ±4 mV | −4.18 mV at ff and fs, sample 8 (every other sample within −0.8 to +1.7 mV) | A pair of W 15 um meets it (−2.45 mV worst) but its 73 fF on tap3 slows the lower crossing, and the readout map was fitted without it. The VT error under mismatch includes this offset. Three attempts are recorded in doc/attempts/ |

### Plots

![tap3 against the gate](plot_transfer.png)

tap3 against the gate at the five corners, with the least-squares line over VT + 0.15 V to
1.2 V dashed and the two levels dotted (linearity bench, extracted, the same run).

![VT error](plot_vt_error.png)

VT error under the readout map at each of the five corners (crosses) and each of its 8 mismatch samples (dots) (conversion
bench, extracted, the same run).

![A calibration](plot_conversion.png)

Gate and tap3 through one calibration at tt_027C_1v80 (conversion bench, extracted, the same run).

## Power and area

The sensor draws 137.6 uW at the typical corner while it converts, against 200 uW. The analog
core takes 100.8 uW from vdd and vref over one calibration (95.4 uW at ss_n40C_1v71, 121.6 uW at
ff_125C_1v89, 113.1 uW at fs_125C_1v89 and 114.3 uW at ff_n40C_1v71), and the routed logic 36.75 uW at the typical corner with a switching activity of
0.1 (flow bench, sky130_fd_sc_hd__tt_025C_1v80). The logic is not simulated at transistor level,
so the power row adds its flow figure, the larger of it and the 30 uW allowance, to the core's.
While done is high the string still draws its 44 uW from vref, the logic's clock runs, and the
attenuator draws no current.

| Block | Area | Source |
|---|---|---|
| toltap_atten | 118.1 × 45.0 um (5312 um²) | layout/toltap_atten.tcl |
| toltap_comparator | 46.8 × 108.6 um (5081 um²) | layout/toltap_comparator.tcl |
| toltap_dac | 257.1 × 150.4 um (38656 um²) | layout/toltap_dac.tcl |
| toltap_mux | 7.2 × 8.6 um (62 um²) | layout/toltap_mux.tcl |
| toltap_sar | 90 × 90 um die, 3161 um² of cells (343 cells) | flow/, routed |

![Attenuator layout](toltap_atten_layout.png)

The attenuator: M1 to M4 of 8, 12, 20 and 204 unit devices (nfet_01v8, W 0.5 um, L 2.5 um), each
device split into two well halves in mirrored order, A B C D D C B A with A = M1 and D = M4, a dummy well at each end, all in one deep n-well, and the reset switch outside
it.

![Comparator layout](toltap_comparator_layout.png)

The comparator: the preamp pair in a common-centroid ABBA ABBA arrangement, with the tail, loads
and StrongARM symmetric about the pair's axis.

![DAC layout](toltap_dac_layout.png)

The string DAC: eight rows of 32 res_high_po bars (5.73 um wide, 1 um of body, 129 Ω at tt) in the
string's order, folded back and forth, with a dummy
bar tied to its end node at each end of every row. Each tap's first-level switch pair sits at its
joint, n-channel above and p-channel below, with equal tap wires. The first-level outputs
cross the rows on metal4 to the tree and decoders at the right, and levels 24 and 72 leave at the
left on their own metal4 wires.

![Mux layout](toltap_mux_layout.png)

The mux: the two switches as mirror images about the level node, with the select inverter beside
the level-72 switch.

## Real-number model

rtl/toltap_model.sv models the core with the same ports, for logic simulation and for the long
records. The gate settles first-order toward the string's level at each code. tap3 is held at 0
during reset, starts at its fitted value at release, and charges as

C·dV/dt = Is·S4·F(Vg − V − VT) − Is·Seq·(F(Vg − VT) − F(Vg − V − VT)), with F(x) = ln²(1 + exp(x / 2nUT)),

at a fixed step of 0.5 ns. At the strobe the comparator returns tap3 − level > Vos for the
selected level. Load a corner's parameters with the plusarg +model_params=FILE, in the format that
the model bench writes (model_params.txt in its run folder). The model bench fits VT, n and Is on
a unit device, k on the top level's DC transfer at level 72, C and the starting value on a
transient of the top level in the logic's own sequence, the gate's time constant on the first
step of a search, the lower trip point from the comparator scan in place at the c1 trial, the
upper one from the comparator's own bench, and the levels on the string. Every figure in the table
below comes from the run named above.

| Figure | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | fs_125C_1v89 | ff_n40C_1v71 |
|---|---|---|---|---|---|
| VT code, model / transistors | 177 / 177 | 221 / 221 | 112 / 110 | 140 / 141 | 203 / 203 |
| c1, model / transistors | 109 / 109 | 130 / 130 | 81 / 81 | 94 / 95 | 121 / 121 |
| c2, model / transistors | 189 / 189 | 208 / 208 | 161 / 160 | 173 / 173 | 200 / 200 |
| tap3 at the c1 strobe, model / transistors | 111.52 / 111.53 mV | 111.11 / 110.80 mV | 112.68 / 112.57 mV | 113.73 / 112.80 mV | 111.05 / 111.04 mV |
| tap3 at the c1 + 1 strobe, model / transistors | 115.27 / 115.57 mV | 114.48 / 114.57 mV | 116.85 / 116.60 mV | 116.10 / 117.00 mV | 114.42 / 114.60 mV |
| VT, n and Is of a unit device | 0.556 V, 1.39, 117 nA | 0.624 V, 1.50, 96 nA | 0.478 V, 1.33, 158 nA | 0.540 V, 1.34, 145 nA | 0.585 V, 1.48, 117 nA |
| k | 0.0194 | 0.0199 | 0.0178 | 0.0178 | 0.0199 |
| Model η | 0.732 | 0.749 | 0.706 | 0.692 | 0.757 |
| C and tap3 at release | 1160 fF, −52.1 mV | 1192 fF, −33.7 mV | 1080 fF, −50.1 mV | 1086 fF, −48.1 mV | 1188 fF, −51.6 mV |
| Gate time constant | 21.9 ns | 20.6 ns | 24.5 ns | 24.3 ns | 22.1 ns |
| Trip point at level 24 (in place) and level 72 | +1.10 mV, +0.04 mV | +0.89 mV, +0.04 mV | +1.25 mV, +0.05 mV | +1.20 mV, +0.05 mV | +0.95 mV, +0.04 mV |

The model agrees with the transistors within the row's ±2 codes at every corner, with no margin
at ff_125C_1v89, where its c2 lies one code above the transistors' and the map weighs c2 by 2. At
fs_125C_1v89 its c1 lies one code below, because it reads tap3 0.9 mV high at the c1 strobe.

The model's η is judged at the three sign-off corners only, like the transistors' η.

The long records of the model are in doc/model_threshold.md (VT code against a swept threshold
shift at each corner) and doc/model_crossing.md (the lower crossing moved across one code at ff).
Both were made on the attenuator of 4, 6, 10 and 102 units under the earlier map (a = 0.316,
b = 2.000, k0 = −235.95 codes) and were not run again on the present design. The threshold record takes each corner's parameters from the
model bench of the clean-clone run at 0615575, whose model bench is the same as at 1f197cd. Under
the map the VT code moves by 1.16 times a pure threshold shift, the map's gain, so over ±60 mV it
lies −4.4 to +5.4 codes from the ideal move. The map was fitted to follow the line's intercept over
the box, where the threshold and the lower crossing's knee move together, and a shift of the
threshold alone is not what it was fitted on. The crossing record (`make model-crossing` at
7faa27f, whose model bench and conversion are those of 1f197cd) steps vref so that the lower
crossing at ff moves across one code. The model and the transistors still disagree on c1 by one
code at 5 of 11 steps, where the transistors' tap3 at the c1 strobe lies within a few tenths of a
millivolt of the trip point, but under the map one code of c1 moves the VT code by 0.32 codes, so
the VT codes differ by at most 1 code, within the ±2 codes of the agreement row.

## Integration

- Supply the reference from a source of at most 100 Ω. The string draws about 36 uA.
- Keep the clock at 10 MHz. The readout map and the settling of gate and tap3 are set for its
  300 ns trials.
- Route tap3 and the level as short as you can, and keep them away from the code and strobe lines.
  tap3 carries about 1.2 pF and charges for 200 ns, and each femtofarad added moves c1.
- Tie the attenuator's deep n-well to vdd. Its p-wells leak into it, which moves tap3 by 0.1 mV
  at 125 C (well_leakage bench).
- Start a calibration whenever you need a reading by pulsing rst_n low. vt_code is valid while
  done is high.
- The drawn attenuator and comparator are built by `make layout` into build/layout/. The logic is
  built by `python3 flow/run.py` into build/flow/.

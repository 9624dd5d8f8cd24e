# Toltap

Toltap is an on-die NMOS threshold monitor for a processor's adaptive voltage scaling, on SKY130.
A 256-level res_high_po string DAC drives the common gate of a four-device active attenuator,
whose top tap follows η·(Vg − VT). A comparator compares that tap with two levels of the same
string, level 24 (112.5 mV) and level 72 (337.5 mV), and SAR logic finds the codes c1 and c2 at
which the tap crosses each of them. Because the levels are in a ratio of exactly three, the
two-point code 3·c1 − c2 + 1 reads VT in steps of vref/512 (2.34375 mV) with η cancelled. The
logic reports VT through a fixed readout map of c1 and c2 instead, the same for every part,
fitted on the extracted core at the five lock corners (see Readout map).

```
                 vref (1.2 V)
                   |
   code[7:0] --> toltap_dac ----------- gate ------> toltap_atten --- tap3 ---> toltap_comparator --- cmp ---> toltap_sar
                   | lvl24, lvl72                    (M4 saturated,             (PMOS preamp,              (two 8-bit SAR
                   v                                  M3..M1 triode,             StrongARM, SR latch)       searches, VT code)
                toltap_mux --- level ---------------- tap reset) ----------------^
   sel72 -------^                                                 ^ tap_rst                ^ strobe
```

The logic drives code, tap_rst, sel72 and strobe through sky130_fd_sc_hd output cells. Each bit
takes three cycles of the 10 MHz clock (reset and step, settle, compare), and a calibration takes
51 cycles from reset release to done.

## Results

Every analog block is drawn (layout/), and every whole-circuit figure below simulates the
extracted netlists of the attenuator, the comparator, the DAC and the mux (capacitance only), with
the kit cells as schematics and the top level's wire loads between the blocks and well junctions.
The Source column says which netlist or model made each figure. The figures come from one
clean-clone run of `.ci/run` on this machine at commit a374545 (the sign-off of
signoff/toltap.toml inside it), with the readout map in use, and the bench that made each is
named in the last column. The clean-clone run at e048ed4, after the model bench's scan was split
into runs in parallel, gave every row's figure again to the digits shown. fs is fs_125C_1v89 (low passives) and ff cold is ff_n40C_1v71 (high
passives), the two corners of the operating box where the VT error drifts furthest. The model
rows compare the real-number model, fitted at each corner in the model bench, with a transistor
conversion in the same bench. The logic rows come from the Icarus logic bench around the model
and from the kit's OpenROAD flow. doc/datasheet.md gives the same table with the plots, the pins
and the timing, and the VT error at points between the corners.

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

η runs at the three sign-off corners only, because it drifts from about 0.69 to 0.76 over the
operating box (0.685 at fs and 0.757 at ff cold in the linearity bench), and the headroom row
judges the upper crossing there instead.

The drawn blocks pass DRC and LVS in their own configurations, signoff/toltap_atten.toml,
signoff/toltap_comparator.toml, signoff/toltap_dac.toml and signoff/toltap_mux.toml, each with one
row on the block alone at the five corners (η at the three sign-off corners, the DAC's path at
ss_n40C_1v71).

| Block | Area | Wiring | Own row, tt / ss / ff / fs / ff cold |
|---|---|---|---|
| toltap_atten | 118.1 × 45.0 um (5312 um²) | 934 fF | η 0.732 / 0.744 / 0.704 |
| toltap_comparator | 46.8 × 108.6 um (5081 um²) | 254 fF | delay 2.81 / 4.21 / 2.03 / 2.18 / 3.30 ns |
| toltap_dac | 257.1 × 150.4 um (38656 um²) | 5438 fF | path 35.3 kΩ at ss |
| toltap_mux | 7.2 × 8.6 um (62 um²) | 12 fF | on resistance 1.63 / 1.50 / 1.93 / 2.20 / 1.26 kΩ |

Rows that are not met are listed in `signoff/pending` with their reasons. The nonlinearity row is
out of reach in this architecture, because the lower end of the fit window lies on the subthreshold
floor of the attenuator chain, which no sizing moves (doc/attempts/ holds the three attempts). The
VT error holds ±20 mV at the five corners and their samples under the readout map, with 1.4 mV of
margin, and at the eight points of the box between the corners that doc/own_points.csv records
(within 18.4 mV). The comparator's offset misses ±4 mV at one mismatch sample by up to 0.18 mV. A
wider input pair meets it but slows the lower crossing, which the map was not fitted for. The
settling row holds at the five corners, and misses at the window's low end in three crossing
runs outside them, all at 125 C: slow transistors at 1.71 V and at 1.89 V with slow passives
(1.94 and 1.50 mV), and typical transistors at 1.71 V (1.21 mV), extracted, in the crossing runs of
2e6d48e and 72ea419. The gate is the part that misses (doc/crossings.md,
doc/attempts/settling_1.md to _6.md).

## Readout map

In DC, tap3 never falls to level 24 at any corner, so c1 is the code at which tap3 charges to
112.5 mV within the 200 ns after its release. The two-point code 3·c1 − c2 + 1 therefore reads
52 to 104 mV below the line's intercept over the five corners, by an amount that changes little
between dies but rises by 29 to 39 mV from −40 C to 125 C at tt, ss, ff and fs, because c1 is a
weak-inversion charging event while the line's intercept extrapolates strong inversion. On the
first drawn core, one knee correction added to the two-point code left ±33.7 mV over the box.

The logic therefore reports VT = a·c1 + b·c2 + k0, rounded half up and clamped at 0 and 1023,
with a, b and k0 in 1/256 of a code in rtl/toltap_knee.svh (parameters MAP_C1, MAP_C2 and
MAP_OFFSET of toltap_sar). The map in use is a = 0.309, b = 2.000 and k0 = −234.63 codes. Since
c1 and c2 step the gate by two VT codes each, its gain on VT is (a + b)/2 = 1.15, and it no longer
cancels η, which moves by under 0.003 between mismatch samples (about 2 mV of result). A pure shift
of the threshold moves the code by the map's gain (1.16 in doc/model_threshold.md, recorded under
the earlier map), because the map follows the line over the box, where the threshold and the knee
move together. The plain
codes c1 and c2 stay readable, and the two-point code of the specification is 3·c1 − c2 + 1.

`make readout-map RUN="..."` records the conversions of the last `signoff run
signoff/toltap.toml` in doc/knee_record.csv and fits the map on the nominal runs of the five lock
corners, with the weight on c2 held within ±2. The fit is judged at eight points of the box
between the corners that it never uses, recorded by `make own-points` in doc/own_points.csv (tt
at −40 C and 125 C, tt at 125 C and 1.89 V, ss at 125 C and 1.71 V, sf at −40 C and 27 C, fs at
27 C and at −40 C and 1.89 V), and a map is kept only if its worst there lies within 5 mV of its
worst at the corners. `make knee` sets the knee correction alone instead. `make seeds` converts
16 more mismatch seeds at the map's worst two corners into doc/seeds.csv. The map holds only at
the 10 MHz clock, because c1 depends on the 200 ns of charging.

| Readout | Corners and samples | Own points | Record |
|---|---|---|---|
| 3·c1 − c2 + 1 + K, K = 28 | −33.7 to +33.7 mV | −25.5 to +29.9 mV | doc/attempts/vt_error_1.md |
| the same with a charge dummy on tap3, K = 31 | −26.9 to +25.8 mV | −18.9 to +22.9 mV | doc/attempts/vt_error_2.md |
| 0.316·c1 + 2.000·c2 − 235.95, on the attenuator of 4, 6, 10 and 102 units | −18.8 to +18.6 mV | −18.4 to +10.7 mV | doc/attempts/vt_error_3.md |
| 0.309·c1 + 2.000·c2 − 234.63, in use, fitted again on 8, 12, 20 and 204 units | −18.3 to +18.6 mV | −18.4 to +10.7 mV | doc/knee_record.csv, doc/own_points.csv |

The attenuator was doubled for settling at the window's low end (doc/attempts/settling_2.md),
which moved c1 down by one or two codes, so the map was fitted again by the same procedure. The 16
further seeds of `make seeds` (doc/seeds.csv) read +5.5 to +16.9 mV at fs_125C_1v89 and −19.2 to
−8.2 mV at ff_n40C_1v71, so the worst reading over the corners, their 40 samples, the 32 further
seeds and the own points is 19.2 mV. The fit's worst before the logic's rounding (17.8 mV) grown
by the rounding that c1 and c2 can bring on another part (3.9 mV) and three sigma of the noise is
23.0 mV, so a part whose crossings round the other way can read past ±20 mV.

The VT code's noise is an estimate from .noise (doc/noise.md), because ngspice's devices make no
noise in a transient and every decision of a simulated conversion is deterministic. Under the map
in use it is 0.10 to 0.17 codes (0.23 to 0.39 mV) rms over the five corners, on commit f9245dd.

## Real-number model and logic

rtl/toltap_model.sv models the analog core with its ports, in real numbers that Icarus runs. The
gate settles first-order toward the string's level, tap3 starts at its fitted value at release and
charges as C·dV/dt = Is·S4·F(Vg − V − VT) − Is·Seq·(F(Vg − VT) − F(Vg − V − VT)) at a 0.5 ns step,
and the comparator returns tap3 − level > Vos at the strobe. The model bench (tools/model_bench.py)
fits it at each corner on block runs of the netlists that sign-off supplies: VT, n and Is on a
unit device, k where the top level's DC transfer crosses level 72, C and tap3's start on a
transient of the top level that replays the conversion's search 1, the lower trip point from a
scan in place at the c1 trial and the upper one from the comparator's own bench, and the levels on
the string. It then runs toltap_sar with the model and a transistor conversion, and prints both VT
codes, both sides' tap3 at the c1 and c1 + 1 strobes, and the fitted figures. The model's static
fits, among them its η, also run alone as the short bench model_fit, which the model fault reruns.

The scan (tools/comparator_scan.py) runs inside the model bench. It saves every node voltage of
the top level at the start of the c1 and c1 + 1 trials, and from that state it steps a source in
front of the comparator's tap input so that tap3 less the level runs from −3 to +3 mV, at the
conversion's step and at one ten times finer. It counts the decisions that are out of order with
the input or differ between the two steps, and it finds the trip point again after the trial
before has been forced to decide high and then low. Both the conversion and the scan hold the
time step near 25 ps for a few nanoseconds after each strobe (benches/step_window.spice), because
the StrongARM regenerates with a time constant of about 0.15 ns and a longer step decides by the
step count instead of the input.

The logic bench (benches/logic_bench.sv) runs toltap_sar around the model over 55 calibrations of
thresholds, η, offsets and string errors at each corner's fitted device figures, and compares
vt_code, c1 and c2 with a reference search that carries the gate's state from trial to trial. The
reset test (benches/logic_reset.sv) starts every input unknown and counts the outputs that stay
unknown. flow/run.py takes toltap_sar through the kit's stock OpenROAD flow on sky130_fd_sc_hd,
timed at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate, and reports the logic's power at the
typical corner.

Four planted faults are patches under tests/faults/ that signoff applies to a copy:

| Fault | Configuration | Caught by |
|---|---|---|
| preamp inputs swapped | signoff/toltap_comparator.toml | LVS |
| M3's well taps on vss | signoff/toltap_atten.toml | LVS |
| the attenuator's tap1 port on vss in the top level, which shorts M1 | signoff/toltap.toml | model η row (0.672 at ff) |
| tap_rst released on the rising edge | signoff/toltap.toml | logic bench (49 failures) |

`make model-threshold` and `make model-crossing` write the model's long records to
doc/model_threshold.md and doc/model_crossing.md, and `make plots` draws the datasheet's plots
from the last whole sign-off run. The crossing record at ff keeps the VT codes of the model and
the transistors within 1 code at all 11 steps. The model still decides c1 one code apart from the
transistors at 5 of them, because it reads tap3 a few tenths of a millivolt high at the c1 strobe
where the transistors' tap3 lies that close to the trip point, but the readout map weighs c1 by
0.32. Both records were made on the attenuator of 4, 6, 10 and 102 units under the earlier map
and were not run again on the present one.

## Quick start

Two commands set up and check a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make demo` | Builds the logic and runs one calibration at the typical corner, printing the VT code and its error |
| `make test` | Runs the unit tests and the sequencer testbench, draws the layouts, runs `signoff run` on every configuration in signoff/, then prints `signoff/pending` |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim and Icarus's libvvp | every bench |
| Icarus Verilog 13 | the sequencer and the real-number model, in their testbenches, the logic bench and inside the conversion bench |
| OpenROAD-flow-scripts under $FLOW_HOME, with Yosys and OpenROAD | the sequencer's synthesis, placement and routing (flow/) |
| Magic 8.3 with the kit's magicrc, Netgen and KLayout | the layouts, and signoff's DRC, LVS and extraction |
| signoff | the project's sign-off, which runs every bench at its corners and judges every row |
| Python 3 with numpy, pytest and matplotlib | the benches' post scripts, the model's fits, the unit tests and the datasheet's plots |
| the SKY130 PDK under $PDK_ROOT | device models, sky130_fd_sc_hd cells and Magic's device generators |

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list.

## CPU time

One thread a run. The second column gives the time of `time signoff sim signoff/toltap.toml
BENCH --corner tt_027C_1v80 --samples 0`, which includes the extraction of the four drawn blocks.
The third gives the wall time of each run inside the clean-clone CI run at commit a374545, where
eight runs share the 8 cores, and the fourth the same inside the clean-clone CI run at e048ed4 on
a slower machine, from the creation of each run's folder to its last file. The conversion and
settling figures of the second column were measured on an idle machine on the present design. The
comparator, flow, logic, linearity and well_leakage figures were measured before the DAC and the
mux were drawn, and the model bench was not timed alone on the present code.

| Bench | Alone | One run inside CI, a374545 | One run inside CI, e048ed4 | Runs in `signoff run signoff/toltap.toml` |
|---|---|---|---|---|
| conversion (its DC reference sweep, about 5 s, and one whole calibration) | 208 s wall, 196 s for the calibration | 191 to 216 s | 245 to 351 s | 45 (5 corners, and 8 mismatch samples at each) |
| model (block runs, fits, the comparator scan, a model calibration and a transistor conversion) | | 1953 to 2238 s, of which the scan 1610 to 1692 CPU s | 1448 to 1974 s, of which the scan 1528 to 1719 CPU s | 5 |
| model_fit (the model's static fits) | 147 s | 61 to 246 s | 406 to 978 s | 3, and 3 more for the model fault |
| settling (the unit device's sweep and one transient of every case) | 108 s | 107 to 129 s | 200 to 233 s | 5 |
| linearity | 6 s | 16 to 19 s | 34 to 47 s | 5 |
| dac_path | 54 s | 92 s | 158 s | 1 |
| comparator | 10 s | 8 to 12 s | 17 to 76 s | 5, and 40 mismatch samples |
| well_leakage | 4 s | 11 to 14 s | 124 to 130 s | 2 |
| flow (synthesis, placement, routing and the corner reports, on 2 cores) | 131 s | 131 s | 352 s | 1 |
| logic (logic bench and reset test) | 24 s | 34 s | 102 s | 1, and 1 more for the logic fault |

The model bench runs its transfer sweep in a folder of its own beside its conversion, and its
comparator scan, after one continuous run of the search, as up to four single-threaded runs at
once, each in a folder of its own. Its scans and charging run factor with KLU, as the conversion
does. The clean-clone run of `.ci/run` (fresh clone, empty HOME, CI=true) at e048ed4 took 92.0
minutes of wall time on 8 cores, with nothing else running; the sign-off of signoff/toltap.toml
took 64.3 minutes for its benches and 20.1 for the planted faults. At a374545 the run took 71.7
minutes on a faster machine (388 minutes of user CPU), and at 262e64b, on the machine of e048ed4,
110 minutes, failing because every model bench passed its 45 minutes. Both runs that passed are
over the 35 minutes that the plan allows. signoff starts the five model runs after the 45
conversions, and they set the end of the sign-off. On a 2-core machine the run would pass CI's
120-minute limit (design notes, "Model bench past 45 minutes on a slower machine").

`make noise` (five corners, one run each), `make own-points` (eight conversions), `make seeds`
(34 conversions) and `make model-crossing` (eleven model runs) run outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and toltap.spice, the top level with wire loads |
| layout/ | the Magic scripts that draw the four analog blocks into build/layout/, and their shared painting procs |
| rtl/ | the sequencer, its readout map and the real-number model |
| benches/ | the ngspice decks, the logic bench and reset test, and the model's calibration testbench |
| flow/ | the OpenROAD flow's configuration and constraints for the sequencer, and the script that runs it |
| tools/ | sizing, gm/ID tables, netlist and deck writers, and the benches' post scripts |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list, and box/ with the own points' configuration |
| tests/ | unit tests, the sequencer testbench, cases and planted faults |
| doc/ | the datasheet with its plots, design review, design notes, crossing runs, the model's long records, the noise estimate, the readout map's record, the own points and the further seeds, and the attempts' records |

# Toltap

Toltap is an on-die NMOS threshold monitor for a processor's adaptive voltage scaling, on SKY130.
A 256-level res_high_po string DAC drives the common gate of a four-device active attenuator,
whose top tap follows η·(Vg − VT). A comparator compares that tap with two levels of the same
string, level 24 (112.5 mV) and level 72 (337.5 mV), and SAR logic finds the codes c1 and c2 at
which the tap crosses each of them. Because the levels are in a ratio of exactly three, the logic
reports VT = 3·c1 − c2 + 1 in steps of vref/512 (2.34375 mV), and η cancels.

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

Every figure below comes from the schematic with estimated wire loads and well capacitance,
simulated in one `signoff run signoff/toltap.toml` on this machine, whose bench is named in the
last column. No block is drawn yet, so no figure comes from an extracted layout, and the
real-number model does not exist yet.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | Run |
|---|---|---|---|---|---|
| Top-tap nonlinearity | ≤ 1% | 3.93% | 2.94% | 5.28% | linearity |
| Top-tap η | 0.70 to 0.75 | 0.705 | 0.710 | 0.684 | linearity |
| Upper-crossing headroom | ≥ 5 codes | 56.1 | 37.7 | 80.8 | linearity |
| Settling, gate and tap at the strobe | ≤ 1 mV | 0.042 mV | 0.102 mV | 0.058 mV | settling |
| Calibration cycles | ≤ 64 | 51.3 | 51.3 | 51.3 | conversion |
| VT error, untrimmed | ±20 mV | −114.9 mV | −97.2 mV | −112.5 mV | conversion |
| VT error, 8 mismatch samples | ±20 mV | −112.5 to −118.0 mV | −95.2 to −103.9 mV | −106.6 to −115.5 mV | conversion, `signoff run` |
| Power, with 30 uW for the logic | ≤ 200 uW | 89.5 uW | | | conversion |
| Comparator delay, ±0.5 mV | ≤ 20 ns | 1.97 ns | 2.90 ns | 1.42 ns | comparator |
| DAC path resistance, codes 96 to 255 | ≤ 60 kΩ | | 46.4 kΩ | | dac_path |

Rows that are not met are listed in `signoff/pending` with their reasons. The lower crossing of
level 24 sits on the subthreshold floor of the attenuator chain, which no sizing moves, so the
nonlinearity and VT-error rows are unmet (see doc/design_notes.md and doc/design_review.rst).

## Quick start

Two commands set up and check a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make demo` | Builds the logic and runs one calibration at the typical corner, printing the VT code and its error |
| `make test` | Runs the unit tests, the sequencer testbench and `signoff run signoff/toltap.toml`, then prints `signoff/pending` |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with d_cosim and Icarus's libvvp | every bench |
| Icarus Verilog 13 | the sequencer, in its testbench and inside the conversion bench |
| signoff | the project's sign-off, which runs every bench at its corners and judges every row |
| Python 3 with numpy and pytest | the benches' post scripts and the unit tests |
| the SKY130 PDK under $PDK_ROOT | device models and sky130_fd_sc_hd cells |

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the pending list.

## CPU time

One thread a run. The figures are CPU seconds at the typical corner, measured with
`time signoff sim signoff/toltap.toml BENCH --corner tt_027C_1v80 --samples 0`.

| Bench | CPU time | Runs in `signoff run` |
|---|---|---|
| conversion (one whole calibration with its reference line) | 173 s | 27 (3 corners and 8 mismatch samples at each) |
| settling | 81 s | 3 |
| linearity | about 130 s | 3 |
| dac_path | about 35 s | 1 |
| comparator | about 12 s | 3, and 3 more for the planted fault |

`.ci/run` on a clean clone, with `make test` and its whole `signoff run` and planted fault, took
9.3 and 12.6 minutes of wall time (68 and 92 CPU minutes) in two runs on 8 cores. On a 2-core
machine expect about 35 to 50 minutes. A conversion must take at most 3 CPU minutes, and the
first one that ran took 386 s before its clock edges and reference sweep were shortened (see
doc/design_notes.md).

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and toltap.spice, the top level with wire loads |
| rtl/ | the sequencer |
| benches/ | the ngspice decks |
| tools/ | sizing, gm/ID tables, netlist and deck writers, and the benches' post scripts |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests, the sequencer testbench, cases and planted faults |
| doc/ | design review and design notes |

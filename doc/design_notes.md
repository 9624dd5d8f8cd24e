# Toltap design notes

Each entry is a failure met while the design was built, with its cause and the fix or the
reason there is none. Figures name the run that gave them and say whether it simulated the
schematic or the extracted layout of the drawn blocks.

## Attenuator

### Lower crossing on the subthreshold floor
The first DC sweep of the starting sizes (units 4, 6, 10 and 24 of W = 0.5 um, L = 3 um) put tap3
at 108 mV at VT − 0.25 V and at 168 mV at VT + 0.15 V at the typical corner, against a straight
line value of about 100 mV. The lower crossing of level 24 (112.5 mV) sits on the floor, and the
two-point intercept falls 220 mV below the least-squares one. At ff and 125 C the floor lies above
level 24, so the tap never falls through it in DC. The cause is the weak and moderate inversion of
the whole chain near threshold, where every device's current follows the same exponential of the
gate voltage. Unit counts, L and W moved the top-tap nonlinearity only between 2.7% and 5.3% over
the corners. There is no fix by sizing, and the nonlinearity and VT-error rows stay pending.
The sweep confirms the design review's first finding. In the whole sensor the same floor puts c1
where the tap leaves it (gate 0.54 V at the typical corner), and the reported VT lies 97 to 118 mV
below the line's intercept at every corner and mismatch sample.

| Sizing | η (tt / ss / ff) | Nonlinearity, % (tt / ss / ff) |
|---|---|---|
| 4, 6, 10, 24 units, L = 3 um | 0.660 / 0.658 / 0.649 | 3.57 / 2.69 / 4.89 |
| M4 of 56 units, L = 3 um | 0.713 / 0.719 / 0.691 | 3.88 / 2.94 / 5.22 |
| M4 of 48 units, L = 3 um (η at the low end) | 0.706 / 0.710 / 0.686 | 3.84 / 2.91 / 5.18 |
| M4 of 48 units, L = 2.5 um (L kept) | 0.705 / 0.710 / 0.684 | 3.94 / 2.94 / 5.28 |
| M4 of 48 units, L = 6 um | 0.707 / 0.710 / 0.691 | 3.61 / 2.76 / 4.92 |

### Fitted slope below the level-1 factor
Equation 16 of "A Linear Monolithic Active Attenuator with Multiple Output Taps" sizes the starting
units for a top-tap factor of 0.725, but the sweep gives 0.660, because the knee at the low end of
the window pulls the least-squares slope down, most at ff and 125 C. M4 was first doubled to 48
units, which left η at 0.684 at ff_125C_1v89, below its range. The fix is a lower k, and M4 now has
102 units. η at ff gains only about 0.0002 a unit while η at ss gains about 0.0003, so the window is
narrow. η reaches 0.703 at ff_125C_1v89 with 98 units and 0.745 at ss_n40C_1v71 with about 106, and
102 units lie midway.

The sizings were compared in a DC sweep of the attenuator alone (the linearity deck without the
comparator, run in ngspice with the sign-off corners' model sections). Unless noted, the units
are W = 0.5 um and L = 2.5 um. The comparator's gate draws
no DC current, and that sweep gave the linearity bench's η at 48 and at 102 units to within
0.0001. The first and the kept rows come from
`signoff sim signoff/toltap.toml linearity --corner CORNER --samples 0`.

| Units of M1 to M4 | η tt_027C_1v80 | η ss_n40C_1v71 | η ff_125C_1v89 | Run |
|---|---|---|---|---|
| 4, 6, 10, 48 | 0.7051 | 0.7101 | 0.6836 | linearity bench |
| 4, 6, 10, 80 | 0.7251 | 0.7347 | 0.6987 | attenuator sweep |
| 4, 6, 10, 90 | 0.7286 | 0.7392 | 0.7013 | attenuator sweep |
| 4, 6, 10, 96 | 0.7305 | 0.7415 | 0.7026 | attenuator sweep |
| 4, 6, 10, 98 | 0.7310 | 0.7422 | 0.7030 | attenuator sweep |
| 4, 6, 10, 100 | 0.7316 | 0.7429 | 0.7034 | attenuator sweep |
| 4, 6, 10, 104 | 0.7326 | 0.7443 | 0.7042 | attenuator sweep |
| 4, 6, 10, 106 | 0.7331 | 0.7449 | 0.7045 | attenuator sweep |
| 4, 6, 10, 110 | 0.7340 | 0.7461 | 0.7052 | attenuator sweep |
| 4, 6, 10, 120 | 0.7361 | 0.7488 | 0.7067 | attenuator sweep |
| 4, 6, 10, 140 | 0.7395 | 0.7533 | 0.7090 | attenuator sweep |
| 2, 4, 6, 48 | 0.7273 | 0.7373 | 0.7007 | attenuator sweep |
| 2, 4, 6, 56 | 0.7317 | 0.7429 | 0.7039 | attenuator sweep |
| 2, 4, 6, 64 | 0.7351 | 0.7473 | 0.7063 | attenuator sweep |
| 2, 4, 8, 56 | 0.7310 | 0.7416 | 0.7039 | attenuator sweep |
| 2, 4, 8, 64 | 0.7345 | 0.7461 | 0.7064 | attenuator sweep |
| 4, 6, 10, 90, L = 2.1 um | 0.7261 | 0.7377 | 0.6979 | attenuator sweep |
| 4, 6, 10, 102, L = 2.1 um | 0.7293 | 0.7420 | 0.7002 | attenuator sweep |
| 4, 6, 10, 110, L = 2.1 um | 0.7311 | 0.7444 | 0.7015 | attenuator sweep |
| 4, 6, 10, 102 (kept) | 0.7321 | 0.7436 | 0.7038 | linearity bench |

A smaller chain under a smaller M4 (2, 4, 6 and 56 units) gives the same η, because η follows k
alone. It was not taken, because it moves tap1 and tap2 away from their factors of 0.24 and 0.48 and
halves the tap conductance at VT + 0.15 V (9.6 uS against 17 uS at ff in the attenuator sweep). A
shorter unit (L = 2.1 um), which would cut the gate capacitance for the same ratios, lowers η at ff,
and no count then meets both ends. The kept sizing gives these figures in the linearity bench:

| Figure | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| η | 0.7321 | 0.7436 | 0.7038 |
| Nonlinearity | 4.04% | 3.00% | 5.39% |
| Upper-crossing headroom | 67.4 codes | 47.8 codes | 94.7 codes |
| tap3 at VT − 0.25 V | 182 mV | 891 mV | 224 mV |
| Residual at the lower crossing | 70.6 mV | 47.6 mV | 111.1 mV |
| Unit-device VT | 0.571 V | 0.647 V | 0.484 V |

A lower k also lifts the floor, by about n·UT·ln 2 for each halving of k. In DC, tap3 now stays at
136 mV or more at ss and −40 C, so level 24 is crossed in DC at no sign-off corner and the
two-point error is printed at none. At ss the point VT − 0.25 V lies where the whole chain is off
and tap3 floats up on junction leakage from vdd, which is why the floor reads 891 mV there.

### Reset switch against the wider M4
With 102 units of M4 and the 6 um reset switch, the attenuator sweep with the reset asserted held
tap3 at up to 28%, 27% and 31% of its settled value (tt, ss, ff), against the budget of 20%. The
reset switch is now 12 um wide at the same 0.45 um length, which holds it at 17%, 16% and 19%. Its
charge injection at release doubles.

### Settling with the wider M4
On the schematic, `signoff sim signoff/toltap.toml settling --corner ss_n40C_1v71 --samples 0` gives
0.394 mV, against 0.102 mV with 48 units and a limit of 1 mV. The worst case is the gate after the
step from code 255 down to 171, where M4's gate to tap3 capacitance kicks the gate at release. The
tap error is 0.213 mV and the tap is held at 13.8% under reset. The same bench gives 0.148 mV at
tt_027C_1v80 and 0.279 mV at ff_125C_1v89, where the tap is held at 18.5%. These runs placed the top
level's 160 fF on tap3 for the p-well junction of a 48-unit M4. In a copy of the ss run with 340 fF
there, the error fell to 0.193 mV, so the row does not hang on that estimate. With ff transistors
and high res and cap, a case outside the sign-off corners, the same bench gives 1.065 mV, against
0.346 mV in a copy of that run with the 48-unit M4. The slow string recovers the gate from the
larger kick too late. Its figures and the attenuators tried against it are in "Toltap crossing
runs".

### Settling at the window's low end when hot
The settling bench's steps ended at codes 124, 147 and 171, fixed in its case list and taken for
the window's low ends. With VT from the unit device at each corner the window starts at code 136
(ff_125C_1v89), 149 (fs_125C_1v89), 154 (tt), 162 (ff_n40C_1v71) and 171 (ss_n40C_1v71), so no
step ended in the lowest 10 to 22 codes of the window at four corners. When hot, those codes are
where M4 conducts in weak inversion. The bench now sweeps the unit device first and steps from 0
and from 255 to the lowest code at or above VT + 0.15 V and the code above it. A first cut stepped
to the low end in the transient's first slot, straight from the operating point at code 0, where
tap3 sits released near 1.8 V. The reset then pulled it down through M4's coupling to the gate, and
the case read +0.33 mV instead of −1.21 mV at fs_125C_1v89. Every step now starts from a whole slot
of the logic's sequence at its starting code. With 4, 6, 10 and
102 units it read 1.21 mV at fs_125C_1v89 (tap3 after 0 to 149), and in the crossing runs 1.10 mV
at ff, 125 C and 1.71 V, 1.39 mV at ff with high res and cap and 1.99 mV at ss, 125 C, 1.71 V with
high res and cap (gate +1.99 mV and tap3 −1.97 mV), against 1 mV.

Two causes add. At release tap3 rises by about 0.28 V and kicks the gate up through M4's gate to
tap3 capacitance, and the gate recovers through the string's Thevenin resistance and the tree,
about 19 and 13 kΩ at ss and 125 C. tap3 itself settles with a time constant of about 63 ns there,
0.91 pF against 14.4 uS in an AC run of the extracted attenuator and comparator with the gate held.
Of the 0.91 pF, the comparator's input pair holds 0.19 pF, M4's p-well 0.19 pF and the drawn
wiring between gate and tap3 0.06 pF, and none of them grows with the chain's current. Halving the
string alone settled the gate but left tap3 worse, because the kick had been driving M4 harder
while tap3 finished its rise (doc/attempts/settling_1.md). At a fixed η, the chain's current and
M4's own capacitance scale together, so only the fixed load can be diluted. Every unit count and
the reset switch are now doubled, and the string is one 5.73 um bar of 1 um body a segment, at
half its resistance, against the doubled kick (doc/attempts/settling_2.md). That meets the row at
the five lock corners (0.91 mV worst, at fs_125C_1v89) and at the crossing cases that are cold or
fast, but not at the window's low end at 125 C with ss transistors and high res and cap, or with
tt transistors at 1.71 V (Toltap crossing runs). The cost is 44 uW of string instead of 22 uW,
an attenuator of 5312 um² instead of 3570 um² and a DAC of 38656 um² instead of 32733 um². c1
moved down by one or two codes, and the readout map was fitted again (Readout map over the
operating box).

At the window's low end when hot, M4's depletion capacitance, with its body on tap3, ties the gate
to tap3. An AC run of the extracted sensor at code 145 with ss transistors at 125 C, 1.89 V and
high res and cap gives 1.20 pF between them against the gate's 1.92 pF, and with the gate held,
1.47 pF against 28.7 uS on tap3 (51 ns). A stiffer gate path therefore leaves tap3 1.4 to 1.5 mV
low, and a softer one leaves the gate high. No change of the string, the tree or the unit counts
meets the row at both slow cases, so they stay pending (doc/attempts/settling_3.md to _6.md).

M4's two drawn p-wells now cover 1055 um², for which the kit diode gives 313 fF at 1.5 V, so the
top level places 186, 50 and 35 fF on tap3, tap2 and tap1 beside Magic's area part.

The doubled attenuator costs CPU time. The clean-clone CI run at a374545 took 71.7 minutes on 8
cores against 50.9 at 1f197cd, a conversion's calibration 196 CPU s at tt against about 125 s, and
each corner's comparator scan about 1650 CPU s against 1100 s. The cause of the slower time steps
was not traced, and the time stays on the pending list (ci_time). In the same run the model
agreement row reads +2 codes at ff_125C_1v89, at its limit, because the model's c2 lies one code
above the transistors' and the map weighs c2 by 2.

### Slope drift with temperature is small
η changes by 0.01 to 0.04 between the corners, not by the 0.077 that the hand model of the design
review's second finding predicted, so that finding is not confirmed.

## Comparator

### Preamp pair out of headroom with its body on vdd
With the pair's n-well on vdd the body effect lifted the pfet_01v8 threshold to about 1.17 V at the
typical corner, and the tail had no room at 1.71 V, slow and cold. The pair now sits in its own
n-well tied to the tail, which leaves 0.22 V across the tail device (0.11 V of saturation voltage)
at ss, −40 C, 1.71 V and 0.3375 V common mode.

### Offset from kickback through unequal source resistances
With 50 kΩ on inp (the tap) and 20 kΩ on inn (the mux level) the comparator showed 2.0 mV of offset
with no mismatch. The StrongARM's PMOS pair forms its channel on the strobe's rising edge and pulled
the preamp outputs up by 0.36 V, which reached both inputs through the tail. Cascodes with their
gates on vss cut it to about 0.5 mV, and two devices a third as wide as the latch pair, driven from
the inverted strobe, return most of the charge on the same edge. The offset with no mismatch is now
0.04 mV or less at all three corners.

### Load resistor mismatch in the offset
With res_xhigh_po loads a 30-sample run gave 1.21 mV sigma, against 1.07 mV from the input pair
alone. The loads are now res_high_po bars of W = 1.41 um, and the same run gives 1.07 mV sigma.

### DC sweeps fall back to gmin stepping
Under the HSPICE compatibility mode that the sign-off runs use, ngspice solves every DC point from
scratch, and the preamp with its cascodes fails the first Newton attempt at most points. The
linearity bench therefore took about 130 CPU seconds a corner instead of about 4. Moving the wells,
changing the cascode length or bias and adding bleed paths did not remove it. A count of the
fallbacks later showed 1159 of the 1202 points failing for the comparator's SR latch, which sits at
its metastable point with the strobe low (next entry). The linearity bench now leaves the comparator
off tap3, because its only connection there is the input pair's gates, which draw no current in the
kit's models (igcmod and igbmod are 0). The bench takes 5.9 CPU s at tt_027C_1v80 instead of 105 s,
and every figure at tt, fs_125C_1v89, ff_125C_1v89 and ff_n40C_1v71 is the same to four digits.
Only floor_mv moves, by 0.15 mV at ss_n40C_1v71 and 0.14 mV at ff_n40C_1v71, where the chain is off
and tap3 floats on currents below the simulator's absolute tolerance. The model bench's transfer
sweep on the top level still falls back on gmin stepping, and holding the strobe high there, so
that the latch holds a decision, did not shorten it (119 CPU s against 93 s at tt).

### SR latch at its metastable point in an operating point
With strobe low both NAND inputs are high, so an operating point can land on the latch's metastable
point and draw about 28 uA. Power is therefore read from transients only.

### Offset from unequal clock coupling in the first layout
The first drawn comparator showed 0.4 to 0.7 mV of offset with no mismatch in its own
configuration's comparator bench, against 0.04 mV on the schematic. The inverted strobe (clkb)
coupled about 0.15 fF more into one StrongARM output than into the other, and each femtofarad of
imbalance is worth about 2.6 mV. The drawing now mirrors a clkb column on the far side, runs the
reset's clkb track midway between the crossed xa and xb gate tracks, and faces the pair's drains,
which holds the imbalance near 0.02 fF and the offset at 0.04 to 0.06 mV at the three corners.
Any later edit near xa, xb or clkb must be checked again against this.

### Slower decision after extraction
The extracted comparator decides in 2.81, 4.21 and 2.03 ns (tt, ss, ff) against 1.97, 2.90 and
1.42 ns on the schematic, in `signoff run signoff/toltap_comparator.toml`. About 7 fF of wiring on
each of xa and xb and the wiring of the latch's nets make the difference. The row's limit is
20 ns, so nothing was moved.

### Offset past 4 mV at one mismatch sample
The offset rows take 8 fixed-seed samples at each corner on the extracted comparator. With the
pair at W = 10 um, one sample at ff_125C_1v89 read −4.13 and −4.18 mV (lower and upper common
mode) against ±4 mV, with about 1.27 mV of sigma at tt (`signoff run signoff/toltap.toml`). A pair
of W = 15 um (90 um2 a side) held all 24 samples within −2.45 to +0.87 mV and added 73 fF on
tap3 (cin 234 fF). That capacitance slowed the lower crossing at ff more than at the other
corners, and the whole-sensor VT error then spread over 39.3 mV across the corners and samples
(below), more than one knee correction can center within ±20 mV. The W = 10 um pair was kept,
and the offset rows stay open with their figures.

## String DAC, tree and mux

### Gate recovery from M4's kick at the passive crossing
With ff transistors at 125 C and high res and cap, the settling bench gave 1.065 mV on the
schematic and 1.644 mV with the extracted attenuator, against 1 mV (crossing runs). Release lifts
the gate by 178 mV within 10 ns through the 102-unit M4's gate to tap3 capacitance, and the gate
then recovers through the string's Thevenin resistance (about 28 of the 35.6 kΩ path) with a time
constant of about 41 ns. The segments' body is now 1 um instead of 2 um, which gives 66 kΩ of
string and 22 uW at the typical corner. The same case then reads 0.28 mV with the extracted
attenuator, and the path at ss_n40C_1v71 is 41.1 kΩ (was 46.4). Eight mismatch samples of the
dac_path bench at tt give a string INL of 0.14 to 0.45 LSB. The gate net holds 0.52 pF with the
extracted attenuator, above the 0.4 pF of the plan, which gives way because settling holds.

### Gate capacitance read twice the budget at low frequency
The first path bench took the gate net's capacitance from its admittance at 100 kHz and read
0.70 pF, because every tree node below an on switch rides on the string. The bench now reads the
gate net at 10 GHz, where the last on switch isolates the tree (0.27 pF with the attenuator and the
comparator), and keeps the low-frequency figure as the path time constant.

### Level-1 switches loaded the string
With every level at nfet 1.5 um and pfet 2.5 um, the path time constant was 24.6 ns at ss, −40 C
and 1.71 V. Narrowing level 1 to 1.2 um and 1.5 um brought it to 21.7 ns for 46 kΩ of path.

### Segment mismatch above the 1% allowance
Eight mismatch samples at the typical corner gave a segment spread of 1.14 to 1.42%, because about
140 Ω of each 371 Ω segment is head resistance. A 5.73 um bar halves the spread but raised the path
time constant at ss from 25.9 to 32.5 ns, so the 2.85 um bar was kept. The string's share of the
VT error grows from 1.9 to about 2.5 mV at 3 sigma.

### Path bench too slow
An operating point and an AC run at each of 160 codes took 108 CPU seconds. With KLU and the AC
run's own operating point it takes about 37.

### Routing channel under the first drawn string
The first drawing of the DAC placed the string's eight rows above the 72 tracks that lead to the
tree, and took each group's first-level output down a channel about 100 um tall that held
nothing else. The block covered 59,228 um², and each first-level output carried 29 to 49 fF of
wire. The outputs now run on metal4 over the rows, each at its own track's height, to one drop
column at the string's edge, so the block covers 32,733 um² and the outputs carry 15 to 38 fF.
Neighbouring metal4 tracks couple by about 10 fF each, which leaves the outputs of the left-hand
groups about 20 fF above those on the right.

### Notches at via pads
A via pad wider than the wire that it ends on left gaps of about 0.04 um beside a neighbouring pad
on the same net, which both DRC decks report as metal spacing: metal1 between a select line's via
and a gate contact in the tree, metal1 between a pad and a narrower bar in the mux, and metal3
between the via3 pads of two first-level outputs 0.7 um apart. The wires are now as wide as their
pads, or the gap between two pads is filled.

### Labels on via pads
Magic moves a label that sits on a via's pad onto the via layer, while sign-off wants every port
labelled on metal. Every label of the DAC and the mux sits on plain metal beside its via.

### Shift from the DAC's and the mux's schematics to their layouts
With every analog block extracted, each conversion's codes stayed where they were. Two runs give
the shift, both of signoff/toltap.toml's benches at the five corners: one with the DAC and the mux
as schematics (`signoff sim` at 4bb88e9, step window after every falling clock edge) and the
whole `signoff run` at 22654b9 (extracted, window after each strobe). At tt_027C_1v80 a third run
with the extracted blocks and the old window gave tap3 at the c1 strobe 113.29 mV, so the window
accounts for 0.02 mV of the shift there and the extraction for the rest.

| Figure, nominal | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | fs_125C_1v89 | ff_n40C_1v71 |
|---|---|---|---|---|---|
| c1 and c2 | 111, 189 (same) | 131, 208 (same) | 83, 160 (same) | 97, 173 (same) | 122, 200 (same) |
| tap3 at the c1 strobe | 113.41 → 113.27 mV | 110.39 → 110.33 mV | 111.43 → 111.30 mV | 110.81 → 110.68 mV | 111.08 → 110.97 mV |
| tap3 at the c1 + 1 strobe | 117.55 → 117.38 mV | 114.16 → 114.17 mV | 115.36 → 115.22 mV | 114.91 → 114.85 mV | 114.70 → 114.60 mV |
| Two-point VT error | −82.41 mV (same) | −82.94 mV (same) | −58.74 mV (same) | −39.24 mV (same) | −99.98 mV (same) |
| Power with the logic | 100.8 → 104.8 uW | 96.4 → 99.8 uW | 117.5 → 122.1 uW | 113.8 → 118.4 uW | 105.9 → 109.8 uW |
| Settling | 0.012 → 0.124 mV | 0.083 → 0.352 mV | 0.122 → 0.255 mV | 0.031 → 0.100 mV | 0.029 → 0.200 mV |

The power rises by about 4 uW because the drivers of the first level's selects now charge 270 to
370 fF of wire on each line besides the 64 switch gates. At ss_n40C_1v71 the path's time constant
grew from 25.6 to 30.9 ns and the gate net from 0.523 to 0.533 pF (dac_path bench), because every
first-level output carries 15 to 38 fF of wire, and settling at the strobe grew with it, still a
third of its 1 mV limit. The path resistance (41.1 kΩ) is a DC figure and did not move. The
mismatch samples moved more than the nominal runs (−15.9 to −9.7 mV at tt with K = 31 before, −14.3
to −4.9 mV after), because the extracted netlist numbers its devices differently and each device
draws its own mismatch. The knee correction set again from this run is K = 28 (see Knee correction
at five corners).

### Settling margin at the passive crossing with the extracted DAC
With ff transistors at 125 C and high res and cap, settling at the strobe rose from 0.282 mV
(DAC as schematic) to 0.818 mV with the DAC extracted (crossing runs, doc/crossings.md), against
1 mV. The path's time constant there grew from 27.0 to 32.9 ns, because the gate recovers from
M4's kick at release through the tree, and each first-level output now carries 15 to 38 fF of
metal4 between the string and the tree. The row is met and the layout was kept. Placing the tree
beside the middle of the string would shorten those outputs and win the margin back.

### Level 72 shorted to a track after the string's rows grew
With the 5.73 um bars the string's rows moved 2.9 um apart further, and LVS found level 72 on the
n1 net of row 3. Its metal4 wire left at the height of row 2, which now fell on a metal4 track
running to the tree. Level 72 now leaves midway between the two tracks below its row. DRC and LVS
pass (`signoff run signoff/toltap_dac.toml --only drc,lvs`).

### Noise check on the string's old bar
The noise bench's check that a string segment makes 4kTR of noise kept its own copy of the
segment, a 2.85 um bar, after the string changed to 5.73 um bars, so its first runs on the new
string checked a bar that the DAC no longer has. The bench deck now holds the 5.73 um bar, and a
unit test holds it to the DAC generator's segment.

### Shared device procs placed into a generated cell
Moving the comparator's device-placing proc into the shared painting procs, with the parent cell
found by `cellname list self`, put the mux's whole drawing into the first generated transistor
cell, because that call returns the cell that Magic last loaded. Each script now names its own top
cell, and the proc loads it by that name. A KLayout comparison of the comparator's and the mux's
GDS before and after the move finds them identical.

## Whole sensor

### One analysis per run with d_cosim
A .dc sweep after the conversion transient failed, because Icarus's simulation cannot be started a
second time in one ngspice run ("This VVP simulation has already run and can not be reused", also
with the sweep placed first). The reference line was then taken in the same transient, as a
staircase on the gate of the same instance before reset was released, with the clock stopped,
until the staircase gave way to a DC run of its own (Reference line on transient stairs).

### Reference line on transient stairs
The staircase held each of its 21 stairs of 35 mV for 150 ns, and its line's intercept lay 3.9 mV
above the DC line of the nonlinearity row at tt, 1.7 mV above at ss and 3.0 mV below at ff. The
conversion is now a command bench that runs two decks with the same seed: a DC sweep of the gate
(0.3 to 1.2 V in 2 mV steps) with the unit device on the same sweep, and then the calibration.
Mismatch is drawn instance by instance in netlist order, so both decks place the unit device
first and the attenuator second (the top level now instantiates the attenuator ahead of its other
blocks), and the draw is checked at the calibration's operating point: the unit device's current
at 0.6 V must agree within 0.2%, and tap3 with the gate held at 0.9 V for the first 10 ns within
20 uV. The DC deck holds the unit device and the attenuator alone, because in the simulator's
HSPICE compatibility mode every point of a DC sweep of the whole sensor restarts the operating
point search with gmin stepping, 1.5 s a point with the extracted DAC. Nothing else loads tap3 in
DC. The calibration no longer runs a staircase first, so its transient is 3 us shorter. At
tt_027C_1v80 the VT error moved from −16.8 to −12.9 mV, as the staircase's offset said, with c1
and c2 unchanged.

### Staircase from a B source stalled the time step
A staircase written as a B source with floor() has steps that the integrator cannot find, and the
run stopped with the time step too small at the first stair. It is now a PWL source with 1 ns
ramps.

### Trapezoidal rule stalled at the strobe
The settling bench stopped with the time step too small on a strobe edge with the default
integration. A little damping of the trapezoidal rule (xmu = 0.4) lets it through at less cost than
Gear integration, which took 45 s instead of 36 s for the first 1.5 us.

### DC value of tap3 at the lower crossing out of reach in the conversion
To print tap3's DC value at c1 and c1 + 1, the conversion bench was given a segment after the
calibration that forced the gate to both codes for 1.5 us each. At ff_125C_1v89 tap3 was still
rising by 0.35 mV in 100 ns at the end of the second segment, so it gave no DC value, and the run
took 181 CPU seconds against the limit of 180. The segment was dropped. The bench prints tap3 at
the strobe of both trials, and the DC value of tap3 against the gate comes from the linearity
bench's sweep at the same corner, where tap3 never falls to level 24 at any sign-off corner.

### Lower crossing moved by the drawn core
The table gives the conversion at each corner on the schematic (`signoff sim signoff/toltap.toml
conversion --corner CORNER --samples 0 --schematic`) and with the attenuator and comparator
extracted (`signoff run signoff/toltap.toml`). Both use the present top level, whose well loads
hold only the part of the p-well junctions that extraction leaves out, so about 95 fF of tap3's
load (the wells' area part and the comparator's wiring) is missing from the schematic runs.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| c1 | 109 | 111 | 130 | 131 | 80 | 83 |
| c2 | 189 | 189 | 208 | 208 | 160 | 160 |
| Two-point code | 139 | 145 | 183 | 186 | 81 | 90 |
| Two-point VT error | −96.5 mV | −82.4 mV | −90.0 mV | −82.9 mV | −80.0 mV | −58.7 mV |
| tap3 at the c1 strobe | 113.4 mV | 113.4 mV | 112.3 mV | 110.4 mV | 109.5 mV | 111.4 mV |
| tap3 at the c1 + 1 strobe | 117.4 mV | 117.6 mV | 116.0 mV | 114.2 mV | 114.1 mV | 115.4 mV |

The extra capacitance slows tap3's charge within the 200 ns, so c1 rises by 1 to 3 codes and the
reported VT by 3 to 9 codes. The upper crossing does not move. The shift is largest at ff and
125 C, where the DC floor lies furthest above level 24 and c1 depends most on the charge.

### Knee correction against the corner spread
The VT error of the two-point code is systematic, so one fixed correction K is added to it in the
logic and set from the midpoint of the smallest and largest error over the three corners and their
8 mismatch samples. With the W = 15 um comparator pair the errors lay between −83.9 and −44.6 mV,
39.3 mV apart. K = 27 then gives −20.6 to +18.7 mV and K = 28 gives −18.3 to +21.1 mV, so no
whole code meets ±20 mV, and that attempt failed. With the W = 10 um pair the errors lie closer
together, from −88.6 to −56.3 mV over the 27 conversions of the run recorded in
doc/knee_record.csv, and `make knee` sets K = 31 codes (72.7 mV), which leaves −15.9 to +16.3 mV.

### Knee correction at five corners
`make knee` on the whole sign-off run with every block extracted gave K = 28 codes from 45
conversions (−100.0 to −33.0 mV), against K = 31 from the earlier 27 conversions at three corners.
Taken over the same three corners and their samples, the new run's midpoint lies 1.0 mV higher
than before, which alone would round to K = 30. The rest of the move comes from the two box
corners, which the script now reads because the sign-off runs there. With K = 28 the worst error
over the 45 conversions is −34.4 mV instead of +39.7 mV, but two of the eight samples at tt now
read −21.4 mV.

### Knee correction against the operating box
With the reference from the DC sweep, `make knee` on the 45 conversions at commit 85dfec6 still
gives K = 28, and leaves −33.7 to +33.7 mV over the corners and samples and −25.5 to +29.9 mV at
the eight own points (doc/attempts/vt_error_1.md). The two-point error rises by 36 to 46 mV from
−40 C to 125 C at tt, ss, ff and fs, so no constant holds both ends of the box.

### Charge dummy on tap3
A dummy NMOS on tap3 (W 12 um, L 0.45 um, source and drain on tap3) driven by a kit inverter from
the tap reset takes up the reset switch's channel charge as it opens, and lifts tap3's start after
release from about −20 to −30 mV to 53 to 59 mV. It moved c1 down by two codes at 125 C, one at
27 C and none or one at −40 C, so the two-point error's rise from 27 C to 125 C fell by about 7 mV
(−26.9 to +25.8 mV with K = 31, against ±33.7 mV). The correction grows with temperature, while the drift is flat from
−40 C to 27 C and rises above, so it takes out part of the hot drift and adds a cold one. A 16 um
dummy took out more but lifted the start to 75 to 96 mV, too near level 24, and shrank tap3's
step per code at ff to about 1 mV, where the trial history weighs as much as the code. Under a
fitted readout map, which weighs c1 by a third, the dummy left the worst error over the corners
and samples at 18.8 mV and moved the own points' worst from 18.4 to 16.5 mV, so it was not built
(doc/attempts/vt_error_2.md).

### Readout map over the operating box
A map VT = a·c1 + b·c2 + k0 fitted on the five corners' nominal runs, with the weight on c2 held
within ±2, puts b at its limit and a at 0.316 (doc/attempts/vt_error_3.md). Its gain on VT is
1.16, which takes up most of the rise with temperature, and it reads within 18.8 mV at the five
corners and their samples and within 18.4 mV at the own points, where the knee correction alone
left 33.7 mV. A fit without the bound on b left 5 to 12 mV at the corners and 21 to 36 mV at the
own points in a trial on the runs of the staircase reference, so the bound is what keeps the fit
honest between the corners. Sixteen further seeds at fs_125C_1v89 and ff_n40C_1v71 read +9.6 to
+18.9 mV and −17.9 to −7.1 mV (doc/seeds.csv), so the margin at the worst reading is 1.1 mV.

### Kit well diode stalled every transient
With the kit's parasitic p-well to deep n-well diode at each attenuator well, tap3 rang by hundreds
of millivolts within the first 100 ns with the gate held at 0.5 V, and the run stopped. Without
the diodes the same interval took 3.6 s instead of 95 s and the tap sat at 142 mV. The junctions
are now their capacitance at about 1.5 V of reverse bias. Magic's extraction of the drawn
attenuator holds each p-well as 0.12 fF/um2 of area capacitance to vdd, with no sidewall and no
bias, so the top level places only the rest (115, 31 and 23 fF on tap3, tap2 and tap1, against the
kit diode's 187, 44 and 32 fF for the drawn wells). The leakage is checked in the well_leakage
bench, which finds each junction's current in an operating point at the full supply and injects
it into a second attenuator's taps as a current, because the diode on a tap stalls that bench's
transient too.

### Leakage bench on a false operating point
The first well_leakage bench compared two attenuators in one operating point at ff_125C_1v89, one
with the kit's diodes on its taps. It reported a 188 mV shift of tap3, because the operating point
of the second chain had M4 off and tap2 near 0.9 V, a state the sensor never reaches from its tap
reset. The bench now releases both taps from a 50 ns reset in a transient, as the logic does, and
reads tap3 at the strobe and after 4 us. It gives a 0.098 mV shift at the strobe of the c1 trial
with the drawn wells (`signoff run signoff/toltap.toml`).

### Conversion over its CPU budget
The first whole conversion, with 0.2 ns logic edges and the clock running through a reference sweep
of 41 stairs, took 386 CPU seconds, against 180. About 70% of its time points fell within 5 ns of a
clock edge. The logic's edges are now 1 ns, the reference sweep has 21 stairs of 150 ns, and the
clock starts after it.

### Conversion over 2 CPU minutes
With five corners the conversion took 166 to 184 CPU s, against 2 minutes. At tt_027C_1v80 the
solver (Sparse 1.3, the default of this ngspice build) spent 26 s of 124 s factoring the 6098
equations, and device evaluation about 70% of the rest. 3565 of the calibration's 4734 accepted
steps were shorter than 1 ns, around the clock and bridge edges and in the latch's regeneration,
and only about 22% of the steps reached the 5 ns maximum. The bench now factors with KLU, which
gives the same figures at all five corners, and sets the truncation tolerance to 2 (ngspice forces
1 on a deck with XSPICE devices), which saves about 17% of the iterations. The maximum step stays
5 ns around every strobe. A run at a 0.5 ns maximum step put tap3 at the c1 strobe 0.26 mV above
the 5 ns run at tt, and the tolerance of 2 moves it by 0.01 mV at tt and at most 0.05 mV at any
corner. The conversion now takes 73 to 98 CPU s, with c1, c2 and the VT code unchanged at all five
corners and the VT error within 0.001 mV. The step window (Decisions at the lower crossing set by the time step) came later.

The operating point leaves the comparator's SR latch balanced (q and qb at 0.78 to 0.9 V, about
80 uA), and where the rounding happened to resolve it moved the power figure by up to 3.15 uW at
ff_125C_1v89. The bench now starts the latch with q low (.ic), which holds the power within 0.2%
of the earlier runs. A .nodeset did nothing, because the operating point falls back on gmin
stepping.

These were tried at tt and dropped:

| Change | Effect |
|---|---|
| bypass of unchanged devices | no gain, and the VT error moved to −18.3 mV |
| itl4 of 20 or 40 | the same iteration count |
| tran 10n or 20n | 6% or 7% fewer iterations, tap3 at the strobe 0.19 or 0.27 mV low |
| truncation tolerance 7 | 45% fewer iterations, tap3 at the strobe 0.17 mV high, and a looser step control is where a comparator's decision can go wrong |
| fine steps around each strobe by breakpoints | not built, because each breakpoint cuts the next step to a tenth |
| shorter stairs | tap3 still moves by 3.2 mV after 100 ns on the 0.640 V stair, inside the window at ff |

The settling bench also factors with KLU, 56.6 CPU s instead of 87.5 s at tt with the same figures.

### Conversion past 2 CPU minutes with the extracted DAC
The DAC's extraction adds 6,912 coupling capacitors to the conversion's netlist, 1,688 of them
under 0.01 fF. In one set of three runs at tt_027C_1v80 sharing the machine, the conversion took
127 CPU s with the DAC's schematic, 158 s with the extracted DAC less its coupling capacitors under
0.1 fF, and 164 s with every coupling capacitor moved to ground, so neither the many small
capacitors nor the coupling itself is the cost. In a second set of two, the extracted DAC and mux took 147 s with the step
window after every falling clock edge and 119 s with the window after each strobe alone, with the
same codes. The window now follows the strobes alone, because only the StrongARM's regeneration
needs the short step, and the edges where the tap is released or nothing happens had two thirds of
the windows. The extraction is the sign-off's own, so its small capacitors stay.

### CI past 35 minutes with the extracted DAC
The clean-clone CI run at eef7279 took 51.2 minutes on 8 cores (281 CPU minutes), against 32.1
before the DAC and the mux were drawn. Each model run took 1303 to 1505 s inside CI, against 891
to 1026 s, because its comparator scan simulates the whole top level 14 times a corner at the
conversion's step and at one ten times finer, and every step now carries the extracted DAC. One
fine-step point of the scan took 23.5 CPU s with the extracted DAC and 17.6 s with its schematic
in a run at tt_027C_1v80 outside the sign-off. Listing the model benches first in
signoff/toltap.toml did not start them sooner. The CI run still began them after the 45
conversions, about 15 minutes in, so they end the sign-off, and the benches keep their old order. No change was made that would
thin the scan or the mismatch samples, and the time stays on the pending list (ci_time). With the
DC reference in every conversion and without its staircase, the run at 1f197cd took 50.9
minutes, the conversions 131 to 194 s each inside it.

### Reset never reached the logic with the clock stopped
With rst_n low from time zero and no clock edge before its release, Icarus saw no falling edge
of rst_n, so every register stayed unknown and the calibration never started. The conversion
bench now asserts reset at 10 ns, as a tester does, and the sequencer testbench starts reset from
an unknown level. An unknown output driven to mid-rail fails the conversion's reading of the
result registers.

## Real-number model

### Fitted slope of the model low at ff
The model's η follows from k and the unit device's F. With the device fitted in ln I from
VT − 0.3 V to VT + 0.35 V and k fitted on tap3 between 50 and 450 mV, the model's η was 0.711,
0.745 and 0.664 at tt, ss and ff against the transistors' 0.733, 0.744 and 0.704, because that
fit's n·UT gives the model a knee that reaches too far into the window at 125 C. Fitting from
VT − 0.1 V to VT + 0.45 V, the span of overdrive that M4 and the chain see over the window, gave
the smallest departure of the model's DC tap3 from the transistors' over the window (1.0 to
1.8 mV rms, against 0.5 to 10 mV), and an η within 0.006 of the transistors' at every corner.
k is taken where the DC sweep crosses level 72, so that c2 agrees whatever the shape of the
transfer away from it. A mobility term in F was tried on the same sweeps and moved η the wrong
way at tt and ss (0.754 and 0.763).

### Comparator trip point on a rising tap
With the comparator's offset from its own bench (0.04 mV at tt, a static input behind 50 kΩ), the
model put c1 one code low at tt, since the transistors kept code 111 below the level with tap3 at
113.4 mV, 1.1 mV above it. tap3 still rises at 0.17 to 0.24 mV/ns at the strobe of the lower
crossing, and the preamp lags it. A ramp at that slope behind 50 kΩ gave 3.0 mV at tt and 3.9 mV
at ff, which put c1 one code high at ff. The same ramp as a current into the fitted capacitance at
high impedance gave 0.81 mV at tt, which put c1 one code low there again, because the strobe also
kicks the level node by 4 mV and tap3 by 1.7 mV, which no bench of the comparator alone repeats.
The model bench now finds the lower trip point in place: a copy of the top level holds a source
in front of the comparator's tap input, stepped at the start of the c1 trial, and a bisection on
it reads tap less level 0.5 ns before the strobe, as the conversion reads tap3. That gives 1.37,
0.77 and 1.47 mV at tt, ss and ff. The upper trip point comes from the comparator's own bench,
because tap3 has settled at the upper crossing (the model's slope there is under 1e-5 mV/ns).

### First gate time constant fitted on a one-code step
The gate's time constant was first fitted on the steps into the two bracketing codes, which are
one code (4.7 mV) or a few codes apart, and the fit found no points between half and 1% of the step
still to go. It is now fitted on the step from code 0 to 128 at the start of the search, the large
step that finding 17 of the design review is about.

### Trip search lost its bound checks
The first trip-point deck measured both bounds before testing either, and the first measurement
was gone after the second transient, since ngspice keeps a measure in the plot of its own analysis.
Each bound is now tested right after its own transient, as the comparator bench does.

### Crossing record stepped ten times too finely
The first `make model-crossing` stepped vref by 0.25 mV, taking one code of c1 as 2.5 mV of vref.
Both levels scale with vref, so one code at ff is about 22 mV, and the run was stopped and started
again with 2.2 mV steps.

### Comparator decisions at the c1 trial not monotonic at the 5 ns step
`make model-crossing` moves the lower crossing at ff across one code in 0.1-code steps of vref. The
model and the transistors disagree on c1, by one code and so 3 VT codes, at 5 of the 11 steps
(doc/model_crossing.md). The in-place trip point that the model bench finds moves from 0.22 to
2.29 mV between these steps. A scan of the probe source at the c1 trial at ff and vref 1.2 V showed
why: with tap3 less level 0.4 mV above the level the comparator decided high, from 0.8 to 2.0 mV it
decided low, and from 2.5 mV it decided high again. With a 0.5 ns time step instead of the
conversion's 5 ns the band moved (high from 0.2 to 1.9 mV, low at 2.3 mV) but stayed. At the
strobe the level node kicks up by 4.2 mV and tap3 by 1.7 mV, and 200 fF more on the level node
left the band where it was. No single offset then stands for the comparator within about 2 mV at
the lower crossing, so the model can follow the transistors' c1 only where their tap3 lies outside
that band. The model_agreement row held at the three sign-off corners (0 codes). The band was the
conversion's time step (next entry).

### Decisions at the lower crossing set by the time step
The band of wrong decisions at the c1 trial came from the simulator and not from the circuit. A
scan of single points in place at ff_125C_1v89 (c1 = 83), each started from the node voltages saved
at the start of the trial, showed that after the strobe the simulator took steps of 0.25 to 0.6 ns
at the conversion's 5 ns maximum, against the StrongARM's regeneration time constant of about
0.15 ns. With those steps the damped trapezoidal rule flipped the sign of the growing difference
of the latch's two sides from step to step (712/759, 791/681, 668/791, 718/728 and 840/593 mV from
252 to 255 ns), so the winner followed the parity of the step count. At the 5 ns step the c1 trial
decided low up to +0.06 mV, high at +0.58 and +1.10 mV, low at +1.63 and +2.15 mV and high from
+2.67 mV, 5 decisions out of order over the two bracketing trials. At a 20 ps step the same
points decided in order, with the trip between +1.10 and +1.63 mV.

The conversion now holds the step near 25 ps for 6 ns after every falling clock edge, with a
source whose corners lie 0.25 ns apart (benches/step_window.spice), and the scan does the same
after each strobe. The model's charging run keeps the 5 ns step without the window. With the
window it read tap3 1 ns after release at −36.8 mV instead of −48.3 mV at tt, and the model fitted
on it read tap3 0.42 mV high at the c1 strobe and put c1 one code low, 3 VT codes off. The scan then finds no decision out of order at any of
the five corners, at that step and at one ten times finer. The trip point after a forced high
decision of the trial before lies within 0.19 mV of the one after a forced low decision (worst at
ss_n40C_1v71), so the comparator carries no history that matters, and no reset of its state was
added. The kicks at the strobe (about 4 mV on the level node and 1.7 mV on tap3) are the same for
either decision. They move the trip point in place to about +0.9 to +1.3 mV but put no decision
out of order. The window cost about 12% of the conversion's CPU time in a side-by-side run at
tt, and the conversion with it takes 89 CPU s at tt_027C_1v80 on an idle machine (`make demo`).

Two changes were tried first in the schematic at ff. 50 fF and then 100 fF on each of the latch's
two sides made the 0.5 ns step decide in order, but the 5 ns step still flipped (+0.55 mV high,
+1.07 low, +1.60 high, +2.12 low and +2.64 high at 100 fF), because the slower latch let the steps
grow to 0.6 to 2 ns during regeneration. Window corners 0.1 ns apart also decided in order, but
each point of the finer scan cost about 40 CPU s, so 0.25 ns was kept.

### Model bench past its time limit on a busy machine
With the comparator scan the model bench takes about 14 CPU minutes a corner. Five of them run
together with an 11-step crossing record on 8 cores went past signoff's 30-minute limit for one run
at three corners, and those rows read as not measured. The bench now has 45 minutes. In the
clean-clone CI run each model run took 15 to 17 minutes of wall time.

### Model bench past 45 minutes on a slower machine
The clean-clone CI run at 262e64b failed: the model bench had not finished after its 45 minutes
at any corner. That machine ran the conversion in 382 s inside CI against 191 to 216 s at
a374545, and the c1 trial's scan at the fine step alone took 12.5 minutes at tt. Under the kit's
HSPICE compatibility mode, which signoff sets, one coarse point of the scan took 21 s of analysis
against 13 s in ngspice's own mode, at the same tap3 within 1 nV, because the device loads take
twice as long. The scan's decks and the charging run now factor with KLU as the conversion does
(one point 27 s to 18 s, tap3 within 6 nV). After the continuous run of the
search, the scan's runs go four at a time, each single-threaded in a folder of its own: the coarse
and fine scans of both trials, then the c1 trip and the forced trials as each coarse scan ends.
The transfer sweep runs in a folder of its own beside the conversion. In `signoff sim` on an
otherwise idle machine, the model bench at tt and ss_n40C_1v71 together took 17.5 minutes of wall
time (before the transfer sweep moved beside the conversion), and at ff_125C_1v89 alone 14.6
minutes (33 CPU minutes), each with the codes, tap3 at both strobes, eta and trip history that
the datasheet gives at that corner.
The clean-clone CI run at e048ed4 passed in 92.0 minutes on the same machine, each model bench
taking 1448 to 1974 s inside it, with every figure of the datasheet's table as before.

### Mismatch samples at the typical corner alone
A row with samples and no corner list runs its samples at the typical corner alone. With the
three sign-off corners dropped from the locked row vt_error_mismatch, its samples ran only at
tt_027C_1v80, and the comparator's offset rows, whose corner list had been taken out so that they
would run at all five corners, did the same. The offset rows now list the five corners, and the
project's row vt_error_mismatch_corners repeats the locked row at every corner. The locked row now names the
five corners itself, and the project's repeat of it is gone.

### Fitted capacitance of tap3
The fitted C is 0.68 to 0.71 pF, against the 0.45 to 0.49 pF that the plan counted. M4's gate to
source capacitance (102 units of 0.5 by 2.5 um, 128 um2 of gate) hangs on tap3, and its other
plate, the gate, is held by the DAC, so tap3 charges it too. A test runs the charging transient at tt on
the schematic with and without Cwell_m4 and checks that the fitted C falls by that capacitor.

### Charging run against the conversion
The charging run reads tap3 at the strobe 0.3 mV above the conversion at the same codes and
history when it steps at 1 ns, and matches the conversion's own 5 ns step within 0.3 mV. It now
steps as the conversion does. It also starts with the gate at full scale and the tap released,
as the conversion leaves them, although that moved no figure.

### Transfer sweep under the simulator's compatibility mode
signoff runs ngspice with the HSPICE compatibility mode, under which every point of a DC sweep
of the top level starts a gmin-stepping search, as the linearity bench showed before. The model
bench's transfer sweep took 3 minutes at 5 mV steps. It now runs from 0.6 V to 1.2 V in 10 mV
steps, since k needs only the crossing of level 72, which lies at a gate of 0.75 V (code 160 at
ff_125C_1v89) or more at all five corners.
With the DAC extracted the sweep at tt took 356 s of analysis for 61 points (19,239 iterations,
gmin stepping at 58 of them), against 12 s and 1,001 iterations in ngspice's own mode, in runs of
its deck outside the sign-off. KLU took 170 s, with tap3 within 3 nV, but in the clean-clone CI
run at e93ddd1 it stopped the model fault's sweep (tap1 on vss) with a singular matrix at tap1,
so the fault's row errored instead of failing. The sweep stays on Sparse, which sweeps that
attenuator, and runs in a folder of its own beside the conversion.

### Model record's runs past their time limit
`make model-crossing` run at the lowest priority beside a CI run got so little of the machine that
9 of its 11 model runs passed the bench's 45-minute limit, and the record failed to read them. It
was run again alone, with all 11 runs at once.

### Co-simulation image path lowered
ngspice lowers the case of a model's parameters, so the d_cosim image named by its absolute path
in a run folder such as tt_027C_1v80 was not found. The model bench names it relative to the run
folder.

## Logic and flow

### Logic power over its allowance
The routed sequencer draws 36.4 uW at the typical corner (switching activity 0.1), against the 30
uW allowance. The 48 flip-flops' clock pins alone draw 19.4 uW, and a tree of clkbuf_16 added
15.6 uW, which clkbuf_4 cut to 9 uW. The power row now adds the flow's figure, and the sensor
stays at about 100 uW. Gating the clock of the 26 result registers, which load once a
calibration, is the next step if the allowance is to hold.
The readout map's two constant multiplications raised the routed logic to 36.75 uW (flow bench in
the clean-clone run at 0615575), and the power row now adds 36.8 uW.

### Logic bench at the fitted device figures
The logic bench first ran at stimulus values of its own (0.45 to 0.49 pF on tap3, the first
build's thresholds). Its corners now carry the model bench's fitted figures, rounded, with the
gate's time constant at 21.7 ns everywhere, so that every search starts with the gate still
settling at release. At these values the gate's history moves the expected codes of 5 of the 16
crossing entries, and the planted slip of the tap reset's release edge gives 49 failures in 55
calibrations.

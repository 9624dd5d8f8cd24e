# VT error, attempt 2: a charge dummy on tap3

## Change

A design change of the lower crossing, aimed at the error's rise with temperature. When the tap
reset opens, its channel charge drives tap3 to about −20 to −30 mV, and tap3 must charge from
there to level 24 within 200 ns. A dummy NMOS on tap3 (W 12 um, L 0.45 um, the reset switch's
width, source and drain on tap3, body on vss) has its gate on the inverted reset, from a kit
sky130_fd_sc_hd__inv_2 fed by the reset line, so it takes up that charge as the reset opens and
tap3 starts at 53 to 59 mV instead, well below level 24. The weak-inversion charge then needs a
smaller current, and the gate that supplies it lies lower by an amount that grows with
temperature. The dummy and its inverter sit at the top level beside the extracted attenuator,
with 5 fF of estimated wire on the inverted reset, and are not drawn.

The readout is the plain two-point code with the knee correction set again from this design's
own 45 conversions, K = 31, and, for comparison with attempt 3, a map fitted on its five corners'
nominal runs in the same way.

## Run

`signoff sim signoff/toltap.toml conversion` and `signoff sim signoff/box/toltap_points.toml
conversion` on commit 85dfec6 with the dummy, its inverter and its wire added to
spice/toltap.spice (the attenuator first in the top level, as the reference requires), every
analog block extracted. A first scan of 9, 12 and 16 um at the thirteen nominal points, on the
staircase reference, chose 12 um: 16 um lifted the start to 75 to 96 mV, too near level 24, and
shrank tap3's step per code at ff_125C_1v89 to about 1 mV.

The two-point error spans −99.6 to −46.9 mV over the 45 conversions, against −99.3 to −31.9 mV
without the dummy.

## Figures with K = 31

| Corner | c1 | c2 | Nominal | 8 mismatch samples |
|---|---|---|---|---|
| tt_027C_1v80 | 110 | 189 | −12.9 mV | −19.7 to −9.7 mV |
| ss_n40C_1v71 | 131 | 208 | −8.6 mV | −11.2 to −4.5 mV |
| ff_125C_1v89 | 81 | 160 | −2.3 mV | −7.2 to −0.3 mV |
| fs_125C_1v89 | 95 | 173 | +20.9 mV | +18.1 to +25.8 mV |
| ff_n40C_1v71 | 122 | 200 | −24.0 mV | −26.9 to −21.6 mV |

| Own point | c1 | c2 | Error |
|---|---|---|---|
| tt_n40C_1v80 | 127 | 204 | −12.2 mV |
| tt_125C_1v80 | 86 | 164 | +9.5 mV |
| tt_125C_1v89 | 86 | 164 | +10.9 mV |
| ss_125C_1v71 | 91 | 168 | +22.9 mV |
| sf_n40C_1v71 | 118 | 195 | −18.4 mV |
| sf_027C_1v80 | 101 | 180 | −18.9 mV |
| fs_027C_1v80 | 119 | 198 | −5.8 mV |
| fs_n40C_1v89 | 135 | 213 | −13.0 mV |

By temperature, the error spans −26.9 to −4.5 mV at −40 C, −19.7 to −5.8 mV at 27 C and −7.2 to
+25.8 mV at 125 C.

Under a map fitted on this design's five nominal runs (a = 0.301, b = 2.000, k0 = −233.95
codes), the corners and samples read −18.8 to +18.6 mV and the own points −16.5 to +10.7 mV.

## Result

Missed with the knee correction: ±26.9 mV at the corners and samples and +22.9 mV at the own
points, against ±20 mV, better than the 33.7 mV of attempt 1. The dummy moved c1 down by two codes
at 125 C, one at 27 C and none or one at −40 C, so it took out about 7 mV of the rise from 27 C to
125 C and added a fall of about 6 mV from −40 C to 27 C, where the error was flat. A larger dummy
takes out more but lifts the start too near level 24. Under a fitted map the dummy left the worst
error over the corners and samples at 18.8 mV, as without it, and moved the own points' worst from
18.4 to 16.5 mV, so it was not built.

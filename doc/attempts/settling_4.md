# Settling, attempt 4: the string at a quarter of its first resistance

## Change

The settling row misses at the window's low end with typical transistors at 125 C and 1.71 V,
and with slow transistors at 125 C and 1.89 V with high res and cap, as it does at ss, 125 C,
1.71 V with high res and cap. In the design as drawn (attempt 2) the gate is the part that misses
at all three. At release tap3 rises by about 0.28 V, and M4, in weak inversion there, ties the gate
to tap3 through its depletion capacitance, since its body sits on tap3. An AC run of the extracted
sensor at code 145 with ss transistors at 125 C, 1.89 V and high res and cap (tap_rst low, a
current source at tap3 and then at the gate, the 2×2 admittance at 10 kHz) gives 1.20 pF between
gate and tap3 against 1.92 pF on the gate, a path of 19.7 kΩ from the string, and 1.47 pF against
28.7 uS on tap3 with the gate held (51 ns).

This attempt halves the gate's path again on the string's side. Each segment gets a second 5.73 um
bar of 1 um body in parallel, 64.5 Ω a segment. It would double the string's 44 uW at the typical
corner. It was not drawn.

## Run

`signoff sim tools/crossings.toml settling --samples 0` on the drawn design of 72ea419 with the
crossing cases of this change, at the five lock corners and at ff 125 C 1.89 V with high res and
cap, tt 125 C 1.71 V and ss 125 C 1.89 V with high res and cap in one run, and with `--corner
ss_n40C_1v71 --at temp=125` and `--corner ff_125C_1v89 --at vdd=1.71` in two more. Each run
folder was then copied, every string segment of the extracted DAC in the copy's netlist got a
second one in parallel, and the bench's deck was run again in ngspice in the copy, with its
figures read by tools/settling.py.

## Figures

Largest gate or tap3 error 200 ns after release, in mV, against 1 mV. The column before is the
drawn design (attempt 2) in the same runs.

| Case | Before | This attempt | Gate | tap3 |
|---|---|---|---|---|
| tt_027C_1v80 | 0.238 | 0.082 | +0.082 | −0.052 |
| ss_n40C_1v71 | 0.514 | 0.156 | +0.156 | +0.110 |
| ff_125C_1v89 | 0.627 | 0.524 | +0.284 | −0.524 |
| fs_125C_1v89 | 0.905 | 0.831 | +0.443 | −0.831 |
| ff_n40C_1v71 | 0.109 | 0.007 | +0.007 | +0.002 |
| ff, 125 C, 1.71 V | 0.716 | 0.583 | +0.369 | −0.583 |
| ff, 125 C, 1.89 V, high res and cap | 0.930 | 0.581 | +0.383 | −0.581 |
| ss, 125 C, 1.71 V, high res and cap | 1.945 | 1.421 | +1.115 | −1.421 |
| tt, 125 C, 1.71 V | 1.208 | 0.931 | +0.650 | −0.931 |
| ss, 125 C, 1.89 V, high res and cap | 1.502 | 1.328 | +0.812 | −1.328 |

## Result

Met at tt, 125 C and 1.71 V and at every case that met before, missed with ss transistors at
125 C with high res and cap, by 0.42 mV at 1.71 V and 0.33 mV at 1.89 V. There tap3 now misses,
because the stiffer gate no longer lifts M4's drive while tap3 finishes its rise.

# Settling, attempt 1: the string at half its resistance

## Change

The settling bench steps into the window's low end, the lowest code at or above VT + 0.15 V with
VT the unit device's threshold, from code 0 and from code 255. There, when hot, M4 conducts in
weak inversion, tap3 rises by about 0.28 V after release, and that rise kicks the gate up through
M4's gate to tap3 capacitance. The gate then recovers through the string's Thevenin resistance,
which peaks near mid-string, where the window starts at every corner (codes 136 to 171).

This attempt halves that resistance. Each segment of the string gets a second 2.85 um bar of 1 um
body in parallel (129 Ω a segment, 33 kΩ in all at tt, 44 uW from 1.2 V), with the attenuator of
4, 6, 10 and 102 units unchanged. It was not drawn.

## Run

`signoff sim signoff/toltap.toml settling --corner CORNER --samples 0` at the five lock corners,
and `signoff sim tools/crossings.toml settling --samples 0` at the three hot crossing cases, on
commit a13ccb6 with the settling bench that steps into the window's low end, every analog block
extracted. Each run folder was then copied, every res_high_po segment of the extracted DAC in its
netlist was doubled in parallel, and the bench's deck was run again in ngspice in the copy, with
its figures read by the bench's own code (tools/settling.py).

## Figures

Largest gate or tap3 error 200 ns after release, in mV, against 1 mV. The row before the change
is the same bench on the unchanged design.

| Case | Before | This attempt | Worst part |
|---|---|---|---|
| tt_027C_1v80 | 0.347 | 0.095 | tap3 |
| ss_n40C_1v71 | 0.355 | 0.017 | gate |
| ff_125C_1v89 | 0.943 | 1.004 | tap3 |
| fs_125C_1v89 | 1.207 | 1.402 | tap3 |
| ff_n40C_1v71 | 0.270 | 0.005 | gate |
| ff, 125 C, 1.71 V | 1.095 | 1.163 | tap3 |
| ff, 125 C, 1.89 V, high res and cap | 1.390 | 0.825 | tap3 |
| ss, 125 C, 1.71 V, high res and cap | 1.993 | 2.201 | tap3 (gate 0.82) |

## Result

Missed. The gate now recovers within 0.82 mV everywhere, but tap3 settles worse hot. The kick
that lifts the gate after release also drives M4 harder while tap3 finishes its rise, and a
stiffer gate takes that help away. tap3's own time constant at the window's low end, about 63 ns
at ss and 125 C (0.91 pF against 14.4 uS in an AC run of the extracted attenuator and comparator),
is what remains. Of that 0.91 pF the comparator's input pair holds 0.19 pF, M4's p-well 0.19 pF
and the drawn wiring between gate and tap3 0.06 pF.

## Figures at the cases added later

The same design was drawn on a copy of the project at 72ea419 with the crossing cases that typical
transistors at 125 C and 1.71 V, and ss transistors at 125 C and 1.89 V with high res and cap,
added: the attenuator netlist of a13ccb6 (4, 6, 10 and 102 units with the 12 um switch), the top
level's p-well remainders of that attenuator (115, 31 and 23 fF), and the drawn string of 5.73 um
bars, which has this attempt's resistance. `signoff sim tools/crossings.toml settling --samples 0`
at the ten cases gave, in mV against 1 mV:

| Case | Drawn design (attempt 2) | This attempt, drawn | Gate | tap3 |
|---|---|---|---|---|
| tt_027C_1v80 | 0.238 | 0.096 | +0.071 | −0.096 |
| ss_n40C_1v71 | 0.514 | 0.019 | +0.019 | +0.005 |
| ff_125C_1v89 | 0.627 | 1.006 | +0.292 | −1.006 |
| fs_125C_1v89 | 0.905 | 1.404 | +0.398 | −1.404 |
| ff_n40C_1v71 | 0.109 | 0.005 | +0.005 | +0.002 |
| ff, 125 C, 1.71 V | 0.716 | 1.166 | +0.345 | −1.166 |
| ff, 125 C, 1.89 V, high res and cap | 0.930 | 0.826 | +0.379 | −0.826 |
| ss, 125 C, 1.71 V, high res and cap | 1.945 | 2.205 | +0.841 | −2.205 |
| tt, 125 C, 1.71 V | 1.208 | 1.771 | +0.573 | −1.771 |
| ss, 125 C, 1.89 V, high res and cap | 1.502 | 1.932 | +0.692 | −1.932 |

The drawn figures repeat this attempt's: tap3 misses hot, at both added cases too.

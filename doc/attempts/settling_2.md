# Settling, attempt 2: twice the attenuator's units and the string at half its resistance

## Change

Attempt 1 showed that tap3's own time constant at the window's low end, and not the gate alone,
sets the error when hot. At a fixed η the chain's current and M4's capacitance scale together,
so their ratio cannot change, but the comparator's input pair, M4's p-well remainder and the
wiring on tap3 do not grow with them. This attempt doubles every unit count of the attenuator
(8, 12, 20 and 204 units of W 0.5 um, L 2.5 um) and the reset switch (24 um), so that the chain
carries twice the current against a load that grows by about 1.6 times. M4's larger gate to tap3
capacitance doubles the kick on the gate at release, so the string is halved as in attempt 1,
with one 5.73 um bar of 1 um body a segment (129 Ω, 33 kΩ in all at tt, 44 uW from 1.2 V). The
p-well remainders in the top level follow the drawn wells: 186, 50 and 35 fF against the kit
diode's 313, 75 and 51 fF at 1.5 V. This design is drawn and kept.

## Run

`signoff sim signoff/toltap.toml settling --corner CORNER --samples 0` at the five lock corners,
and `python3 -m tools.crossings --bench settling` at the six crossing cases, with the attenuator
and the DAC drawn and extracted as committed with this record.

## Figures

Largest gate or tap3 error 200 ns after release, in mV, against 1 mV.

| Case | Before | This attempt | Worst part |
|---|---|---|---|
| tt_027C_1v80 | 0.347 | 0.238 | gate |
| ss_n40C_1v71 | 0.355 | 0.514 | gate |
| ff_125C_1v89 | 0.943 | 0.627 | tap3 |
| fs_125C_1v89 | 1.207 | 0.905 | tap3 |
| ff_n40C_1v71 | 0.270 | 0.109 | gate |
| ss, −40 C, 1.89 V | 0.216 | 0.110 | gate |
| ff, 125 C, 1.71 V | 1.095 | 0.716 | gate |
| ss, low res and cap | 0.060 | 0.285 | gate |
| ff, 125 C, 1.89 V, high res and cap | 1.390 | 0.930 | gate |
| ss, 125 C, 1.71 V, high res and cap | 1.993 | 1.945 | gate (tap3 −1.20) |

η is unchanged (0.732, 0.744 and 0.704 at tt, ss and ff in the linearity bench), and c1 moves down
by one or two codes at the five corners.

## Result

Met at the five lock corners and at every crossing case but ss, 125 C, 1.71 V with high res and
cap, where it misses by 0.94 mV. Slow transistors at 125 C with slow passives have both the
weakest chain current at the window's low end and the slowest gate, and the kick that speeds tap3
is the one that the gate must then recover from. Kept, because it holds every case that the
design held before and brings three more within the limit.

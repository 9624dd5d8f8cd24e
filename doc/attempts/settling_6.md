# Settling, attempt 6: one and a half times the units, with attempt 5's string and tree

## Change

Attempt 5 shows that with the gate held near its level, tap3 alone reads about −1.4 mV with ss
transistors at 125 C and high res and cap. Doubling the attenuator (attempt 2) had cut tap3's error,
because the comparator's input pair and the wiring on tap3 do not grow with the chain's current.
This attempt takes every unit count and the reset switch to one and a half times attempt 2's (12,
18, 30 and 306 units, 36 um), the step that keeps every count even for the two well halves, and
puts attempt 5's DAC in front of it (a second bar in every string segment, every tree switch twice
as wide). The attenuator's chain current and its gate load grow by half. The top level's p-well
remainders were scaled by 1.5 (279, 75 and 52 fF), not taken from the kit's diode on the drawn
wells. Nothing of this attempt was built.

## Run

A copy of the project at 72ea419 with the crossing cases of this change, tools/size_attenuator.py
writing 12, 18, 30 and 306 units and a 36 um switch, and `make layout`, so the attenuator is drawn
by layout/toltap_atten.tcl and extracted by signoff. In it, `signoff sim tools/crossings.toml
settling --samples 0` at the ten cases of the table, as for attempt 4. The column "Attenuator
alone" is that run. Each run folder was then copied, with attempt 5's edits to the extracted DAC,
and the bench's deck was run again in ngspice in the copy, with its figures read by
tools/settling.py. The attenuator was drawn rather than scaled in the netlist, because an m factor
on the attenuator's instance left its nfet_01v8 devices unscaled in ngspice.

## Figures

Largest gate or tap3 error 200 ns after release, in mV, against 1 mV. The column before is the
drawn design (attempt 2).

| Case | Before | Attenuator alone | This attempt | Gate | tap3 |
|---|---|---|---|---|---|
| tt_027C_1v80 | 0.238 | 0.904 | 0.100 | +0.100 | −0.048 |
| ss_n40C_1v71 | 0.514 | 3.018 | 0.124 | +0.124 | +0.052 |
| ff_125C_1v89 | 0.627 | 1.363 | 0.486 | +0.301 | −0.486 |
| fs_125C_1v89 | 0.905 | 1.789 | 0.778 | +0.444 | −0.778 |
| ff_n40C_1v71 | 0.109 | 0.591 | 0.022 | +0.022 | +0.006 |
| ff, 125 C, 1.71 V | 0.716 | 1.753 | 0.525 | +0.364 | −0.525 |
| ff, 125 C, 1.89 V, high res and cap | 0.930 | 2.359 | 0.565 | +0.476 | −0.565 |
| ss, 125 C, 1.71 V, high res and cap | 1.945 | 5.017 | 1.287 | +1.078 | −1.287 |
| tt, 125 C, 1.71 V | 1.208 | 3.064 | 0.840 | +0.640 | −0.840 |
| ss, 125 C, 1.89 V, high res and cap | 1.502 | 3.539 | 1.226 | +0.856 | −1.226 |

## Result

Missed with ss transistors at 125 C with high res and cap, by 0.29 mV at 1.71 V and 0.23 mV at
1.89 V, the best of the six attempts there. tap3's error falls by only a tenth to a sixth for half as
much current again, because M4's own capacitance grows with it, and the gate's kick grows with M4, so
the larger attenuator needs the DAC of attempt 5 even to hold the lock corners. It would add half
the attenuator's current and double the string's 44 uW, which leaves little of the 200 uW at the
typical corner, and the attenuator would grow by half.

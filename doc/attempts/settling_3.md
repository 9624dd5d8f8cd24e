# Settling, attempt 3: attempt 2 with wider switches in the tree

## Change

Attempt 2 (twice the attenuator's units, the string at half its resistance) meets the row at the
five lock corners and at every crossing case but one: ss transistors at 125 C, 1.71 V and high
res and cap, where the gate still reads 1.94 mV high after the step from 255 to the window's low
end. There the string's Thevenin resistance near mid-string is about 9.5 kΩ and the tree's four
switches add about 13 kΩ. This attempt doubles the width of the switches of tree levels 2, 3 and
4 (nfet 3.0 um and 5.0 um, pfet 5.0 um and 8.0 um), which cuts the tree's share without loading
the string taps, where level 1 sits. It was not drawn.

## Run

`signoff sim signoff/toltap.toml settling --corner CORNER --samples 0` at the five lock corners,
and `signoff sim tools/crossings.toml settling --samples 0` at the three hot crossing cases, on a
copy of the project with the attenuator of attempt 2 drawn (8, 12, 20 and 204 units, reset switch
24 um) and the string of 2.85 um bars. Each run folder was then copied, every string segment of
the extracted DAC was doubled in parallel (the string of attempt 2) and every switch of levels 2
to 4 was doubled in parallel, and the bench's deck was run again in ngspice in the copy, with its
figures read by tools/settling.py.

## Figures

Largest gate or tap3 error 200 ns after release, in mV, against 1 mV.

| Case | Attempt 2, drawn | This attempt | Worst part |
|---|---|---|---|
| tt_027C_1v80 | 0.238 | 0.186 | gate |
| ss_n40C_1v71 | 0.514 | 0.263 | gate |
| ff_125C_1v89 | 0.627 | 0.684 | tap3 |
| fs_125C_1v89 | 0.905 | 0.963 | tap3 |
| ff_n40C_1v71 | 0.109 | 0.093 | gate |
| ff, 125 C, 1.71 V | 0.716 | 0.737 | tap3 |
| ff, 125 C, 1.89 V, high res and cap | 0.930 | 0.848 | gate |
| ss, 125 C, 1.71 V, high res and cap | 1.945 | 1.586 | gate (tap3 −1.37) |

## Result

Missed at ss, 125 C, 1.71 V with high res and cap, by 0.59 mV, and the margin at fs_125C_1v89
shrank to 0.04 mV, because the faster gate again gives tap3 less help at the end of its rise. Even
with the gate settled, tap3 there reads −1.37 mV. It was not built.

## Figures at the cases added later

The runs of the drawn design (attempt 2) at the hot cases, `signoff sim tools/crossings.toml
settling --samples 0` on 72ea419 with the crossing cases of typical transistors at 125 C and
1.71 V and of ss transistors at 125 C and 1.89 V with high res and cap, were copied, and every
switch of levels 2 to 4 of the extracted DAC took m = 2, with the string as drawn. The bench's deck,
cut after its first eight slots (the steps from 0 and 255 to the window's low end and the code
above), ran again in ngspice in each copy, with its figures read by tools/settling.py. On the drawn
design the cut deck gives the whole deck's figures at these seven cases. In mV against 1 mV:

| Case | Drawn design (attempt 2) | This attempt | Gate | tap3 |
|---|---|---|---|---|
| fs_125C_1v89 | 0.905 | 0.944 | +0.681 | −0.944 |
| ff_125C_1v89 | 0.627 | 0.641 | +0.513 | −0.641 |
| ff, 125 C, 1.71 V | 0.716 | 0.694 | +0.597 | −0.694 |
| ff, 125 C, 1.89 V, high res and cap | 0.930 | 0.903 | +0.903 | −0.605 |
| ss, 125 C, 1.71 V, high res and cap | 1.945 | 1.643 | +1.643 | −1.290 |
| tt, 125 C, 1.71 V | 1.208 | 1.033 | +1.033 | −1.024 |
| ss, 125 C, 1.89 V, high res and cap | 1.502 | 1.330 | +1.330 | −1.229 |

Both added cases miss, by 0.03 and 0.33 mV. These copies start from the drawn string, where the
figures above started from a netlist with doubled 2.85 um bars, so the case at 125 C and 1.71 V
reads 1.643 here against 1.586 mV above.

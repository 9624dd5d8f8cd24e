# Settling, attempt 5: attempt 4 with every tree level twice as wide

## Change

Attempt 4 (a second 5.73 um bar in every string segment) settles the gate within 1.12 mV at every
case, but leaves tap3 1.42 mV low with ss transistors at 125 C, 1.71 V and high res and cap. This
attempt doubles every switch of the tree as well, both halves of levels 1 to 4, to find how far
tap3 gets with the gate held near its level. It was not drawn.

## Run

The run folders of attempt 4, copied again from the drawn design's runs, with every string segment
doubled in parallel and every low-threshold switch of the extracted DAC given m = 2. The bench's
deck was run again in ngspice in each copy, with its figures read by tools/settling.py.

## Figures

Largest gate or tap3 error 200 ns after release, in mV, against 1 mV. The column before is the
drawn design (attempt 2).

| Case | Before | This attempt | Gate | tap3 |
|---|---|---|---|---|
| tt_027C_1v80 | 0.238 | 0.059 | +0.047 | −0.059 |
| ss_n40C_1v71 | 0.514 | 0.020 | +0.020 | +0.004 |
| ff_125C_1v89 | 0.627 | 0.540 | +0.183 | −0.540 |
| fs_125C_1v89 | 0.905 | 0.856 | +0.273 | −0.856 |
| ff_n40C_1v71 | 0.109 | 0.005 | +0.005 | −0.001 |
| ff, 125 C, 1.71 V | 0.716 | 0.609 | +0.220 | −0.609 |
| ff, 125 C, 1.89 V, high res and cap | 0.930 | 0.589 | +0.270 | −0.589 |
| ss, 125 C, 1.71 V, high res and cap | 1.945 | 1.519 | +0.639 | −1.519 |
| tt, 125 C, 1.71 V | 1.208 | 0.978 | +0.381 | −0.978 |
| ss, 125 C, 1.89 V, high res and cap | 1.502 | 1.384 | +0.519 | −1.384 |

## Result

Missed with ss transistors at 125 C with high res and cap, by 0.52 mV at 1.71 V and 0.38 mV at
1.89 V, and worse there than attempt 4. With the gate within 0.64 mV, tap3 is left alone with its
own time constant at the window's low end, about 51 ns with ss transistors at 125 C, and reads
−1.38 to −1.52 mV. A stiffer gate path cannot meet the row there.

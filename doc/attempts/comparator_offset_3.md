# Comparator offset, third attempt: none made, and why

## Change
None. After the decisions at the lower crossing were traced to the simulator's time step rather
than to the comparator, the comparator was left as drawn, and the offset rows were measured again
at the five corners to see whether a third change could be worth its cost.

## Run
`signoff sim signoff/toltap.toml comparator --corner CORNER --samples 8` at each of the five
corners, on the extracted comparator with the input pair of attempt 1.

## Figures

| Corner | Offset at 0.1125 V, worst sample | Offset at 0.3375 V, worst sample |
|---|---|---|
| tt_027C_1v80 | −3.99 mV | −4.04 mV |
| ss_n40C_1v71 | −3.99 mV | −4.04 mV |
| ff_125C_1v89 | −4.13 mV | −4.18 mV |
| fs_125C_1v89 | −4.13 mV | −4.18 mV |
| ff_n40C_1v71 | −4.09 mV | −4.12 mV |

The worst value is sample 8 at every corner, and the limit is ±4 mV.

## Conclusion
The input pair gives about 1.07 mV of the 1.27 mV sigma at tt, and the rest comes mostly from the
StrongARM's input pair. A smaller share from the preamp pair needs more gate area on tap3, which
attempt 2 showed to spread the VT error past what one knee correction covers. A larger StrongARM
pair adds roughly 100 fF on the preamp's outputs, slows the preamp by about three times and moves
the trip point in place by 2 to 3 mV, which moves c1 and the knee correction with it. Neither
change was made, and the rows stay unmet with their best figure, −4.18 mV at sample 8.

# Comparator offset, attempt 1: input pair of W = 10 um, L = 1.5 um

## Change
The preamp's input pair has four units a side of W = 10 um and L = 1.5 um (60 um² a side), in a
common-centroid layout, with the loads as res_high_po bars of W = 1.41 um so that their share of
the offset stays under 0.1 mV sigma. This is the pair of the drawn comparator.

## Run
The comparator bench on the extracted comparator with 8 fixed-seed mismatch samples at each
corner: `signoff run signoff/toltap.toml` for the three sign-off corners (drawn core, knee
correction K = 31), and `signoff sim signoff/toltap.toml comparator --corner CORNER --samples 8` for
fs_125C_1v89 and ff_n40C_1v71. The bench finds the trip point by bisection at 0.1125 V and
0.3375 V common mode.

## Figures

| Common mode | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | fs_125C_1v89 | ff_n40C_1v71 |
|---|---|---|---|---|---|
| 0.1125 V | −3.99 to +1.66 mV | −3.99 to +1.65 mV | −4.13 to +1.60 mV | −4.13 to +1.60 mV | −4.09 to +1.65 mV |
| 0.3375 V | −4.04 to +1.66 mV | −4.04 to +1.65 mV | −4.18 to +1.60 mV | −4.18 to +1.60 mV | −4.12 to +1.65 mV |

The limit is ±4 mV at every sample. Sample 8 misses by up to 0.18 mV, and the other 7 samples lie
within −0.8 to +1.7 mV at every corner.

## Conclusion
The offset sigma over the 8 samples is 1.3 to 1.7 mV, so 4 mV is about 2.5 sigma rather than the
3 sigma of the VT budget. The pair needs about twice its area to meet the row at every sample.

# Top-tap nonlinearity, attempt 3: the same counts at L = 6 um

## Change
Units 4, 6, 10 and 48 at L = 6 um (W = 0.5 um). A long channel reduces channel-length modulation
and drain-induced barrier lowering in M4 and in the triode devices, and it is the largest change
of L that the settling row would allow. This attempt tests whether the short-channel effects,
rather than the weak-inversion knee, set the nonlinearity.

## Run
`signoff sim signoff/toltap.toml linearity --corner CORNER --samples 0` on the schematic of the
first whole-circuit build, with the attenuator netlist written by tools/size_attenuator.py
from unit length 6 um and M4 at 48 units, one run at each sign-off corner.

## Figures

| Figure | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| Nonlinearity | 3.61 % | 2.76 % | 4.92 % |
| η | 0.707 | 0.710 | 0.691 |

The limit is 1 %. The best figure over the three attempts is 2.76 % at ss_n40C_1v71.

## Conclusion
A channel 2.4 times longer removed about 0.3 % of nonlinearity, so short-channel effects are a
small part of it. The rest is the chain's weak and moderate inversion at the low end of the window
(VT + 0.15 V), where every device's current follows the same exponential of the gate voltage, so
that tap3 lies above the line by about 2n·UT·exp(−(1 − η)·x / 2n·UT). This term does not depend on
W, L or the split of the chain, and only a different architecture (a window that starts further
above VT) would remove it. L = 6 um was not kept, because tap3's settling time grows with the
square of L and the gate load with L. The row is out of reach in this architecture.

The figures are those of the runs recorded in the sizing table of "Toltap design notes"
(Attenuator, Lower crossing on the subthreshold floor). The runs were made on the schematic of the
first build and were not repeated for this record.

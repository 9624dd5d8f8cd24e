# Top-tap nonlinearity, attempt 1: M4 of 48 units at L = 3 um

## Change
The first sizing (units 4, 6, 10 and 24 of W = 0.5 um, L = 3 um) gave 3.57 / 2.69 / 4.89 % at
tt / ss / ff with η 0.660 / 0.658 / 0.649, below its range. M4 was raised to 48 units at the same
unit, which puts η at the low end of its range and lowers k, the share of the chain's
conductance that M4 holds. A lower k moves the knee at the low end of the fit window down, so
this attempt tests whether the knee can be pushed out of the window by the ratio alone.

## Run
`signoff sim signoff/toltap.toml linearity --corner CORNER --samples 0` on the schematic of the
first whole-circuit build, with the attenuator netlist written by tools/size_attenuator.py
from unit length 3 um and M4 at 48 units, and the top tap loaded by the comparator, one run at
each sign-off corner. The linearity bench sweeps the gate in DC, finds the unit device's threshold at maximum
gm with Vds = 50 mV, and fits the least-squares line of tap3 over VT + 0.15 V to 1.2 V.

## Figures

| Figure | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| Nonlinearity | 3.84 % | 2.91 % | 5.18 % |
| η | 0.706 | 0.710 | 0.686 |

The limit is 1 %. The best figure is 2.91 % at ss_n40C_1v71.

## Conclusion
The nonlinearity moved by less than 0.3 % at any corner for a doubling of M4. With every body
tied to its source and one threshold in the chain, tap3 solves F(x − t3) = k·F(x), where x is the
gate's overdrive and F the device's charge-based current function. Only k and n·UT move the knee,
and k is also fixed by η, so the ratio cannot move the knee out of the window while η stays in
its range. The sizing stays at the counts that η needs.

The figures are those of the runs recorded in the sizing table of "Toltap design notes"
(Attenuator, Lower crossing on the subthreshold floor). The runs were made on the schematic of the
first build and were not repeated for this record.

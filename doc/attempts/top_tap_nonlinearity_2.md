# Top-tap nonlinearity, attempt 2: the same counts at L = 2.5 um

## Change
Units 4, 6, 10 and 48 with the unit's length cut from 3 um to 2.5 um (W = 0.5 um), the length
that the design kept. A shorter channel raises the specific current of each unit and shifts
the balance of drift and diffusion in the chain, so this attempt tests whether L moves the knee
at a fixed ratio.

## Run
The first whole-circuit `signoff run signoff/toltap.toml` on the schematic (attenuator netlist from
tools/size_attenuator.py at L = 2.5 um, M4 of 48 units), whose linearity bench gave the figures
below at each sign-off corner.

## Figures

| Figure | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 |
|---|---|---|---|
| Nonlinearity | 3.94 % | 2.94 % | 5.28 % |
| η | 0.705 | 0.710 | 0.684 |

The limit is 1 %. The best figure is 2.94 % at ss_n40C_1v71.

## Conclusion
At a fixed ratio, a shorter unit changes the nonlinearity by about 0.1 %, which agrees with the
analysis of attempt 1: W and L at a fixed ratio leave tap3 where it is. The drawn design later
raised M4 to 102 units for η at ff, which gives 4.04 / 3.00 / 5.39 % on the extracted attenuator
(`signoff run signoff/toltap.toml`, drawn core), the figures that the row prints today.

The figures are those of the runs recorded in the sizing table of "Toltap design notes"
(Attenuator, Lower crossing on the subthreshold floor). The runs were made on the schematic of the
first build and were not repeated for this record.

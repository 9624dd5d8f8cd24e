# Comparator offset, attempt 2: input pair of W = 15 um

## Change
The preamp's input pair was widened from W = 10 um to W = 15 um at L = 1.5 um (90 um² a side),
which divides the pair's offset sigma by about 1.22.

## Run
`signoff run signoff/toltap.toml` on the drawn core with the widened pair in the schematic and the
layout, three sign-off corners with 8 mismatch samples each.

## Figures

| Figure | tt, ss and ff with 8 samples each |
|---|---|
| Offset at 0.1125 V | −2.45 to +0.87 mV |
| Offset at 0.3375 V | −2.43 to +0.77 mV |
| Comparator input capacitance | 234 fF, 73 fF more than attempt 1 |
| Two-point VT error over the 27 conversions | −83.9 to −44.6 mV, 39.3 mV apart |

## Conclusion
Both offset rows were met. The extra 73 fF on tap3 slowed tap3's charge to the lower crossing
most at ff and 125 C, and the two-point VT error spread over 39.3 mV. With K = 27 the VT error is
−20.6 to +18.7 mV and with K = 28 it is −18.3 to +21.1 mV, so no whole knee correction met ±20 mV,
and the VT rows weigh more than the offset rows. The pair went back to W = 10 um.

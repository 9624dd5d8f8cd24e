# VT error, attempt 1: knee correction from the five corners

## Change

No change to the circuit. The VT code is the plain two-point code with one fixed knee
correction, VT = 3·c1 − c2 + 1 + K, and K is set again by `make knee` from the 45 conversions
of the five lock corners and their 8 mismatch samples. The conversion's reference is now the DC
line of each run's own unit device and attenuator draw (doc/design_notes.md, Reference line on
transient stairs), so the run below is the first with that reference.

## Run

- Five corners with their samples: `signoff sim signoff/toltap.toml conversion` at commit
  85dfec6, every analog block drawn and extracted, recorded in doc/knee_record.csv.
- Own points: `signoff sim signoff/box/toltap_points.toml conversion` at the same commit, the
  eight points of the box between the lock corners that no fit uses, recorded in
  doc/own_points.csv (`make own-points` runs the same command).
- Figures under each readout map: `python3 -m tools.box_points --record FILE --map C1 C2 OFFSET`.

The two-point error spans −99.3 to −31.9 mV over the 45 conversions, and its midpoint gives
K = 28 codes (65.6 mV), the value already committed.

## Figures with K = 28

| Corner | c1 | c2 | Nominal | 8 mismatch samples |
|---|---|---|---|---|
| tt_027C_1v80 | 111 | 189 | −12.9 mV | −19.7 to −9.7 mV |
| ss_n40C_1v71 | 131 | 208 | −15.6 mV | −15.6 to −6.0 mV |
| ff_125C_1v89 | 83 | 160 | +4.8 mV | −0.2 to +7.1 mV |
| fs_125C_1v89 | 97 | 173 | +27.9 mV | +26.2 to +33.7 mV |
| ff_n40C_1v71 | 122 | 200 | −31.0 mV | −33.7 to −25.4 mV |

| Own point | c1 | c2 | Error |
|---|---|---|---|
| tt_n40C_1v80 | 127 | 204 | −19.2 mV |
| tt_125C_1v80 | 88 | 164 | +16.5 mV |
| tt_125C_1v89 | 88 | 164 | +17.9 mV |
| ss_125C_1v71 | 93 | 168 | +29.9 mV |
| sf_n40C_1v71 | 118 | 195 | −25.5 mV |
| sf_027C_1v80 | 102 | 180 | −18.9 mV |
| fs_027C_1v80 | 120 | 198 | −5.8 mV |
| fs_n40C_1v89 | 136 | 213 | −13.0 mV |

By temperature, the error spans −33.7 to −6.0 mV at −40 C, −19.7 to −5.8 mV at 27 C and −0.2 to
+33.7 mV at 125 C.

## Result

Missed. The worst error is ±33.7 mV over the corners and samples and +29.9 mV at the own points,
against ±20 mV. The error rises by 36 to 46 mV from −40 C to 125 C at tt, ss, ff and fs, and no
constant can hold both ends.

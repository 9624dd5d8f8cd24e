// Toltap knee correction, written by tools/knee_correction.py from doc/knee_record.csv
// Run: signoff run signoff/toltap.toml of the drawn attenuator (102-unit M4) and comparator (W 10 um pair), extracted, with the knee at 0: three corners and 8 mismatch samples at each
// Two-point VT error -88.6 to -56.3 mV over 27 conversions
`define TOLTAP_KNEE_CODES 31

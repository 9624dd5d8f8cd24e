// Toltap knee correction, written by tools/knee_correction.py from doc/knee_record.csv
// Run: signoff run signoff/toltap.toml at 22654b9, every analog block drawn and extracted (attenuator, comparator, DAC and mux), with the knee at 31: five corners and 8 mismatch samples at each
// Two-point VT error -100.0 to -33.0 mV over 45 conversions
`define TOLTAP_KNEE_CODES 28

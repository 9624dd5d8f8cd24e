// Toltap readout map, written by tools/knee_correction.py from doc/knee_record.csv
// Run: signoff run signoff/toltap.toml at 22654b9, every analog block drawn and extracted (attenuator, comparator, DAC and mux), with the knee at 31: five corners and 8 mismatch samples at each
// knee correction added to 3 c1 - c2 + 1, from the midpoint of the two-point errors, -100.0 to -33.0 mV over the record's 45 conversions
// VT code = (TOLTAP_MAP_C1 c1 + TOLTAP_MAP_C2 c2 + TOLTAP_MAP_OFFSET) / 256, rounded half up, clamped at 0 and 1023
`define TOLTAP_MAP_C1 768
`define TOLTAP_MAP_C2 -256
`define TOLTAP_MAP_OFFSET 7424

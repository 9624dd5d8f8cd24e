// Toltap readout map, written by tools/knee_correction.py from doc/knee_record.csv
// Run: signoff sim signoff/toltap.toml conversion --samples 8 at the five lock corners, at 2e6d48e
// map fitted on the nominal runs of the five lock corners, -18.3 to 18.6 mV over the record's 45 conversions
// VT code = (TOLTAP_MAP_C1 c1 + TOLTAP_MAP_C2 c2 + TOLTAP_MAP_OFFSET) / 256, rounded half up, clamped at 0 and 1023
`define TOLTAP_MAP_C1 79
`define TOLTAP_MAP_C2 512
`define TOLTAP_MAP_OFFSET -60065

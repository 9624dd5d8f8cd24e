// Toltap knee correction, written by tools/knee_correction.py (edit the script's input, not this file)
// No run has set it yet, so the two-point code is reported unchanged.
`define TOLTAP_KNEE_CODES 0

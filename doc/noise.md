# Noise estimate

ngspice's devices make no noise in a transient, so every decision of a simulated conversion is
deterministic and the datasheet gives no repeatability. This page gives an estimate instead. It
is a small-signal estimate from `.noise` on the extracted blocks, not a measured repeatability,
and it gives the rms noise of c1, c2 and the VT code at each lock corner.

## Parts

At each corner the bench runs one conversion to find c1 and c2, and then reads each part of the
noise at the trials of those codes. Every spectrum is integrated from 1 kHz to 10 GHz.

| Part | Operating point | Integrated over |
|---|---|---|
| Comparator preamp | Strobe low, inputs at the crossing's common mode through 50 kOhm and 20 kOhm without noise | Its own response, divided by its low-frequency gain |
| StrongARM input pair | Strobe high, the pair's outputs held near vss as when a decision starts | The preamp's response from its inp pin, divided by its gain |
| tap3, attenuator channels | Gate forced at the trial code's DC voltage | The preamp's response |
| tap3, reset kT/C | tap3's capacitance at 100 MHz when the reset is let go | Scaled by the share of a step at release that is left at the strobe, from a transient at the trial's gate voltage |
| Level | String tap, tree and mux at the trial | The preamp's response |
| Gate | String and tree at the trial code | The noise bandwidth of the gate's dominant pole |

At the c2 trial tap3 settles well before the strobe, and the transient leaves no part of the reset
step there that it can resolve.

The parts at tap3 and the level are summed in power at the comparator's input. The gate's part
reaches the input scaled by tap3's change per code over the gate's. The sum at each crossing is
divided by tap3's change per code there, which for c1 is the difference of tap3 at the strobes
of the c1 and c1 + 1 trials of the conversion, and for c2 the DC step, because the c2 trial is
nearly a DC crossing. For VT = a c1 + b c2 + k0 with a = 0.308594 and b = 2, the noise is
sqrt((a sigma_c1)^2 + (b sigma_c2)^2) codes of vref/512.

## Results

The figures come from `make noise` on commit f9245dd with uncommitted changes. Each corner's run is in
build/noise/ under the corner's name.

| Figure | Unit | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | fs_125C_1v89 | ff_n40C_1v71 |
|---|---|---|---|---|---|---|
| c1 found by the conversion | code | 109 | 130 | 81 | 95 | 121 |
| c2 found by the conversion | code | 189 | 208 | 160 | 173 | 200 |
| Comparator at 0.1125 V | uV | 153.6 | 131.8 | 183.8 | 181 | 130.2 |
| StrongARM pair's part of it | uV | 10.56 | 9.534 | 12.56 | 12.18 | 8.815 |
| Comparator at 0.3375 V | uV | 158.2 | 135.8 | 189.1 | 186.5 | 133.8 |
| Attenuator channels at tap3, c1 trial | uV | 78.05 | 65.85 | 94.04 | 93.76 | 66.79 |
| Attenuator channels at tap3, c2 trial | uV | 77.97 | 72.64 | 91.62 | 91.82 | 61.86 |
| Reset kT/C on tap3 at release | uV | 71.32 | 62.63 | 82.58 | 81.63 | 62.6 |
| Share of a step at release left at the c1 strobe |  | 0.0959 | 0.0559 | 0.172 | 0.18 | 0.0465 |
| tap3 at the c1 trial | uV | 78.35 | 65.95 | 95.11 | 94.91 | 66.86 |
| tap3 at the c2 trial | uV | 77.97 | 72.64 | 91.62 | 91.82 | 61.86 |
| Level 24 at the comparator | uV | 40.36 | 33.93 | 48.44 | 48.7 | 33.36 |
| Level 72 at the comparator | uV | 49.95 | 42.63 | 59.79 | 60.79 | 42 |
| Gate bandwidth at the c1 trial | MHz | 11.15 | 9.497 | 14.61 | 12.99 | 10.17 |
| Gate at the c1 trial | uV | 63.38 | 55.59 | 78.05 | 77.79 | 53.84 |
| Gate at the c2 trial | uV | 110.5 | 108.3 | 105.1 | 103.9 | 109.7 |
| tap3 change per code at c1 | mV | 4.04 | 3.771 | 4.029 | 4.197 | 3.561 |
| tap3 change per code at c2 | mV | 3.281 | 3.472 | 2.745 | 2.726 | 3.512 |
| Input-referred noise at c1 | uV | 185.4 | 157.7 | 223 | 221.4 | 155.6 |
| Input-referred noise at c2 | uV | 199 | 178.9 | 227 | 224.9 | 174 |
| c1 noise | codes rms | 0.0459 | 0.0418 | 0.0553 | 0.0527 | 0.0437 |
| c2 noise | codes rms | 0.0607 | 0.0515 | 0.0827 | 0.0825 | 0.0495 |
| VT noise | codes rms | 0.122 | 0.104 | 0.166 | 0.166 | 0.1 |
| VT noise | mV rms | 0.286 | 0.243 | 0.39 | 0.389 | 0.234 |
| String segment's noise over 4kTR |  | 1 | 1 | 1 | 1 | 1 |

Every run checks that one segment of the string, as tools/gen_dac.py writes it, makes 4kTR of
thermal noise in `.noise` with the kit's models that signoff loads, and that the string has a
share of the gate's noise. Loaded through the kit's libs.tech/ngspice library instead, a
res_high_po_2p85 segment made no noise at all, because its resistance there is an expression of
its own voltage.

## What the estimate leaves out

The StrongARM is clocked, and `.noise` sees one operating point. The estimate covers its input
pair's thermal and flicker noise at the bias it has as a decision starts. The noise of its
regeneration and of its cross-coupled devices, and the kT/C of its reset nets, are not covered.
tap3's channel noise is read at the DC operating point of the trial's gate voltage, while at the
c1 trial tap3 is still charging at the strobe. The gate's and the level's noise both come from the
string but are added as if independent, which overstates their sum. The reference source and the
logic's output cells are taken as noiseless, and flicker noise below 1 kHz is left out.

## Running it

`make noise` runs the bench at the five lock corners one after another and writes this page.
Set NOISE_CORNERS to run fewer corners. To read the VT noise of another map from a finished run,
give its parts file to the script, for example
`python3 -m tools.noise --parts build/noise/tt_027C_1v80/spec/noise/tt_027C_1v80/noise_parts.txt --a 2 --b 1`.

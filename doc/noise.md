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
nearly a DC crossing. For VT = a c1 + b c2 + k0 with a = 0.316406 and b = 2, the noise is
sqrt((a sigma_c1)^2 + (b sigma_c2)^2) codes of vref/512.

## Results

The figures come from `make noise` on commit 7faa27f. Each corner's run is in
build/noise/ under the corner's name.

| Figure | Unit | tt_027C_1v80 | ss_n40C_1v71 | ff_125C_1v89 | fs_125C_1v89 | ff_n40C_1v71 |
|---|---|---|---|---|---|---|
| c1 found by the conversion | code | 111 | 131 | 83 | 97 | 122 |
| c2 found by the conversion | code | 189 | 208 | 160 | 173 | 200 |
| Comparator at 0.1125 V | uV | 153.6 | 131.8 | 183.8 | 181 | 130.2 |
| StrongARM pair's part of it | uV | 10.56 | 9.534 | 12.56 | 12.18 | 8.815 |
| Comparator at 0.3375 V | uV | 158.2 | 135.8 | 189.1 | 186.5 | 133.8 |
| Attenuator channels at tap3, c1 trial | uV | 99.68 | 84.35 | 120.5 | 121.1 | 85.6 |
| Attenuator channels at tap3, c2 trial | uV | 91.54 | 83.43 | 112 | 111.6 | 72.11 |
| Reset kT/C on tap3 at release | uV | 84.9 | 74.57 | 98.01 | 97.17 | 74.3 |
| Share of a step at release left at the c1 strobe |  | 0.0923 | 0.0572 | 0.184 | 0.196 | 0.0467 |
| tap3 at the c1 trial | uV | 99.99 | 84.46 | 121.8 | 122.6 | 85.68 |
| tap3 at the c2 trial | uV | 91.54 | 83.43 | 112 | 111.6 | 72.11 |
| Level 24 at the comparator | uV | 49.71 | 42.32 | 58.03 | 57.42 | 42.09 |
| Level 72 at the comparator | uV | 58.8 | 50.47 | 69.74 | 70.21 | 50.09 |
| Gate bandwidth at the c1 trial | MHz | 7.781 | 6.763 | 10.76 | 9.675 | 6.8 |
| Gate at the c1 trial | uV | 66.73 | 58.76 | 83.17 | 82.65 | 56.59 |
| Gate at the c2 trial | uV | 113 | 118.8 | 104.1 | 105.1 | 113.9 |
| tap3 change per code at c1 | mV | 4.117 | 3.838 | 3.922 | 4.173 | 3.631 |
| tap3 change per code at c2 | mV | 3.29 | 3.48 | 2.757 | 2.738 | 3.52 |
| Input-referred noise at c1 | uV | 198.8 | 169.1 | 238.5 | 237.7 | 167.3 |
| Input-referred noise at c2 | uV | 207.8 | 189.1 | 238.6 | 236.5 | 181.5 |
| c1 noise | codes rms | 0.0483 | 0.0441 | 0.0608 | 0.057 | 0.0461 |
| c2 noise | codes rms | 0.0631 | 0.0543 | 0.0866 | 0.0864 | 0.0516 |
| VT noise | codes rms | 0.127 | 0.11 | 0.174 | 0.174 | 0.104 |
| VT noise | mV rms | 0.298 | 0.257 | 0.408 | 0.407 | 0.244 |
| String segment's noise over 4kTR |  | 1 | 1 | 1 | 1 | 1 |

Every run checks that one res_high_po_2p85 segment of the string makes 4kTR of thermal noise in
`.noise` with the kit's models that signoff loads, and that the string has a share of the gate's
noise. Loaded through the kit's libs.tech/ngspice library instead, the same segment makes no
noise at all, because its resistance there is an expression of its own voltage.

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

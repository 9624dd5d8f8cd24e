Toltap noise test case: two resistors and 1 pF

* 10 kOhm and 40 kOhm in parallel on 1 pF, so 8 kOhm, a pole at 19.9 MHz and kT/C at 27 C
Vin in 0 dc 0 ac 1
R1 in node 10k
R2 node 0 40k
C1 node 0 1p

.control
set wr_vecnames
set wr_singlescale

* totals and every generator's spectrum in binary, and the spectrum as a table
set filetype=binary
noise v(node) vin dec 20 1k 10g 1
write noise_rc_totals.raw
setplot previous
wrdata noise_rc_spectrum.txt onoise_spectrum
write noise_rc_spectra.raw
.endc

.end

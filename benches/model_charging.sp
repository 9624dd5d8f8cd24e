Toltap model: tap charging in the sequencer's timing

* supplies and reference
Vvdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 100

* Code, reset and strobe follow the conversion through ten slots of 300 ns: code 255 and then
* code 0 with the tap released, as the conversion leaves them before reset is let go, and
* the eight trials of the search that ends at c1, which hold c1 and c1 + 1. The sources are
* written for the codes of each run.
.include sequence.spice
Vlow low 0 0
Xtop vdd 0 vref code0 code1 code2 code3 code4 code5 code6 code7 tap_rst strobe low cmp gate tap3 toltap

* Damp the trapezoidal rule and step as the conversion does, since its finer step alone reads
* tap3 0.3 mV higher at the strobe at ff.
.option xmu=0.4

* Factor with KLU, as the conversion does, which gives the same figures as Sparse in about a third
* less time.
.option klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(gate) v(tap3) v(strobe) v(xtop.rst)
tran 5n 3u
wrdata charging_wave.txt v(gate) v(tap3) v(strobe) v(xtop.rst)
.endc
.end

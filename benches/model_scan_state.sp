Toltap model: node voltages of the top level saved for the comparator scan

* supplies and reference
Vvdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 100

* Code, reset and strobe run the search from the saved time, or from the preamble when no
* state is given. The probe forces the trial's decision when it is set.
.include $SOURCES
.include toltap_probe.spice
.include $STATE
.include $WINDOW
Vlow low 0 0
Xtop vdd 0 vref code0 code1 code2 code3 code4 code5 code6 code7 tap_rst strobe low cmp gate tap3 toltap

.option xmu=0.4

* Factor with KLU, as the conversion does, which gives the same figures as Sparse in about a third
* less time.
.option klu

* Keep the conversion's largest step of 5 ns, which a late start time would otherwise shrink.
.control
set num_threads=1
set filetype=binary
alter @v.xtop.vprobe[pwl] = [ 0 0 1n $FORCE ]
tran 5n $STOP $FROM 5n
write $RAW
.endc

.end

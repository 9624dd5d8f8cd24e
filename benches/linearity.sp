* Toltap attenuator DC transfer and unit-device threshold

* supplies
Vdd vdd 0 {vdd}
Vcells vdd_cells 0 {vdd}

* gate from a bench source, swept in the control block
Vgate gate 0 0

* tap reset held low by a kit buffer
Xrst_driver 0 0 0 vdd_cells vdd_cells rst sky130_fd_sc_hd__buf_2

Xatten vdd 0 gate tap1 tap2 tap3 rst toltap_atten

* The comparator is left off tap3. Its only connection there is the input pair's gates, which
* draw no current in the kit's models, and its output latch sits at its metastable operating
* point, from which every point of the sweeps failed to converge and fell back on gmin stepping.

* one attenuator unit at 50 mV drain voltage, body on source
Vunit_gate unit_gate 0 0
Vunit_drain unit_drain 0 0.05
Xunit unit_drain unit_gate 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* sweep the attenuator gate
save v(tap1) v(tap2) v(tap3)
dc Vgate 0 1.2 0.002
wrdata linearity_taps.txt v(tap1) v(tap2) v(tap3)

* sweep the unit device
save i(vunit_drain)
dc Vunit_gate 0 1.2 0.002
wrdata linearity_unit.txt i(vunit_drain)
.endc

.end

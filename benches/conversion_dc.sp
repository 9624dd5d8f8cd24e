Toltap DC reference of one conversion

* Place the unit device and then the attenuator first, as the conversion does, so that both runs
* draw the same mismatch for them. The rest of the sensor draws no current from tap3 in DC.
Vunit unit_drain 0 0.05
XMunit unit_drain unit_gate 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xatten vdd 0 gate tap1 tap2 tap3 rst toltap_atten

* supplies, with the tap reset low
Vvdd vdd 0 {vdd}
Vrst rst 0 0

* gate, with the unit device on the same sweep
Vgate gate 0 0.3
Eunit unit_gate 0 gate 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save gate tap3 i(vunit)
dc Vgate 0.3 1.2 0.002
wrdata conversion_dc.txt v(gate) v(tap3) i(vunit)
.endc
.end

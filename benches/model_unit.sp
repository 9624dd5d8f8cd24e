Toltap model: unit device sweeps

* supplies
Vdd vdd 0 {vdd}

* one attenuator unit, body on source, in saturation and at 50 mV
Vgate gate 0 0
Vsat sat_drain 0 {vdd}
Vtriode triode_drain 0 0.05
Xsat sat_drain gate 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtriode triode_drain gate 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i(vsat) i(vtriode)
dc Vgate 0 1.2 0.002
wrdata unit_sweep.txt i(vsat) i(vtriode)
.endc
.end

* Toltap p-well leakage against the chain current at the c1 trial

* supplies
Vdd vdd 0 {vdd}
Vcells vdd_cells 0 {vdd}

* two attenuators at the gate of the c1 trial, taps reset for 50 ns and then released
* Code 81 is c1 at ff_125C_1v89 in the conversion with every block drawn.
* tap3 here lacks the comparator and the top level's loads, so it charges faster and the
* leakage moves it more than in the sensor.
.param gate_c1={81*vref/256}
Vgate gate 0 {gate_c1}
Vrst reset 0 pwl(0 {vdd} 50n {vdd} 51n 0)
Xrst_driver reset 0 0 vdd_cells vdd_cells rst sky130_fd_sc_hd__buf_2
Xatten vdd 0 gate tap1 tap2 tap3 rst toltap_atten
Xleaky vdd 0 gate leaky1 leaky2 leaky3 rst toltap_atten

* p-well to deep n-well junctions at the full supply, both halves of each device
* Areas and perimeters are those of the drawn p-wells.
Vwell_m4 well_m4 0 0
Vwell_m3 well_m3 0 0
Vwell_m2 well_m2 0 0
Xwell_m4 well_m4 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1055.1 perim=183.8
Xwell_m3 well_m3 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=203.2 perim=88.8
Xwell_m2 well_m2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=130.9 perim=66.4

* their leakage into the second attenuator's taps
* The kit's diode on a tap stalls the transient, so the leakage found at the full supply is
* injected as a current, which overstates it by the tap voltage's share of the bias.
Ileak_m4 vdd leaky3 0
Ileak_m3 vdd leaky2 0
Ileak_m2 vdd leaky1 0

.control
set num_threads=1

* Vectors that outlive the operating point are made first, in the constant plot.
let leak_m4 = 0
let leak_m3 = 0
let leak_m2 = 0
let leakage_na = 0
op
let leak_m4 = i(vwell_m4)
let leak_m3 = i(vwell_m3)
let leak_m2 = i(vwell_m2)
let leakage_na = leak_m4 * 1e9
alter ileak_m4 dc = leak_m4
alter ileak_m3 dc = leak_m3
alter ileak_m2 dc = leak_m2

save v(tap3) v(leaky3) i(vdd)
tran 1n 4u
meas tran tap_strobe find v(tap3) at=250n > /dev/null
meas tran leaky_strobe find v(leaky3) at=250n > /dev/null
meas tran tap_end find v(tap3) at=4u > /dev/null
meas tran leaky_end find v(leaky3) at=4u > /dev/null
meas tran supply_end find i(vdd) at=4u > /dev/null

* chain current of one attenuator, against M4's junction alone
let chain_na = -supply_end / 2 * 1e9
let leakage_share_pct = 100 * leakage_na / chain_na
let tap3_shift_strobe_mv = (leaky_strobe - tap_strobe) * 1e3
let tap3_shift_dc_mv = (leaky_end - tap_end) * 1e3
let tap3_strobe_mv = tap_strobe * 1e3
print chain_na
print leakage_na
print leakage_share_pct
print tap3_strobe_mv
print tap3_shift_strobe_mv
print tap3_shift_dc_mv
.endc
.end

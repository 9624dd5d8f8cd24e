* Toltap top level

* The code, reset, strobe and select lines arrive from the logic and leave through kit output
* cells. Every analog block is drawn, so its own wiring comes from its extracted netlist. The
* wires between the blocks are not drawn until the core is assembled, and stay here as estimates
* from the floorplan.

.subckt toltap vdd vss vref code0 code1 code2 code3 code4 code5 code6 code7 tap_rst_in strobe_in sel72_in cmp gate tap3

* Place the attenuator first. Mismatch is drawn instance by instance in netlist order, so a
* deck that places the unit device and then the attenuator alone draws the same attenuator as
* the whole sensor does, and the conversion's DC reference relies on it.
Xatten vdd vss gate tap1 tap2 tap3 rst toltap_atten

* output cells from the logic
Xcell_b0 code0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
Xcell_b1 code1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
Xcell_b2 code2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
Xcell_b3 code3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
Xcell_b4 code4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
Xcell_b5 code5 vss vss vdd vdd b5 sky130_fd_sc_hd__buf_2
Xcell_b6 code6 vss vss vdd vdd b6 sky130_fd_sc_hd__buf_2
Xcell_b7 code7 vss vss vdd vdd b7 sky130_fd_sc_hd__buf_2
Xcell_rst tap_rst_in vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
Xcell_strobe strobe_in vss vss vdd vdd strobe sky130_fd_sc_hd__buf_4
Xcell_sel sel72_in vss vss vdd vdd sel72 sky130_fd_sc_hd__buf_2

* analog blocks
Xdac vdd vss vref b0 b1 b2 b3 b4 b5 b6 b7 gate lvl24 lvl72 toltap_dac
Xmux vdd vss lvl24 lvl72 sel72 level toltap_mux
Xcomparator vdd vss tap3 level strobe out toltap_comparator

* logic input cell for the decision
Xcell_cmp out vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1

* attenuator p-wells to the deep n-well at vdd, the part that extraction leaves out
* Magic extracts each drawn p-well as 0.12 fF/um2 of area capacitance to vdd, with no sidewall.
* The kit's diode gives 313, 75 and 51 fF for the drawn wells at 1.5 V of reverse bias, and the
* difference is placed here. The diode itself stalls every transient of the sensor, so its
* leakage is checked apart, in the well_leakage bench.
Cwell_m4 tap3 vdd 186f
Cwell_m3 tap2 vdd 50f
Cwell_m2 tap1 vdd 35f

* wires between the blocks, estimated
* gate, from the tree's output at the DAC's edge to the attenuator's gate bus
Cwire_gate gate vss 30f
* tap3, from the attenuator's bus to the comparator's inp pair
Cwire_tap3 tap3 vss 8f
* level, from the mux beside the comparator to its inn pair
Cwire_level level vss 10f
* levels 24 and 72, from the string's left edge across to the mux
Cwire_lvl24 lvl24 vss 25f
Cwire_lvl72 lvl72 vss 25f
* strobe, reset and select, from their output cells to the comparator, attenuator and mux
Cwire_strobe strobe vss 10f
Cwire_rst rst vss 8f
Cwire_sel sel72 vss 8f
* decision, from the comparator to its input cell
Cwire_out out vss 5f
* code bits, from their output cells to the decoders at the DAC's far side
Cwire_b0 b0 vss 20f
Cwire_b1 b1 vss 20f
Cwire_b2 b2 vss 20f
Cwire_b3 b3 vss 20f
Cwire_b4 b4 vss 20f
Cwire_b5 b5 vss 20f
Cwire_b6 b6 vss 20f
Cwire_b7 b7 vss 20f

.ends toltap

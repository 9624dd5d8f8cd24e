Toltap conversion at one corner
.include $ROOT/spice/toltap.spice

* Sequence: the logic held in reset with the clock stopped, then reset release and one
* calibration of 51 cycles.
.param tperiod=100n trelease=0.42u tclock=0.45u

* supplies and reference
Vvdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 100

* Place the unit device and then the sensor, whose first block is the attenuator, ahead of every
* other device with mismatch. The DC reference places the same two first and so draws the same
* unit device and attenuator. Both are compared at the operating point, the unit device at
* 0.6 V and tap3 with the gate held at 0.9 V for the first 10 ns.
Vunit_gate unit_gate 0 0.6
Vunit unit_drain 0 0.05
XMunit unit_drain unit_gate 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtop vdd 0 vref code0 code1 code2 code3 code4 code5 code6 code7 tap_rst strobe sel72 cmp gate tap3 toltap
Shold gate hold hold_on 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vhold hold 0 0.9
Vhold_on hold_on 0 pwl(0 1 10n 1 11n 0)

* logic input cells
Xin_clk clk 0 0 vlogic vlogic clk_cell sky130_fd_sc_hd__buf_1
Xin_rst rst_n 0 0 vlogic vlogic rst_cell sky130_fd_sc_hd__buf_1

* clock and reset behind 50 Ohm, with reset asserted at 10 ns while the clock is stopped
Vclk clk_source 0 pulse(0 {vdd} {tclock} 1n 1n 49n {tperiod})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 {vdd} 10n {vdd} 11n 0 {trelease} 0 {trelease+1n} {vdd})
Rrst rst_source rst_n 50

* step window from the first strobe, two synchroniser cycles and 250 ns after the first clock edge
.param window_start={tclock + 2*tperiod + 250n}
.include $ROOT/benches/step_window.spice

* sequencer in Icarus
Ain [clk_cell rst_cell cmp] [clk_d rst_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
Asar [clk_d rst_d cmp_d]
+ [c7 c6 c5 c4 c3 c2 c1 c0 tap_rst_d strobe_d sel72_d
+  v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 p7 p6 p5 p4 p3 p2 p1 p0 q7 q6 q5 q4 q3 q2 q1 q0 done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/toltap_sar.vvp"]
Aout [c7 c6 c5 c4 c3 c2 c1 c0 tap_rst_d strobe_d sel72_d]
+ [code7 code6 code5 code4 code3 code2 code1 code0 tap_rst strobe sel72] to_cells
.model to_cells dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Aread [v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 p7 p6 p5 p4 p3 p2 p1 p0 q7 q6 q5 q4 q3 q2 q1 q0 done_d]
+ [vt9 vt8 vt7 vt6 vt5 vt4 vt3 vt2 vt1 vt0 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0 done] to_reader
.model to_reader dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* Damp the trapezoidal rule slightly, because the latch's regeneration at each strobe
* otherwise stalls the time step.
.option xmu=0.4

* Factor with KLU, which gives the same figures as Sparse in about 30% less time.
.option klu

* Start the comparator's output latch resolved, with q low. Its operating point is otherwise the
* symmetric one, with both outputs near mid-supply and 80 uA through the gates behind them, and
* the moment the solver's rounding resolved it moved the power figure by up to 3%.
.ic v(xtop.xcomparator.q)=0

.control
set num_threads=1

* Relax the truncation tolerance to 2 from the 1 that ngspice forces on any deck with XSPICE
* devices. This saves a sixth of the iterations and moves the strobe figures by 0.05 mV at
* most, where a ten times finer maximum step moves them by 0.26 mV.
set xtrtol=2

set wr_singlescale
set wr_vecnames
let tstop = 0.45u + 52 * 100n
save done vt9 vt8 vt7 vt6 vt5 vt4 vt3 vt2 vt1 vt0 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ i(Vvdd) i(Vref_source) gate tap3 xtop.rst strobe i(Vunit)

* run one calibration
tran 5n $&tstop
meas tran t_done when v(done)=0.5 rise=1 > /dev/null
meas tran vdd_current avg i(Vvdd) from=0.42u to=t_done > /dev/null
meas tran vref_current avg i(Vref_source) from=0.42u to=t_done > /dev/null
echo "t_release = 0.42e-6" > conversion_result.txt
echo "period = 100e-9" >> conversion_result.txt
echo "t_done = $&t_done" >> conversion_result.txt
echo "vdd_current = $&vdd_current" >> conversion_result.txt
echo "vref_current = $&vref_current" >> conversion_result.txt

* read the result registers
foreach bit vt9 vt8 vt7 vt6 vt5 vt4 vt3 vt2 vt1 vt0 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
  meas tran final find v($bit) at=$&tstop > /dev/null
  echo "$bit = $&final" >> conversion_result.txt
end

wrdata conversion_wave.txt v(gate) v(tap3) v(xtop.rst) v(strobe) i(vunit)
.endc
.end

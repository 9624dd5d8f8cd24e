Toltap model: comparator trip point at the upper level

* The tap ramps through the strobe at the slope that the model gives it there, on its own
* capacitance and at high impedance, so that the kick at the strobe lands as it does on tap3.
.param level=0.1125 slope=0 ctap=1p

* supplies
Vdut vdd_dut 0 {vdd}
Vcells vdd_cells 0 {vdd}

* level from the mux, string and switch resistance
Vinn inn_src 0 {level}
Rinn inn_src inn 20k

* top tap, a DC part set by the search and a charging current from 1 ns
Vinp inp_dc 0 dc {level}
Rinp inp_dc inp 1meg
Ctap inp 0 {ctap}
Iramp 0 inp dc 0 pwl(0 0 1n {ctap*slope} 101n {ctap*slope})

* strobe from a 10 MHz bench clock through a kit buffer, rising at 50 ns
Vclock clock_src 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
Rclock clock_src clock 50
Xstrobe clock 0 0 vdd_cells vdd_cells strobe sky130_fd_sc_hd__buf_2

Xdut vdd_dut 0 inp inn strobe out toltap_comparator

* output loaded by a logic input and its wire
Xload out 0 0 vdd_cells vdd_cells out_b sky130_fd_sc_hd__inv_1
Cwire out 0 10f

.control
set num_threads=1
save v(out) v(inp) v(inn)
let supply = @vdut[dc]
let half = supply / 2
let common = @vinn[dc]
let low = -32m
let high = 32m
let middle = 0
let trial = 0
let step = 0
let trip = 0

* check that the bounds decide opposite ways
let trial = common + high
alter vinp dc = $&trial
tran 0.1n 101n
meas tran level_high find v(out) at=99n > /dev/null
if level_high < half
  echo "error: no high decision at +32 mV"
  quit
end
let trial = common + low
alter vinp dc = $&trial
tran 0.1n 101n
meas tran level_low find v(out) at=99n > /dev/null
if level_low > half
  echo "error: no low decision at -32 mV"
  quit
end

* halve the interval around the trip point, reading tap less level 0.5 ns before the strobe
while step < 12
  let middle = (low + high) / 2
  let trial = common + middle
  alter vinp dc = $&trial
  tran 0.1n 101n
  meas tran level find v(out) at=99n > /dev/null
  meas tran tap_value find v(inp) at=49.5n > /dev/null
  meas tran level_value find v(inn) at=49.5n > /dev/null
  let trip = tap_value - level_value
  if level > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip_mv = trip * 1e3
echo "trip_mv = $&trip_mv"
.endc

.end

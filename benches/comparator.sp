* Toltap comparator: strobe to output delay, input offset, power and input capacitance

* supplies, the comparator on its own so that its power is read alone
Vdut vdd_dut 0 {vdd}
Vcells vdd_cells 0 {vdd}

* level from the mux, string and switch resistance
Vinn inn_src 0 0.1125
Rinn inn_src inn 20k

* top tap, a DC part set from the control block and a step of 0.5 mV either way
* 50 kOhm is the tap's resistance at its least conductance, 20 uS
Vinp inp_dc 0 dc 0.1125 ac 1
Vstep inp_src inp_dc pwl(0 -0.5m 104n -0.5m 105n 0.5m 204n 0.5m 205n -0.5m)
Rinp inp_src inp 50k

* strobe from a 10 MHz bench clock through a kit buffer
Vclock clock_src 0 pulse(0 {vdd} 49.5n 1n 1n 49n 100n)
Rclock clock_src clock 50
Xstrobe clock 0 0 vdd_cells vdd_cells strobe sky130_fd_sc_hd__buf_2

Xdut vdd_dut 0 inp inn strobe out toltap_comparator

* output loaded by a logic input and its wire
Xload out 0 0 vdd_cells vdd_cells out_b sky130_fd_sc_hd__inv_1
Cwire out 0 10f

.control
set num_threads=1
save v(strobe) v(out) i(vdut)

* Every vector that outlives one analysis is made here in the constant plot, since a
* vector made later belongs to that analysis' plot and is not found after the next one.
let supply = @vdut[dc]
let half = supply / 2
let failures = 0
let bound = 32m
let steps = 12
let low = 0
let high = 0
let middle = 0
let trial = 0
let step = 0
let mode = 0
let common = 0
let trip = 0
let centre = 0
let worst = 0
let power = 0

* strobe falling edges of the three cycles, and times between the cycles
let fall1 = 100n
let fall2 = 200n
let fall3 = 300n
let after1 = 120n
let after2 = 220n

* common modes of the two crossings
let modes = vector(2)
let modes[0] = 0.1125
let modes[1] = 0.3375
let trips = vector(2)

* find each trip point by bisection on inp - inn, one strobe each
let mode = 0
while mode < 2
  let common = modes[mode]
  alter vinn dc = $&common

  * check that the bounds decide opposite ways
  let low = -bound
  let high = bound
  let trial = common + high
  alter vinp dc = $&trial
  tran 0.1n 101n
  meas tran level find v(out) at=99n > /dev/null
  if level < half
    echo "comparator: no high decision at +$&bound V and $&common V common mode"
    let failures = failures + 1
  end
  let trial = common + low
  alter vinp dc = $&trial
  tran 0.1n 101n
  meas tran level find v(out) at=99n > /dev/null
  if level > half
    echo "comparator: no low decision at -$&bound V and $&common V common mode"
    let failures = failures + 1
  end

  * halve the interval around the trip point
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    let trial = common + middle
    alter vinp dc = $&trial
    tran 0.1n 101n
    meas tran level find v(out) at=99n > /dev/null
    if level > half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trips[mode] = (low + high) / 2 - 0.5m
  let mode = mode + 1
end

* run the three cycles at each common mode around its trip point
* The 0.5 mV steps are taken about the trip point, so that a mismatch sample still sees
* 0.5 mV of overdrive each way. The first cycle sets out low, so each case starts from
* the opposite decision.
let mode = 0
while mode < 2
  let common = modes[mode]
  let trip = trips[mode]
  let centre = common + trip
  alter vinn dc = $&common
  alter vinp dc = $&centre
  tran 0.1n 305n

  * check each decision at the strobe's falling edge
  meas tran prime find v(out) at=$&fall1 > /dev/null
  meas tran settled_high find v(out) at=$&fall2 > /dev/null
  meas tran settled_low find v(out) at=$&fall3 > /dev/null
  if prime > 0.1 * supply
    echo "comparator: out not low after -0.5 mV at $&common V common mode"
    let failures = failures + 1
  end
  if settled_high < 0.9 * supply
    echo "comparator: out not high after +0.5 mV at $&common V common mode"
    let failures = failures + 1
  end
  if settled_low > 0.1 * supply
    echo "comparator: out not low after -0.5 mV at $&common V common mode"
    let failures = failures + 1
  end

  * delays from the strobe at the comparator pin
  if failures eq 0
    meas tran delay_rise trig v(strobe) val=$&half rise=1 td=$&after1 targ v(out) val=$&half rise=1 td=$&after1 > /dev/null
    meas tran delay_fall trig v(strobe) val=$&half rise=1 td=$&after2 targ v(out) val=$&half fall=1 td=$&after2 > /dev/null
    if delay_rise > worst
      let worst = delay_rise
    end
    if delay_fall > worst
      let worst = delay_fall
    end
  end

  * supply current over two whole strobe cycles
  meas tran current avg i(vdut) from=100n to=300n > /dev/null
  let power = power - current * supply / 2
  let mode = mode + 1
end

* input capacitance at the lower crossing, strobe low
alter vinn dc = 0.1125
alter vinp dc = 0.1125
save i(vinp)
ac lin 1 100k 100k
let cin = abs(imag(i(vinp))) / (2 * pi * 100k)

* print the figures, and a delay far over any limit when a case decided wrong
if failures > 0
  let worst = 1u
end
let delay_ns = worst * 1e9
let offset_mv = trips[0] * 1e3
let offset_upper_mv = trips[1] * 1e3
let power_uw = power * 1e6
let cin_ff = cin * 1e15
echo "delay_ns = $&delay_ns"
echo "offset_mv = $&offset_mv"
echo "offset_upper_mv = $&offset_upper_mv"
echo "power_uw = $&power_uw"
echo "cin_ff = $&cin_ff"
.endc

.end

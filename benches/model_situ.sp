Toltap model: comparator trip point in place at the lower level

* supplies and reference
Vvdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 100

* The top level's copy holds a source in front of the comparator's tap input, and a search
* on that source finds where the comparator turns at the c1 trial, with tap3 charging, the
* level and every load as they are in the conversion. Code, reset and strobe run the preamble,
* the trial before c1 and c1. The source steps only when the c1 trial starts at 900 ns, because
* the comparator's last decision moves its next trip point by up to 2 mV, and the trial before
* must decide as it does in the conversion.
.include sequence_situ.spice
.include toltap_probe.spice
Vlow low 0 0
Xtop vdd 0 vref code0 code1 code2 code3 code4 code5 code6 code7 tap_rst strobe low cmp gate tap3 toltap

.option xmu=0.4

.control
set num_threads=1
save v(cmp) v(tap3) v(xtop.level)
let supply = @vvdd[dc]
let half = supply / 2
let low = -16m
let high = 16m
let middle = 0
let step = 0
let trip = 0

* check that the bounds decide opposite ways
alter @v.xtop.vprobe[pwl] = [ 0 0 900n 0 901n 16m ]
tran 5n 1.2u
meas tran decision_high find v(cmp) at=1.19u > /dev/null
if decision_high < half
  echo "error: no high decision at +16 mV"
  quit
end
alter @v.xtop.vprobe[pwl] = [ 0 0 900n 0 901n -16m ]
tran 5n 1.2u
meas tran decision_low find v(cmp) at=1.19u > /dev/null
if decision_low > half
  echo "error: no low decision at -16 mV"
  quit
end

* halve the interval, reading tap less level 0.5 ns before the strobe
while step < 10
  let middle = (low + high) / 2
  alter @v.xtop.vprobe[pwl] = [ 0 0 900n 0 901n $&middle ]
  tran 5n 1.2u
  meas tran decision find v(cmp) at=1.19u > /dev/null
  meas tran tap_value find v(tap3) at=1.1500u > /dev/null
  meas tran level_value find v(xtop.level) at=1.1500u > /dev/null
  let trip = tap_value + middle - level_value
  if decision > half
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

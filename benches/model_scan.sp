Toltap model: comparator decisions in place, each run started from the state saved at its trial's start

* supplies and reference
Vvdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 100

* Code, reset and strobe continue the search from the saved time, which is 0 here, and every
* node starts from its saved voltage. The operating point holds each node at that voltage, so
* the internal body nodes of the devices, which take no initial condition, settle around them.
* The window source, where one is given, holds the step short while the latch decides.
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

.control
set num_threads=1
save v(cmp) v(tap3) v(xtop.level)

* Every vector that outlives one analysis is made here in the constant plot.
let supply = @vvdd[dc]
let half = supply / 2
let start = $START
$PROBES
$STEPS
let probe = 0
let timestep = 0
let index = 0
let count = 0
let low = $LOW
let high = $HIGH
let halving = 0
let middle = 0

* Step the probe while reset holds the tap, so that the tap's charge is not disturbed. The
* decision is read 11.5 ns after the strobe, and the tap less the level 0.5 ns before it.
let count = 0
while count < $STEPCOUNT
  let timestep = steps[count]
  let index = 0
  while index < $PROBECOUNT
    let probe = probes[index]
    alter @v.xtop.vprobe[pwl] = [ 0 $&start 1n $&probe ]
    tran $&timestep 263n
    meas tran decision find v(cmp) at=262n > /dev/null
    meas tran tap_value find v(tap3) at=250n > /dev/null
    meas tran level_value find v(xtop.level) at=250n > /dev/null
    echo "point $&timestep $&probe $&tap_value $&level_value $&decision" >> $RESULT
    let index = index + 1
  end
  let count = count + 1
end

* halve the interval between the bounds at the conversion's step
while halving < $HALVINGS
  let middle = (low + high) / 2
  alter @v.xtop.vprobe[pwl] = [ 0 $&start 1n $&middle ]
  tran 5n 263n
  meas tran decision find v(cmp) at=262n > /dev/null
  meas tran tap_value find v(tap3) at=250n > /dev/null
  meas tran level_value find v(xtop.level) at=250n > /dev/null
  echo "point 5e-09 $&middle $&tap_value $&level_value $&decision" >> $RESULT
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let halving = halving + 1
end
echo "done" >> $RESULT
.endc

.end

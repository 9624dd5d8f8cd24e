Toltap level mux on resistance

* supply
Vdd vdd 0 {vdd}

* levels 24 and 72 from the string, each behind the string's Thevenin resistance
Vlvl24 lvl24_src 0 {vref*24/256}
Rlvl24 lvl24_src lvl24 16k
Vlvl72 lvl72_src 0 {vref*72/256}
Rlvl72 lvl72_src lvl72 16k

* select from the logic through a kit buffer
Vselect select 0 0
Xselect select 0 0 vdd vdd sel72 sky130_fd_sc_hd__buf_2

Xdut vdd 0 lvl24 lvl72 sel72 level toltap_mux

* the comparator's four inn units on the level
Xinn1 vdd level vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinn2 vdd level vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinn3 vdd level vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinn4 vdd level vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* test current into the level
Iprobe 0 level dc 0 ac 1

.control
set num_threads=1
let supply = @vdd[dc]
let worst = 0

* read each switch at its own level, the probe's whole current crossing the on switch
foreach high 0 1
  let select = $high * supply
  alter vselect dc = $&select
  ac lin 1 1k 1k
  if $high = 0
    let resistance = real(v(level) - v(lvl24))
  else
    let resistance = real(v(level) - v(lvl72))
  end
  echo "mux_resistance: sel72 $high, $&resistance Ohm"
  if resistance > worst
    let worst = resistance
  end
end

let ron_kohm = worst / 1e3
echo "ron_kohm = $&ron_kohm"
.endc

.end

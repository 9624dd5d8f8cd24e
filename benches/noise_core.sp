Toltap noise: gate, tap3 and level at the c1 and c2 trials

* codes of the two trials, written for each run
.include noise_trials.spice

* supplies and reference
Vvdd vdd 0 {vdd}
Vref_source vref_source 0 dc {vref} ac 1
Rref vref_source vref 100

* code, tap reset, strobe and select from bench sources
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcode7 code7 0 0
Vtap_rst tap_rst 0 0
Vstrobe strobe 0 0
Vselect select 0 0
Xtop vdd 0 vref code0 code1 code2 code3 code4 code5 code6 code7 tap_rst strobe select cmp gate tap3 toltap

* Force the gate through 10 Ohm at the DAC's own output voltage, so that tap3 and the level are
* read without the gate's noise and the tree carries no current.
Sforce gate_source gate force 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vforce force 0 0
Vgate gate_source 0 dc 0 ac 1

* Hold tap3 at its reset level until 100 ps into each transient, as the reset switch leaves it.
* The source's DC value keeps the switch open in every other analysis.
Shold hold tap3 release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vrelease release 0 dc 0 pwl(0 1 100p 1 150p 0)
Vhold hold 0 0

* test current for tap3's capacitance, the only AC source of that analysis
Iprobe 0 tap3 dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set filetype=binary

* Vectors that outlive one analysis are made here, in the constant plot.
let supply = @vvdd[dc]
let codes = vector(2)
let codes[0] = code_c1
let codes[1] = code_c2
let selects = vector(2)
let selects[0] = 0
let selects[1] = supply
let index = 0
let code = 0
let bit_volts = 0
let select_volts = 0
let gate_volts = 0
let tap3_volts = 0
let level_volts = 0
let step_volts = 0
let gate_step_volts = 0
let release_volts = 0
let strobe_volts = 0
let kicked_volts = 0
let kept = 0
let capacitance = 0
let kick = 1m
let strobe_time = 199.6n
echo "" > noise_core.txt

foreach trial c1 c2
  let code = codes[index]
  let select_volts = selects[index]
  alter vselect dc = $&select_volts
  alter vtap_rst dc = 0
  alter vforce dc = 0

  * the DAC at the trial code
  foreach bit 0 1 2 3 4 5 6 7
    let bit_volts = supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
    alter vcode$bit dc = $&bit_volts
  end
  op
  let gate_volts = v(gate)
  let tap3_volts = v(tap3)
  let level_volts = v(xtop.level)
  destroy all

  * Write the gate's noise from every generator, in binary since there are some 16000 of them.
  set filetype=binary
  noise v(gate) vref_source dec 20 1k 10g 1
  setplot previous
  write gate_spectra_{$trial}.raw
  destroy all
  set filetype=binary

  * gate and tap3 one code up, for their change per code
  let code = code + 1
  foreach bit 0 1 2 3 4 5 6 7
    let bit_volts = supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
    alter vcode$bit dc = $&bit_volts
  end
  op
  let step_volts = v(tap3) - tap3_volts
  let gate_step_volts = v(gate) - gate_volts
  destroy all
  let code = code - 1
  foreach bit 0 1 2 3 4 5 6 7
    let bit_volts = supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
    alter vcode$bit dc = $&bit_volts
  end

  * force the gate at the DAC's own voltage
  alter vgate dc = $&gate_volts
  alter vforce dc = $&supply

  * tap3 from the attenuator's channels, and the level from the string and the mux
  set filetype=binary
  noise v(tap3) vgate dec 20 1k 10g 1
  setplot previous
  write tap3_spectra_{$trial}.raw
  destroy all
  noise v(xtop.level) vref_source dec 20 1k 10g 1
  setplot previous
  write level_spectra_{$trial}.raw
  destroy all
  set filetype=binary

  * tap3's capacitance, read where its conductance is small against it
  alter vgate ac = 0
  alter vref_source ac = 0
  alter iprobe ac = 1
  ac lin 1 100meg 100meg
  let capacitance = imag(1 / v(tap3)) / (2 * pi * 100meg)
  destroy all
  alter iprobe ac = 0
  alter vref_source ac = 1
  alter vgate ac = 1

  * tap3's reset level
  alter vtap_rst dc = $&supply
  op
  let release_volts = v(tap3)
  destroy all
  alter vtap_rst dc = 0

  * How much of a step in tap3 at release is left at the strobe, released at the reset level and
  * 1 mV above it.
  alter vhold dc = $&release_volts
  tran 0.5n 200n
  meas tran found find v(tap3) at=$&strobe_time
  let strobe_volts = found
  destroy all
  let kicked_volts = release_volts + kick
  alter vhold dc = $&kicked_volts
  tran 0.5n 200n
  meas tran found find v(tap3) at=$&strobe_time
  let kept = (found - strobe_volts) / kick
  destroy all
  alter vhold dc = 0

  echo "gate_$trial = $&gate_volts" >> noise_core.txt
  echo "tap3_$trial = $&tap3_volts" >> noise_core.txt
  echo "tap3_step_$trial = $&step_volts" >> noise_core.txt
  echo "gate_step_$trial = $&gate_step_volts" >> noise_core.txt
  echo "level_$trial = $&level_volts" >> noise_core.txt
  echo "capacitance_$trial = $&capacitance" >> noise_core.txt
  echo "release_$trial = $&release_volts" >> noise_core.txt
  echo "strobe_$trial = $&strobe_volts" >> noise_core.txt
  echo "release_kept_$trial = $&kept" >> noise_core.txt
  let index = index + 1
end
.endc

.end

Toltap noise: comparator input noise at the two crossings

* supplies
Vdut vdd 0 {vdd}

* Drive the inputs as the comparator bench does, but with noiseless source resistors, because
* tap3 and the level are counted apart in the noise estimate.
Vinp inp_source 0 dc 0.1125 ac 1
Rinp inp_source inp 50k noisy=0
Vinn inn_source 0 dc 0.1125
Rinn inn_source inn 20k noisy=0

* strobe from a bench source, low while the preamp tracks
Vstrobe strobe 0 0

Xdut vdd 0 inp inn strobe out toltap_comparator
Cout out 0 10f

* Hold the StrongARM's pair outputs near vss through noiseless resistors, as at the start of a
* decision. With the strobe high and nothing holding them, the operating point is the latch's
* balance point, where the input pair sits in triode with about 14 mV across it. The
* resistors carry no current while the strobe is low and the reset devices ground both nets.
* They reach the inner nets by their flattened names, xdut.pa and xdut.pb.
Rhold_a xdut.pa 0 1k noisy=0
Rhold_b xdut.pb 0 1k noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set filetype=binary

let supply = @vdut[dc]
let modes = vector(2)
let modes[0] = 0.1125
let modes[1] = 0.3375
let index = 0
let common = 0

* Sweep to 10 GHz. Above it the spectra hold only capacitive feedthrough, which the
* StrongARM's sampling of about a nanosecond averages away.
foreach crossing lower upper
  let common = modes[index]
  alter vinp dc = $&common
  alter vinn dc = $&common

  * track: preamp noise at its outputs, and its gain from the inp pin
  alter vstrobe dc = 0
  noise v(xdut.outa, xdut.outb) vinp dec 20 1k 10g
  setplot previous
  wrdata comparator_track_{$crossing}.txt onoise_spectrum inoise_spectrum
  destroy all
  ac dec 20 1k 10g
  let pin_gain = mag((v(xdut.outa) - v(xdut.outb)) / v(inp))
  wrdata comparator_track_gain_{$crossing}.txt pin_gain
  destroy all

  * decide: every generator at the pair's outputs, and the preamp's gain at this bias
  alter vstrobe dc = $&supply
  noise v(xdut.pa, xdut.pb) vinp dec 20 1k 10g 1
  setplot previous
  write comparator_decide_{$crossing}.raw
  destroy all
  ac dec 20 1k 10g
  let source_gain = mag(v(xdut.outa) - v(xdut.outb))
  let pin_gain = mag((v(xdut.outa) - v(xdut.outb)) / v(inp))
  wrdata comparator_decide_gain_{$crossing}.txt source_gain pin_gain
  destroy all

  let index = index + 1
end
.endc

.end

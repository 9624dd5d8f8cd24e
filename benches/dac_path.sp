Toltap string DAC path resistance, leakage and string linearity

.param vdd=1.8 vref=1.2
* Tight tolerances resolve the microvolt leakage drop. KLU and keepopinfo hold
* each code to one solution of the whole netlist.
.options reltol=1e-6 vntol=1e-9 klu keepopinfo

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100

* code bits from the logic's output cells
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbit6 bit6 0 0
Vbit7 bit7 0 0
Xbuf0 bit0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbuf1 bit1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf2 bit2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf3 bit3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbuf4 bit4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xbuf5 bit5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf6 bit6 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
Xbuf7 bit7 0 0 vdd vdd b7 sky130_fd_sc_hd__buf_2

Xdac vdd 0 vref b0 b1 b2 b3 b4 b5 b6 b7 gate lvl24 lvl72 toltap_dac

* attenuator on the gate, released, with the comparator's four inp units on tap3
Vrst reset 0 0
Xbufrst reset 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xatten vdd 0 gate tap1 tap2 tap3 rst toltap_atten
Xinp1 vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinp2 vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinp3 vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinp4 vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* level loads, the mux and the comparator's four inn units
Vsel select 0 0
Xbufsel select 0 0 vdd vdd sel72 sky130_fd_sc_hd__buf_2
Xmux vdd 0 lvl24 lvl72 sel72 level toltap_mux
Xinn1 vdd level vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinn2 vdd level vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinn3 vdd level vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xinn4 vdd level vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* test current into the gate for the path impedance
Iprobe 0 gate dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* record the string at code 0
op
set first = $curplot
let supply = v(vdd)
setplot new
set taps = $curplot
let index = vector(257)
setscale index
let tap_volts = vector(257)*0
let k = 1
while k < 256
  if k = 24
    let tap_volts[k] = {$first}.v(lvl24)
  else
    if k = 72
      let tap_volts[k] = {$first}.v(lvl72)
    else
      let tap_volts[k] = {$first}.v(xdac.t$&k)
    end
  end
  let k = k + 1
end
let tap_volts[256] = {$first}.v(vref)
let string_amps = vector(257)*0 + ({$first}.v(vref_source) - {$first}.v(vref))/100
wrdata dac_taps.txt tap_volts string_amps

* step through codes 96 to 255
setplot new
set store = $curplot
let codes = vector(160) + 96
setscale codes
let gate_volts = vector(160)*0
let tap_volts = vector(160)*0
let path_ohm = vector(160)*0
let path_farad = vector(160)*0
let gate_farad = vector(160)*0
let n = 0
while n < 160
  let code = codes[n]
  foreach bit 0 1 2 3 4 5 6 7
    let bit_volts = {$first}.supply*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vbit$bit dc = $&bit_volts
  end

  * solve once, keeping the operating point of the small-signal run
  * The path is read at 1 kHz. At 100 kHz the admittance still carries every tree
  * node that rides on the string, so it gives the path's time constant. At 10 GHz
  * the last on switch isolates the tree, leaving the gate net's own capacitance.
  ac dec 1 1k 10g
  set result = $curplot
  setplot previous
  set point = $curplot
  setplot $store
  let gate_volts[n] = {$point}.v(gate)
  let tap_volts[n] = {$point}.v(xdac.t$&code)
  let impedance = {$result}.v(gate)
  let admittance = 1/impedance
  let path_ohm[n] = real(impedance[0])
  let path_farad[n] = imag(admittance[2])/(2*pi*1e5)
  let gate_farad[n] = imag(admittance[7])/(2*pi*1e10)
  destroy $result
  destroy $point

  let n = n + 1
end
wrdata dac_codes.txt gate_volts tap_volts path_ohm path_farad gate_farad
.endc

.end

Toltap model: top-tap transfer on the top level

* supplies and reference
Vvdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 100

* Force the gate at the top level's pin, so that every load and well of the top level
* stays on the taps. The DAC sits at code 0 and only draws from the source.
Vgate gate 0 0.8
Vlow low 0 0
Xtop vdd 0 vref low low low low low low low low low low low cmp gate tap3 toltap

* Factor with Sparse. KLU halves the sweep's time, but stops at a singular matrix at tap1 in an
* attenuator with tap1 shorted to vss, which Sparse still sweeps.

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(tap3)
dc Vgate 0.6 1.2 0.01
wrdata transfer_sweep.txt v(tap3)
.endc
.end

Toltap model: string levels

* supplies and reference
Vvdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 100

* DAC at code 0, so the tree draws nothing from the string
Vlow low 0 0
Xdac vdd 0 vref low low low low low low low low gate lvl24 lvl72 toltap_dac

.control
set num_threads=1
set filetype=binary
op
write string_op.raw all
.endc
.end

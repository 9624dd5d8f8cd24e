Toltap noise: thermal noise of one string segment

* one segment of the DAC's string, as tools/gen_dac.py draws it, fed 1 uA
Ibias 0 top dc 1u ac 1
Xsegment top 0 0 sky130_fd_pr__res_high_po_5p73 l=1.0

.control
set num_threads=1
let resistance = 0
let density = 0
op
let resistance = v(top) / 1u
destroy all
noise v(top) ibias dec 1 1k 10k
setplot previous
let density = onoise_spectrum[0]
echo "segment_ohm = $&resistance" > noise_segment.txt
echo "segment_density = $&density" >> noise_segment.txt
.endc

.end

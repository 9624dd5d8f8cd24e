* Toltap comparator

.subckt toltap_comparator vdd vss inp inn strobe out

* bias reference
* 156 kOhm in four bars sets 4.2 uA at the typical corner. It is the loads' resistor type, so the
* preamp output common mode follows the ratio of the two and not the sheet resistance.
XRB1 nbias rb1 vss sky130_fd_pr__res_high_po w=0.69 l=81.7
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=81.7
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=81.7
XRB4 rb3 vss vss sky130_fd_pr__res_high_po w=0.69 l=81.7
* long units of the tail's size, so the mirror ratio holds across its drain swing
XMB1 nbias nbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 nbias nbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp tail, four units for twice the reference current
* W/L of 2.7 a unit keeps the saturation voltage near 0.11 V, which fits the 0.22 V left at 1.71 V, slow and cold
XMT1 tail nbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail nbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail nbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail nbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp input pair, four units a side for common centroid, n-well on the tail
* 60 um2 a side sets the offset near 1.07 mV sigma against 149 fF on inp. The n-well on the tail
* removes the body effect, without which the tail has no headroom at 1.71 V. A wider pair
* (W = 15) holds every offset sample within 4 mV, but its 73 fF more on tap3 slows the lower
* crossing at ff and spreads the VT error over the corners past what one knee correction covers.
XMPA1 da inp tail tail sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA2 da inp tail tail sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA3 da inp tail tail sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA4 da inp tail tail sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB1 db inn tail tail sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB2 db inn tail tail sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB3 db inn tail tail sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB4 db inn tail tail sky130_fd_pr__pfet_01v8 W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* preamp cascodes, gates on vss
* They keep the StrongARM's kick on the preamp outputs off the inputs, where unequal source
* resistances turn it into offset. Short L for a low threshold, which leaves the pair 0.14 V or more
* across it at the slow cold corner and the cascode 0.29 V at the fast hot one.
XMCA1 outa vss da tail sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA2 outa vss da tail sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB1 outb vss db tail sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB2 outb vss db tail sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp loads, 96 kOhm in four bars a side
* The output common mode is 0.4 V at the typical corner. res_high_po rather than res_xhigh_po,
* because its matching keeps the loads' share of the offset under 0.1 mV sigma.
XRLA1 outa rla1 vss sky130_fd_pr__res_high_po w=1.41 l=102.85
XRLA2 rla1 rla2 vss sky130_fd_pr__res_high_po w=1.41 l=102.85
XRLA3 rla2 rla3 vss sky130_fd_pr__res_high_po w=1.41 l=102.85
XRLA4 rla3 vss vss sky130_fd_pr__res_high_po w=1.41 l=102.85
XRLB1 outb rlb1 vss sky130_fd_pr__res_high_po w=1.41 l=102.85
XRLB2 rlb1 rlb2 vss sky130_fd_pr__res_high_po w=1.41 l=102.85
XRLB3 rlb2 rlb3 vss sky130_fd_pr__res_high_po w=1.41 l=102.85
XRLB4 rlb3 vss vss sky130_fd_pr__res_high_po w=1.41 l=102.85

* strobe inverter, sized for sub-nanosecond edges into the clock device, resets and kick cancellers
XMCP clkb strobe vdd vdd sky130_fd_pr__pfet_01v8 W=2.8 L=0.2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMCN clkb strobe vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* StrongARM clock device, enough for a 2 ns decision at 0.5 mV
XMCK sat clkb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* StrongARM input pair
* PMOS, so the low preamp output common mode gives 0.29 V of overdrive at 1.71 V, slow and cold.
* 4.8 um2 each keeps its offset, divided by the preamp gain of about 6, well under the pair's.
XML1 pa outa sat vdd sky130_fd_pr__pfet_01v8 W=8 L=0.6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2 pb outb sat vdd sky130_fd_pr__pfet_01v8 W=8 L=0.6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* kick cancellers, input pair devices with drain and source on clkb
* The input pair's channel forms on the strobe's rising edge and pulls charge from the preamp
* outputs. These devices lose their channel on the same edge and give charge back. Their width
* is a third of the pair's, interpolated from the kick simulated at none and at full width,
* because clkb swings the whole supply across both of their overlaps.
XMKA clkb outa clkb vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.6 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMKB clkb outb clkb vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.6 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* StrongARM cross-coupled pairs, small against the input pair so that their mismatch is divided by its gain
XMX1 xa xb pa vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX2 xb xa pb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 xa xb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2 xb xa vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* StrongARM reset to vss while strobe is low, small since the 250 ns between decisions is ample
XMRPA pa clkb vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMRPB pb clkb vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMRXA xa clkb vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMRXB xb clkb vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.35 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* latch output inverters
* Strong PMOS for a high trip point, so both sides rising together before they split does not set the latch
XMIAP sa xa vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIAN sa xa vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIBP sb xb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIBN sb xb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND SR latch, set by sa low, reset by sb low, holds out through precharge
XMQP1 q sa vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMQP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMQN1 q sa nq vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMQN2 nq qb vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMBP1 qb sb vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMBP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMBN1 qb sb nqb vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMBN2 nqb q vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* output driver from qb, so out follows q and the latch sees no outside load
XMOP out qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON out qb vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

.ends toltap_comparator

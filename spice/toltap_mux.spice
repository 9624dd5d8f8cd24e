* Toltap level mux

.subckt toltap_mux vdd vss lvl24 lvl72 sel72 level

* select inverter
XIN sel72n sel72 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.17 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XIP sel72n sel72 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.17 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* level 24 switch, on while sel72 is low
* The nfet has over 1.3 V of drive at 0.34 V and below, so a regular device
* carries both levels at every corner. The pfet is off at these levels and is
* kept at the nfet's size so that its charge offsets the nfet's at each edge.
XN24 lvl24 sel72n level vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP24 lvl24 sel72 level vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* level 72 switch, on while sel72 is high
XN72 lvl72 sel72 level vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP72 lvl72 sel72n level vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.4 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends toltap_mux

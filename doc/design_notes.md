# Toltap design notes

Each entry is a failure met while the first cut was built, with its cause and the fix or the
reason there is none. Figures name the run that gave them, and all come from schematic runs.

## Attenuator

### Lower crossing on the subthreshold floor
The first DC sweep of the starting sizes (units 4, 6, 10 and 24 of W = 0.5 um, L = 3 um) put tap3
at 108 mV at VT − 0.25 V and at 168 mV at VT + 0.15 V at the typical corner, against a straight
line value of about 100 mV. The lower crossing of level 24 (112.5 mV) sits on the floor, and the
two-point intercept falls 220 mV below the least-squares one. At ff and 125 C the floor lies above
level 24, so the tap never falls through it in DC. The cause is the weak and moderate inversion of
the whole chain near threshold, where every device's current follows the same exponential of the
gate voltage. Unit counts, L and W moved the top-tap nonlinearity only between 2.7% and 5.3% over
the corners. There is no fix by sizing, and the nonlinearity and VT-error rows stay pending.
The sweep confirms the design review's first finding. In the whole sensor the same floor puts c1
where the tap leaves it (gate 0.54 V at the typical corner), and the reported VT lies 97 to 118 mV
below the line's intercept at every corner and mismatch sample.

| Sizing | η (tt / ss / ff) | Nonlinearity, % (tt / ss / ff) |
|---|---|---|
| 4, 6, 10, 24 units, L = 3 um | 0.660 / 0.658 / 0.649 | 3.57 / 2.69 / 4.89 |
| M4 of 56 units, L = 3 um | 0.713 / 0.719 / 0.691 | 3.88 / 2.94 / 5.22 |
| M4 of 48 units, L = 3 um (η at the low end) | 0.706 / 0.710 / 0.686 | 3.84 / 2.91 / 5.18 |
| M4 of 48 units, L = 2.5 um (kept) | 0.705 / 0.710 / 0.684 | 3.94 / 2.94 / 5.28 |
| M4 of 48 units, L = 6 um | 0.707 / 0.710 / 0.691 | 3.61 / 2.76 / 4.92 |

### Fitted slope below the level-1 factor
Equation 16 of "A Linear Monolithic Active Attenuator with Multiple Output Taps" sizes the starting
units for a top-tap factor of 0.725, but the sweep gives 0.660, because the knee at the low end of
the window pulls the least-squares slope down. M4 was doubled to 48 units. η is then 0.705 typical
and 0.710 slow and cold, but 0.684 at ff and 125 C, below the range. A slope of 0.70 there needs
an M4 of 70 to 80 units, beyond the tap3 and gate capacitance budgets.

### Slope drift with temperature is small
The slope changes by 0.006 to 0.02 between the corners, not by the 0.077 that the hand model of the
design review's second finding predicted, so that finding is not confirmed. η still misses its range
at ff and 125 C, for the reason above.

## Comparator

### Preamp pair out of headroom with its body on vdd
With the pair's n-well on vdd the body effect lifted the pfet_01v8 threshold to about 1.17 V at the
typical corner, and the tail had no room at 1.71 V, slow and cold. The pair now sits in its own
n-well tied to the tail, which leaves 0.22 V across the tail device (0.11 V of saturation voltage)
at ss, −40 C, 1.71 V and 0.3375 V common mode.

### Offset from kickback through unequal source resistances
With 50 kΩ on inp (the tap) and 20 kΩ on inn (the mux level) the comparator showed 2.0 mV of offset
with no mismatch. The StrongARM's PMOS pair forms its channel on the strobe's rising edge and pulled
the preamp outputs up by 0.36 V, which reached both inputs through the tail. Cascodes with their
gates on vss cut it to about 0.5 mV, and two devices a third as wide as the latch pair, driven from
the inverted strobe, return most of the charge on the same edge. The offset with no mismatch is now
0.04 mV or less at all three corners.

### Load resistor mismatch in the offset
With res_xhigh_po loads a 30-sample run gave 1.21 mV sigma, against 1.07 mV from the input pair
alone. The loads are now res_high_po bars of W = 1.41 um, and the same run gives 1.07 mV sigma.

### DC sweeps fall back to gmin stepping
Under the HSPICE compatibility mode that the sign-off runs use, ngspice solves every DC point from
scratch, and the preamp with its cascodes fails the first Newton attempt at most points. The
linearity bench therefore takes about 130 CPU seconds a corner instead of about 4. Moving the wells,
changing the cascode length or bias and adding bleed paths did not remove it. It is left as it is,
because the cost is CPU time alone.

### SR latch at its metastable point in an operating point
With strobe low both NAND inputs are high, so an operating point can land on the latch's metastable
point and draw about 28 uA. Power is therefore read from transients only.

## String DAC, tree and mux

### Gate capacitance read twice the budget at low frequency
The first path bench took the gate net's capacitance from its admittance at 100 kHz and read
0.70 pF, because every tree node below an on switch rides on the string. The bench now reads the
gate net at 10 GHz, where the last on switch isolates the tree (0.27 pF with the attenuator and the
comparator), and keeps the low-frequency figure as the path time constant.

### Level-1 switches loaded the string
With every level at nfet 1.5 um and pfet 2.5 um, the path time constant was 24.6 ns at ss, −40 C
and 1.71 V. Narrowing level 1 to 1.2 um and 1.5 um brought it to 21.7 ns for 46 kΩ of path.

### Segment mismatch above the 1% allowance
Eight mismatch samples at the typical corner gave a segment spread of 1.14 to 1.42%, because about
140 Ω of each 371 Ω segment is head resistance. A 5.73 um bar halves the spread but raised the path
time constant at ss from 25.9 to 32.5 ns, so the 2.85 um bar was kept. The string's share of the
VT error grows from 1.9 to about 2.5 mV at 3 sigma.

### Path bench too slow
An operating point and an AC run at each of 160 codes took 108 CPU seconds. With KLU and the AC
run's own operating point it takes about 37.

## Whole sensor

### One analysis per run with d_cosim
A .dc sweep after the conversion transient failed, because Icarus's simulation cannot be started a
second time in one ngspice run. The reference line of the attenuator is therefore taken in the
same transient, as a staircase on the gate of the same instance before reset is released, with the
clock stopped.

### Staircase from a B source stalled the time step
A staircase written as a B source with floor() has steps that the integrator cannot find, and the
run stopped with the time step too small at the first stair. It is now a PWL source with 1 ns
ramps.

### Trapezoidal rule stalled at the strobe
The settling bench stopped with the time step too small on a strobe edge with the default
integration. A little damping of the trapezoidal rule (xmu = 0.4) lets it through at less cost than
Gear integration, which took 45 s instead of 36 s for the first 1.5 us.

### Kit well diode stalled every transient
With the kit's parasitic p-well to deep n-well diode at each attenuator well, tap3 rang by hundreds
of millivolts within the first 100 ns with the gate held at 0.5 V, and the run stopped. Without
the diodes the same interval took 3.6 s instead of 95 s and the tap sat at 142 mV. The junctions
are now their capacitance at about 1.4 V of reverse bias, and their leakage is not simulated.

### Conversion over its CPU budget
The first whole conversion, with 0.2 ns logic edges and the clock running through a reference sweep
of 41 stairs, took 386 CPU seconds, against 180. About 70% of its time points fell within 5 ns of a
clock edge. The logic's edges are now 1 ns, the reference sweep has 21 stairs of 150 ns, and the
clock starts after it.

### Reset never reached the logic with the clock stopped
With rst_n low from time zero and no clock edge before its release, Icarus saw no falling edge
of rst_n, so every register stayed unknown and the calibration never started. The conversion
bench now asserts reset at 10 ns, as a tester does, and the sequencer testbench starts reset from
an unknown level. The conversion's post script fails if the tap reset is not low during the
reference staircase, which catches unknown outputs driven to mid-rail.

* Toltap step window

* Hold the time step near 25 ps for 6 ns every 300 ns from window_start, at each strobe's rising
* edge. The StrongARM regenerates with a time constant of about 0.15 ns, and at the 5 ns step
* alone the damped trapezoidal rule flipped the latch's growing difference from step to step, so
* decisions within 3 mV of the trip point followed the step count. ngspice lands on every corner
* of this source and restarts at a tenth of the gap. The other falling edges, where the tap is
* released or nothing happens, carry no window, because nothing regenerates there.
Vwindow window 0 pwl(0 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1 2n 0
+ 2.25n 1 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1 4n 0
+ 4.25n 1 4.5n 0 4.75n 1 5n 0 5.25n 1 5.5n 0 5.75n 1 6n 0
+ 300n 0) td={window_start} r=0
Rwindow window 0 1meg

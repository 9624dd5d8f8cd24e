Toltap design review
====================

The plan was worked through by hand before any circuit was drawn, and every fault that could
be shown with a concrete case is listed below with its fix and the test or run that covers it.
A later reading of the plan and the specification added the power case at the end. Where a
fix is not possible by sizing, the table says so, and the row it affects stays on the pending
list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Near threshold the whole chain is in weak inversion and every device's current follows
       the same exponential of the gate, so tap3 sits on a floor of a few n·UT and the lower
       crossing of level 24 (112.5 mV) lands on it. The two-point intercept then falls well
       below the least-squares one.
     - high
     - None by sizing, because the floor follows from η and n·UT. The window is anchored at
       the unit device's threshold, and the iterated intercept is printed for information.
       The nonlinearity and VT-error rows stay pending with their figures and attempts.
     - linearity bench at three corners (floor_mv, residual_low_mv, two_point_error_mv),
       conversion bench at every corner
   * - 2
     - η trimmed at 27 C drifts outside 0.70 to 0.75 at the temperature extremes.
     - high
     - η is sized from simulation. The sweep shows a drift of 0.01 to 0.04, not the 0.08 of
       the hand model. With M4 at 102 units η is 0.732, 0.744 and 0.704 (finding 13).
     - linearity bench eta_top at three corners
   * - 3
     - Regular nfet_01v8 and pfet_01v8 switches are both off near mid-rail at ss, −40 C and
       1.71 V, so an eight-level tree holds codes 177 to 233 and settles far too slowly.
     - high
     - Four 4:1 levels of low-threshold transmission gates, with a 60 kΩ path limit at ss and
       a leakage limit at ff and 125 C.
     - dac_path bench (project row at ss_n40C_1v71), settling bench with steps ending at
       codes 186 and 191/192
   * - 4
     - A settling bench that releases the tap with the DAC step lets the tap charge toward a
       gate still at its old value, and reads its final value from a late transient.
     - high
     - The bench follows the logic's sequence (step at 0, release at 50 ns, read at 250 ns),
       and finals come from the operating point at each final code, all cases in one
       transient.
     - settling bench at three corners, sequencer testbench checks of the 50 ns release and
       the 250 ns strobe
   * - 5
     - The VT-error budget closed only at the stretch nonlinearity and left out string
       mismatch and the reference drop.
     - medium
     - Fixed terms add and random terms combine by root-sum-square. Tap held to 0.3 mV at the
       strobe and comparator offset to 4 mV at 3σ. Curvature is taken from the linearity
       bench.
     - linearity two_point_error_mv, conversion vt_error_mv at every corner and sample
   * - 6
     - res_high_po bars narrower than 2.85 um cannot make 250 to 500 Ω segments with usable
       matching.
     - medium
     - Segments of res_high_po_2p85. The simulated spread is 1.1 to 1.4% per segment, above
       the 1% of the budget, because of the head resistance.
     - dac_path inl_lsb under mismatch samples
   * - 7
     - A StrongARM with NMOS loads and an NMOS latch pair has no overdrive at ss and −40 C
       and cannot decide within 50 ns.
     - high
     - PMOS-input StrongARM with 0.29 V of overdrive at ss, −40 C and 1.71 V.
     - comparator bench (project row, 20 ns at ±0.5 mV) at three corners
   * - 8
     - The CPU budget counted only the mismatch runs, and an eight-level tree costs 3 to 6
       minutes a conversion.
     - high
     - Four-level tree, one transient for all settling cases, reference line in the same run
       as the conversion, faults on short benches, one conversion timed.
     - per-run CPU times in the README
   * - 9
     - L = 2 um sits on a model bin edge where the temperature coefficient jumps.
     - medium
     - Every L and W inside one bin. The sizing script refuses an edge.
     - tests of tools/size_attenuator.py
   * - 10
     - Odd unit counts cannot be split into two mirrored well halves.
     - medium
     - Even counts from the start (4, 6, 10 and now 102).
     - tests of tools/size_attenuator.py, and LVS of the drawn attenuator in
       signoff/toltap_atten.toml
   * - 11
     - The power row judged only the transistors, while the logic runs in d_cosim and draws no
       supply current. Analog blocks at 190 uW and logic at 30 uW would pass at 220 uW.
     - medium
     - The conversion bench adds the larger of the logic's 30 uW allowance and the routed
       logic's power from the flow (36.4 uW at the typical corner) to power_uw.
     - conversion power_uw and its test, flow bench logic_power_uw

Review after the first build
----------------------------

The first whole-circuit build was read again with its netlists, benches, pending list and the
waveforms of its typical-corner conversion, and the remaining plan (η, layout, model, logic
bench and flow) was worked through by hand. Findings 14 to 17 concern parts that were built
later, with the model, and finding 18 was found in the model's first runs against the
transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - At tt_027C_1v80 the c1 trial (code 115) reads tap3 at 90.2 mV 100 ns after release and
       110.2 mV at the strobe, still rising. In DC tap3 never falls to level 24 at tt and ff,
       so c1 is set by how far tap3 charges in 200 ns. At code 64 the reset switch's charge
       leaves tap3 at −24.5 mV after release. The drawn layout's capacitance moves c1.
     - high
     - None that keeps the levels and η. The conversion bench prints tap3 at the strobe of
       the trials at c1 and c1 + 1 at every corner, the shift from schematic to extracted core
       is recorded in the design notes, and one fixed knee correction K is set from the
       extracted core's errors.
     - conversion bench (tap3_strobe_c1_mv, tap3_strobe_c1p1_mv, two_point_vt_error_mv) at
       every corner and sample
   * - 13
     - η at ff and 125 C lies on a line in 1/S4 and reaches only about 0.698 at an M4 of 80
       units, so the first fix proposed (70 to 80 units) still misses 0.70.
     - high
     - M4 of 102 units at the present chain, which gives at least 0.703 at ff and at most
       0.745 at ss. The gate and tap3 capacitance budgets give way, and settling is run
       again at ss_n40C_1v71 for the larger kick at release.
     - linearity bench eta_top at three corners, settling row at ss_n40C_1v71, the
       attenuator's own configuration
   * - 14
     - One VT code is 2.34 mV and c1 counts three times, so a model that agrees within
       ±2 codes must give tap3 at the strobe within about 0.5 mV. A model that starts tap3 at
       0 V, where the reset switch leaves it near −40 mV at ff, reads 2.2 mV high.
     - high
     - The model starts tap3 at the block transient's value 1 ns after release, and fits C
       and that value in the logic's own sequence at the codes that bracket level 24, with
       the search's whole history before them.
     - model bench at every corner (model_agreement row, model and transistor tap3 at the
       c1 and c1 + 1 strobes), ``make model-crossing`` at ff
   * - 15
     - Fitting tap3's capacitance on the leaf cells misses the p-well junction and wire load
       (about 170 fF of 450 to 490 fF) that live in the top level. The model's tap then reads
       14 to 19 mV high and the VT code is 9 to 12 codes off.
     - high
     - The capacitance transient runs on the top level, as the conversion does, and a unit
       test removes Cwell_m4 (115 fF, the part that extraction leaves out) and expects the
       fitted C to fall by that value within 25%.
     - model bench tap_capacitance_ff, test of the fitted C with and without Cwell_m4
   * - 16
     - A slip such as a missing well half of M4 moves the model and the transistors alike,
       so the agreement row alone cannot catch a circuit fault aimed at the model.
     - medium
     - The model bench prints its fitted η, with a project row of 0.70 to 0.75, and the model
       fault (the attenuator's tap1 port on vss in the top level, which shorts M1) is aimed at
       that row.
     - model_eta row, fault atten_tap1_on_vss
   * - 17
     - The model's gate settles first-order. After the step from code 0 to 128 the gate is
       still 60 mV low at release at ss, so a reference search without the trial history
       expects 127 where the logic finds 128, for a crossing at 127.5.
     - medium
     - The logic bench's reference search carries the previous trial's gate state, and its
       table holds crossings half a code below codes 128 and 64 at both levels and every
       corner.
     - logic bench (logic_bench_failures row), fault tap_reset_released_on_rising_edge
   * - 18
     - The plan takes the model's comparator offset from the comparator's trip points. Taken
       on the comparator alone with a static input, the offset is 0.04 mV at tt, but in the
       conversion tap3 still rises at 0.17 mV/ns at the c1 strobe and the preamp lags it, so
       the comparator kept code 111 below the level with tap3 1.1 mV above it. The model then
       found c1 one code low, 3 VT codes off.
     - high
     - The model bench finds the lower trip point in place, on a copy of the top level with a
       source in front of the comparator's tap input, at the c1 trial after the trial before
       it. The upper trip point, where tap3 has settled, comes from the comparator's own bench.
     - model bench offset24_mv and the model_agreement row at every corner
   * - 19
     - Moving the lower crossing at ff across one code in 0.1-code steps, the model and the
       transistors disagree on c1 at 5 of 11 steps. In place at the c1 trial the comparator's
       decision is not monotonic in tap3 within about 2 mV above the level, so no single
       offset stands for it there.
     - medium
     - The band came from the simulator's step, which was too long for the StrongARM's
       regeneration (finding 24). The conversion and the comparator scan now hold the step
       near 25 ps after each strobe.
     - ``make model-crossing`` (doc/model_crossing.md), comparator_scan_disorder row

Review of the drawn core
------------------------

The drawn core was read again with its netlists, layouts, pending list and sign-off run, and
simulated outside the sign-off at 21 points between and beyond the three sign-off corners. The
new parts of the plan (the two box corners, the readout map, the comparator scan and the CPU
budget) were then worked through by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - With K = 31 the VT error holds ±20 mV at the three sign-off corners, but between and
       beyond them it spans −26.4 to +32.0 mV. It grows by 25 to 40 mV from 27 C to 125 C at
       every process. Its extremes sit at the slowest n-channel corner hot (fs) and at the fast
       corner cold, which slow-and-cold and fast-and-hot never reach.
     - high
     - The sign-off gains fs_125C_1v89 (low passives) and ff_n40C_1v71 (high passives), and
       every row without its own corner list runs there. The VT rows at the two new corners
       stay on the pending list until the readout holds them.
     - vt_error, vt_error_mismatch and model_agreement at five corners, pending lines of the
       VT rows
   * - 21
     - The model's η row (0.70 to 0.75) had no corner list, so with five corners it would run
       where the transistors' own η is 0.69 and 0.76, fail on a clean design, and leave the
       model fault proving nothing.
     - high
     - model_eta keeps the three corners of the locked η row, as does the attenuator's own η
       row in its configuration. The model's fits are their own short bench (model_fit), which
       the model fault reruns.
     - model_fit bench at three corners, fault atten_tap1_on_vss
   * - 22
     - A fixed map VT = a·c1 + b·c2 + k0 must close a spread that the difference c2 − c1 hardly
       sees (76 to 78 codes over the box). Closing it needs a weight near 4 on c2, which grows
       the rounding of c1 and c2 from ±4.7 mV to about ±7.3 mV and lets one code of c2 move the
       result by 4 codes, past the model row's ±2 codes.
     - high
     - Closed. tools/knee_correction.py fits the map on the five corners' nominal runs with the
       weight on c2 held within ±2, and prints the fit's worst error with the rounding that c1
       and c2 can add on another die and three sigma of the VT code's noise. The fit put the c2
       weight at its limit of 2 and the c1 weight at 0.316, so the rounding of c1 and c2 adds
       at most 3.9 mV, less than the two-point code's 5.9 mV, and one code of c2 moves the result
       by 2 codes. Every conversion of the record reads within 18.8 mV, and the bound with the
       rounding and the noise is 24.8 mV, which the datasheet states.
     - vt_error, vt_error_mismatch and model_agreement rows at five corners, records
       doc/attempts/vt_error_1.md to _3.md
   * - 23
     - The comparator's trip point at the lower crossing moved by up to 2 mV with the decision
       of the trial before. At ff_125C_1v89 the c1 + 1 trial follows a high decision and the
       c1 trial a low one, and tap3 at the c1 + 1 strobe lies only 0.9 to 1.6 mV past the trip
       point measured at the c1 trial, so a c1 + 1 decided low moves the VT code by 3 codes.
     - high
     - The model bench scans both bracketing trials in place, each after a forced high and a
       forced low decision of the trial before. With the step held short after each strobe
       (finding 24) the two trip points agree within 0.19 mV at every corner, so the
       comparator's state needs no clearing, and the 2 mV was the step's doing.
     - comparator_trip_history row (model bench, five corners)
   * - 24
     - At ff_125C_1v89 the in-place decision at the c1 trial was high at +0.4 mV, low from
       +0.8 to +2.0 mV and high again from +2.5 mV with a 5 ns step, and the band moved with a
       0.5 ns step, so the verdict hung on the simulator's step.
     - medium
     - The latch regenerates with a time constant of about 0.15 ns, and steps of 0.25 to
       0.6 ns flipped its growing difference from step to step. The conversion and the scan
       hold the step near 25 ps for 6 ns after every strobe. The scan runs at
       that step and at one ten times finer, and every decision must be the same at both steps
       and monotonic in tap3 less the level.
     - comparator_scan_disorder row (model bench, five corners)
   * - 25
     - Five corners with a 2-minute conversion already take about 150 CPU minutes of CI, and a
       scan of 0.2 mV steps at two trials, each a 1.2 us transient of the top level, would add
       47 to 88 CPU minutes.
     - medium
     - The scan replaces the model bench's in-place trip search, and each of its points starts
       from the node voltages saved at the start of its trial, so it simulates one trial. One
       conversion is held to 2 CPU minutes, and the model's fits are split off so that the
       model fault reruns only them.
     - CPU table and clean-clone CI time in the README
   * - 26
     - The VT error is judged against a line fitted on 21 transient stairs of the conversion,
       whose intercept lies 3.9 mV above the DC line of the nonlinearity row at tt, 1.7 mV
       above at ss and 3.0 mV below at ff, a third of the margin.
     - medium
     - Closed. The conversion is a command bench that runs a DC sweep of the unit device and
       the attenuator before the calibration, with the same seed and with both devices placed
       first in both decks, so that both draw the same mismatch. The calibration's operating
       point checks the draw on the unit device's current and on tap3 with the gate held. The
       VT error at tt moved by −3.9 mV, as the staircase's offset said.
     - vt_error rows, with the draw check in every conversion
   * - 27
     - A map of c1 and c2 fitted on the five lock corners can look met there while points of
       the box between them read 30 mV off, because mismatch adds ±6 to ±9 mV to a fit that
       leaves about ±8 mV at its own points.
     - high
     - Closed. The map is judged at eight points of the project's own between the lock corners
       (tt at −40 C and 125 C, tt at 125 C and 1.89 V, ss at 125 C, sf at −40 C and 27 C, fs at
       27 C and −40 C), which no fit uses, and it is kept only if its worst there lies within 5
       mV of its worst at the corners and samples. The map in use reads within 18.8 mV at the
       corners and samples and within 18.4 mV at the own points. A design change of the lower
       crossing came first (a charge dummy on tap3), and cut the two-point error's drift from
       27 C to 125 C by about 7 mV, but under a fitted map it left the worst over the corners
       and samples at 18.8 mV, so it was not built. The 16 further seeds at the worst two corners are recorded apart.
     - make own-points and make seeds (doc/own_points.csv, doc/seeds.csv), records
       doc/attempts/vt_error_1.md to _3.md
   * - 34
     - Settling steps missed the window's low end, where fs_125C_1v89 read 1.21 mV.
     - high
     - Steps to the low end at each corner, attenuator doubled and string halved. ss at 125 C
       keeps 1.94 mV, pending.
     - settling bench, crossing runs, doc/attempts/settling_*.md
   * - 35
     - No run stepped to the window's low end with tt at 125 C, 1.71 V or ss at 125 C, 1.89 V,
       where settling misses.
     - high
     - Now crossing runs. Six attempts, none meets both slow cases. Pending.
     - crossing runs

Design review
=============

The comparator's plan (Comparator sizing tool: architecture) was reviewed before any
design work, and each later change to the architecture was reviewed in the same way.
The reviewers had no part in the work and were given only the requirements and the
plan, or the changed plan with what it changed. They worked concrete cases by hand,
and for the chosen core, the floorplan and the bounce bench also with ngspice runs of
their own. The review of the delay redesign came after the first layout of the changed
circuit had been drawn and extracted, not before it. Each finding is a failing case
that was shown, and the plan's minor findings carry no number.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 22 22 11

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - In a single Allstot stage at ss_cold the off-side node falls 1.0 V on 0.45 µA
       into up to 220 fF, 100 ns to 500 ns against 50 ns.
     - serious
     - Large matched devices only on quiet nodes, core chosen by a schematic study,
       delay modelled from each node's capacitance and swing.
     - ``a_delay`` and ``b_delay`` (core A 438 ns to 599 ns, core B at most 32.9 ns),
       ``make prediction``.
     - closed
   * - 2
     - A trip model that stops at the current ratio alpha leaves out gds on the
       moving node, so the hysteresis comes out at 27 mV to 40 mV.
     - serious
     - Core B sets the hysteresis by RS/RF, where the term does not arise.
     - ``b_trip``, 16.8 mV to 20.6 mV against 17.1 mV to 20.9 mV by hand,
       ``make prediction``.
     - closed
   * - 3
     - The trip points scale by 0.79 to 1.34 of tt over the corners, a spread of 1.69
       against the window's 1.86.
     - serious
     - Target of 18.6 mV at tt, RF corrected from trip runs at ss_cold and ff_hot.
     - ``a_trip``, ``b_trip`` (core B spreads by 1.22), correction pass in
       ``build/sizing/choice.json``.
     - closed
   * - 4
     - A ramp of 2 mV/µs reads each trip 1 mV to 3 mV late, and one slow enough for
       0.1 mV breaks the CI time.
     - serious
     - Each trip taken as 2·t(s) − t(4s) from slow ramps, and the delay bench steps
       from it.
     - ``tests/test_benches.py``, trip at tt at rates s, s/4 and s/16.
     - open, ``sizer:miss:trip_lag_exponent``
   * - 5
     - A pending row ``comparator:prediction:NAME`` names no check, so signoff stops
       with SIGNOFF ERROR.
     - serious
     - Prediction misses are keyed ``sizer:prediction:NAME``.
     - ``signoff run --only lock`` on a scratch copy, ``tests/test_prediction.py``.
     - closed
   * - 6
     - At inp = inn the operating point may land in either state or at the metastable
       point, and zero gm divides by zero.
     - serious
     - .op in the two static states at vcm ± 50 mV, off devices on region alone.
     - ``tests/test_prediction.py``, an off or zero-gm device gives a region result,
       never NaN.
     - closed
   * - 7
     - A width patch in the specification changes both input devices, sigma grows
       only to about 2.3 mV, and the fault is not caught.
     - serious
     - Fault planted in the sized pair after grid snapping, LVS against the built
       netlist.
     - ``tests/test_faults.py`` (one trip run at tt, +35.9 mV), offset_spread with
       ``--release``.
     - closed
   * - 8
     - A patch without a build entry, a poly spacing value that moves no shape, or a
       swap of LEF PIN blocks is not caught.
     - serious
     - A build entry for every fault, the poly patch moves an end cap, the LEF patch
       swaps pin shapes.
     - ``tests/test_faults.py`` (the patched build differs), signoff's faults check.
     - closed
   * - 9
     - A resistor-fed tail moves about ±10 % in antiphase only, shifting a trip by
       0.15 mV to 0.22 mV against 5 mV.
     - serious
     - None that keeps the design honest, so the fault stays a listed miss.
     - Bounce bench on the patched copy, 0.625 mV at ss_cold against the design's
       0.375 mV.
     - open, ``comparator:faults:tail_resistor_bias``
   * - 10
     - About 440 signoff runs and the prediction check, with bounce runs of about
       170 s, take about 66 minutes on two cores.
     - serious
     - At most 50 core-minutes (serial plus half the parallel), bounce only at held
       levels near the trips.
     - ``.ci/run`` prints its own time.
     - closed
   * - 11
     - With R1 = R2 the oscillator's thresholds sit near 0.475 V and 1.375 V, outside
       the window, and it stalls.
     - serious
     - beta from the input window and at most 0.065, C of tens of nF, class-AB buffer.
     - Oscillator bench at ss_cold with R1 = R2 and at tt with 10 kΩ.
     - open, ``sizer:bench:oscillator``
   * - 12
     - A stimulus of 100 mVpp reads 99.99999999999987 mV, and a scale fixed at 1.8 V
       gives 90 mVpp at 1.62 V.
     - serious
     - The counter's swing is measured at each corner and scaled to 110 mVpp.
     - bounce_level, 110.0 mVpp at every corner, ``ripple_mvpp`` held to the row.
     - closed
   * - 13
     - With PMOS sources beside the diode loads a diode turns off past the trip, and
       its node takes about 100 ns to fall.
     - serious
     - That core is rejected, and matched nodes stay within about 0.1 V over ±100 mV.
     - ``a_nodes``, ``b_nodes`` (core B's tail moves at most 90 mV).
     - closed, DC sweep open as ``sizer:miss:trip_dc_sweep``
   * - 14
     - A hysteresis set by one minus a ratio of currents from different mirrors
       spreads by 2.07 against the window's 1.86.
     - serious
     - Core chosen by a schematic study between A (like-device ratios) and B (like
       resistors).
     - ``a_trip``, ``b_trip`` before correction, core A 1.33, core B 1.22.
     - closed
   * - 15
     - About 70 fF on the preamplifier output and 60 fF to 70 fF on a decision node
       give 45 ns to 65 ns at ss_cold.
     - serious
     - Delay model from every node's capacitance, proved on a schematic sizing before
       layout.
     - Delay rows after extraction (41.64 ns at worst), ``make prediction`` within 6 %.
     - closed
   * - 16
     - A decision stage with no tail draws up to 21 µA at ff_hot at ±160 mV, while the
       supply row ran at ±50 mV only.
     - serious
     - A limiting tail on every stage whose current grows with the input, supply also
       at ±100 mV.
     - Supply bench at ±50 mV, ±100 mV and parked by each trip, 15.70 µA at ff_hot.
     - closed
   * -
     - The body effect narrows the input window, whose lower end at ss_cold was
       estimated at about 0.85 V.
     - minor
     - Range of 0.87 V to 1.03 V, tables to a VSB of 0.6 V, crossing runs at both ends.
     - ``tests/test_spec.py``, window study (0.816 V at ss_cold); crossing runs at
       vcm 0.87 V and 1.03 V at ss_cold and ff_hot, every row met (Crossing runs).
     - closed
   * -
     - The output sense was not fixed.
     - minor
     - out is high when inp is above inn.
     - ``tests/test_benches.py`` (test_output_sense), ±100 mV at tt.
     - closed
   * -
     - A PMOS and an NMOS gate-source drop in series need 1.77 V at ss_cold, and no
       operating point shows a stuck reference.
     - minor
     - Every branch checked for headroom, power-up runs at ss_cold and ff_hot.
     - ``tests/test_headroom.py``, 2 µs vdd ramp at ss_cold and 1.62 V; power-up at
       ss_cold and ff_hot, 1 µs and 100 µs ramps, settles at the right rail (Crossing
       runs).
     - closed
   * -
     - The supply budget left out the decision stage's mirrored current.
     - minor
     - Budget redone for all three stages.
     - Supply bench over the whole comparator (``b_supply``).
     - closed
   * -
     - The kit scales NMOS mismatch by about 1.15 for fingers near 2 µm by 1 µm and
       comments out its oxide term.
     - minor
     - Both are in the offset model.
     - ``tests/test_equations.py`` (1.73 mV for 10 µm²), ``b_mismatch`` 1.55 mV
       against 1.56 mV by hand.
     - closed
   * -
     - gm/ID at the hot corners tops out near 21.6 /V, so a look-up in gm/ID fails
       there.
     - minor
     - Look-ups away from tt by current density, cache keyed on models and ngspice.
     - ``tests/test_gmid.py`` refuses a point past each edge of a table.
     - closed
   * -
     - Exact equality of a rebuilt view needs the same package versions.
     - minor
     - Package versions are pinned.
     - signoff's rebuilt check of the committed input pair netlist.
     - closed
   * -
     - signoff fails a figure that meets a lone maximum only by being negative.
     - minor
     - Currents and shifts are printed as magnitudes.
     - Supply and bounce benches.
     - closed
   * -
     - With the planned loads the hysteresis sigma is 2 mV to 2.4 mV, and the stretch
       row hysteresis_mismatch fails.
     - minor
     - None, the stretch row gates nothing and its figure is printed.
     - Stretch row, 15.24 mV on schematic, 13.22 mV at ss_hot sample 8 after
       extraction.
     - open, ``sizer:miss:hysteresis_mismatch``
   * -
     - The loads sized for offset take about 440 µm², putting the area near 2400 µm²
       of 2500 µm².
     - minor
     - Floorplan drawn early, area model in the engine.
     - Area row after extraction, 2077.3 µm².
     - closed
   * -
     - At ss_cold a decision node's high level of about 0.70 V leaves an NMOS buffer
       pair's tail in triode.
     - minor
     - A much wider buffer or a PMOS pair, chosen in the core study.
     - Core B has none, its second stage's tail keeps 300 mV or more
       (``tests/test_headroom.py``).
     - closed
   * -
     - A mirror ratio made by a wider device is not the width ratio (2.45 times for
       5 at ss_cold).
     - minor
     - Ratios use repeated unit devices.
     - ``tests/test_netlist.py`` refuses m= in the netlist.
     - closed
   * -
     - The tail-resistor fault's shift depends on the core.
     - minor
     - Estimated again once the core was chosen.
     - Bounce bench on the patched copy, as for finding 9.
     - open, ``comparator:faults:tail_resistor_bias``
   * -
     - Current sources beside the diodes needed about 80 µm² each to stay under 0.6 mV
       of offset.
     - minor
     - That core is rejected, offset budget redone for the kept core.
     - Offset sigma 1.70 mV on schematic and 1.76 mV after extraction, spread 7.23 mV.
     - closed
   * - 17
     - Bounce and offset were measured only at vcm 0.95 V, never near the range's
       ends where the oscillator trips.
     - serious
     - Rows at vcm 0.87 V and 1.03 V at ss_cold and ff_hot, oscillator's beta at most
       0.065.
     - hysteresis_range_ends, bounce_shift_range_ends (0.625 mV), 40-sample offset
       run −6.30 mV to 7.73 mV.
     - open, ``sizer:review:trip_levels``
   * - 18
     - Core B's hysteresis grows with the source resistance at inp, and a 9.1 kΩ
       divider takes it to about 31 mV.
     - serious
     - A largest source resistance of 2 kΩ, with hysteresis, delay and bounce run at
       it.
     - hysteresis_source_resistance (23.39 mV), delay (42.31 ns) and bounce (0.875 mV)
       with 2 kΩ.
     - open, ``sizer:review:source_resistance``
   * - 19
     - The planned layout check passes driver sources on the analog straps and a guard
       ring not joined to vdd.
     - serious
     - The check cuts the supply metal at the pin boxes and traces each connection.
     - ``tests/test_layout_check.py`` with both layouts, ``make layout-check`` in CI.
     - closed
   * - 20
     - Parked just before a trip the first inverter conducts through both devices,
       48 µA at ff_hot against 7 µA at ±100 mV.
     - serious
     - Supply bench parks 1 mV, 0.5 mV and 0.25 mV inside each trip, first inverter
       limited to two units.
     - ``b_supply`` (10.35 µA at ff_hot), supply_current 15.70 µA after extraction.
     - closed
   * - 21
     - The kit's devices default to no drain and source area, so a schematic of W and
       L reads fast.
     - serious
     - Each finger gets the area and perimeter of its drawn diffusion.
     - ``tests/test_netlist.py``, delay on schematic and after extraction.
     - closed
   * - 22
     - With megohm res_xhigh_po resistors the solver can converge to a state the
       circuit does not have.
     - serious
     - Benches start from a ramped supply, void a run off the rails and retry at a
       shorter step.
     - Trip bench, 3 of 200 mismatch runs mended by the second try.
     - open, ``sizer:miss:trip_dc_sweep``
   * - 23
     - An unequal current limit put the trip centre 4.6 mV above vcm at ff_hot, and
       core B adds (vcm − vdd/2)·RS/RF.
     - serious
     - Offset without mismatch printed at every corner, spread judged as mean ± 3
       sigma.
     - ``b_trip`` (1.90 mV at ss_cold against 1.5 mV by hand), offset_spread 7.23 mV.
     - closed
   * - 24
     - Bounce of 110 mVpp at 20 MHz moved the falling trip 4.66 mV at ss_hot in
       antiphase, through the gate capacitance.
     - serious
     - RSN from inn to M2's gate gives both gates the same RC.
     - bounce_shift 0.375 mV, 0.875 mV with 2 kΩ at vcm 0.87 V, after extraction.
     - closed
   * - 25
     - At ss_cold and vcm 1.03 V 40 samples gave a mean plus three sigma of 8.56 mV
       against 9 mV.
     - minor
     - 40 samples at both ends of the range at ss_cold and ff_hot, pair not enlarged.
     - ``b_mismatch_vcm_*`` (7.22 mV), −6.30 mV to 7.73 mV after extraction.
     - closed
   * - 26
     - ngspice holds res_xhigh_po flat over temperature, where −2.5e-3 /K would move
       the loads by +18 % and −23 %.
     - minor
     - Model used as it stands, study scales every segment by 1.18 and 0.77.
     - ``b_tccold_*``, ``b_tchot_*`` (35.3 ns, sigma 1.73 mV, spread 7.24 mV).
     - closed
   * - 27
     - A run drew 9.3 µA at ff_hot parked 1 mV before the rising trip, against the
       study's 10.35 µA.
     - minor
     - None, the bench reads 9.08 µA at 1 mV and its worst closer in.
     - ``b_supply`` at ff_hot, each point printed.
     - closed
   * - 28
     - Some devices sit in other regions than assumed, and M3 had 0.106 V at the trip
       at ss_cold.
     - minor
     - Designed states stated and tested, mirror at 16 /V.
     - ``tests/test_headroom.py`` (M3 31 mV above vdsat), regions in the prediction
       check.
     - open, ``sizer:miss:second_pair_headroom``
   * - 29
     - The input current was given as vdd/(RS + RF), while it is 0.26 µA to 0.64 µA
       and steps at each edge.
     - minor
     - The design document and the datasheet give the steady current and the step.
     - The datasheet's input section: up to 1.149 µA out of inp and 1.06 µA into
       it, steps of 1.34 µA to 2.21 µA.
     - closed
   * - 30
     - The benches guard only out, and an operating point from .op has no guard at
       all.
     - minor
     - Benches start by transient, the prediction's .op sets nodesets and refuses a far
       g.
     - ``tests/test_prediction.py`` (g = 1.8 kV is refused).
     - closed
   * - 31
     - At ss_hot and 1.62 V the loads drop the most and the MT2 units sat about 1 mV
       under saturation.
     - serious
     - The engine holds headroom at ss_cold and ss_hot.
     - ``tests/test_headroom.py``, every amplifying device saturated at the trip at
       ss_hot.
     - closed
   * - 32
     - At ss and 1.98 V with o1 high the block would draw 23.7 µA.
     - minor
     - None, the locked corners run ss at 1.62 V only.
     - supply_current 15.70 µA at ff_hot after extraction.
     - closed
   * - 33
     - The wiring allowance was not iterated, had no dp to o1 term (2.8 fF), and met3
       and met4 crossed resistor bodies.
     - serious
     - Quiet nets routed first, floorplan compacted, met3 and met4 kept off resistor
       bodies.
     - Delay rows after extraction (41.64 ns at worst), ``tests/test_floorplan.py``.
     - closed
   * - 34
     - A net leaving a port node on met4 would leave a met3 pad of 0.33 µm by 0.38 µm,
       under m3.6.
     - minor
     - None needed, every stack's met3 spans two grid rows.
     - drc for comparator (KLayout and Magic) in ``signoff run``.
     - closed
   * - 35
     - inp, inn and out were labelled on met1 inside the ring and under met3 and met4.
     - minor
     - inp, inn and out carried on met3 to the cell's edge, supply pins to the edges.
     - ``tests/test_floorplan.py``, ``tests/test_lef.py``, signoff's lef check.
     - closed
   * - 36
     - Cutting the preamplifier's swing cuts its gain and costs offset.
     - serious
     - Delay cut through RS, RSN, RF, the second stage and the driver, loads keep
       their drop.
     - offset_sigma 1.76 mV and offset_spread 7.23 mV after extraction.
     - closed
   * - 37
     - At ss_cold and vcm 0.87 V the in-phase bounce lifts vss by 55 mV, and the tail
       may leave saturation.
     - serious
     - A row of its own at ss_cold and vcm 0.87 V, in phase.
     - bounce_shift_in_phase_low_end, 0.125 mV.
     - closed
   * - 38
     - No flatter reference fits the supply.
     - serious
     - Reference unchanged, driver no longer parks 3.2 µA, ledger in the engine.
     - supply_current 15.70 µA at ff_hot, ``tests/test_sizing.py``.
     - closed
   * - 39
     - The plan's preamplifier figures were wrong, and the second stage's headroom at
       the antiphase low point was not held.
     - serious
     - The engine holds every device's headroom at ss_cold and ss_hot, also with the
       rails 110 mV closer.
     - ``tests/test_headroom.py``, bounce rows after extraction (0.375 mV, 0.875 mV).
     - open, ``sizer:miss:second_pair_headroom``
   * - 40
     - CI was over budget before the bounce bench and the width fault's 200 trip runs.
     - serious
     - Slow ramps step at 20 ns, bounce on a replica of the bit, width fault as one
       trip run in CI.
     - ``tests/test_benches.py`` (20 ns against 5 ns within 0.1 mV), ``.ci/run``.
     - closed
   * - 41
     - A held level whose out left the rails counted as a flip, so a 5.75 mV shift
       read 3.75 mV.
     - serious
     - Out checked against the rails widened by the bounce, retried at 7 ns and 3 ns,
       else void.
     - ``tests/test_bounce.py`` (out past the rails voids the run).
     - closed
   * - 42
     - The counter's only check was its frequency, so a replica with edges 60 times
       too slow read 110 mVpp.
     - moderate
     - The bit must settle within 10 % of the rails, toggle within 1 % of 20 MHz, edges
       under 1 ns.
     - ``tests/test_bounce.py``, a case just inside and outside each limit.
     - closed
   * - 43
     - Live mode scaled the bit with its overshoot, leaving 96.8 mVpp at tt while the
       row read 107.4 mVpp.
     - moderate
     - Both modes scale on the settled levels, replica held against the flip-flops at
       1 MHz.
     - 1 MHz comparison, equal at tt, within one step at ss_cold.
     - closed
   * - 44
     - The middle of the final bracket was printed, so a shift of up to 5.125 mV could
       read 5.0 mV.
     - minor
     - The far end of the bracket is printed.
     - ``tests/test_bounce.py``, each reading within one bracket above the shift.
     - closed
   * - 45
     - The replica's edges were 19 % to 29 % slower than the bit's.
     - minor
     - Levels from the settled plateaus.
     - ``benches/bounce.sp``, edges in the design document's Bounce section.
     - closed
   * - 46
     - The search applies a trapezoid fitted to the bit, not the running counter that
       Comparator sizing tool: architecture (Benches) names.
     - minor
     - Kept for CI time, ``live=1`` runs the search on the flip-flops.
     - 1 MHz comparison in the design document's Bounce section.
     - closed
   * - 47
     - 2 kΩ at inp at vcm 0.87 V in antiphase was in no row.
     - minor
     - Bounce with 2 kΩ also runs at vcm 0.87 V.
     - bounce_shift_source_resistance at vcm 0.87 V, 0.875 mV.
     - closed
   * - 48
     - The tail-resistor fault's expected shift of 0.12 mV to 0.2 mV lies inside the
       first bracket.
     - minor
     - Recorded as a missed fault with the shift it reads.
     - ``signoff/pending``.
     - open, ``comparator:faults:tail_resistor_bias``
   * - 49
     - With RS at 10 kΩ each kΩ at inp adds 2.2 mV at 1.98 V, and 3.5 kΩ misses the
       row.
     - serious
     - Largest source resistance stays 2 kΩ, the oscillator's divider held below it.
     - hysteresis_source_resistance 23.39 mV at ff_cold, 26.78 mV with 3.5 kΩ.
     - open, ``sizer:review:source_resistance``
   * - 50
     - The hysteresis reads about 14 % under vdd·RS/RF, leaving 1.4 mV of margin at
       each end.
     - serious
     - The correction pass scales RF from measurement, centring 15.38 mV and
       23.39 mV.
     - Hysteresis rows after extraction, stretch row 13.22 mV.
     - open, ``sizer:miss:hysteresis_mismatch``
   * - 51
     - The feedback's systematic offset and the new driver threshold shift both trips
       at the range's ends.
     - serious
     - The engine's spread holds the divider's systematic term at every corner.
     - offset_spread 7.23 mV, −6.30 mV to 7.73 mV at the range's ends.
     - closed
   * - 52
     - At vcm 0.87 V and ss_cold the bounce takes the pair's tail to the edge of
       saturation.
     - serious
     - The engine holds the tail at the low vcm with the rails 110 mV closer.
     - bounce_shift_in_phase_low_end 0.125 mV, bounce_shift_range_ends 0.625 mV.
     - closed
   * - 53
     - The delay holds with little room, 44.8 ns falling at ss_cold with 2 kΩ.
     - minor
     - The compacted floorplan cuts the wiring on dp, dn, g and gn.
     - Delay rows after extraction, 42.31 ns falling with 2 kΩ.
     - closed
   * - 54
     - The driver term divides o2's swing by twice the limit, which no device carries.
     - minor
     - Kept as a fit to the probe and named so in the code.
     - ``make prediction``, within 6 % of the extracted delay.
     - closed
   * - 55
     - The ledger called the driver's static current zero, while the first inverter
       draws its limit when parked.
     - minor
     - The ledger names the limit at both parked points.
     - Supply probe at ff_hot, ``tests/test_sizing.py``.
     - closed
   * - 56
     - At fs and sf the first inverter's threshold and o1's low rest may meet.
     - minor
     - Left for the crossing runs.
     - sf and fs at −40 °C and 1.62 V and at 125 °C and 1.98 V: every row met, out
       holds both states (Crossing runs).
     - closed
   * - 57
     - The netlist behind the delay prediction was not named.
     - minor
     - The prediction check reads the delay runs on the extraction.
     - ``make prediction``.
     - closed
   * - 58
     - The plan names only res_high_po for the layout writer, while RS, RSN and RF are
       res_xhigh_po.
     - minor
     - None needed, the writer draws both and LVS compares model and length.
     - LVS of the comparator and of feedback_resistors.
     - closed
   * - 59
     - The search now runs 30 generations, with CI already near its budget.
     - minor
     - Tests that need only the search's outcome run 3 generations.
     - ``tests/test_sizing.py``, ``.ci/run`` prints its time.
     - closed
   * - 60
     - Found after sign-off, not by a review: under bounce, out crossed vdd/2 two or three
       times at a trip point.
     - serious
     - MIM capacitors CF across RF and CP from out to o1.
     - ``bounce_edges``, ``hold_capacitors_removed.patch``.
     - closed

Findings 1 to 16 and the minor findings without a number come from the review of the
plan, and 17 to 19 from a later reading of the same plan by reading and arithmetic
alone. Findings 20 to 23 came from a trial of a hand-sized core B, run once on
schematic with an ideal bias current. Findings 24 to 30 come from the review of the
chosen core, given the circuit section of the design document with its netlist and
the core study's table, and worked with ngspice runs at the five corners. Findings 31
to 35 come from the review of the comparator's floorplan, its router and three engine
changes, worked on a stand-in sizing, which found the well spacings, the guard ring's
tap and gap, the grid pitch beside via pads, the supply pin boxes and the start-up
leakage sound. Findings 36 to 40 are further findings on the plan, whose cover came
with the bounce bench and the delay redesign. Findings 41 to 48 come from the review
of the bounce bench and its counter model, worked with bounce runs on the extracted
comparator and with a stand-in comparator, and a probe after it found the open case
``sizer:review:bounce_reference`` (the design document's Bounce section). Findings 49
to 59 come from the review of the delay redesign, given the changed plan with the
design document's Driver and Delay redesign sections and the first figures after
extraction, worked by hand after the first layout of the changed circuit.

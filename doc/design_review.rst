Design review
=============

The comparator decides when the square wave of the resistance-to-period oscillator
flips, in the astable multivibrator of the sensor-interface book (Analog Circuits and
Systems for Voltage-Mode and Current-Mode Sensor Interfacing Applications, Sect. 3.3).
Its plan (Comparator sizing tool: architecture) was reviewed before any design work,
by reading and hand calculation, and then fixed. The changed circuit was reviewed once
more in the same way, with single-device ngspice runs. The findings, each with its
failing case, are given in full in Design review of the comparator plan. The table
below keeps them with the fix taken and the part that covers each.

Most of that cover is still to be built. What exists is the typed specification with
a test against the locked limits, the hand-sized input pair with its netlist and its
layout (in progress), the signoff runs of DRC, LVS and extraction on the input pair,
and the first planted fault, a poly spacing cut, which DRC catches. Every other part
is a row of ``signoff/pending``, and a cover marked planned names such a part.

Plan review
-----------

Findings 1 to 16 are serious. The minor findings follow them without a number.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In a single Allstot stage at ss_cold with 10 mV of overdrive, the off-side
       node must fall about 1.0 V on about 0.45 µA while it carries 50 fF to 220 fF
       of matched PMOS loads, which takes 100 ns to 500 ns against 50 ns.
     - serious
     - Large matched devices sit only on nodes that stay within about 0.1 V of their
       level. The core is chosen by a schematic study between candidates A and B, and
       the engine's delay model takes each node's capacitance from the tables and its
       real swing.
     - Planned: the delay bench at ss_cold with the core study, against the engine's
       delay within a factor of 2 (``sizer:study:core``, ``sizer:bench:delay``).
   * - 2
     - A trip model that stops where the current ratio reaches alpha leaves out the
       output conductance on the moving node. That adds 4 mV to 8 mV per trip point,
       so the hysteresis comes out at 27 mV to 40 mV.
     - serious
     - The term is modelled from the tables' gds and the node swing, mirrors on
       switching nodes get a longer L, and one correction pass adjusts alpha from
       schematic trip runs.
     - Planned: the trip bench at tt with the core study, and the prediction check
       (``sizer:bench:trip``, ``sizer:check:prediction``).
   * - 3
     - Relative to tt the trip points scale by 0.79 at ss_cold and 1.34 at ff_hot, a
       spread of 1.69 against the window's 1.86, so the hysteresis at tt must lie
       between 17.7 mV and 19.5 mV.
     - serious
     - Target 18.6 mV at tt, and correct alpha from schematic runs at ss_cold and
       ff_hot before layout. The typed specification holds 18.6 mV as its
       hysteresis target.
     - Planned: the trip bench at ss_cold and ff_hot on the first sizing, with the
       ratio printed, in the core study (``sizer:study:core``).
   * - 4
     - A ramp of 2 mV/µs reads each trip 1 mV to 3 mV late, so the hysteresis reads
       2 mV to 6 mV high and the delay bench's overdrive grows to 11 mV to 13 mV. A
       ramp slow enough for 0.1 mV breaks the CI time.
     - serious
     - A fast ramp locates each trip, slow ramps at rates s and 4s over ±2 mV follow,
       and the trip is taken as 2·t(s) − t(4s). The delay bench steps from that trip.
     - Planned: the trip bench at tt at rates s, s/4 and s/16, whose readings must
       move by ε/2 and then ε/4 (``sizer:bench:trip``).
   * - 5
     - A pending row named ``comparator:prediction:NAME`` names no check of the
       configuration, so signoff stops with SIGNOFF ERROR before any check runs.
     - serious
     - Prediction misses are keyed ``sizer:prediction:NAME``.
     - ``signoff run --only lock`` on a scratch copy of the project accepted a
       ``sizer:prediction`` row and stopped with SIGNOFF ERROR on a
       ``comparator:prediction`` row. The lasting cover comes with the prediction
       check (``sizer:check:prediction``).
   * - 6
     - At inp = inn the operating point may land in either latched state or at the
       metastable point, and off devices, dummies and the capacitor have zero gm, so
       the 25 % comparison divides by zero or flips between runs.
     - serious
     - Prediction and .op are taken in the two static states (inp at vcm ± 50 mV).
       Devices predicted off are checked for region, and dummies and the capacitor are
       left out.
     - Planned: the prediction check, with cases for an off device and a zero-gm
       device that must give region results, not NaN (``sizer:check:prediction``).
   * - 7
     - The specification holds one gm/ID and length per group, so a width patch there
       changes both input devices. Sigma grows only to about 2.3 mV, mean ± 3 sigma
       stays inside ±9 mV, and the fault is not caught.
     - serious
     - The fault is planted in the sized object after grid snapping (half of M1's
       fingers made off devices), the netlist is rebuilt, and LVS runs against the
       built netlist.
     - Planned: the width fault with the trip bench and 40 mismatch samples, where
       the offset spread row must fail with a mean near 30 mV
       (``sizer:fault:input_width_halved``).
   * - 8
     - signoff builds nothing, so a patch without a build entry leaves the clean
       views in place. A smaller poly spacing value moves no shape, because contacted
       gates sit at 0.28 µm against poly.2's 0.21 µm. Swapping the order of LEF PIN
       blocks is not what the lef check reads.
     - serious
     - Every fault has a build entry. The poly patch moves an end cap that is drawn
       at the rule, and the LEF patch swaps two pins' names on their shapes.
     - The poly spacing cut is planted and caught by DRC. A pytest applies each patch
       to a copy, builds it and shows that the built view differs. The other faults
       come with their parts (``sizer:fault:*``).
   * - 9
     - A resistor-fed tail does not move under bounce in phase, because vdd − vss
       stays fixed. In antiphase it moves about ±10 %, which shifts a trip point by
       0.15 mV to 0.22 mV against 5 mV, and the bias filter averages the 20 MHz wave.
       signoff's release bars refuse a missed fault.
     - serious
     - None that keeps the design honest, so the design is not weakened. The fault
       runs from the start and stays a listed miss with its measured shift, as the
       first open item for the release. A second entry may hold the same patch
       against an own check of the reference's line regulation.
     - Planned: the bounce bench on the patched copy at ss_cold and ff_hot, where
       about 0.2 mV is expected (``sizer:fault:tail_resistor_bias``).
   * - 10
     - About 440 signoff runs and the prediction check, at about 4 s of model loading
       each, with bounce runs of about 170 s, come to about 66 minutes on two cores.
     - serious
     - The budget is kept in core-minutes (serial minutes plus half the parallel
       core-minutes, at most 50). The bounce is applied only at held levels near the
       trips, trips come from short fine ramps, and CI prints its own time.
     - The CI script prints its time. No bench exists yet, so no two-core timing has
       been recorded. Planned: a run under ``taskset -c 0,1`` whenever a bench is
       added.
   * - 11
     - With R1 = R2 the thresholds sit near 0.475 V and 1.375 V, outside the input
       window, and the oscillator stalls. With beta near 0.1 the comparator's own
       hysteresis puts the period 7 % to 18 % above the formula.
     - serious
     - beta is taken from the input window, C is tens of nF and the buffer is class
       AB. A second figure uses beta from the measured thresholds, and the stretch row
       is listed as out of reach by analysis, with its measured figure. The later
       reading below bounds beta at 0.065.
     - Planned: the oscillator bench at ss_cold with R1 = R2, where no oscillation is
       expected, and at tt with 10 kΩ (``sizer:bench:oscillator``).
   * - 12
     - A stimulus of 100 mVpp against a minimum of 100 mVpp reads
       99.99999999999987 mV in double precision, and a scale fixed at 1.8 V gives
       90 mVpp at 1.62 V.
     - serious
     - The counter model's swing is measured at each corner and scaled to 110 mVpp,
       which is harsher than the specification.
     - Planned: the bounce bench at ss_cold and ff_hot, with the ripple printed at
       full precision (``sizer:bench:bounce``).
   * - 13
     - With PMOS current sources beside the diode loads, a diode turns off 13 mV to
       16 mV beyond the trip at ss_cold. Its node then rises to within 20 mV of vdd
       and must fall 1.1 V on about 0.4 µA into about 40 fF, about 100 ns.
     - serious
     - That core is rejected. Any candidate must keep its matched nodes within about
       0.1 V over the benches' ±100 mV.
     - Planned: the core study, with the delay bench at ss_cold and tt printing the
       preamplifier nodes and a DC sweep of inp over ±100 mV (``sizer:study:core``).
   * - 14
     - When the hysteresis is set by one minus a ratio of currents from different
       mirrors, a few percent of mirror error over the corners becomes a hysteresis
       spread of 2.07 against the window's 1.86, and correcting one ratio scales
       every corner alike.
     - serious
     - The core is chosen by a schematic study between A (like-device ratios, spread
       about 1.69) and B (a ratio of like resistors times vdd, spread about 1.22).
     - Planned: the core study, with the trip bench at all five corners before any
       correction and the spread printed (``sizer:study:core``).
   * - 15
     - Even with bounded swing, about 70 fF on the preamplifier output and 60 fF to
       70 fF on a decision node with its buffer gate give 45 ns to 65 ns at ss_cold
       before extraction.
     - serious
     - The delay model takes every node's capacitance from the tables, and the delay
       at ss_cold and the current at ff_hot are proved on one schematic sizing before
       layout.
     - Planned: the delay bench with the core study against the engine's ss_cold
       delay, then on the extracted netlist (``sizer:engine:sizing``,
       ``sizer:bench:delay``).
   * - 16
     - A decision stage with no tail draws a multiple of the on-side diode current,
       which at ff_hot reaches about 16 µA at ±50 mV, 19 µA at ±100 mV and 21 µA at
       ±160 mV, while the supply row was planned at ±50 mV only.
     - serious
     - Every stage whose current can grow with the input gets a limiting tail, and
       the supply bench also runs at ±100 mV, the largest input the benches apply.
     - Planned: the supply bench at ff_hot at ±100 mV (``sizer:bench:supply``).
   * -
     - The body effect narrows the input window, whose lower end at ss_cold was
       estimated at about 0.85 V.
     - minor
     - The required range is 0.87 V to 1.03 V, the tables reach a VSB of 0.6 V, and
       crossing runs cover both ends of the range.
     - The specification holds the range, and a test checks it. The window study
       below puts our pair's lower edge at 0.816 V at ss_cold. The crossing runs are
       planned (``sizer:crossings``).
   * -
     - The output sense was not fixed.
     - minor
     - out is high when inp is above inn, and a test fixes which decision node drives
       which buffer input.
     - Planned: a test of the comparator netlist (``sizer:netlist:comparator``).
   * -
     - A branch with a PMOS and an NMOS gate-source drop in series needs 1.77 V at
       ss_cold, and no operating point shows a reference stuck at zero.
     - minor
     - Every branch is checked for headroom, and a power-up run ramps vdd at ss_cold
       and ff_hot.
     - Planned: the headroom check in the core study and the power-up crossing runs
       (``sizer:study:core``, ``sizer:crossings``).
   * -
     - The supply budget left out the decision stage's mirrored current.
     - minor
     - The budget was redone for all three stages.
     - Planned: the supply bench (``sizer:bench:supply``).
   * -
     - The kit scales NMOS mismatch by a geometry factor of about 1.15 for fingers
       near 2 µm by 1 µm, and its oxide mismatch term is commented out.
     - minor
     - Both are in the offset model.
     - The hand equations use the factor and the threshold term alone, and a test
       holds the pair's sigma to a hand figure (1.73 mV for 10 µm²). The mismatch
       runs are planned (``sizer:bench:trip``).
   * -
     - gm/ID at the hot corners tops out near 21.6 /V, so a look-up in gm/ID fails
       there.
     - minor
     - Look-ups away from tt go by current density, and the table cache is keyed on
       the kit's model files and the ngspice version as well.
     - Planned: the gm/ID tables (``sizer:gmid:tables``).
   * -
     - Exact equality of a rebuilt view needs the same package versions.
     - minor
     - Package versions are pinned.
     - The project pins every Python package, and the signoff rebuilt check holds the
       committed input pair netlist equal to the built one.
   * -
     - signoff fails a figure that meets a lone maximum only by being negative.
     - minor
     - Currents and shifts are printed as magnitudes.
     - Planned: the supply and bounce benches (``sizer:bench:supply``,
       ``sizer:bench:bounce``).
   * -
     - With the planned loads the hysteresis sigma is 2 mV to 2.4 mV, so the lowest
       of 40 samples at ss_cold is near 10 mV and the stretch row
       hysteresis_mismatch will fail.
     - minor
     - None. The row is a stretch row that gates nothing, and its figure is printed.
     - Planned: the trip bench with 40 mismatch samples
       (``sizer:stretch:hysteresis_mismatch``).
   * -
     - The loads sized for offset take about 440 µm², which puts the area near
       2400 µm² of 2500 µm².
     - minor
     - The floorplan is drawn early, and the engine carries an area model of it.
     - Planned: the comparator layout and its area row (``comparator:spec:area``).
   * -
     - At ss_cold a decision node's high level is about one NMOS VGS (0.70 V), which
       leaves the tail of an NMOS buffer pair in triode.
     - minor
     - The buffer must be much wider or use a PMOS pair, chosen in the core study.
     - Planned: the core study (``sizer:study:core``).
   * -
     - A mirror ratio made by a wider device is not the width ratio at these current
       densities (W = 10 µm against a 2 µm diode gave 2.45 times the current at
       ss_cold, not 5).
     - minor
     - Ratios use repeated unit devices.
     - Planned: the comparator netlist (``sizer:netlist:comparator``).
   * -
     - The tail-resistor fault's shift depends on the core.
     - minor
     - It is estimated again once the core is chosen.
     - Planned: the bounce bench on the patched copy
       (``sizer:fault:tail_resistor_bias``).
   * -
     - Current sources beside the diodes needed about 80 µm² each to stay under
       0.6 mV of offset.
     - minor
     - That core is rejected, and the offset budget is redone for the core that is
       kept.
     - Planned: the core study and the offset rows (``sizer:study:core``,
       ``comparator:spec:offset_sigma``).

Later reading of the plan
-------------------------

A later reading of the plan, by reading and arithmetic only, found three more cases.
Nothing was simulated in that reading. The window study below was run afterwards for
the first case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 31 24

   * - No.
     - Failing case
     - Severity
     - Fix or rule
     - Status
   * - 1
     - Bounce and offset are measured only at 0.95 V, never at the levels where the
       oscillator trips. At ss_cold with beta = 0.09 and out low, inp sits at
       0.95 − 0.09 × 0.95 = 0.865 V and inn trips about 7 mV lower, below the 0.87 V
       end of the range. A 50 mV lift of ground takes the pair to about 0.81 V.
     - serious
     - Bounce and mismatch trips also run at vcm of 0.87 V and 1.03 V at ss_cold and
       ff_hot, in the core study and after extraction. The oscillator's beta is at
       most 0.065.
     - The window study below was run and confirms the case for our pair at
       beta = 0.09. The trip runs at the range ends are not built yet, listed in
       signoff/pending (``sizer:review:trip_levels``).
   * - 2
     - Core B draws about ±0.5 µA at inp, so each kilohm of source resistance adds
       about 1 mV of hysteresis. The oscillator's divider (10 kΩ and 100 kΩ, 9.1 kΩ
       seen from inp) takes 22 mV to about 31 mV, above the 26 mV limit.
     - serious
     - If core B is kept, a maximum source resistance at inp is specified, the core
       is sized to hold 14 mV to 26 mV from zero up to it, the trip and delay benches
       run at both ends, and the divider stays below it.
     - Not built yet, listed in signoff/pending (``sizer:review:source_resistance``,
       with ``sizer:study:core``).
   * - 3
     - The own layout check as planned passes a layout whose driver sources are routed
       to the analog straps while the driver straps feed nothing, and a closed N-well
       ring with taps and metal but no connection to vdd.
     - serious
     - The check cuts the supply metal at the pin boxes and traces connections.
       Driver sources must reach only the driver straps, analog sources only the
       analog straps, and the guard ring must reach vdd. Its tests include both
       layouts above.
     - Not built yet, listed in signoff/pending (``sizer:review:strap_tracing``, with
       ``sizer:check:layout``).

Window study
~~~~~~~~~~~~

The deck ``benches/studies/pair_window.sp`` places the input pair as built (four
1.855 µm × 1.5 µm fingers on each side) over a tail NMOS sized by hand for the
specification's tail group. At tt, gm/ID = 12 /V at L = 2 µm is 1.62 µA/µm, so 2 µA
needs W = 1.23 µm. The tail is mirrored from a diode of the same size fed by an ideal
2 µA, and the loads are PMOS diodes of W = 2 µm and L = 1 µm. Both inputs are swept
together from 0.70 V to 1.10 V in 1 mV steps. The deck prints the tail current at
0.95 V and the lowest input level at which the tail current is still within 5 % of
it. It then repeats the sweep with vss lifted by 50 mV while vdd and the inputs stay
referred to the quiet ground, so the pair sees vcm − 50 mV. The lifted edge is taken
against the quiet current at 0.95 V, the current the pair is sized for.

The deck was run with ngspice-45 at ss_cold (section ss, 1.62 V, −40 °C) and, as a
copy with section ff, 1.98 V and 125 °C, at ff_hot. Each run had its own folder, one
thread and the kit's hsa compatibility mode from a ``.spiceinit``. The kit gives its
high and low passive corners only with tt devices, and the deck has no resistor or
capacitor, so the ss and ff sections were used as they stand. A run of the deck from
the project root without that start-up file printed edges within 0.1 mV of these.

.. list-table::
   :header-rows: 1

   * - corner
     - tail current at 0.95 V
     - lower edge, quiet ground
     - tail current at 0.95 V, vss + 50 mV
     - lower edge, vss + 50 mV
     - pair VDS at 1.03 V, quiet ground
   * - ss_cold
     - 1.895 µA
     - 0.816 V
     - 1.876 µA
     - 0.867 V
     - 111 mV
   * - ff_hot
     - 1.956 µA
     - 0.725 V
     - 1.946 µA
     - 0.775 V
     - 614 mV

At ss_cold the lower edge is 0.816 V, 54 mV below the 0.87 V end of the range but only
4 mV below 0.82 V (0.87 V less 50 mV of bounce). With vss lifted the edge moves to
0.867 V, so the pair still covers 0.87 V, with 3 mV to spare. At the plan's beta of
0.09 inn trips near 0.858 V, 9 mV below the lifted edge, so the case holds for our
pair. Under 50 mV of ground bounce the tail current at that trip is more than 5 %
below its design value. At ff_hot the edges lie 145 mV and 95 mV below 0.87 V, and
the lower end is not at risk.

These are DC levels with the study's own tail and loads and without mismatch, and a
5 % drop of tail current stands in for the edge of the window. They give no trip
shift, and 3 mV is too little margin to rest on. That figure must come from the bounce
and mismatch trips at vcm of 0.87 V and 1.03 V, at ss_cold and ff_hot, on schematic in
the core study and again on the extracted netlist. The tail current does not show the
upper end of the range either. With the study's loads the pair's drain-source voltage
at ss_cold is down to 111 mV at 1.03 V, so the 1.03 V runs matter as much as the
0.87 V ones.

Bound on beta
~~~~~~~~~~~~~

The divider returns to vcm (0.95 V), so with the buffer output at v it holds inp at
vcm + beta·(v − vcm). inn follows the capacitor and passes inp's level by half the
hysteresis before the comparator trips. Both inputs must stay within vcm ± 0.08 V.
The output is taken at the rails, which is the worst case for the divider, and half
the hysteresis at 13 mV, from the row's 26 mV.

.. list-table::
   :header-rows: 1

   * - output
     - inp from vcm
     - largest beta for inp
     - largest beta for inn
   * - 0 V, either supply
     - 0.95·beta
     - 0.08 / 0.95 = 0.0842
     - 0.067 / 0.95 = 0.0705
   * - 1.62 V
     - 0.67·beta
     - 0.08 / 0.67 = 0.119
     - 0.067 / 0.67 = 0.100
   * - 1.98 V
     - 1.03·beta
     - 0.08 / 1.03 = 0.0777
     - 0.067 / 1.03 = 0.0650

At 1.62 V the bound is 0.0705, set by out low. At 1.98 V it is 0.0650, set by out
high, and that is the bound for the oscillator. beta = 0.065 fits exactly: at 1.98 V
inn reaches 1.03 × 0.065 + 0.013 = 79.95 mV above vcm, and at 1.62 V it reaches
0.95 × 0.065 + 0.013 = 74.8 mV below it. With out low, inp sits at
0.95 × 0.935 = 0.888 V and inn's lowest trip at 0.875 V, 8 mV above the lifted edge
of the window study at ss_cold.

Note that a systematic offset moves both trips the same way and so adds to one side
of inn's swing. A comparator at the specification's ±9 mV offset limit would need
beta of at most (0.08 − 0.013 − 0.009) / 1.03 = 0.056. The 0.065 bound holds for a
centred comparator, so the oscillator bench must print the extremes of both inputs.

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

Part of that cover is built. What exists is the typed specification with a test
against the locked limits, the gm/ID tables, both candidate cores as schematics sized
through them, the trip, delay and supply benches that signoff runs on the chosen
core's schematic at the five corners, the core study, the input pair's layout with
its DRC, LVS and extraction, and the first planted fault, a poly spacing cut, which
DRC catches. Every other part is a row of ``signoff/pending``, and a cover marked
planned names such a part. The study's runs are listed by name (``b_trip`` and so on)
in the core study section of the comparator's design document, and the tests named
here are in ``tests/``.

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
     - The delay bench on both cores in the core study (runs ``a_delay`` and
       ``b_delay``). Core A, whose decision nodes swing 0.6 V on large devices, takes
       438 ns to 599 ns. Core B, whose large devices sit on quiet nodes, takes at most
       32.9 ns, at ss_cold. The engine's delay model (node capacitance from the tables
       and the kit's junctions and resistor bodies, the real swing, the current at
       ss_cold) is held to the delay bench at ss_cold by the prediction check, within
       25 % (``make prediction`` in CI).
   * - 2
     - A trip model that stops where the current ratio reaches alpha leaves out the
       output conductance on the moving node. That adds 4 mV to 8 mV per trip point,
       so the hysteresis comes out at 27 mV to 40 mV.
     - serious
     - The term is modelled from the tables' gds and the node swing, mirrors on
       switching nodes get a longer L, and one correction pass adjusts alpha from
       schematic trip runs.
     - Core B sets its hysteresis by a resistor ratio, not a current ratio, so the
       term does not arise in its trip model. The trip bench at five corners
       (``b_trip``) reads 16.8 mV to 20.6 mV against 17.1 mV to 20.9 mV by hand. The
       prediction check holds the engine's trip points at all five corners to the
       trip bench within 25 %.
   * - 3
     - Relative to tt the trip points scale by 0.79 at ss_cold and 1.34 at ff_hot, a
       spread of 1.69 against the window's 1.86, so the hysteresis at tt must lie
       between 17.7 mV and 19.5 mV.
     - serious
     - Target 18.6 mV at tt, and correct alpha from schematic runs at ss_cold and
       ff_hot before layout. The typed specification holds 18.6 mV as its
       hysteresis target.
     - The trip bench at the five corners on the first sizing of both cores, with the
       spread printed (``a_trip``, ``b_trip``). Core B spreads by 1.22 and sits 20 %
       inside the row at its worst corner without correction. The engine's correction
       pass runs the trip bench at ss_cold and ff_hot on every sizing and rescales RF
       from what they measure (``build/sizing/choice.json`` records both).
   * - 4
     - A ramp of 2 mV/µs reads each trip 1 mV to 3 mV late, so the hysteresis reads
       2 mV to 6 mV high and the delay bench's overdrive grows to 11 mV to 13 mV. A
       ramp slow enough for 0.1 mV breaks the CI time.
     - serious
     - A fast ramp locates each trip, slow ramps at rates s and 4s over ±2 mV follow,
       and the trip is taken as 2·t(s) − t(4s). The delay bench steps from that trip.
     - ``tests/test_benches.py`` runs the trip bench at tt at rates s, s/4 and s/16.
       The readings move toward the trip each time, by 25.0 µV and then 9.2 µV on
       the rising side (ratio 2.72) and 40.1 µV and 11.7 µV on the falling side
       (ratio 3.43) on the engine's sizing, against the 1.5 to 2.5 that the test
       holds. The lag grows
       faster than the square root of the rate, so 2·t(s) − t(4s) leaves tens of
       microvolts of it, a few thousandths of the hysteresis. Both sides are listed misses
       (``sizer:miss:trip_lag_exponent``). The rising ratio read 2.28 and 2.85 on
       the hand sizings, so that case may pass.
   * - 5
     - A pending row named ``comparator:prediction:NAME`` names no check of the
       configuration, so signoff stops with SIGNOFF ERROR before any check runs.
     - serious
     - Prediction misses are keyed ``sizer:prediction:NAME``.
     - ``signoff run --only lock`` on a scratch copy of the project accepted a
       ``sizer:prediction`` row and stopped with SIGNOFF ERROR on a
       ``comparator:prediction`` row. The prediction check writes and reads its misses
       as ``sizer:prediction:NAME`` rows, and ``tests/test_prediction.py`` holds that an
       unlisted miss and a listed non-miss both fail.
   * - 6
     - At inp = inn the operating point may land in either latched state or at the
       metastable point, and off devices, dummies and the capacitor have zero gm, so
       the 25 % comparison divides by zero or flips between runs.
     - serious
     - Prediction and .op are taken in the two static states (inp at vcm ± 50 mV).
       Devices predicted off are checked for region, and dummies and the capacitor are
       left out.
     - The engine predicts regions and gm at inp of vcm ± 50 mV, and the prediction
       check runs .op there with nodesets on g and out. A device predicted triode or
       off is compared on region alone, and ``tests/test_prediction.py`` holds that an
       off device and a zero-gm device give a region result and never NaN.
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
     - The nodes bench on both cores at the five corners (``a_nodes``, ``b_nodes``)
       prints dp, dn and tail at inp of ±100 mV. Core B's tail moves by at most
       90 mV. Its dp and dn swing about 1 V, but carry only the second stage's small
       gates, and its delay is at most 32.9 ns. The DC sweep is a listed miss, because a
       plain sweep lands on the feedback resistor's false state
       (``sizer:miss:trip_dc_sweep``).
   * - 14
     - When the hysteresis is set by one minus a ratio of currents from different
       mirrors, a few percent of mirror error over the corners becomes a hysteresis
       spread of 2.07 against the window's 1.86, and correcting one ratio scales
       every corner alike.
     - serious
     - The core is chosen by a schematic study between A (like-device ratios, spread
       about 1.69) and B (a ratio of like resistors times vdd, spread about 1.22).
     - The trip bench at all five corners before any correction (``a_trip``,
       ``b_trip``): core A spreads by 1.33 and core B by 1.22. Core B was
       kept.
   * - 15
     - Even with bounded swing, about 70 fF on the preamplifier output and 60 fF to
       70 fF on a decision node with its buffer gate give 45 ns to 65 ns at ss_cold
       before extraction.
     - serious
     - The delay model takes every node's capacitance from the tables, and the delay
       at ss_cold and the current at ff_hot are proved on one schematic sizing before
       layout.
     - The delay bench on core B's schematic, with diffusion areas on every finger,
       gives at most 32.9 ns at ss_cold (``b_delay``). The engine's delay model read
       18 % low on the hand sizing and up to 25 % low on its own, so it takes its
       delay margin with the model 35 % slow. Planned: the extracted netlist
       (``sizer:layout:comparator``).
   * - 16
     - A decision stage with no tail draws a multiple of the on-side diode current,
       which at ff_hot reaches about 16 µA at ±50 mV, 19 µA at ±100 mV and 21 µA at
       ±160 mV, while the supply row was planned at ±50 mV only.
     - serious
     - Every stage whose current can grow with the input gets a limiting tail, and
       the supply bench also runs at ±100 mV, the largest input the benches apply.
     - The supply bench holds inp at ±50 mV, ±100 mV and beside each trip point, at
       every corner. Core B draws at most 10.35 µA, at ff_hot with inp parked beside
       a trip (``b_supply``). The engine predicts the current at ff_hot at ±100 mV,
       which the prediction check holds to the bench, and reserves the limited
       inverter's current for the parked points.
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
     - ``tests/test_benches.py`` (test_output_sense) runs the comparator at tt with
       inp 100 mV above and below inn and holds out high and low.
   * -
     - A branch with a PMOS and an NMOS gate-source drop in series needs 1.77 V at
       ss_cold, and no operating point shows a reference stuck at zero.
     - minor
     - Every branch is checked for headroom, and a power-up run ramps vdd at ss_cold
       and ff_hot.
     - ``tests/test_headroom.py`` powers core B up at ss_cold and 1.62 V with a 2 µs
       vdd ramp, checks that the reference starts, and holds every device to its
       designed state at inp of ±100 mV and to saturation with 50 mV to spare at the
       instant o1 crosses vdd/2 on a slow ramp. Planned: the power-up crossing runs at
       ff_hot (``sizer:crossings``).
   * -
     - The supply budget left out the decision stage's mirrored current.
     - minor
     - The budget was redone for all three stages.
     - The supply bench measures the whole comparator, reference and driver
       included (``b_supply``).
   * -
     - The kit scales NMOS mismatch by a geometry factor of about 1.15 for fingers
       near 2 µm by 1 µm, and its oxide mismatch term is commented out.
     - minor
     - Both are in the offset model.
     - The hand equations use the factor and the threshold term alone, and a test
       holds the pair's sigma to a hand figure (1.73 mV for 10 µm²). The trip bench
       with 40 mismatch samples gives 1.55 mV at tt against 1.56 mV by hand
       (``b_mismatch``).
   * -
     - gm/ID at the hot corners tops out near 21.6 /V, so a look-up in gm/ID fails
       there.
     - minor
     - Look-ups away from tt go by current density, and the table cache is keyed on
       the kit's model files and the ngspice version as well.
     - ``sizer/gmid.py`` looks up by current density away from tt, and
       ``tests/test_gmid.py`` refuses a point past each edge of a table.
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
     - The supply bench prints the current as a magnitude. Planned: the bounce bench
       (``sizer:bench:bounce``).
   * -
     - With the planned loads the hysteresis sigma is 2 mV to 2.4 mV, so the lowest
       of 40 samples at ss_cold is near 10 mV and the stretch row
       hysteresis_mismatch will fail.
     - minor
     - None. The row is a stretch row that gates nothing, and its figure is printed.
     - Core B's resistor ratio keeps it much tighter. Over 200 samples at the five
       corners the least is 15.24 mV, at ss_hot (signoff's stretch row on the
       schematic). It gates nothing until the layout exists.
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
     - Core B has no NMOS buffer pair. Its second stage's tail keeps 300 mV or more at
       the trip at ss_cold (``tests/test_headroom.py``).
   * -
     - A mirror ratio made by a wider device is not the width ratio at these current
       densities (W = 10 µm against a 2 µm diode gave 2.45 times the current at
       ss_cold, not 5).
     - minor
     - Ratios use repeated unit devices.
     - Every tail, sink and source is a count of repeated unit devices of the
       reference, and ``tests/test_netlist.py`` refuses m= in the netlist.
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
     - Core B has no such sources. Its offset rows hold on the schematic at the five
       corners with 40 samples: sigma at most 1.70 mV, mean plus three sigma at most
       7.23 mV, both at signoff's ``/schematic`` items.

Later reading of the plan
-------------------------

A later reading of the plan, by reading and arithmetic only, found three more cases,
numbered on from the plan review. Nothing was simulated in that reading. The window
study below was run afterwards for the first case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 31 24

   * - No.
     - Failing case
     - Severity
     - Fix or rule
     - Status
   * - 17
     - Bounce and offset are measured only at 0.95 V, never at the levels where the
       oscillator trips. At ss_cold with beta = 0.09 and out low, inp sits at
       0.95 − 0.09 × 0.95 = 0.865 V and inn trips about 7 mV lower, below the 0.87 V
       end of the range. A 50 mV lift of ground takes the pair to about 0.81 V.
     - serious
     - Bounce and mismatch trips also run at vcm of 0.87 V and 1.03 V at ss_cold and
       ff_hot, in the core study and after extraction. The oscillator's beta is at
       most 0.065.
     - The window study below confirms the case for the pair at beta = 0.09. The core
       study runs the trip bench at vcm of 0.87 V and 1.03 V at ss_cold and ff_hot on
       both cores (``a_vcm_*``, ``b_vcm_*``), and 40 mismatch samples there on core B
       (``b_mismatch_vcm_*``). Core B's hysteresis at the range ends stays within
       0.1 mV of its value at 0.95 V. Its worst mean plus three sigma there is 7.22 mV, at ss_cold and 1.03 V.
       The bounce runs and the runs after extraction are not built yet
       (``sizer:review:trip_levels``).
   * - 18
     - Core B draws about ±0.5 µA at inp, so each kilohm of source resistance adds
       about 1 mV of hysteresis. The oscillator's divider (10 kΩ and 100 kΩ, 9.1 kΩ
       seen from inp) takes 22 mV to about 31 mV, above the 26 mV limit.
     - serious
     - If core B is kept, a maximum source resistance at inp is specified, the core
       is sized to hold 14 mV to 26 mV from zero up to it, the trip and delay benches
       run at both ends, and the divider stays below it.
     - Core B states 2 kΩ, and RF is set so that both ends sit inside the row. The
       trip and delay benches run with 2 kΩ at inp at the five corners
       (``b_trip_rsource``, ``b_delay_rsource``): hysteresis 18.4 mV to 23.0 mV
       against 16.9 mV to 20.6 mV without it, and the delay grows by under 0.5 ns. The
       oscillator bench, which must keep its divider below 2 kΩ, is not built yet
       (``sizer:review:source_resistance``).
   * - 19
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

Trial of core B on schematic
----------------------------

A hand-sized core B, run once on schematic with an ideal bias current, gave four more
cases. We ran each on our own circuit with the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - With inp held a fraction of a millivolt before a trip point, the first
       inverter sits at its threshold and conducts through both devices. The trial
       drew 7 µA at ±100 mV but 48 µA at ff_hot parked near a trip.
     - serious
     - The supply bench finds both trip points as the trip bench does, then parks inp
       1 mV, 0.5 mV and 0.25 mV inside each and prints every point. The first inverter
       is limited by two bias units on each side (MPS, MNS).
     - Fixed. At ff_hot core B draws 6.3 µA at ±50 mV and ±100 mV and rises to
       9.08 µA, 9.64 µA and 10.35 µA as inp is parked closer to the rising trip
       (``b_supply``). The worst, 10.35 µA, is what signoff holds to 20 µA.
   * - 21
     - The kit's devices default to no drain and source area, so a schematic of W and
       L alone leaves out the junction capacitance and reads fast.
     - serious
     - The netlist writer gives each finger the area and perimeter of its drawn
       diffusion, with a shared strip split between its two fingers.
     - Fixed. ``tests/test_netlist.py`` holds every MOS to junctions and holds them
       equal to the finger geometry. Planned: delay at ss_cold on the schematic
       against the extracted netlist (``sizer:layout:comparator``).
   * - 22
     - With megohm res_xhigh_po resistors the solver can converge to a state the
       circuit does not have, because the resistor model's resistance turns negative
       at the hundreds of volts it tries on the way.
     - serious
     - Every bench ramps vdd up with inp held far below inn and reads out low before
       it measures. A bench prints an error line, which voids the run, when out is
       not at the expected rail before any ramp or leaves the rails. A run that
       leaves the rails is first repeated with a shorter time step, up to three tries.
     - Fixed. The false state showed in 3 of 200 mismatch runs of the trip bench
       (g near −7 kV), and each was mended by the second try. The plain DC sweep,
       which has no such guard, still lands on it (``sizer:miss:trip_dc_sweep``).
   * - 23
     - A current limit that is not symmetric moves the trip centre. The trial's put it
       4.6 mV above vcm at ff_hot, which with a pair sigma of 1.7 mV breaks the
       ±9 mV offset spread. Core B also has a systematic term of
       (vcm − vdd/2)·RS/RF.
     - serious
     - The first inverter is limited equally on both sides. The trip bench prints the
       offset without mismatch at every corner, and the offset spread row is judged
       as mean plus and minus three sigma, so the systematic part is counted.
     - Handled. Core B's offset without mismatch is 0.75 mV, 1.90 mV, 1.61 mV,
       −0.08 mV and −0.55 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot (``b_trip``),
       against 1.5 mV at ss_cold by hand from the systematic term. The engine's
       offset spread adds that term at every corner to the sampled three sigma.

Review of the chosen core
-------------------------

Choosing core B changed the architecture, so the chosen circuit was reviewed once
more, given only the requirements, the plan and the circuit section of the
comparator's design document with its netlist and the study table. The review worked
cases by hand and with its own ngspice runs at the five corners, with the kit's
resistor corners, twelve bounce transients and 40 mismatch samples at ss_cold at each
of two common-mode levels. It did not run delay, slow supply ramps, the planted tail
fault or the oscillator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - Supply bounce of 110 mVpp at 20 MHz moved the falling trip by 4.66 mV at
       ss_hot in antiphase, 93 % of the 5 mV bounce row, and by 3.5 mV to 4.0 mV at
       ss_cold. g sits behind RS while inn went straight to M2, so bounce coupled
       through the gate capacitance became a differential signal.
     - serious
     - A second RS (RSN) from inn to M2's gate gives both gates the same RC.
     - Fixed in the netlist. In the review's runs the shifts fell to at most 0.72 mV
       at ss_cold and 0.15 mV at ss_hot, with the quiet trip points unchanged. The
       case with 2 kΩ at inp was not run then. The bounce bench now runs both
       phases at every corner after extraction, and at ss_cold with 2 kΩ at inp
       (rows bounce_shift and bounce_shift_source_resistance): 0.125 mV at ss_hot
       and 0.875 mV at ss_cold with 2 kΩ, in ``signoff run``.
   * - 25
     - At ss_cold and vcm of 1.03 V the systematic offset grows to about 2.3 mV, and
       40 samples gave a mean plus three sigma of 8.56 mV against 9 mV. With 40
       samples that figure is known only to about ±0.6 mV.
     - minor
     - The study now runs 40 mismatch samples at both ends of the input range at
       ss_cold and ff_hot. The pair is not enlarged before the engine weighs its area
       and delay against this margin.
     - ``b_mismatch_vcm_ss_cold`` and ``b_mismatch_vcm_ff_hot``: with the study's
       seeds the worst is 7.22 mV at ss_cold and 1.03 V, against 8.56 mV in the
       review's own draw, so the margin is thin either way. Listed with the offset
       rows' layout item until the extracted runs are in
       (``sizer:review:trip_levels``).
   * - 26
     - The kit's res_xhigh_po holds its resistance flat over temperature in ngspice
       (one RF segment reads 158.22 kΩ at −40 °C, 27 °C and 125 °C), while
       res_high_po follows its coefficient. A real coefficient near −2.5e-3 /K would
       make the loads about 18 % higher at −40 °C and 23 % lower at 125 °C, which
       moves the preamplifier's gain and the delay at ss_cold. The ratio RS/RF, and so
       the hysteresis, is not affected.
     - minor
     - The kit's model is used as it stands, and the study also runs core B with every
       res_xhigh_po segment lengthened by 1.18 at ss_cold and shortened to 0.77 at
       ss_hot.
     - ``b_tccold_*`` and ``b_tchot_*`` in the core study: delay at most 35.3 ns
       (ss_cold), offset sigma at most 1.73 mV and mean plus three sigma at most
       7.24 mV (ss_hot), hysteresis 16.8 mV to 17.0 mV. Every row still holds.
   * - 27
     - The review drew 9.3 µA at ff_hot with inp parked 1 mV before the rising trip,
       against the study's 10.35 µA.
     - minor
     - None. The supply bench also parks at 0.5 mV and 0.25 mV, and reads 9.08 µA at
       1 mV, so both agree.
     - ``b_supply`` at ff_hot, each point printed.
   * - 28
     - Some devices are not where the document or a region check would assume: at
       ss_hot the conducting pair device is in triode at ±100 mV, in the decided
       states M3 or MT2 is in triode, and at the trip at ss_cold M3 had 0.106 V
       across it, with M5's VSG of 1.15 V on top.
     - minor
     - The document now says triode. The decided states are designed, and the
       headroom test holds each device to its designed state. The mirror moved from
       gm/ID = 12 /V to 16 /V, which lowers M5's VSG and gives M3 57 mV over
       saturation at the trip.
     - ``tests/test_headroom.py``, at ss_cold and 1.62 V. The engine predicts every
       device's region at tt in both states, and the prediction check holds each to
       .op.
   * - 29
     - The document gave the input current as vdd/(RS + RF). The DC current is
       (vdd − vcm) or vcm over RS + RF, 0.26 µA to 0.64 µA, and it steps by 0.74 µA
       to 1.22 µA at each output edge.
     - minor
     - The design document gives both figures, and the datasheet will.
     - Planned: the datasheet (``sizer:datasheet``).
   * - 30
     - The benches guard only out, so a false operating point with out at a rail but
       g far from inp would pass, and an operating point taken with .op has no guard
       at all.
     - minor
     - The benches start by transient from a defined state, where every false state
       seen so far also put out off the rails. The prediction check's .op sets
       nodesets on g, gn and out and refuses a g more than 50 mV from inp or an out
       off its rail.
     - ``sizer/checks/prediction.py`` and its tests. Without the nodesets its .op at
       tt in the high state landed at g = 1.8 kV with out at 3.09 V, which the guard
       refuses.

Review of the comparator floorplan
----------------------------------

The comparator cell brought a floorplan and a router that the plan did not have, and
three changes to the engine (a wiring allowance on dp, o1 and o2 taken from the first
extraction, up to 12 tail and 6 second-stage units, and 30 mV more headroom for the
second pair). Before they were kept, a reviewer given only the requirements and a
description of the change worked corner cases through it, by hand and with small
ngspice decks of its own on a stand-in sizing (it had no widths, and took a unit
current of about 0.99 µA where the design's is 0.5 µA). Each finding is given below
with what was done and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The reference's current rises with temperature and the xhigh_po loads do not,
       so at ss_hot and 1.62 V the loads drop the most and t2 falls to the tail's
       vdsat. The engine holds headroom at ss_cold only.
     - serious
     - Confirmed on the design: at the trip at ss_hot the MT2 units have about
       −1 mV over saturation against the 50 mV the headroom test asks for, while
       every other amplifying device keeps its 50 mV (M3 has 56 mV at ss_cold and
       92 mV at ff_cold, from one run of the same trip deck there). Holding the trip headroom at ss_hot in the
       engine as well gives a sizing with 12 tail units and a reference ratio of 10,
       whose bias and reference rows make the cell 2,884 µm² against 2,500 µm², so
       that change was not kept. The miss is listed as ``sizer:miss:second_tail_hot``.
     - ``tests/test_headroom.py``: the trip run at ss_hot holds every other
       amplifying device saturated, and the MT2 case is a strict expected failure.
   * - 32
     - At ss and 1.98 V with o1 high the block would draw 23.7 µA, and the wider unit
       limits move current into the second stage, not the first.
     - minor
     - The locked corners run ss at 1.62 V only, and the reviewer's figure is for
       about twice the design's unit current. After extraction the supply row reads
       17.68 µA at ff_hot, worst of both output states. The engine did choose six
       second-stage units against ten tail units, as the reviewer says.
     - The supply row after extraction (``signoff run``, Rows after extraction in the
       design document).
   * - 33
     - The wiring allowance comes from the first routed cell and is not iterated, it
       has no dp to o1 coupling term (0.2 fF times a Miller factor of about 14 adds
       2.8 fF), dn has no allowance, and met3 and met4 run over resistor bodies,
       whose coupling Magic may not extract.
     - serious
     - Confirmed in part. The extraction of the present cell gives dp 14.3 fF with
       3.7 fF to dn, and dp to o1 0.48 fF, against the 15.5 fF allowed. With the
       measured figures the engine finds no sizing (``benches/studies/delay_search.py``),
       so the allowance was not iterated and the delay rows stand as misses. The nets
       dp, dn, g, gn and o1 are now routed first. Routing over the resistor bodies and
       what Magic extracts there were not checked at first. The compacted floorplan
       later kept met3 and met4 off every resistor body (Routing in the design
       document), so there is no such coupling to extract.
     - The delay rows and the prediction check's two delay misses in
       ``signoff/pending``; ``tests/test_floorplan.py`` for met3 and met4 over the
       resistor bodies.
   * - 34
     - Where a net leaves a port node on met4, its met3 would be a 0.33 µm by 0.38 µm
       pad, under the 0.24 µm² of m3.6.
     - minor
     - Not a fault of the router as built: every stack's met3 spans two grid rows,
       0.33 µm by 1.08 µm, and every path segment at least one pitch.
     - drc for comparator (KLayout and Magic, m3.6 included) in ``signoff run``.
   * - 35
     - inp, inn and out are labelled on met1 inside the closed met1 of the ring and
       under routing on met3 and met4, so a router at the level above may not reach
       them.
     - minor
     - Not changed at first. The compacted floorplan later carried inp, inn and out
       on met3 to the cell's edge and ran the vdd and vss pins out to the top and
       bottom edges, and the LEF follows.
     - ``tests/test_floorplan.py`` and ``tests/test_lef.py``: every pin reaches the
       cell's and the macro's edge; signoff's lef check passes for comparator.

The reviewer also found sound the well spacings (1.3 µm between wells, the driver's
well 1.3 µm from the ring's), the ring's 0.48 µm tap and its 0.6 µm gap, the grid
pitch beside via pads, the supply pin boxes spanning their bars, and the start-up
leakage (ns at most 15 mV, so MS3 stays off). It notes that Magic joins the driver's
and the analog vss through the substrate, so the strap separation can only be judged
on the metal, which is what ``sizer/checks/layout.py`` does. It also notes that
ngspice reads the xhigh_po segments without their temperature coefficient, as the
core study found. It did not run delay, offset or bounce transients.

Review of the bounce bench and the counter model
------------------------------------------------

The bounce bench and its counter model were reviewed before the long runs, by one
reviewer who had no part in them, given the requirements, Comparator sizing tool: architecture, the bench, the
configuration's rows and the first results. The reviewer worked cases by hand and with
bounce runs of its own on the extracted comparator at ss_cold and tt, and with a
stand-in comparator through the project's test runner. The first four rows are
findings of the plan's review, numbered as in Design review of the comparator plan, with the
cover this bench gives them; the reviewer's follow from 41.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Bounce and offset were measured only at vcm 0.95 V, where the oscillator
       never trips. At ss_cold the bounce lifts the pair's window to within a few
       millivolts of the range's lower end.
     - serious
     - Rows of our own at vcm 0.87 V and 1.03 V at ss_cold and ff_hot after
       extraction for hysteresis and bounce. The 40-sample offset there is a
       recorded run, to keep CI inside its time.
     - hysteresis_range_ends (16.28 mV at worst) and bounce_shift_range_ends
       (0.625 mV) in ``signoff run``; the offset run in the design document's
       Bounce section (−7.22 mV to 7.54 mV against ±9 mV).
   * - 18
     - Core B's hysteresis grows with the source resistance at inp, about 1 mV per
       kΩ, and the benches drove inp from an ideal source.
     - serious
     - The largest source resistance is 2 kΩ. Hysteresis at every corner, delay at
       ss_cold and bounce at ss_cold run with 2 kΩ at inp after extraction.
     - hysteresis_source_resistance (17.49 mV to 21.87 mV),
       bounce_shift_source_resistance (0.875 mV); the two delay rows at 2 kΩ miss
       as the delay rows do and are listed in ``signoff/pending``.
   * - 37
     - At ss_cold and vcm 0.87 V the in-phase bounce lifts vss by 55 mV for half of
       every period, so the tail may leave saturation as the trip is decided.
     - serious
     - A row of our own, ss_cold at vcm 0.87 V with bounce in phase. The core is not
       changed here.
     - bounce_shift_in_phase_low_end: 0.125 mV, one search bracket, so the trip did
       not move.
   * - 40
     - CI was over budget before the bounce bench and the width fault, which repeats
       the offset row's 200 trip runs on one core.
     - serious
     - The trip bench's slow ramps step at 20 ns instead of 5 ns, which cut a trip
       run from 13 s to about 6 s and moved no reading at tt by more than 0.036 mV
       over all 41 runs. The bounce bench applies a replica of the counter's bit and
       widens its search from the quiet trip, about 50 s a corner. The width fault
       starts first among the faults.
     - The clean-clone CI time on two cores in the design document's Bounce section
       and in the closing record of this change; ``tests/test_benches.py`` holds the
       coarser step to the finer within 0.1 mV.
   * - 41
     - A held level whose out left the rails (the res_xhigh_po model's false state)
       counted as a flip, so a stand-in whose trip moved 5.75 mV read 3.75 mV.
     - serious
     - Every level now checks out against the rails widened by the bounce, repeats at
       7 ns and 3 ns, and voids the run if out never stays inside.
     - ``benches/bounce.sp``; no level of the runs since left the rails.
   * - 42
     - bounce_level could not fail on a wrong wave shape, and the counter's only check
       was its frequency: a replica with edges 60 times too slow, and an earlier
       deck that measured a 25 ns fall, both read 110 mVpp.
     - moderate
     - The counter's bit must settle within 10 % of rail to rail, toggle within 1 %
       of 20 MHz and have edges under 1 ns, or the run is voided. Edges and levels
       come from the settled plateaus.
     - ``tests/test_bounce.py``: a case just inside and just outside each of the
       three limits.
   * - 43
     - In live mode the bit was scaled by its peak-to-peak swing with the overshoot,
       so its plateaus were only 96.8 mVpp at tt while the row read 107.4 mVpp, and
       the replica was checked against a weaker wave where nothing moved.
     - moderate
     - Both modes now scale on the settled levels, ripple is read between plateaus,
       and the replica is held against the flip-flops at 1 MHz, where the trips move
       by several steps.
     - The design document's Bounce section: equal at tt, within one step at
       ss_cold.
   * - 44
     - The middle of the final bracket was printed, so a true shift of up to
       5.125 mV could read 5.0 mV and pass.
     - minor
     - The far end of the bracket is printed, an upper bound.
     - ``tests/test_bounce.py``: every reading lies between the stand-in's shift
       and one bracket above it.
   * - 45
     - The replica's edges were 19 % to 29 % slower than the bit's, because the
       10-90 % levels were taken from the swing with its overshoot.
     - minor
     - Levels from the settled plateaus.
     - ``benches/bounce.sp``; the edges are in the design document.
   * - 46
     - The sign-off search applies a trapezoid fitted to the counter's bit, not the
       running counter that Comparator sizing tool: architecture (Benches) names.
     - minor
     - Kept, for CI time. The flip-flops still run at every corner to fit it, and
       ``live=1`` runs the search on them.
     - The 1 MHz comparison in the design document.
   * - 47
     - The in-phase row at the low end repeats part of another row, while 2 kΩ at
       inp at vcm 0.87 V in antiphase is in none.
     - minor
     - The in-phase row stays, as finding 37 asks; bounce with 2 kΩ now
       also runs at vcm 0.87 V.
     - bounce_shift_source_resistance at vcm 0.87 V: 0.875 mV.
   * - 48
     - The tail-resistor fault's expected shift of 0.12 mV to 0.2 mV lies inside the
       first bracket, so any figure it gives is the bench's resolution.
     - minor
     - Recorded as such: the fault is listed as missed with the shift it reads.
     - ``comparator:faults:tail_resistor_bias`` in ``signoff/pending``.

The reviewer also ran a 6 µs hold at ss_cold and vcm 0.87 V, which read as the 2 µs
hold does, search steps of 20 ns and 2 ns, which read alike, and the quiet search with
the bounce at zero, which found the ramps' trips. A probe after the review found the
case of ``sizer:review:bounce_reference``: at a 1 MHz antiphase bounce the falling trip
at ss_cold moves 3.5 mV, because na does not follow vdd.

Review of the delay redesign
----------------------------

The reworked driver and the core's new time constants were reviewed by one reviewer
who had no part in them, given the requirements and the changed plan (Comparator sizing
tool: architecture, with the design document's Driver and Delay redesign sections and
the first figures after extraction). The reviewer worked the cases by hand and ran no
simulation. The review came after the first layout of the changed circuit had been
drawn and extracted, not before it. The first three rows are findings of the plan's
review with the cover that the redesign gives them; the reviewer's follow from 49. The
runs named here are the ``signoff run`` of the redesigned comparator and the
``signoff sim`` runs in the design document's Delay redesign section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - Cutting the preamplifier's swing cuts its gain and costs offset.
     - serious
     - The delay was cut through RS, RSN and RF, the second stage's current and the
       driver; the loads keep their drop.
     - offset_sigma 1.76 mV (ff_hot) and offset_spread 7.23 mV (ss_cold) after
       extraction, against 1.94 mV and 6.92 mV before.
   * - 38
     - No flatter reference fits the supply.
     - serious
     - The reference is unchanged. The driver no longer parks 3.2 µA in the output
       PMOS, and the engine holds a ledger at both parked points of every corner.
     - supply_current 15.70 µA at ff_hot after extraction, against 17.68 µA before;
       ``tests/test_sizing.py`` for the ledger.
   * - 39
     - The plan's preamplifier figures were wrong, and the second stage's headroom at
       the antiphase low point was not held.
     - serious
     - The engine holds every device's headroom at ss_cold and ss_hot, quiet and with
       the rails 110 mV closer.
     - ``tests/test_headroom.py`` at the trip at ss_cold and ss_hot; the bounce rows
       after extraction (0.375 mV, and 0.875 mV with 2 kΩ at vcm 0.87 V).
   * - 49
     - With RS at 10 kΩ each kilohm at inp adds 2.2 mV of hysteresis at 1.98 V, not
       1 mV, and the input current is about ±1.2 µA. A source of 3.5 kΩ misses the
       hysteresis row.
     - serious
     - The stated maximum stays 2 kΩ, and the design document gives the new slope.
       The oscillator's divider is held below 2 kΩ (``sizer:review:source_resistance``).
     - hysteresis_source_resistance 23.39 mV at ff_cold with 2 kΩ; a trip run at
       ff_cold with 3.5 kΩ reads 26.78 mV and misses, as it must.
   * - 50
     - The hysteresis reads about 14 % under vdd·RS/RF, and the window's margin falls
       to 1.4 mV at each end.
     - serious
     - The correction pass measures the hysteresis at ss_cold and ff_hot and scales
       RF, so the resistors' heads and the loop are inside it. The margin is centred
       (15.38 mV and 23.39 mV against 14 mV and 26 mV). The smaller RS's mismatch
       widens the spread of samples.
     - hysteresis rows after extraction; ``sizer:miss:hysteresis_mismatch`` lists
       13.22 mV at ss_hot sample 8 for the stretch row.
   * - 51
     - The feedback's systematic offset and the new driver threshold shift both trips,
       and the offset's mean may reach the spread row's limit at the range's ends.
     - serious
     - The engine's spread holds the divider's systematic term at every corner. The
       40-sample offset at vcm 0.87 V and 1.03 V stays a recorded run.
     - offset_spread 7.23 mV after extraction; at vcm 0.87 V and 1.03 V a
       40-sample run reads −6.30 mV to 7.73 mV (design document, After the
       redesign).
   * - 52
     - At vcm 0.87 V and ss_cold the bounce takes the pair's tail to the edge of
       saturation.
     - serious
     - The engine holds the pair's tail at the low vcm with the rails 110 mV closer.
     - bounce_shift_in_phase_low_end 0.125 mV and bounce_shift_range_ends 0.625 mV
       after extraction.
   * - 53
     - The delay holds with little room: 44.8 ns falling at ss_cold with 2 kΩ.
     - minor
     - The floorplan's compaction cuts the wiring on dp, dn, g and gn.
     - delay rows after extraction at all five corners.
   * - 54
     - The driver term divides o2's swing by twice the limit, which no device carries.
     - minor
     - Kept as a fit to the probe and named so in the code: o2 starts to move before o1
       reaches the threshold.
     - the engine's prediction against the extracted delay runs within 25 %
       (``make prediction``).
   * - 55
     - The ledger called the driver's static current zero, while the first inverter
       draws its limit at both parked points.
     - minor
     - The ledger names the limit at both parked points, and the static figures far
       from the trip leave it out, where o1 sits at a rail.
     - supply probe at ff_hot in the design document; ``tests/test_sizing.py``.
   * - 56
     - At fs and sf the first inverter's threshold follows the PMOS and o1's low rest
       the NMOS, so the two may meet.
     - minor
     - Left for the crossing runs.
     - ``sizer:crossings`` in ``signoff/pending``.
   * - 57
     - The netlist behind the delay prediction was not named.
     - minor
     - The prediction check reads the delay runs of ``signoff run``, which are on the
       extraction.
     - ``make prediction``.
   * - 58
     - The plan names only res_high_po for the layout writer, while RS, RSN and RF
       are res_xhigh_po.
     - minor
     - None needed: the layout writer draws both, and LVS compares each resistor's
       model and length.
     - LVS of the comparator and of feedback_resistors.
   * - 59
     - The search now runs 30 generations, and CI already stood near its budget.
     - minor
     - The tests that only need the search's outcome run 3 generations. CI is timed
       on two cores.
     - The closing CI run's time in the README.

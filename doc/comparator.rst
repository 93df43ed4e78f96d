Hysteretic comparator
=====================

The comparator decides when the square wave of the resistance-to-period oscillator
flips, as in the astable multivibrator of the sensor-interface book (Analog Circuits
and Systems for Voltage-Mode and Current-Mode Sensor Interfacing Applications,
Sect. 3.3, Fig. 3.24). It sits beside the sky130_fd_sc_hd period counter, so the
counter's supply bounce must not move its trip points. Every block is built from
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 devices, biased from a
self-biased reference.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - inp
     - input
     - non-inverting input
   * - inn
     - input
     - inverting input
   * - out
     - output
     - high when inp is above inn by more than the upper trip point
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     -

The specification is built by ``designs/comparator.py`` and its rows are the locked
limits in ``signoff/comparator.limits.toml``. A test holds the two equal.

Status
------

Both candidate cores of the plan exist as complete schematics, sized by the hand
equations through the gm/ID tables. The core study below chose core B, and the
sizing engine sizes it. The comparator is laid out whole from eleven sub-block cells,
each of which is also signed off on its own, and signoff judges every row on the
extracted comparator (``signoff/comparator.toml``). Every row holds after extraction
since the delay redesign below, which reworked the driver and the core's time
constants after the first layout missed both delay rows. Two MIM capacitors, CF across
RF and CP from out back to o1, hold each decision under supply bounce, so that out
makes one edge at each trip point (Edges at a trip point); the signoff run of commit
72b702d met every row with them. The engine's predictions are held to ngspice by the
prediction check. What is missed or not built yet is listed in ``signoff/pending``.

Circuit
-------

The comparator is a reference, a core and a driver. The reference and the driver are
the same for both cores. ``sizer/comparator.py`` holds the sized object and
``sizer/netlist.py`` writes it as ``.subckt comparator inp inn out vdd vss``. Every
device is a kit device by its full name, and a group of equal devices is written as
repeated instances, never with m=. Each finger gets the drain and source area and
perimeter of its drawn diffusion (an end strip of 0.265 µm, or a shared strip of at
least 0.28 µm split between its two fingers), so the schematic carries the junction
capacitance that extraction will add.

Reference
~~~~~~~~~

A beta multiplier in weak inversion sets one unit current of 0.5 µA. MRN1 is a diode
on nb and MRN2 is eight of the same units with its source lifted by the resistor RR,
eight sky130_fd_pr__res_high_po_0p35 segments in series (151.6 kΩ at tt). MRP1 and
MRP2 mirror the current between the branches, and na carries the PMOS bias. The
start-up is an inverter on nb (MS1, a weak PMOS of 0.42 µm by 20 µm, and MS2) whose
output ns drives MS3, which pulls na low while nb is still near vss. Two NMOS
capacitors of 5 µm by 5 µm (MCAP, gate on nb, about 200 fF) filter the bias line that
feeds every tail. Every tail, sink and source in the comparator is a count of the
reference's units (bias_n, W = 2.26 µm, L = 2 µm, and bias_p, W = 2.69 µm, L = 2 µm).
A ratio made by one wider device would not be the width ratio at these current
densities (10 µm against a 2 µm diode gave 2.45 times the current at ss_cold, not 5).
A branch with a PMOS and an NMOS gate-source drop in series needs 1.77 V at ss_cold,
and no operating point shows a reference stuck at zero, so ``tests/test_headroom.py``
powers core B up at ss_cold and 1.62 V with a 2 µs vdd ramp and checks that the
reference starts.

Driver
~~~~~~

The decision node o1 drives a first inverter whose pull-down is limited by two bias
units (MNI, 0.42 µm by 0.15 µm, over MNS) and whose PMOS (MPI, 0.84 µm by 0.3 µm)
runs straight from vdd. Its output o2 drives the output inverter (MPO, MNO, 2 µm and
1 µm by 0.15 µm) into out. The PMOS decides the threshold: o2 falls only where MPI
carries less than the limit, at about vdd minus its VSG at that current (0.75 V at
ss_cold, 1.5 V at ff_hot). Wherever o1 rests below that, MPI is far on, o2 stands at
vdd and the output PMOS is off. The limit holds the crowbar current to two units
while o1 passes the threshold, and the 0.3 µm length moves the threshold down towards
the middle of o1's swing, which the rising edge needs (Delay redesign). At fs and sf
the threshold follows the PMOS while o1's low rest follows the NMOS, so the two might
meet. The crossing runs show that they do not: out holds both states at sf and fs, cold
at 1.62 V and hot at 1.98 V, and every row they ran is met (``doc/crossings.rst``).

CP, a MIM capacitor of the kit's smallest size (1 µm square, 2.65 fF), runs from out
back to o1. While out swings, it moves o1 the same way, so the two inverters hold their
own decision for the moment after it, when bounce in antiphase moves their threshold
with vdd (Edges at a trip point). It draws no current and leaves every DC figure as it
was.

Core B (chosen)
~~~~~~~~~~~~~~~

The sizes in this section are the hand sizing that the core study ran. The sizing
that is built and signed off comes from the engine, described under Sizing engine.

The hysteresis comes from resistive positive feedback. RS (20.0 kΩ) runs from inp to the
gate g of the input pair's M1, and RF (1.90 MΩ, twelve segments) from out back to g.
Both are sky130_fd_pr__res_xhigh_po_0p35, so their ratio does not move with temperature
or process. A second RS (RSN) runs from inn to the gate gn of M2, so both gates see the
same RC from the rails, and supply bounce coupled through the gate capacitance stays
common to the pair. Without RSN, g sat behind RS while inn went straight to M2, and a
bounce of 110 mVpp at 20 MHz moved the falling trip by 4.66 mV at ss_hot in antiphase
and by 3.5 mV to 4.0 mV at ss_cold. With RSN the same schematic runs gave at most
0.72 mV at ss_cold and 0.15 mV at ss_hot. When out is low, g sits below inp by
vdd·RS/RF/2 about the trip, and when out is high above it, so the hysteresis is about
vdd·(RS + Rsource)/RF, where Rsource is the resistance of whatever drives inp.

CF, a MIM capacitor across RF, moves g as soon as out swings. RF alone moves it only as
its own distributed RC and the pair's gate capacitance settle, about 12 ns at tt, which
leaves the decision open to supply bounce (Edges at a trip point). The engine makes
CF·RF twice Cg·(RS + 2 kΩ), with Cg the pair's gate capacitance at tt, so that out's
edge moves g at once by more than RF moves it in the end, at every source resistance
up to 2 kΩ. Its sizing gives 4.68 fF (203 fF of gate, 10.0 kΩ and 1.04 MΩ), a plate
1.38 µm square, 2 % of g's capacitance. The engine's delay model leaves CF out, since
that 2 % on g and the 5 % it adds to out's load would move the search to another
sizing for a fraction of a nanosecond.

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - sizes and bias
   * - preamplifier
     - input_pair (M1 on g, M2 on inn), tail MT (4 units, 2 µA)
     - loads RL1 and RL2, 600 kΩ each of res_xhigh_po (four segments), 0.6 V drop
   * - second stage
     - M3 (gate dn) and M4 (gate dp), 0.775 µm by 1 µm, tail MT2 (2 units, 1 µA)
     - PMOS mirror M5 (diode on m3) and M6 into o1, 2.705 µm by 1 µm
   * - feedback
     - RS from inp to g, RSN from inn to gn, RF from out to g, CF across RF
     - 20.0 kΩ, 20.0 kΩ and 1.90 MΩ, res_xhigh_po; CF a MIM capacitor
   * - driver
     - as above
     - o1 rises when inp rises above inn, so out is high when inp is above inn

The preamplifier nodes dp and dn swing by about 1.2 V between the two states, so only
the small second-stage gates sit on them. The large matched devices (the pair and its
tail) sit on nodes that stay within 0.1 V over the benches' ±100 mV.

The mirror runs at gm/ID = 16 /V, near the top of what the pfet reaches at L = 1 µm.
At 12 /V its VSG of 1.16 V at ss_cold and 1.62 V left M3 only 30 mV above saturation
at the trip, which the headroom test (``tests/test_headroom.py``) caught. At 16 /V the
margin there is 57 mV.

The feedback draws a DC current at inp of (vdd − vcm)/(RS + RF) when out is high and
vcm/(RS + RF) when out is low, 0.26 µA to 0.64 µA over the corners, and the current
steps by vdd/(RS + RF), 0.74 µA to 1.22 µA, at each output edge. It also makes the
hysteresis depend on the source resistance at inp. We state a largest source
resistance of 2 kΩ. RF is chosen so that the smallest hysteresis (1.62 V, no source
resistance) and the largest (1.98 V, 2 kΩ) sit equally far inside the hysteresis row,
17.1 mV and 22.9 mV by hand. The trip and delay benches run at both ends (``--at
rsource=2k``), and the oscillator's divider must stay below 2 kΩ at inp. A divider of
10 kΩ and 100 kΩ shows 9.1 kΩ at inp and would take the hysteresis to about 31 mV,
above the 26 mV limit. These are
the hand sizing's figures. The engine's redesigned sizing (Delay redesign) halves RS
and RF, so the current at inp doubles to about ±1.2 µA and each kΩ at inp adds about
2.2 mV at 1.98 V. A trip run at ff_cold with 3.5 kΩ at inp reads 26.78 mV, past the
row, so 2 kΩ stays the largest source resistance with room to about 3 kΩ.

The hand equations give a preamplifier gain of 13.2 (gm/ID of 22 /V at 1 µA into
600 kΩ) and an offset sigma of 1.56 mV: the pair's threshold term of 1.31 mV, the
loads' mismatch of 4.64 %·µm referred through gm/ID, and the second stage divided by
the gain.

The kit's res_xhigh_po model reads the same resistance at every temperature in ngspice
(one RF segment reads 158.22 kΩ at −40 °C, 27 °C and 125 °C), while res_high_po follows
its coefficient. The ratio RS/RF does not care, but the loads set the preamplifier's
gain and speed, so the study also runs core B with every res_xhigh_po segment scaled as
a coefficient of about −2.5e-3 /K would scale it, by 1.18 at ss_cold and 0.77 at ss_hot
(``b_tccold_*`` and ``b_tchot_*``). The delay grows to 35.3 ns at ss_cold, the offset
sigma to 1.73 mV and the mean plus three sigma to 7.24 mV at ss_hot, the hysteresis
stays at 16.8 mV to 17.0 mV, and every row still holds.

A hazard of the res_xhigh_po model: its voltage coefficient lets ngspice's DC
operating point land in a state the circuit does not have (out at 3 V and g at
hundreds of volts) in about one in eight mismatch samples, and a plain DC sweep across
the hysteresis jumps between branches. Every bench therefore ramps vdd from 0 V in
2 µs, runs a transient from that state (uic), and prints an error, which voids the
run, when out is not at the rail it must start at or leaves the rails. A run that
leaves the rails is first repeated with a shorter time step, up to three tries. The
false state then showed in 3 of 200 mismatch runs of the trip bench (g near −7 kV),
and the second try mended each. A plain DC sweep has no such guard and still lands on
it (``sizer:miss:trip_dc_sweep``).

Core A
~~~~~~

Core A keeps the hysteresis inside the circuit. The preamplifier loads each side with
a PMOS diode of three units and a cross-coupled PMOS of one unit (beta of 1/3, units
of 7.11 µm by 4 µm). On its own such a load lets the off side's diode turn off once the
pair's currents differ by a ratio of beta, about 25 mV at the input, and the node then
rails. Bleed sinks MB1 and MB2 (1.5 µA each, three bias units) keep both diodes on up
to ±100 mV. The bleed must exceed 2·beta·I/(1 − beta), 1 µA here, which the sizing
checks. PMOS mirrors MMX and MMY (one load unit each) copy the diode currents into a
current-mode decision stage on x and y, where each side has an NMOS diode and a
cross-coupled NMOS 1.05 times as wide (alpha), six units of 0.46 µm by 4 µm each. MNM
mirrors the diode on y against one PMOS bias unit (MPK) into o1, so o1 is high when
the stage has flipped to x, that is when inp is above inn.

Because of the bleed, the preamplifier's gain in current ratio is only about 1.6 per
unit of the pair's current split. The measured hysteresis is much larger than the
n·UT·ln(alpha) of an ideal latch, because the cross-coupled device on the low side
runs in triode, and an alpha of 1.05 centres it in the row.

Core study
----------

Both cores were sized by the hand equations through the tables and run on schematic
with ``benches/studies/core_study.py``, which calls ``signoff sim`` for every run and
writes the table below. Each figure names its run, and the list under the table gives
each run's command. The trip, delay and supply benches are the signed-off ones. The
nodes bench (``benches/studies/nodes.sp``) probes the reference current and the
preamplifier nodes at vcm - 100 mV (low) and vcm + 100 mV (high). Offsets without
mismatch are printed at every corner, so a centre moved by the circuit itself shows
before any mismatch is added. For core B the study adds 40 mismatch samples at both
ends of the input range at ss_cold and ff_hot, the trip and delay benches with 2 kΩ
at inp, and the runs with the res_xhigh_po segments scaled for temperature. Rows
marked A and B are the hand-sized candidates, B with RSN and the mirror at 16 /V.
Rows marked E are core B as the sizing engine sized it, the comparator that is built
and signed off, put through the same runs.

The supply bench finds both trip points as the trip bench does and parks inp 1 mV,
0.5 mV and 0.25 mV inside each, beside ±50 mV and ±100 mV. Parked that close, the first
inverter sits at its threshold and conducts through both of its devices. A trial of core
B with an ideal bias current drew 7 µA at ±100 mV but 48 µA at ff_hot parked near a
trip, so the first inverter is limited to two bias units. With the limit, core B's hand
sizing draws 6.3 µA at ff_hot at ±50 mV and ±100 mV, and 9.08 µA, 9.64 µA and 10.35 µA
as inp is parked closer to the rising trip (``b_supply``).

The trip bench locates each trip with a fast ramp and then takes it as
2·t(s) − t(4s) from slow ramps at rates s and 4s over ±2 mV, since a ramp of
2 mV/µs reads each trip 1 mV to 3 mV late and a ramp slow enough for 0.1 mV would
break the CI time. The slow ramps step at 20 ns rather than 5 ns, which cut a trip run
from 13 s to about 6 s and moved no reading at tt by more than 0.036 mV over 41 runs.
``tests/test_benches.py`` holds the two steps within 0.1 mV, and runs the bench at tt
at rates s, s/4 and s/16 with the ratio of the two moves held to 1.5 to 2.5. On the
engine's sizing before the delay redesign the readings moved by 25.0 µV and then
9.2 µV on the rising side (2.72) and by 40.1 µV and 11.7 µV on the falling side
(3.43), and the rising ratio read 2.28 and 2.85 on the hand sizings. The lag grows
faster than the square root of the rate, so the extrapolation leaves tens of
microvolts of it, a few thousandths of the hysteresis
(``sizer:miss:trip_lag_exponent``).

.. include:: core_study.rst

Choice
~~~~~~

We keep core B. It meets every row the benches can judge at all five corners with a
common margin of 20 % (the hysteresis at ss_hot, 16.87 mV against 14 mV), and its
hysteresis spreads by 1.22 over the corners, which is the supply ratio of 1.98 V to
1.62 V and nothing more. Its reference current runs from 0.73 to 1.43 of tt, inside
the planned 0.70 to 1.47. With 2 kΩ at inp the hysteresis runs from 18.4 mV to
23.0 mV, still inside the row, and the delay grows by less than 0.5 ns.

Core A meets the hysteresis and offset rows, with less margin (2.54 mV offset sigma at
tt against 1.45 mV), but misses the delay by a factor of 12 (599 ns at ss_hot). The
decision nodes x and y carry 36 devices of 0.46 µm by 4 µm and swing by about 0.6 V
on a mirrored current near 1 µA. Shorter or fewer decision devices would be faster,
but they are what holds the offset, because the preamplifier's bleed leaves it a
current-ratio gain of only about 1.6, so their mismatch reaches the input almost
undivided. Meeting 50 ns would take about ten times the decision current, which the
supply row at ff_hot (20 µA with the reference's 1.43) does not allow. Its supply runs
are void: the slow ramps of the trip bench read core A's trips after a lag of about
9 mV (a settled staircase puts its rising trip near +1 mV at tt), so the bench's
parked points have already crossed. Its trip figures above carry the same lag and are
not its static trip points.

Core B has two costs that go into the datasheet. inp draws up to vdd/(RS + RF), about
1 µA, and the source resistance at inp adds about 1 mV of hysteresis per kΩ. Its
offset without mismatch follows the supply, +1.9 mV at ss_cold and -0.6 mV at ff_hot,
because out swings about vdd/2 and not about vcm, so the feedback centres the trip
points at (2 vcm - vdd)/2 times RS/RF. The offset spread row counts it, and the 40
mismatch samples give a mean plus three sigma of 6.42 mV at ss_cold and 6.56 mV at
ss_hot against 9 mV in the sign-off run. At ss_hot the on-side preamplifier node
falls to 0.39 V at ±100 mV, 58 mV to 72 mV above the tail, so the conducting pair
device is in triode there. The benches never drive the input that far past a trip
point, and the oscillator does not either, so this costs nothing measured.

gm/ID tables
------------

``sizer/gmid.py`` sweeps sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at the
five corners, one ngspice job per device and corner, each in its own folder with one
thread. A deck holds one W = 2 µm instance of each of 36 lengths from 0.15 µm to
8 µm, because a length changed by alterparam keeps its old model bin. Every bin edge
(0.18, 0.25, 0.5, 1, 2, 4 and 8 µm) is in the list both as itself and 5 nm below,
since away from tt the bins do not meet and an interpolation must not reach across an
edge. VGS runs from 0 V to 1.98 V in 10 mV steps against eight VDS values and VSB of
0 V, 0.2 V, 0.4 V and 0.6 V. The tables store id, gm, gds, cgg and cgd per µm of width,
with vth and vdsat. They are cached in ``build/gmid`` under a key of the sweep deck,
the kit's model files and the ngspice version. The ten sweeps take about 10 s on
eight cores.

A look-up interpolates in gm/ID at tt and in current density at the other corners,
linearly in 1/L, sqrt(0.8 V + VSB) and log VDS. At the hot corners gm/ID tops out near
21.6 /V, where a look-up in gm/ID would fail. A point outside a table, or a value
that a neighbouring grid curve reaches twice (the pfet's gm/ID has a shallow hump in
moderate inversion), is an error that names the axis. Tests compare one look-up at
L = 1.2 µm, VSB = 0.3 V and VDS = 0.6 V with a direct ngspice .op. Id and gm agree
within 0.13 % for both devices at tt and at ss_cold.

Hand sizing
~~~~~~~~~~~

The hand equations in ``sizer/equations.py`` now read every device constant from the
tables at tt: widths from the current density at the group's gm/ID and length, the
pair's source voltage by iterating VSB, the reference resistor from the VGS of the
diode and of the ratio device with its source lifted, and the filter capacitor from
cgg at the bias line's VGS. The EKV slope factor and specific current, where still
needed, are fitted to the tables at the length in question. The offset estimate keeps
the kit's Pelgrom coefficients (3.36 mV·µm for the nfet with a geometry factor of
about 1.15, 5.86 mV·µm for the pfet), because the tables are swept without mismatch
and cannot give them. The kit's oxide mismatch term is commented out, so the
threshold term stands alone, and ``tests/test_equations.py`` holds the pair's sigma to
1.73 mV for 10 µm².

Sizing engine
-------------

``sizer/sizing.py`` sizes core B. It does not compute widths itself. It chooses the
values that the hand equations take from the specification (the pair's gm/ID and
length, the tail and second-stage currents in reference units, the load drop, the
second stage's and the mirror's gm/ID, the reference ratio and RS), writes them into
a copy of the specification, and sizes that copy with the hand equations. The engine
and the hand sizing therefore never disagree on a width, and every size is on the grid
and a legal finger before any figure is predicted.

Its models read the gm/ID tables and a second set of kit measurements that
``make tables`` takes beside them (``sizer/passives.py``): the resistance of
res_high_po and res_xhigh_po bodies at each corner, the capacitance of a resistor body
to the substrate, and the junction capacitance of a drain per µm² and per µm of edge,
each from one .op and one .ac point per corner with the kit's own resistor corner.

.. list-table::
   :header-rows: 1

   * - figure
     - model
   * - reference current
     - I solves VGS(I) − VGS(I/K, VSB = I·R) = I·R at each corner, with the tables and
       R scaled by res_high_po's measured corner factor; its spread s is I over I at tt
   * - trip points
     - Vrise − inn = inn·(RS + Rsource)/RF with out low, Vfall − inn = (inn − vdd)·(RS +
       Rsource)/RF with out high, RS and RF at the corner's res_xhigh_po factor
   * - hysteresis
     - vdd·(RS + Rsource)/RF, from 1.62 V without source resistance to 1.98 V with 2 kΩ
   * - offset sigma
     - the pair's threshold term, the loads' 4.64 %·µm over gm/ID, and the second stage
       and mirror (their gm ratio from the tables) over the gain (gm/ID)·I·RL, at every
       corner with the reference's current there
   * - offset spread
     - the trip points' centre, (inn − vdd/2)·RS/RF, plus three sigma
   * - delay at ss_cold
     - RL·C(dp)·ln(1/(1 − x)), where x is the second stage's full-steering input of
       4/(gm/ID) over the preamplifier's output gain·10 mV, then C(o1)·vdd/2 over the
       second stage's current, C(o2)·vdd/2 over the limited inverter current and
       100 fF·vdd/2 over the output nfet's on current; each C sums the gates (cgg and
       cgd from the tables), junctions and half of each resistor body on the node,
       and on dp, o1 and o2 the wiring of the extracted cell (15.5 fF, 5.5 fF and
       3.3 fF, with dp's coupling to dn counted twice)
   * - supply at ff_hot
     - s·Iunit·(2 + tail units + second-stage units), plus (vdd − vcm − 0.1 V)/(RS + RF)
       with out high; the supply row also reserves the limited inverter's current
   * - area
     - each finger (W + 0.6 µm)(L + 1.2 µm) and each resistor body 1.1 µm·(L + 2.4 µm),
       times 1.6 for routing, plus 120 µm² of rings
   * - headroom
     - at ss_cold and 1.62 V at the trip: M3 above saturation under M5's VSG, MT2 under
       t2, and the tail at vcm of 0.87 V, each with 50 mV to spare, and M3 with 30 mV
       more, because its model read 15 mV to 27 mV above the headroom test

Each row's margin is taken with its figure at the far end of its model's tolerance
(hysteresis 3 %, offset 10 %, delay 35 %, supply 10 %, area 15 %), as a fraction of
the limit, and the common margin is the least of them, headroom included at 0.1 V per
unit. SciPy's differential evolution maximises it, with area and supply current as
small tie-breakers, from the hand point, with seed 7, 12 generations and a population
of six per variable. The tail may have 2 to 12 units and the second stage 1 to 6.
With the wiring allowance the earlier limits of 8 and 4 left no sizing that met the
delay and offset margins together. RF is not searched: it centres the hysteresis ends in the row as
in the hand sizing. One correction pass then runs the trip bench on the schematic at
ss_cold and ff_hot through ``signoff sim`` and scales RF so that the measured ends,
with the 2 kΩ end taken from ff_hot, sit equally far inside the row.

Worked example. The engine chose RS = 23.06 kΩ (3.155 µm) and, after the
correction, RF of twelve 25.67 µm segments, 2.270 MΩ at tt. At tt,
vdd·RS/RF = 1.8 V × 23.06 kΩ / 2.270 MΩ = 18.3 mV, and the trip points are
0.95 V × 1.016 % = 9.65 mV and (0.95 V − 1.8 V) × 1.016 % = −8.64 mV. After
extraction the trip bench reads 18.07 mV of hysteresis at tt. The records are in
``build/sizing/choice.json`` and ``build/predictions/comparator.json``. ``make
benchmark`` prints the engine's time from the specification to a sized schematic with
the tables cached, and its count of ngspice runs.

Engine's sizing
~~~~~~~~~~~~~~~

The engine's choice for designs/comparator.py, from the run of ``make`` before the
sign-off run in Comparator layout (``build/sizing/choice.json``), beside the hand
sizing and the engine's first sizing, which it made before it counted the
comparator's wiring:

.. list-table::
   :header-rows: 1

   * - variable
     - hand sizing
     - first engine sizing
     - present engine sizing
   * - pair gm/ID, length
     - 22 /V, 2 µm
     - 21.8 /V, 2.32 µm (four fingers of 2.91 µm a side)
     - 20.6 /V, 2.64 µm (four fingers of 4.105 µm a side)
   * - tail, second stage
     - 4 units (2 µA), 2 units (1 µA)
     - 5 units (2.5 µA), 3 units (1.5 µA)
     - 10 units (5 µA), 6 units (3 µA)
   * - load drop
     - 0.6 V
     - 0.647 V
     - 0.619 V
   * - second pair, mirror gm/ID
     - 18 /V, 16 /V
     - 16.1 /V, 12.9 /V
     - 13.2 /V, 15.8 /V
   * - reference ratio
     - 8
     - 4
     - 5
   * - RS, RF
     - 20.0 kΩ, 1.90 MΩ
     - 25.9 kΩ, 2.54 MΩ
     - 23.1 kΩ, 2.27 MΩ

The present sizing's common margin by the engine's own models is 2.3 %, set by the
area model, with delay at 2.8 % and offset spread at 3.1 %. The rest of this section
is the first engine sizing, as it was signed off on the schematic.

The first sizing's common margin by the engine's own models was 7.6 %, set by the
area model, which had no layout to check it against then. The sign-off run on the schematic
(``signoff run signoff/comparator.toml`` on the working tree of the commit that
brought the engine, ``build/signoff/comparator/spec/table.md``) gives these worst
figures over the five corners against the hand sizing's:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - hand sizing
     - engine
   * - offset sigma
     - at most 3 mV
     - 1.57 mV (ff_cold)
     - 1.42 mV (ff_hot)
   * - offset spread
     - ±9 mV
     - 6.56 mV (ss_hot)
     - 6.28 mV (ss_cold)
   * - hysteresis
     - 14 mV to 26 mV
     - 16.87 mV (ss_hot)
     - 16.33 mV (ss_hot)
   * - delay
     - at most 50 ns
     - 32.93 ns (ss_cold)
     - 35.05 ns (ss_hot)
   * - supply current
     - at most 20 µA
     - 10.35 µA (ff_hot)
     - 11.36 µA (ff_hot)

The engine traded delay, supply and a little hysteresis for offset and for the 2 kΩ
end of the hysteresis, which its correction pass centres from measurement. The core
study puts the engine's sizing (rows E) through the same extra runs as core B. With
2 kΩ at inp its hysteresis runs from 17.4 mV to 21.8 mV and its delay reaches
35.6 ns. At the ends of the input range its worst mean plus three sigma is 6.92 mV
(ss_cold, vcm 1.03 V). With the res_xhigh_po segments scaled for temperature its
delay reaches 36.3 ns at ss_cold and its offset sigma 1.54 mV at ss_hot. The
reference ratio of 4 gives a ΔVGS of about 47 mV, which the engine does not yet weigh
against the reference's own mismatch.

Predictions
~~~~~~~~~~~

The prediction check (``sizer/checks/prediction.py``, run by CI after signoff as
``make prediction``) compares 135 predictions with ngspice: .op of the schematic at
tt with inp at vcm ± 50 mV for every device's region and gm, and signoff's own trip,
delay and supply runs and 40 tt samples. The .op is taken in the two static states,
because at inp = inn it may land in either state or at the metastable point. It sets
nodesets on g, gn and out and refuses a g more than 50 mV from inp or an out off its
rail. Without them the .op at tt in the high state landed at g = 1.8 kV with out at
3.09 V. A device predicted off or in triode is compared on its region alone, and the
dummies and the filter capacitor, which have no gm to compare, are left out. In the
run above:

.. list-table::
   :header-rows: 1

   * - figure
     - comparisons
     - median error
     - worst error
   * - gm
     - 50
     - 2.0 %
     - 4.6 % (MT2 in the low state)
   * - region
     - 70
     - every one as predicted
     -
   * - trip points
     - 10
     - 3.1 %
     - 7.6 % (falling, ss_cold)
   * - offset sigma at tt
     - 1
     - 5.4 %
     - 5.4 % (1.38 mV against 1.31 mV)
   * - delay at ss_cold
     - 2
     - 22.3 %
     - 22.8 % (25.0 ns against 32.4 ns)
   * - supply at ff_hot
     - 2
     - 4.0 %
     - 6.3 % (7.62 µA against 8.14 µA, out high)

No prediction is off by more than 25 %, so no ``sizer:prediction:`` row stands in
``signoff/pending``. Misses are keyed ``sizer:prediction:NAME`` because signoff stops
with SIGNOFF ERROR on a pending row whose prefix names no check of the configuration,
as ``comparator:prediction:NAME`` would.

Two more specifications test the engine. ``tests/cases/unmeetable.py`` asks for at most
4 µA and 10 ns, and the engine refuses it, naming the supply and delay rows and by how
much they miss, without writing a sizing (``tests/test_sizing.py``).
``tests/cases/second.py`` asks for at most 14 µA and 40 ns. The engine sizes it
differently, and its schematic meets those limits at tt, ss_cold and ff_hot
(``benches/studies/second_design.py``, which writes ``doc/second_design.rst``). Its
first delay model read low on every sizing run (18 % on the hand sizing and up to 25 %
on the engine's own), so the engine took its delay margin with the model 35 % slow. The
model of the delay redesign reads within 6 % of the extracted runs and is held with a
10 % allowance (Delay redesign). ``doc/second_design.rst`` was written with the first
model and has not been rerun.

Input pair
----------

The pair is NMOS because the PMOS threshold leaves no input range at ss_cold. M1 has
its gate on inp and its drain on dp, M2 has its gate on inn and its drain on dn, and
both sources meet at tail. Bodies are on vss.

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - inp, inn
     - gates of M1 and M2
   * - dp, dn
     - drains of M1 and M2
   * - tail
     - common source
   * - vdd
     - N-well guard ring
   * - vss
     - P+ substrate ring, dummies and bodies

Hand sizing
~~~~~~~~~~~

This is the hand sizing that seeds the engine. The pair that is built and drawn is
the engine's (four fingers of 2.91 µm by 2.32 µm a side, see Engine's sizing).

The specification asks for gm/ID = 22 /V at 1 µA per device with L = 2 µm. The pair's
common source sits at 0.315 V when the inputs are at 0.95 V, which the sizing finds by
iterating VSB in the tt table, and there the table gives 0.116 µA per µm at
VGS = 0.635 V. That is W = 8.66 µm, drawn as four fingers of 2.165 µm. Offset sets a
floor on the area. With the kit's threshold mismatch of 3.36 mV·µm and its geometry
factor of about 1.15, the pair has

.. math::

   \sigma_{V_{OS}} = \sqrt{2} \times \frac{3.36 \times 1.15}{\sqrt{W L}}

and the width is raised, if needed, until W·L reaches 10 µm². At 2 µm the gm/ID
width gives 17.3 µm², so the floor does not bind. The length was 1.5 µm until the
trip bench at ss_cold put the mean plus three sigma of the comparator's offset at
9.07 mV, just past the 9 mV of the offset spread row. The longer pair brings it to
8.10 mV (``signoff sim signoff/comparator.toml trip --schematic --samples 40
--corner ss_cold``).

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - finger W x L
     - 2.165 µm x 2 µm
   * - fingers per device
     - 4
   * - W·L per device
     - 17.32 µm²
   * - pair offset sigma, threshold term only
     - 1.31 mV

Two ngspice runs in ``tests/test_against_ngspice.py`` check these equations at one
point each. A DC sweep of M1's four fingers at tt, at the sized source voltage, gives
22.06 /V at 1 µA against the 22 /V asked for, at VGS = 634.5 mV as the table says.
Eighty diode-connected copies of the pair in one run of the tt_mm section, with seed
7, give an offset sigma of 1.32 mV against the hand figure of 1.31 mV.

Layout
~~~~~~

M1 and M2 sit in a two-by-two common centroid. The top row is ABBA and the bottom
row BAAB, one gate finger per letter, with A for M1 and B for M2. Within a row the
fingers share diffusion, drain and source in turn, so the strip between an A and a B
is the common source and both ends of a row are drains. A dummy finger at each end
of each row has its gate, source and drain on vss. Because the row ends on a drain,
each dummy is drawn on its own diffusion island. The pair is enclosed by a P+
substrate ring on vss, and that by an N-well guard ring on vdd.

The gates of the top row are contacted above it and those of the bottom row below
it. The inner poly end caps of the two rows face each other at the poly spacing rule
(poly.2, 0.21 µm), which keeps the rows close for matching. The planted fault
``tests/faults/poly_spacing_cut.patch`` lengthens one of those end caps by 0.1 µm.
A smaller rule value alone would move no shape, because the contacted gates sit
0.28 µm apart.

Each row carries a met2 track for each drain net over its diffusion. The tail
columns of both rows are joined by a met1 bar across the gap between the rows. In
each row one gate net runs on a met1 strap right next to the gate contacts, and the
other is carried on li1 past it to a second met1 strap further out. The top row has
inp inside and the bottom row has inn inside, so both inputs see the same wiring.
Vertical met1 links outside the rows (inp and dp on the left, dn and inn on the
right) join the two rows and run over the dummies. Every port is a label on a met1
pin shape in the top cell.

The figures below come from ``signoff run signoff/comparator.toml`` on the working
tree of the commit that brought the engine, whose pair has four fingers of
2.91 µm by 2.32 µm a side (``build/signoff/comparator/report.json``), with
drc, lvs and pex passing for input_pair. The bounding box was read from the built
GDS.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - bounding box
     - 19.95 µm x 10.61 µm
   * - input_pair.area_um2
     - 211.67
   * - input_pair.wiring_fF
     - 38.57
   * - lvs
     - 12 devices and 7 ports match

In the extracted netlist of that run the two inputs carry the same wiring
capacitance: 3.93 fF to vss, 1.64 fF to their own drain, 0.39 fF to the other
drain and 1.14 fF to tail, with 3.55 fF between inp and inn. A first version that
kept inp inside in both rows gave inn 3.60 fF to vss against 2.03 fF on inp.

Input window
~~~~~~~~~~~~

The oscillator trips the comparator near the ends of the input range, not at vcm. With
a beta of 0.09 and out low at ss_cold, inp sits at 0.95 V − 0.09 × 0.95 V = 0.865 V
and inn trips about 7 mV lower, below the 0.87 V end of the range, and a 50 mV lift of
ground takes the pair to about 0.81 V. The body effect narrows the window further.

``benches/studies/pair_window.sp`` places the input pair as it was built then (four
1.855 µm × 1.5 µm fingers a side) over a tail NMOS sized by hand for the
specification's tail group. At tt, gm/ID = 12 /V at L = 2 µm is 1.62 µA/µm, so 2 µA
needs W = 1.23 µm. The tail is mirrored from a diode of the same size fed by an ideal
2 µA, and the loads are PMOS diodes of 2 µm by 1 µm. Both inputs are swept together
from 0.70 V to 1.10 V in 1 mV steps, and the lower edge is the lowest level at which
the tail current is still within 5 % of its value at 0.95 V. The sweep is repeated
with vss lifted by 50 mV while vdd and the inputs stay referred to the quiet ground,
and that edge is taken against the quiet current at 0.95 V. The deck ran with
ngspice-45 at ss_cold and at ff_hot, one thread each, with the kit's hsa compatibility
mode from a ``.spiceinit``, and without that file the edges moved by less than 0.1 mV.
The deck has no resistor or capacitor, so the ss and ff sections serve as they stand.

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

At ss_cold the lifted edge of 0.867 V still covers 0.87 V, with 3 mV to spare. At a
beta of 0.09 inn trips near 0.858 V, 9 mV below that edge, so the case holds for this
pair. At ff_hot the lower end is not at risk. These are DC levels with the study's own
tail and loads and without mismatch, and they give no trip shift, so the figures that
count come from trip, bounce and mismatch runs at vcm 0.87 V and 1.03 V at ss_cold and
ff_hot. The upper end matters as much, since the pair's VDS at ss_cold is down to
111 mV at 1.03 V. The core study runs the trip bench there on both cores (``a_vcm_*``
and ``b_vcm_*``) and 40 mismatch samples on core B (``b_mismatch_vcm_*``). Core B's
hysteresis at the range's ends stays within 0.1 mV of its value at 0.95 V, and its
worst mean plus three sigma is 7.22 mV, at ss_cold and 1.03 V. After extraction they
are rows of their own (Bounce) and a recorded offset run (After the redesign).

The oscillator's divider returns to vcm, so with the buffer's output at v it holds inp
at vcm + beta·(v − vcm), and inn passes inp's level by half the hysteresis before the
comparator trips. With R1 = R2 the thresholds would sit near 0.475 V and 1.375 V,
outside the window, and the oscillator would stall. Both inputs must stay within
vcm ± 0.08 V. With the output at the rails and half the hysteresis at 13 mV, from the
row's 26 mV, beta is bounded as follows.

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

The bound is 0.0705 at 1.62 V, set by out low, and 0.0650 at 1.98 V, set by out high,
which is the oscillator's. At beta = 0.065 inn reaches 79.95 mV above vcm at 1.98 V
and 74.8 mV below it at 1.62 V. With out low inp then sits at 0.888 V and inn's lowest
trip at 0.875 V, 8 mV above the lifted edge at ss_cold. A systematic offset moves both
trips the same way and adds to one side of inn's swing, so a comparator at the ±9 mV
offset limit would need a beta of at most (0.08 − 0.013 − 0.009) / 1.03 = 0.056. The
bound of 0.065 holds for a centred comparator, and the oscillator bench must print the
extremes of both inputs (``sizer:review:trip_levels``). With beta near 0.1 the
comparator's own hysteresis would put the period 7 % to 18 % above the formula.

Sub-block layouts
-----------------

Eight sub-blocks of the comparator are drawn from the sized object as cells of their
own and signed off for DRC, LVS and extraction beside the input pair. They prove the
remaining primitives before the whole comparator is laid out.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - ports
     - area
     - wiring
   * - reference_resistor
     - RR, eight res_high_po_0p35 segments in series, joined in met1 over their heads,
       inside a substrate ring
     - nr vss
     - 142.78 µm²
     - 6.21 fF
   * - load_resistors
     - RL1 and RL2, four res_xhigh_po_0p35 segments each, interleaved ABBAABBA for
       matching
     - vdd dp dn vss
     - 190.32 µm²
     - 8.66 fF
   * - bias_filter
     - the MCAP units, nfet capacitors with drain, source and body on vss and the gate
       plate on nb
     - nb vss
     - 88.90 µm²
     - 6.22 fF
   * - pmos_mirror
     - MRP1 (diode) and MRP2, pfet units in an n-well tap ring on vdd, inside a
       substrate ring on vss
     - na nb vdd vss
     - 50.09 µm²
     - 9.56 fF
   * - bias_sinks
     - MRN1 (diode) and the five MT units on one diffusion (nb, vss, tail, vss and so
       on), gates on one met1 bar, a substrate rail below and the tail strips joined
       on met2
     - nb tail vss
     - 51.76 µm²
     - 7.83 fF
   * - pmos_loads
     - MRP1 and MRP2 on one diffusion (na, vdd, nb) and the second stage's mirror M5 and
       M6 on another (m3, vdd, o1), each diode joined to its gate bar, over a well tap
       rail on vdd in one n-well
     - na nb m3 o1 vdd
     - 34.98 µm²
     - 8.26 fF
   * - reference_sinks
     - the four MRN2 units (nr, na, nr and so on), and MS2 with the three MT2 units on a
       second diffusion (ns, vss, t2, vss, t2), one gate bar on nb over both, the nr,
       na and t2 strips joined on met2, a substrate rail below
     - nb na nr ns t2 vss
     - 70.30 µm²
     - 11.60 fF
   * - second_pair
     - M3 and M4 on one diffusion sharing their source (m3, t2, o1), each gate on its own
       bar, and the start-up switch MS3 beside them, over a substrate rail
     - dn dp m3 o1 t2 ns na vss
     - 10.43 µm²
     - 1.82 fF

The figures are from ``signoff run signoff/comparator.toml --only drc,lvs,pex`` on the
working tree of the commit that added the resistor cells, where every cell passed, and
belong to the sizing before the engine counted the comparator's wiring. The present
figures are in Comparator layout.
bias_sinks, pmos_loads, reference_sinks and second_pair came later, as the first cells of the row builder in ``sizer/layout/rows.py``
that the comparator's NMOS and PMOS rows will use. Their figures are from a run of drc,
lvs, pex and lef on the working tree of the commit that added second_pair (a copy of
signoff/comparator.toml under another name, in build/), where all four passed drc, lvs, pex and lef.
The resistor primitives are in ``sizer/layout/resistors.py`` and the capacitor and
mirror in ``sizer/layout/reference_blocks.py``. Magic reads a res_xhigh_po body's
length as its marker less 0.08 µm at each head and holds that to the 0.35 µm width
rule, so the shortest body it passes is 0.51 µm. The sizer's shortest resistor is set
to match. LVS merges each chain into one resistor before matching, so it checks the
total length and the connections, not each segment. In bias_filter Magic gives one
capacitor all of the shared vss diffusion and the other none, which changes nothing
electrically, because both plates of that diffusion are vss.

LEF abstracts
-------------

``sizer/layout/lef.py`` writes a LEF macro for every drawn cell from the same shapes
that its GDS is written from, so the two cannot drift apart. A macro is a block
(CLASS BLOCK) of the cell's bounding box, with one pin for each port label in the
subcircuit's order, on the label's own pin rectangle and metal. vdd is a power pin,
vss a ground pin and the rest are signals. Every li1, met1 and met2 rectangle goes
under OBS as drawn. ``tests/test_lef.py`` holds the pin names and order equal across
the subcircuit, the GDS labels and the LEF, each LEF pin rectangle equal to its GDS
pin shape and the size equal to the GDS bounding box.

signoff's lef check passed on all five cells (15 of 15 items) in
``signoff run signoff/comparator.toml --only lock,lef,faults`` on the working tree of
the commit that added the writer. The planted fault
``tests/faults/lef_pins_swapped.patch`` gives the first two signal pins of a cell
each other's rectangles while the PIN blocks keep their order, since the lef check
reads where each pin lands and not the order of the blocks. The same run caught it on
input_pair, where inp and inn each land off their own net's metal.

Guard ring and strap check
--------------------------

Extraction cannot see whether the guard ring closes or whether the driver's current
stays off the analog straps, so ``sizer/checks/layout.py`` checks both on the GDS with
KLayout. Magic joins the driver's and the analog vss through the substrate, so the
straps' separation can only be judged on the metal. The check cuts met1 and met2 at the
vdd and vss pin boxes and traces what each piece reaches through the metals, vias, li1,
contacts, diffusion, taps and the N-well. The guard ring is the closed N+ tap loop whose
hole holds every transistor but the driver's, whose count is given on the command line::

    python -m sizer.checks.layout build/gds/comparator.gds --cell comparator --driver-devices 8

The check fails when no such loop exists (the ring is absent or open), when the
ring does not reach a vdd strap (a ring drawn but floating), when one strap reaches
both analog and driver diffusion or taps (a driver source on an analog strap, or the
straps of one supply joined outside the pin box), and when a supply lacks either
strap. A missing or unreadable GDS, an unknown cell or a missing supply pin fails as
well.

``tests/test_layout_check.py`` runs it on a small cell drawn by
``tests/cases/layout_check/mini.py`` (an inverter inside the ring and a driver
inverter outside it on its own straps), which passes, and on its variants: the ring
with one side removed, the ring not wired to vdd, the driver wired to the analog
straps, the vdd straps joined just outside the pin box, a driver count off by one
either way, a missing and a garbled file, an unknown cell and a missing vss label.
Each of them fails with the expected words. The check now runs on the comparator
in CI (``make layout-check``), and it cuts and traces the metals up to met4,
since the comparator routes on met3 and met4.

Area model and the drawn blocks
-------------------------------

The engine carries an area model of the floorplan (devices and resistor bodies with
their spacing, times 1.6 for routing, plus 120 µm² for the guard ring), and it sets
the engine's common margin, at 2010 µm² for the present sizing. Until the comparator
is drawn, the drawn sub-blocks are the only check on it. ``python
benches/studies/area_blocks.py`` gives the model's figure for the devices of each
drawn cell, without the ring term, beside the cell's bounding box:

.. list-table::
   :header-rows: 1

   * - cell
     - model
     - drawn
     - drawn / model
   * - input_pair
     - 237.2 µm²
     - 211.7 µm²
     - 0.89
   * - reference_resistor
     - 202.9 µm²
     - 142.8 µm²
     - 0.70
   * - load_resistors
     - 281.2 µm²
     - 190.3 µm²
     - 0.68
   * - bias_filter
     - 111.1 µm²
     - 88.9 µm²
     - 0.80
   * - pmos_mirror
     - 33.7 µm²
     - 50.1 µm²
     - 1.49
   * - together
     - 866.1 µm²
     - 683.8 µm²
     - 0.79

Each drawn cell holds its own substrate ring, and still the model is above the
drawing everywhere but in the small PMOS mirror, whose two rings are most of its
area. The model's resistor pitch of 1.1 µm is wider than the drawn 0.83 µm. What
this cannot show is the wiring between blocks, the guard ring and the driver outside
it, which the model lumps into its routing factor and ring term. For the present
sizing the whole model gives 2,125 µm² against the drawn comparator's 2,426 µm², so
with the floorplan's empty corners and the driver's column the model now reads
12 % low.

Comparator layout
-----------------

The comparator cell (``sizer/layout/floorplan.py``) places the sub-block cells flat
inside one N-well guard ring, with the driver outside the ring on the right.
``python doc/floorplan.py`` renders the built GDS:

.. image:: figures/comparator_floorplan.png
   :width: 100%

``COLUMNS`` lists the columns from left to right, each from the bottom up with the
blocks of a row side by side, and a list inside a row is a stack of its own. The
reference resistor fills the first column. The feedback resistors (RF, RS and RSN in
one substrate ring, with the speed-up capacitor CF) stand under the bias filter in the
second, so that the heads of RS and RSN sit level with the input pair's gate links. The third column has the
reference sinks and the bias sinks along the bottom and one row of three above them:
the input pair with the start-up source on top, the second pair with the load
resistors over it, and the PMOS loads. dp and dn leave the pair at its right end and
reach the load resistors and the second pair within a few µm, and o1 runs straight
from the second pair past the PMOS loads to the driver, which stands level with the
o1 pins. The reference resistor and the load resistors are drawn upside down, and
the load resistors, the PMOS loads and the start-up source mirrored, so that their
pins face the nets they join (``FLIPPED`` and ``MIRRORED``). Blocks are 0.5 µm apart,
or 1.3 µm where both carry n-well (nwell.2a is 1.27 µm), and 0.6 µm from the ring.
Where a block's well would come closer than 1.27 µm to the ring's well it is bridged
into it, as for the PMOS loads on the right.

MIM capacitors
~~~~~~~~~~~~~~

CF and CP are MIM capacitors (sky130_fd_pr__cap_mim_m3_1) drawn by
``sizer/layout/capacitors.py``. We describe CF; CP is the same primitive drawn upside
down. Its capm plate is exactly W by L of the netlist, so Magic
extracts the same w and l (1.38 µm square today). The met3 plate encloses the capm by
0.14 µm (capm.3) and runs 0.405 µm further down, where a row of via2 at 0.14 µm from
the capm (capm.8) takes the bottom plate to met2. Via3 fill the capm 0.14 µm inside its
edge (capm.4) and met4 covers it. The rule values sit in ``sizer/layout/rules.py`` with
the other periphery rules.

In the feedback resistors cell, CF sits under the bottom heads of the last RF bodies.
Its met3 plate (out) reaches out's head by met2, which runs left under the bottom heads
and up the gap between the first two bodies. The capm plate (g) rises to met4, which
runs right to a met3 pad 1.34 µm from the capm, since capm.11 keeps unrelated met3 that
far away. From the pad met2 climbs the gap left of RS to g's head. Nothing above met1
crosses a resistor body, and the cell keeps its size (13.295 µm by 17.785 µm) and its
pins. CF and its keep-out stay left of any met3 wire that the router may drop on inp's
head, so inp and inn still leave straight down to the bottom edge.

CP (1 µm square) fills the driver cell's empty upper right corner, with its met2 strip
above the capm, so that out's wire clears the top of o1's met2 by 0.14 µm. Its met3
plate reaches out's PMOS drain strip by met2, and o1 rises from its own met2 wire
through a via2, a met3 pad 1.34 µm from the capm and a via3 to a met4 strap into the
capm's met4. The driver keeps its size (5.115 µm by 9.34 µm) and its pins, and o1
carries 0.58 fF more wiring than before.

Supplies
~~~~~~~~

The guard ring's met1 is the analog vdd strap. Every analog vdd and vss port is
routed to it or to the analog vss net. The driver has its own vdd and vss rails. Its
vdd rail reaches the ring's right side through one met1 bar and its vss rail reaches
an analog vss point just inside the ring through one met2 bar. Each supply's pin is a
0.5 µm strip in the gap between the ring and the driver that crosses its bar and runs
on to the cell's edge, vdd on met1 up to the top edge and vss on met2 down to the
bottom edge, where a parent's straps meet them. Each pin box covers its bar's whole
width, so cutting the box leaves the analog and driver straps apart.
``make layout-check`` runs our check on the built GDS, and CI runs it after the
tests. On this cell it reports::

    layout check: pass (comparator: guard ring holds 50 of 56 transistors, vdd straps 1 analog and 1 driver, vss straps 1 analog and 1 driver)

Two planted faults guard it. ``tests/faults/guard_ring_missing.patch`` leaves out the
tap of the ring's right side, and the check says "guard ring not found".
``tests/faults/straps_joined.patch`` shortens the vss pin box to the upper part of
its bar, so the two vss straps join through the bar's lower edge, and the check says
the strap "reaches both analog and driver diffusion or taps". signoff's faults check
caught all four configured faults (the two above, poly_spacing_cut and
lef_pins_swapped) in the run below.

Routing
~~~~~~~

The sub-blocks wire on li1, met1 and met2, so the top cell routes above them
(``sizer/layout/routing.py``). CF is the only met3 and met4 below the router. A grid
node is held for no net where its wire would come within 1.34 µm of a capm on met3, or
within the spacing rule of a block's own met3 or met4. Each pin of a signal net first
moves along its block's metal, met1 and the met2 joined to it through via1, to the point
nearest another pin of its net. met2 that via2 takes up to the block's own met3 is left
out, so out keeps its pin on its head and not on CF's met2. dp leaves the input pair from the right end of its met2 track in the upper row,
beside the dn link, instead of from its label on the left link. The next nearest points
and the label's own point stay behind as fallbacks. Every pin then gets a via1 and via2
stack, moved along its own metal or to the end of a short met2 jog where other metal is
too close, and rises onto a grid of 0.7 µm pitch. met3 runs along y and met4 along x,
each grid node belongs to one net, and the nets are joined one at a time by a
cheapest-path search. The pitch keeps two wire ends on neighbouring nodes 0.32 µm apart
(m3.2 asks for 0.3 µm). Every stack's met3 spans two grid rows, 0.33 µm by 1.08 µm, and
every path segment at least one pitch, so no met3 piece falls under the 0.24 µm² of m3.6
where a net leaves a port node on met4. The high-impedance nets dp, dn, g, gn and o1 are
routed first, and a path pays extra for running on a node next to another net when
either of them is one of these.

A node whose wire would cross a poly resistor body (the poly.res marker of the
feedback, load and reference resistors) costs as much as a detour of 40 nodes, and a
stack rises clear of the bodies wherever its jog allows. In the present cell no met3 or
met4 crosses a body, where the previous floorplan ran 0.59 µm² of met3 and 4.47 µm² of
met4 over them. The ports inp, inn and out are carried from their pins to the nearest
free node of the grid's outer columns or rows and on to the cell's edge, on a layer
that already runs on from that node, so the stub never stands alone under the minimum
area. Their labels sit on those stubs: inp and inn on met3 at the bottom edge, out on
met3 at the top edge. The LEF writer takes pins on any metal from met1 to met4. A net
or port that finds no free way stops the build with its name.

``tests/test_floorplan.py`` checks the ports' order, the area, that every block but
the driver sits inside the ring, that no blocks overlap, the driver's well spacing, the
spacing between nets on met3 and met4, that every pin reaches the cell's edge, that the
port stubs hold the minimum area, that no met3 or met4 overlaps a resistor body, that
routed met3 keeps 1.34 µm from CF's capm and routed met4 keeps clear of its met4, and
that dp leaves the pair near the load resistors. It checks the arrangement on small
cases (a stack inside a row, a flipped and mirrored block) and the router on small cases
(two pins, two nets crossing, a port carried to the edge, a port beside the edge, a port
without a pin, a kept-off box passed round and crossed where there is no way round, a
block's MIM capacitor passed round, a blocked spot falling back to the next, a pin off
its metal, a pin under foreign met2 and a net with no free way).
``tests/test_layout_capacitors.py`` checks the capacitor's shapes against each rule
value and that a side under 1.0 µm, off the grid or missing is refused. ``tests/test_lef.py`` checks that the comparator's pins
reach the macro's edge.

Figures
~~~~~~~

``signoff run signoff/comparator.toml`` on the working tree of the commit that
first listed the delay rows as missed in ``signoff/pending``, whose sizing and
floorplan came before the present ones (``build/signoff/comparator``), passed drc,
lvs, pex and lef for the comparator and its eleven sub-block cells. The clean-clone CI
runs after it gave the same figures:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - bounding box
     - 71.06 µm x 34.14 µm
   * - comparator.area_um2
     - 2426.2 (limit 2500)
   * - comparator.wiring_fF
     - 261.7
   * - lvs
     - 83 devices and 5 ports match

The same run gives the sub-block cells, each signed off on its own, as they are drawn
for the present sizing. The driver (MPS, MPI, MNI, MNS, MPO and MNO, NMOS along the
bottom and PMOS mirrored above them, rails outside), the feedback resistors (RF, RS
and RSN in one ring) and the start-up source (MS1 over a well tap rail) were added
with the comparator cell.

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring
   * - input_pair
     - 286.06 µm²
     - 46.02 fF
   * - feedback_resistors
     - 420.39 µm²
     - 11.43 fF
   * - reference_resistor
     - 158.40 µm²
     - 6.20 fF
   * - load_resistors
     - 117.58 µm²
     - 8.66 fF
   * - bias_filter
     - 88.90 µm²
     - 6.22 fF
   * - bias_sinks
     - 93.37 µm²
     - 14.09 fF
   * - reference_sinks
     - 103.59 µm²
     - 16.75 fF
   * - second_pair
     - 10.47 µm²
     - 1.82 fF
   * - pmos_loads
     - 73.22 µm²
     - 15.07 fF
   * - startup_source
     - 41.05 µm²
     - 12.34 fF
   * - driver
     - 58.61 µm²
     - 13.64 fF
   * - pmos_mirror
     - 50.09 µm²
     - 9.56 fF

The nets that set the delay carry, in that extraction, dp 14.3 fF (3.7 fF of it to dn
and 0.48 fF to o1), dn 12.5 fF, g 19.3 fF and gn 20.5 fF (6.0 fF between them), o1
6.5 fF and o2 3.3 fF. The supplies and nb carry the most, vss 172 fF, vdd 112 fF and nb
57 fF. The engine's area model gives 2,125 µm² for this sizing against the drawn
2,426 µm².

The present floorplan replaced one that kept the load resistors, the second pair and
the PMOS loads in a fourth column on the right. That one left about a quarter of the
ring empty above the bias sinks, ran dp and dn some 20 µm across the cell, and at the
present sizing drew 2,618.6 µm², over the area row's 2,500 µm². Both were extracted on
the present sizing with ``signoff run signoff/comparator.toml --only
drc,lvs,pex,lef,rebuilt -j 2``, every item passing for both, and each net's
capacitance is the sum of every capacitor on it in
``build/signoff/comparator/netlists/comparator.spice``. The delays come from
``signoff sim signoff/comparator.toml delay --samples 0 --corner ss_cold,ss_hot`` on
each extraction.

.. list-table::
   :header-rows: 1

   * - figure
     - previous floorplan
     - present floorplan
   * - bounding box
     - 80.51 µm x 32.53 µm
     - 72.08 µm x 28.82 µm
   * - comparator.area_um2
     - 2618.6
     - 2077.3
   * - dp
     - 15.48 fF, 4.43 fF of it to dn
     - 10.40 fF, 3.57 fF of it to dn
   * - dn
     - 13.48 fF
     - 10.08 fF
   * - g
     - 18.52 fF
     - 16.35 fF
   * - gn
     - 18.97 fF, 5.84 fF of it to g
     - 17.09 fF, 5.42 fF of it to g
   * - o1
     - 6.41 fF
     - 6.19 fF
   * - tail
     - 11.44 fF
     - 9.55 fF
   * - delay rise, ss_cold and ss_hot
     - 40.75 ns, 40.41 ns
     - 37.89 ns, 37.51 ns
   * - delay fall, ss_cold and ss_hot
     - 44.12 ns, 41.64 ns
     - 41.64 ns, 38.95 ns
   * - delay rise and fall with 2 kΩ at inp, ss_cold
     - 41.60 ns, 44.80 ns
     - 38.73 ns, 42.31 ns

Most of what is left on the quiet nets belongs to the cells themselves. The input
pair alone extracts 13.2 fF on each gate, 4.31 fF of it between them, and 6.34 fF on
each drain. The load resistors add 0.8 fF and the second pair 0.6 fF to dp and dn, and
o1 carries 3.0 fF inside the PMOS loads, the second pair and the driver. o1 still
crosses the PMOS loads on its way to the driver.

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

The same run judges every row on Magic's extraction at the five corners, the offset
rows over 40 mismatch samples (``build/signoff/comparator/spec/table.md``). The
schematic column is the same sizing with the comparator's layout left out
(a copy of signoff/comparator.toml with ``layout = ""`` for comparator, run with
``--only spec``):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic
     - after extraction
     - margin after extraction
   * - offset sigma, 40 samples
     - at most 3 mV
     - 1.68 mV (ff_hot)
     - 1.94 mV (ff_hot)
     - 35 %
   * - offset spread, mean ± 3 sigma
     - ±9 mV
     - 6.08 mV (ss_hot)
     - 6.92 mV (ss_hot)
     - 23 %
   * - hysteresis
     - 14 mV to 26 mV
     - 16.28 mV (ss_hot)
     - 16.23 mV (ss_hot)
     - 16 %
   * - delay rise
     - at most 50 ns
     - 31.68 ns (ss_hot)
     - 52.31 ns (ss_hot)
     - −4.6 %, missed
   * - delay fall
     - at most 50 ns
     - 34.57 ns (ss_hot)
     - 54.14 ns (ss_cold)
     - −8.3 %, missed
   * - supply current
     - at most 20 µA
     - 17.76 µA (ff_hot)
     - 17.68 µA (ff_hot)
     - 12 %
   * - area
     - at most 2500 µm²
     -
     - 2426.2 µm²
     - 3.0 %
   * - hysteresis of every sample (stretch)
     - 14 mV to 26 mV
     - 14.35 mV (ss_hot, sample 38)
     - 14.44 mV (ss_hot, sample 23)
     - 3.1 %
   * - bounce shift and level
     - at most 5 mV, at least 100 mVpp
     -
     - 0.625 mV (ss_cold), 110 mVpp
     - 88 %, 10 %

The margin is the distance from the worst figure to the nearer limit, as a fraction of
that limit. The schematic run took 8.5 minutes and the run on the extraction 10 minutes,
both on six cores.

Offset, hysteresis, supply and area hold after extraction. The delay rows do not.
Each point of wiring on dp, dn and o1 adds to the RC of the high-impedance nodes
that the 10 mV overdrive must move. Removing the extracted capacitance of one group
of nets at a time from the netlist (``signoff sim`` of the delay bench at ss_cold with
``extracted`` pointing at an edited copy of the extraction before the quiet nets were
routed first, fall 54.3 ns) gives 43.4 ns without dp and dn,
47.8 ns without o1, 49.7 ns without g and gn, 51.4 ns without na, nb and ns and
51.4 ns without the driver's inner nets.

Three attempts were made, each recorded in ``signoff/pending``:

.. list-table::
   :header-rows: 1

   * - attempt
     - delay rise
     - delay fall
   * - first floorplan (resistors on the left, MOS column on the right, second stage
       below the pair), engine as on the schematic
     - 79.65 ns (ss_hot)
     - 79.63 ns (ss_cold)
   * - load resistors flipped beside the pair, second stage on top of it, driver
       level with o1, dp, dn, g, gn and o1 kept a track from other nets
     - 67.43 ns (ss_hot)
     - 66.07 ns (ss_hot)
   * - engine counting the extracted wiring (dp 15.5 fF with its coupling to dn
       counted twice, o1 5.5 fF, o2 3.3 fF), up to 12 tail and 6 second-stage units,
       and the present floorplan, quiet nets routed first
     - 52.31 ns (ss_hot)
     - 54.14 ns (ss_cold)

With that wiring allowance, the old unit limits of 8 and 4 leave no sizing that
meets the engine's delay and offset margins. The wider limits give the present
sizing, at a common margin of 2.3 %. The engine's delay model reads 36.0 ns at
ss_cold against 49.95 ns and 54.14 ns after extraction (the prediction check's two
listed misses), because it has no term for RS charging the pair's gates and takes
the second stage as fully steered. Holding the model to its measured error with the measured wiring leaves no sizing
within the engine's offset and supply margins. ``python benches/studies/delay_search.py
--tolerance 0.45 --dp-ff 17.7 --o1-ff 6.5`` misses by 1.4 % on delay and 3.0 % on
offset spread, and at a tolerance of 0.55 the best sizing still misses, also with a
unit current of 0.6 µA (``--unit-ua 0.6 --limit-ua 1.2``) or a driver limit of
2 µA to 2.4 µA. The extracted supply current is already 17.7 µA of
20 µA at ff_hot, so a faster core needs less capacitance on dp, dn and o1 rather
than more current. These were the best figures of the first sizing and floorplan, and
the delay redesign below closed both rows.

The bounce row was added to this table later, from the run of Bounce below. The table
is the first sizing's; Delay redesign gives the rows of the redesigned comparator.

Delay redesign
--------------

The first extracted comparator missed both delay rows (52.3 ns rise at ss_hot, 54.1 ns
fall at ss_cold), so its time constants and its driver were reworked. The probe, the
single changes and the new figures below are what that work measured.

Probe of the extracted comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay bench takes ``probe=1`` and then prints, for each step, when g - gn crosses
zero, how far the step kicks gn, when dp and dn cross, and when o1 and o2 cross vdd/2,
all from the midpoint of the step at the source. The supply bench takes ``probe=1`` on
the schematic and splits the current at the points 0.25 mV inside each trip by stage.
``signoff sim signoff/comparator.toml delay --samples 0 --at probe=1`` on the layout of
commit a0a489a (the comparator before this redesign) gave, in ns:

.. list-table::
   :header-rows: 1

   * - corner, edge
     - g - gn at zero
     - kick on gn
     - dp = dn
     - o1 at vdd/2
     - o2 at vdd/2
     - out at vdd/2
   * - ss_cold, rise
     - 15.4
     - 10.5 mV
     - 31.5
     - 42.1
     - 46.1
     - 49.95
   * - ss_cold, fall
     - 16.0
     - 13.9 mV
     - 31.6
     - 47.5
     - 52.0
     - 54.14
   * - ss_hot, rise
     - 16.7
     - 11.9 mV
     - 33.5
     - 45.3
     - 50.6
     - 52.31
   * - ss_hot, fall
     - 17.3
     - 13.3 mV
     - 33.2
     - 49.6
     - 52.3
     - 54.12

The waveform at ss_cold explains the first step. g itself settles in about 4 ns, but
the tail follows the common mode of the step at once and drags gn with it through
M2's gate capacitance, by 13.6 mV at 6 ns on the falling step. The difference g - gn
settles on the full gate capacitance of the pair (about 240 fF with the Miller part of
its Cgd) through RS and RSN, with a time constant near 8 ns, so the pair sees no
overdrive for 16 ns. The extraction adds 6.0 fF between g and gn, which the router
ran side by side. dp and dn then relax on the loads from the tail's partial steering
(598 mV apart at 50 mV of input) towards A1 times the overdrive, and the second stage,
steered only by that (77 mV at ss_cold), slews o1 on about half its tail current.

At ff_hot, parked 0.25 mV before the rising trip (``signoff sim ... supply --schematic
--corner ff_hot --at probe=1``), o1 rested at 0.78 V and o2 at 1.78 V, and the current
split into 1.72 µA in the reference, 7.11 µA in the loads and the feedback resistors,
4.32 µA in the second stage, 1.38 µA in the first inverter and 3.24 µA in the output
PMOS, 17.77 µA in all. The first inverter's two limits were equal, so neither side
won near the threshold and o2 stood where the two mirrored currents met.

Single changes
~~~~~~~~~~~~~~

Each change below was made by hand to a copy of that extraction and to the matching
schematic, and run through ``signoff sim`` of the delay bench at ss_cold and ss_hot
(the extraction is compared with the schematic first, so both copies carry the same
devices). Times are in ns, worst of the two corners:

.. list-table::
   :header-rows: 1

   * - change
     - rise
     - fall
   * - none
     - 52.31
     - 54.14
   * - RS, RSN and RF halved
     - 43.63
     - 46.03
   * - output inverter at 0.35 µm (1 µm and 0.5 µm wide), PMOS limit doubled
     - 56.43
     - 53.20
   * - output inverter at 0.25 µm, PMOS limit doubled
     - 55.11
     - 53.21
   * - RS, RSN and RF halved, two more second-stage units
     - 42.48
     - 44.00
   * - the same with the PMOS limit doubled
     - 42.84
     - 41.92
   * - the same with the PMOS limit four times
     - 43.20
     - 41.10
   * - the same with no PMOS limit, MPI at 0.15 µm
     - 43.71
     - 40.62
   * - the same with no PMOS limit, MPI at 0.3 µm
     - 41.23
     - 42.82
   * - the same with no PMOS limit, MPI at 0.5 µm
     - 41.15
     - 44.16
   * - the same, 0.3 µm, four more second-stage units in place of two
     - 40.61
     - 41.46
   * - the same, 0.3 µm, two more units and RS at 0.4 times
     - 39.68
     - 41.39

A longer output inverter cuts its leakage but slows the rising edge by 4 ns to 8 ns,
since o2 falls only on the first inverter's limit and a weaker output PMOS turns on
later in that fall. Dropping the PMOS limit instead lets MPI take o2 to vdd (1.949 V
at the parked point at ff_hot, against 1.78 V), and the output PMOS then draws 0.53 µA
there instead of 3.24 µA. Two more tail units with the loads unchanged (not in the
table) gave 57.3 ns on the rising edge at ss_hot. The loads' drop grows with the tail
current, so the engine resizes the loads with it. The loads keep their drop, because
a smaller swing on dp and dn would cut the preamplifier's gain and cost offset. The
reference is unchanged, since no flatter reference fits the supply.

The engine
~~~~~~~~~~

``Models.delay_terms`` gives each edge at ss_cold and ss_hot, with and without 2 kΩ at
inp, as the sum of four steps that follow the probe:

* gate: RS (with half the source resistance) times the pair's gate capacitance from
  the tables, its Cgd multiplied by A1, and the measured wiring of g, times the
  logarithm of the step at the gates over the overdrive;
* recovery: RL times the capacitance of dp, times ln(1 + V0/Vf), with V0 the
  partial steering of the tail before the step (tanh of the input over 2 n UT) and
  Vf = A1 times the overdrive;
* o1: one RL time constant for dp - dn to build, then o1's capacitance times its
  swing to the first inverter's threshold over the current that Vf steers in the
  second stage;
* driver: o2's capacitance times vdd/2 over twice the limit (o2 starts to move
  while o1 is still short of the threshold), and the output inverter into the load.

No device carries twice the limit, so the driver term is a fit to the probe and is
named so in the code.

The wiring allowance is the extraction's: g 25.3 fF and dp 18.0 fF, each with its
coupling to its partner counted twice, o1 6.5 fF and o2 3.3 fF. The delay margin is held
at 10 % below 50 ns, which is the design's 45 ns. The supply row is held against a
ledger (``Models.ledger_ua``) of the reference, the core, the second stage, the driver's
limit and the output PMOS's leakage at 125 °C (0.55 µA at ff_hot, from the supply
probe), at both parked points of every corner: parked before the rising trip with the
output PMOS leaking, and before the falling trip with the feedback current. The headroom
of every device that must stay saturated is held at ss_cold and ss_hot, and at both
again with vdd and vss 110 mV closer (the antiphase low point of the bounce), there
without the static 50 mV margin. The pair decided at vcm + 100 mV is held at ss_cold
only: at ss_hot its on side runs into triode there, which costs nothing once out has
switched. ss_hot is held because the reference's current rises with temperature while
the res_xhigh_po loads do not, so there the loads drop the most and t2 comes down
towards the tail's vdsat. Before the redesign the MT2 units sat about 1 mV under
saturation at the trip at ss_hot, while every other amplifying device kept its 50 mV (M3
had 56 mV there and 92 mV at ff_cold), and holding them in the engine of that time gave
a sizing whose cell came to 2,884 µm².

The tighter feasible region needed 30 generations of the search instead of 12, and the
tests that need only the search's outcome run 3 (``tests/test_sizing.py``). The
engine chose RS = 10.0 kΩ, seven second-stage units, a reference ratio of 9 and an
input pair of 2.945 µm fingers at a gm/ID of 19.7, at a common margin of 1.9 %
(``build/sizing/choice.json``).


After the redesign
~~~~~~~~~~~~~~~~~~

The compacted floorplan (Comparator layout) came with the redesign. ``signoff run
signoff/comparator.toml -j 6`` on commit 0e058ad passed every row of the specification
after extraction (``spec`` 17 of 17, 432 s):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - before the redesign
     - after it
   * - offset sigma, 40 samples
     - at most 3 mV
     - 1.94 mV (ff_hot)
     - 1.76 mV (ff_hot)
   * - offset spread, mean ± 3 sigma
     - ±9 mV
     - 6.92 mV (ss_hot)
     - 7.23 mV (ss_cold)
   * - hysteresis
     - 14 mV to 26 mV
     - 16.23 mV to 21.87 mV
     - 15.38 mV to 23.39 mV (2 kΩ at inp)
   * - delay rise
     - at most 50 ns
     - 52.31 ns (ss_hot)
     - 37.89 ns (ss_cold), 38.73 ns with 2 kΩ
   * - delay fall
     - at most 50 ns
     - 54.14 ns (ss_cold)
     - 41.64 ns (ss_cold), 42.31 ns with 2 kΩ
   * - supply current
     - at most 20 µA
     - 17.68 µA (ff_hot)
     - 15.70 µA (ff_hot)
   * - bounce shift
     - at most 5 mV
     - 0.625 mV (ss_cold)
     - 0.375 mV (ss_cold), 0.875 mV with 2 kΩ at vcm 0.87 V
   * - area
     - at most 2500 µm²
     - 2426.2 µm²
     - 2077.3 µm²
   * - hysteresis of every sample (stretch)
     - 14 mV to 26 mV
     - 14.44 mV (ss_hot)
     - 13.22 mV (ss_hot, sample 8), missed

Both delays sit at or under the design's 45 ns at every corner. The probe of the same
layout (``signoff sim signoff/comparator.toml delay --samples 0 --at probe=1``) shows
where the time now goes, in ns from the step:

.. list-table::
   :header-rows: 1

   * - corner, edge
     - g - gn at zero
     - kick on gn
     - dp = dn
     - o1 at vdd/2
     - o2 at vdd/2
     - out at vdd/2
   * - ss_cold, rise
     - 5.5
     - 10.6 mV
     - 23.5
     - 32.4
     - 35.0
     - 37.89
   * - ss_cold, fall
     - 5.7
     - 12.2 mV
     - 22.7
     - 36.2
     - 40.8
     - 41.64
   * - ss_hot, rise
     - 5.7
     - 10.7 mV
     - 24.5
     - 33.9
     - 36.1
     - 37.51
   * - ss_hot, fall
     - 6.0
     - 11.8 mV
     - 22.5
     - 36.3
     - 38.1
     - 38.95

The gate step is a third of what it was, and the preamplifier's recovery (17 ns) is
now the largest term, set by the loads and the capacitance of dp and dn. The kick on
gn is unchanged in size but decays through RSN at 10 kΩ. The compaction took dp from
15.5 fF to 10.4 fF and g from 18.5 fF to 16.4 fF in the extraction.

The engine's predictions against these runs (``make prediction``): 40.16 ns against
37.89 ns rising and 42.83 ns against 41.64 ns falling at ss_cold, 39.53 ns against
37.51 ns and 39.24 ns against 38.95 ns at ss_hot, within 6 %. The wiring allowance is
that of the first layout of the redesign, so the model now reads slightly high.

At ff_hot, parked 0.25 mV before the rising trip (supply probe on the schematic), o1
rests at 0.98 V and o2 at 1.948 V, and the current splits into 1.71 µA in the
reference, 7.04 µA in the loads, 5.02 µA in the second stage, 1.41 µA in the first
inverter and 0.54 µA in the output PMOS. Parked before the falling trip, o2 sits at
3.7 mV and the first inverter draws 0.08 µA. The engine's ledger for ff_hot reads
15.91 µA and 16.51 µA at the two parked points, against 15.70 µA measured at worst.

The 40-sample offset at the input range's ends stays a recorded run, for CI's time:
``signoff sim signoff/comparator.toml trip --samples 40 --corner ss_cold,ff_hot --at
vcm=0.87,1.03`` on the same layout gives a sigma of at most 1.78 mV (ss_cold, vcm
0.87 V) and a mean ± 3 sigma from −6.30 mV to 7.73 mV (ss_cold, vcm 1.03 V), against
3 mV and ±9 mV. The feedback's systematic offset and the new driver threshold shift
both trips there, and the engine's offset spread holds the divider's systematic term
at every corner. At ss_cold and 1.03 V that term grows to about 2.3 mV, and with 40
samples a mean plus three sigma is known only to about ±0.6 mV.

The hysteresis reads about 14 % under vdd·RS/RF, which would leave 1.4 mV of margin at
each end of the row. The correction pass measures the hysteresis at ss_cold and
ff_hot and scales RF, so the resistors' heads and the loop are inside the correction,
and the ends sit at 15.38 mV and 23.39 mV against 14 mV and 26 mV.

What the redesign leaves open is in ``signoff/pending``: the stretch row's samples at
ss_hot (``sizer:miss:hysteresis_mismatch``), whose spread grew with the shorter RS,
and M3's headroom at the trip at ss_cold (``sizer:miss:second_pair_headroom``).


Bounce
------

The period counter switches beside the comparator, and its supply current bounces
both of the comparator's rails. The bounce bench (``benches/bounce.sp``) measures how
far that moves each trip point, in the form the specification gives it: a 20 MHz
square wave riding on vdd and on ground.

Counter model
~~~~~~~~~~~~~

The counter's least significant stage is the kit's own sky130_fd_sc_hd__dfxbp_1 with
Q_N fed back to D, clocked at 40 MHz through a sky130_fd_sc_hd__clkbuf_1, with its bit
driving the clock pin of the next stage (a second dfxbp_1). It runs on a quiet supply
of its own at the corner's vdd. The deck names the cells and signoff brings their
netlists from the kit, so the project keeps no copy of them.

At each corner one transient of the counter, at 0.1 ns steps, measures its bit: the
period, the settled high and low levels (the middle half of each plateau, away from
the overshoot of up to 0.15 V at each edge) and the 10-90 % edges between them. The
bench voids the run if the bit is more than 1 % off 20 MHz, settles more than 10 % off
rail to rail, or takes longer than 1 ns for an edge. The frequency alone would not
show a wrong wave, since a replica with edges 60 times too slow, and an earlier deck
that measured a 25 ns fall, both read 110 mVpp. Levels taken from the swing with its
overshoot made the replica's edges 19 % to 29 % too slow, and left the live bit's
plateaus at 96.8 mVpp at tt while the row read 107.4 mVpp. In the run below:

.. list-table::
   :header-rows: 1

   * - corner
     - settled swing
     - rise, 10-90 %
     - fall, 90-10 %
   * - tt
     - 1.800 V
     - 0.130 ns
     - 0.103 ns
   * - ss_cold
     - 1.620 V
     - 0.179 ns
     - 0.155 ns
   * - ss_hot
     - 1.620 V
     - 0.151 ns
     - 0.157 ns
   * - ff_cold
     - 1.980 V
     - 0.138 ns
     - 0.159 ns
   * - ff_hot
     - 1.980 V
     - 0.133 ns
     - 0.117 ns

During the search the bench applies a replica of that bit: a trapezoid with the
measured period, linear edges of 1/0.8 of the measured 10-90 % times, and 110 mV
between its plateaus, centred on zero. Two voltage-controlled sources add it in series
to the comparator's vdd and vss, with the same sign (in phase) or opposite signs
(antiphase). The inputs and the load stay referred to the quiet ground. 110 mVpp is
harsher than the specification's 100 mVpp, and keeps bounce_level clear of rounding
(100 mVpp reads 99.99999999999987 mV in double precision). A scale fixed at 1.8 V
would give 90 mVpp at 1.62 V.
The bench prints the wave measured between the plateaus at each pin, at every level of
the search, as ``ripple_mvpp``, and every one of those values is held to the row.

The replica is used because simulating the flip-flops at every level of the search
costs about three times as much (a search level took 12 s with them and 3 s without,
on the schematic at tt). ``.param live=1`` runs the search on the flip-flops
themselves, scaled on their settled levels in the same way. At a 1 MHz bounce
(``--at clock=2meg --at toggle=1meg``), where the trips move by several search steps,
the two agree within one step of 0.25 mV at tt and ss_cold (Bounce against a second
reading, below).

Bench
~~~~~

The bench first finds the quiet trip points with the trip bench's two-rate ramps.
Then it searches each trip point under bounce with held levels. Each level is one
transient: the supply ramps up with inp 100 mV on the far side, so that out starts at
the right rail; the bounce starts at 5 µs while inp moves to the level in 1 µs, and
inp is held there for 2 µs of bounce. The level counts as past the trip if out crosses
vdd/2 at any time in that window. A level whose out leaves the rails widened by the
bounce (the false state of the res_xhigh_po model) is run again at time steps of 7 ns
and then 3 ns, and the run is voided if out never stays inside them. Counted as a
flip, such a level made a stand-in comparator whose trip moved 5.75 mV read 3.75 mV.

The levels sit at the quiet trip plus odd multiples of 0.125 mV. The search starts
0.125 mV either side of the quiet trip, doubles its distance until it brackets the
trip, and then halves the bracket to 0.25 mV. A trip that has not moved is found in
two levels, and one that moved 2 mV in about six. The bench prints the far end of the
final bracket as the shift, so a reading is at most 0.25 mV high and never low; an
unmoved trip reads 0.125 mV. The middle of the bracket would let a true shift of up to
5.125 mV read 5.0 mV and pass. A trip beyond 7.875 mV prints as 8 mV with a note. The
figures are ``shift_in_phase_mv``, ``shift_antiphase_mv`` and ``shift_mv``, the
largest of the four cases, as a magnitude.

With the bounce set to zero the search finds the ramp's quiet trips within one
bracket at tt, at ss_cold, at both ends of the input range and with 2 kΩ at inp
(``signoff sim ... bounce --at bounce=0``), so the held levels and the ramps measure
the same trip. A hold of 6 µs at ss_cold and vcm 0.87 V reads as the 2 µs hold does,
and search steps of 20 ns and 2 ns read alike. One bounce run took 38 s to 67 s on one
core in the run below.

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/comparator.toml -j 6`` on the working tree that became commit
a0a489a, which brought the bench in (``build/signoff/comparator``):

.. list-table::
   :header-rows: 1

   * - corner
     - in phase
     - antiphase
     - bounce_shift
     - bounce_level
   * - tt
     - 0.125 mV
     - 0.125 mV
     - 0.125 mV
     - 110.0 mVpp
   * - ss_cold
     - 0.125 mV
     - 0.625 mV
     - 0.625 mV
     - 110.0 mVpp
   * - ss_hot
     - 0.125 mV
     - 0.125 mV
     - 0.125 mV
     - 110.0 mVpp
   * - ff_cold
     - 0.125 mV
     - 0.375 mV
     - 0.375 mV
     - 110.0 mVpp
   * - ff_hot
     - 0.125 mV
     - 0.125 mV
     - 0.125 mV
     - 110.0 mVpp

Both rows are met at every corner, with the worst shift 0.625 mV at ss_cold, where the
falling trip moves up by 0.5 mV in antiphase. The cases beyond the five corners are
rows of our own in ``signoff/comparator.toml``, from the same run:

.. list-table::
   :header-rows: 1

   * - row
     - case
     - limit
     - worst
   * - hysteresis_range_ends
     - vcm 0.87 V and 1.03 V at ss_cold and ff_hot
     - 14 mV to 26 mV
     - 16.28 mV (ss_cold, 0.87 V)
   * - bounce_shift_range_ends
     - the same four cases
     - at most 5 mV
     - 0.625 mV (ss_cold, 0.87 V)
   * - bounce_shift_in_phase_low_end
     - ss_cold, vcm 0.87 V, in phase
     - at most 5 mV
     - 0.125 mV
   * - hysteresis_source_resistance
     - 2 kΩ at inp, five corners
     - 14 mV to 26 mV
     - 17.49 mV to 21.87 mV (ss_hot, ff_cold)
   * - bounce_shift_source_resistance
     - 2 kΩ at inp, ss_cold, vcm 0.87 V and 0.95 V
     - at most 5 mV
     - 0.875 mV (vcm 0.87 V)
   * - delay_rise_source_resistance
     - 2 kΩ at inp, ss_cold
     - at most 50 ns
     - 50.93 ns, missed
   * - delay_fall_source_resistance
     - 2 kΩ at inp, ss_cold
     - at most 50 ns
     - 54.90 ns, missed

The two delay rows at 2 kΩ miss as the delay rows without it do, and stand in
``signoff/pending``. The offset at both ends of the input range, over 40 mismatch
samples at ss_cold and ff_hot, is a recorded run rather than a row, to keep CI inside
its time: ``signoff sim signoff/comparator.toml trip --at resolution=20u`` on the
working tree before the trip bench's step was committed at that value gave a mean ± 3
sigma from −7.22 mV to 7.54 mV, the worst at ss_cold and vcm 1.03 V, against ±9 mV.

Hand estimate
~~~~~~~~~~~~~

At tt, each rail moves by ±55 mV. The paths, largest first:

- Feedback's return. out sits on a rail, so RF brings that rail's bounce to g through
  the divider RS/(RS + RF) = 23.06 kΩ/2.293 MΩ = 0.01006, which is 0.55 mV on g for
  55 mV on the rail. With out low the rising trip follows vss, and with out high the
  falling trip follows vdd, so at the worse extreme each trip moves inward by 0.55 mV,
  in phase and in antiphase alike. 2 kΩ at inp makes it 0.60 mV.
- Reference. nb is held to vss by MCAP, and na to the reference's own nodes, so in
  phase both follow their rails. In antiphase vdd − vss steps by 110 mV at each edge
  and the bias lines are kicked through the junctions and gates between them, which
  moves every bias current until the reference recovers. Statically the beta
  multiplier's current barely moves over ±110 mV, so the estimate for slow bounce is
  under 0.05 mV; the kick is left to the simulation below.
- Tail. Its gate follows vss through nb, and its drain follows the inputs' common mode
  relative to vss, which the pair rejects. Under 0.05 mV.
- Loads. RL1 and RL2 carry vdd's bounce to dp and dn alike, a common-mode step at the
  second stage, divided by the preamplifier's gain of about 10 when referred to the
  input. Under 0.05 mV.
- Driver. At a held level it does not switch, and a move of the first inverter's
  threshold is divided by the gain of both stages ahead of it. A few µV.

So the estimate is 0.55 mV at either extreme of a slow bounce, set by the feedback.
At 20 MHz the wave changes sign every 25 ns, while the comparator needs microseconds
to decide on a fraction of a millivolt, so it sees the average, and the shift should
fall to a bracket or two.

Bounce against a second reading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second reading holds vdd and vss at their bounce extremes as DC in the trip bench
(``--at vdd_offset=0.055,-0.055 --at vss_offset=0.055,-0.055``, no mismatch). A trip
under a slow square wave is the worse of its two extremes: the lower rising trip and
the higher falling trip. The bounce bench runs slow at 1 MHz
(``--at clock=2meg --at toggle=1meg``). Both ran with the benches of commit a0a489a
(``build/scratch/trip_dc2`` and ``build/scratch/bounce_1mhz``), the 20 MHz column is
the run above. The table gives the move of each trip point from its quiet value, the
bench's as the middle of its bracket (±0.125 mV):

.. list-table::
   :header-rows: 1

   * - case
     - DC extremes
     - bench, 1 MHz
     - bench, 20 MHz
   * - tt, in phase, rising / falling
     - −0.56 / +0.54 mV
     - −0.50 / +0.50 mV
     - 0 / 0 mV
   * - tt, antiphase, rising / falling
     - −0.53 / +0.56 mV
     - −0.50 / +0.50 mV
     - 0 / 0 mV
   * - ss_cold, in phase, rising / falling
     - −0.56 / +0.54 mV
     - −0.50 / +0.50 mV
     - 0 / 0 mV
   * - ss_cold, antiphase, rising / falling
     - −0.38 / +0.77 mV
     - 0 / +3.50 mV
     - +0.25 / +0.50 mV

At tt the two readings and the hand estimate of 0.55 mV agree within one bracket in
every case, with the same sign for each edge, so a factor of 2 in the bench's scaling
(0.25 mV or 1.1 mV) or a swapped edge (a rising trip moving up) would show. With the
flip-flops in place of the replica the 1 MHz bench read the same at tt, and at ss_cold
+3.75 mV in place of +3.50 mV on the antiphase falling trip.

At ss_cold in antiphase the slow bench moves the falling trip by 3.5 mV, four times the
DC reading, so the reference's kick matters there. ``benches/studies/bounce_paths.sp``
holds inp 3 mV inside the falling trip and records the inner nodes
(``signoff sim signoff/comparator.toml bounce_paths --corner ss_cold --at
rate=20meg,1meg --at phase=1,-1``):

.. list-table::
   :header-rows: 1

   * - ss_cold
     - na from vdd
     - nb from vss
     - dp − dn
   * - in phase, 20 MHz
     - 1.6 mVpp
     - 1.0 mVpp
     - 14 mVpp
   * - in phase, 1 MHz
     - 1.8 mVpp
     - 1.6 mVpp
     - 15 mVpp
   * - antiphase, 20 MHz
     - 70 mVpp
     - 16 mVpp
     - 15 mVpp
   * - antiphase, 1 MHz
     - 93 mVpp
     - 25 mVpp
     - 87 mVpp

In antiphase na does not follow vdd, so every PMOS source of the reference and the
driver sees its VSG swing by tens of millivolts, and nb is kicked by 16 mV to 25 mV
against vss. At 20 MHz that averages out before it reaches dp and dn. With 500 ns per
half period it does not, and dp − dn swings by 87 mV. The specification's bounce is
20 MHz, and its rows hold with 4.4 mV to spare. The counter's higher bits switch at
10 MHz, 5 MHz and below, though, so this is a weakness of the present reference: a
capacitor from na to vdd is the obvious cure, and it is listed as
``sizer:review:bounce_reference`` for the redesign that follows.

The figure shows the search of the falling trip at ss_cold in antiphase, the case
that moves, from ``python doc/bounce.py --corner ss_cold`` at commit a0a489a
(``build/scratch/bounce_figure``). The upper plot shows four periods of
the bounce at the pins; the lower one shows out at each level, two of which flip and
two of which hold:

.. image:: figures/bounce.png
   :width: 100%

Edges at a trip point
~~~~~~~~~~~~~~~~~~~~~

The counter counts edges of out, so out must cross vdd/2 exactly once at each trip
point, however slowly inp passes it. On a slow ramp o1 creeps up to the driver's
threshold, and bounce reaches the decision in two ways while it does. Seen from the
comparator's rails, each bounce edge is a step of both inputs together. g recovers
through RS and the source resistance and gn through RSN alone, so with a source at inp
and a stiff inn the two differ for a few ns after every edge. In antiphase vdd − vss
also steps by 100 mV, and the first inverter's threshold, at about vdd minus MPI's VSG,
steps with vdd. RF moves g by the hysteresis only after out has swung, through its own
distributed RC onto the pair's gate. We wrote out g, gn, o1 and out from the edges
bench at tt with 2 kΩ at inp on the extracted design of commit 17faf91, which has
neither capacitor. There g − gn swung by 7.6 mV to 9.6 mV peak to peak on the ramps
before the trip, o1 rose 0.15 V in the last 200 ns before out crossed, and g − gn
reached 18 mV of its 21 mV step only 12 ns after out crossed, averaged over five clean
trips. A kick of the other sign inside those 12 ns could send out back. CF holds the
decision at the input, since out's edge moves g through it at once (Core B), and CP
holds it at the driver, since out's edge moves o1 onward through it (Driver).

``benches/edges.sp`` finds the quiet trips with a coarse ramp of 10 mV/µs, then runs
six cycles under a 20 MHz square wave of 100 mVpp with 0.2 ns edges on both rails
(in phase in one transient, in antiphase in a second). Each cycle holds inp 100 mV
below vcm for 0.5 µs, moves it in 0.3 µs to 3 mV below the rising trip, ramps it at
2 mV/µs to 3 mV past it, holds it 100 mV above vcm, and does the same down through the
falling trip. A cycle lasts 152 bounce periods and a sixth, so each cycle meets the
bounce 8.3 ns later in its period. The bench counts out's crossings of vdd/2 in each
window, from the start of an approach to the end of the hold after its ramp, and
prints the largest count less one as ``extra_edges``. A window whose first crossing
misses its ramp voids the run, and a run that leaves the rails or misses a trip is
repeated at steps of 2 ns and 1 ns, for the res_xhigh_po model's false state. The
ramps reach 3 mV beyond each quiet trip, against the 0.875 mV that bounce moves a trip
at most (Rows after extraction, above). The row ``bounce_edges`` holds
``extra_edges`` to 0 with 2 kΩ at inp at the five corners, and one run takes about
2 minutes on one core after extraction.

``tests/test_edges.py`` runs the bench on a stand-in comparator whose hysteresis and
coupling of each rail's motion are set by hand. It checks one edge in each of the 24
windows of a clean stand-in, extra edges from a kick larger than the hysteresis in
phase only and in antiphase only, the largest excess over both phases in either order,
the counts against out's waveform counted again in Python, a trip pushed off the ramp
(2.5 mV passes, 3.5 mV voids), the bounce at 99 % and 97 % of its height, out past the
rails quietly and under bounce, an inverted stand-in and a missing bench.

The two capacitors leave every DC figure where it was. Out's edge steps o1 through CP
by vdd·CP/(CP + Co1), about 0.3 V at tt with o1's 12.6 fF (5.8 fF of devices from the
tables and 6.8 fF of extracted wiring), three times the 100 mV by which antiphase
bounce moves the threshold. Either capacitor alone holds the row's own cases. On the schematic
at 1 ns bounce edges, CF alone still let out fire three times at tt with no source
resistance and at ss_hot with 1 kΩ, in antiphase, so both are drawn.

The extracted comparator in each run below, ``signoff sim signoff/comparator.toml
edges`` unless named otherwise:

.. list-table::
   :header-rows: 1

   * - case
     - run
     - extra_edges
   * - without CF and CP, 2 kΩ, five corners
     - the design of commit 17faf91 with the bench as first written
     - 2 at tt, ss_hot, ff_cold and ff_hot; 0 at ss_cold
   * - the planted fault (both capacitors left out), 2 kΩ, five corners
     - ``tests/faults/hold_capacitors_removed.patch`` on commit 87e6d7c
     - 2 at tt, ff_cold and ff_hot; 0 at ss_cold and ss_hot
   * - bounce_edges: 2 kΩ, 0.2 ns edges, five corners
     - ``signoff run`` of commit 72b702d
     - 0 at every corner
   * - 0 Ω, 1 kΩ and 2 kΩ, each at 0.2 ns and 1 ns edges, five corners (30 runs)
     - ``--at rsource=1m,1000,2000 --at edge=0.2n,1n`` on commit fb302e3
     - 0 in every run
   * - twelve phases 4.2 ns apart, 2 kΩ, tt, ss_hot, ff_cold and ff_hot
     - ``--at phases=12`` on commit fb302e3
     - 0 at every corner

In one of the 30 runs (ss_hot, 0 Ω, 0.2 ns) the in-phase transient landed in the
res_xhigh_po model's false state and was repeated at a 2 ns step. The capacitors cost
delay: against the run of commit 0e058ad, the rising delay at ss_cold grew from
37.89 ns to 39.49 ns and the falling one from 41.64 ns to 44.4 ns (45.1 ns with 2 kΩ).
The delay bench on the extraction of commit 72b702d at ss_cold, with one capacitor's
line taken out at a time, reads 38.38 ns and 42.17 ns without CP and 39.34 ns and
44.30 ns without CF, so CP's load on o1 before out moves costs most of it, 1.1 ns on
the rising edge and 2.2 ns on the falling one, and the wiring the two added the rest. With 2 kΩ that is past the 45 ns that the
delay redesign aimed at, though inside the row's 50 ns, and ``signoff/pending`` lists it
as ``sizer:miss:delay_target``.

CI time
~~~~~~~

CI must end within 60 minutes on two cores, and we hold it to 50. The clean-clone run of
``.ci/run`` on commit 771fc33 (``taskset -c 0,1``, empty HOME) took 2531 s: 197 s for
the tables and views, 760 s for the tests, 1556 s for ``signoff run`` (1219 s of it in
``spec``, 336 s in ``faults``) and 14 s for the prediction check, with 358 ngspice runs
in all. The bounce bench's rows and the five edges runs of ``bounce_edges`` are the
dearest part of ``spec``. The halved input device's fault, held to offset_spread, is
200 trip runs in series, and the fault without CF and CP needs a rebuild, an extraction
and five edges runs, so neither fits beside them and both run at a release only
(Planted faults).

Planted faults
~~~~~~~~~~~~~~

``tests/faults/input_width_halved.patch`` leaves out the via from the strip that M1's
two lower fingers share to the dp track, and gives those fingers a drain net of their
own in the sized pair, so schematic and layout agree and LVS matches. M1 then conducts
through half its width. Its offset at tt moves from 0.79 mV to +35.9 mV, near
n·UT·ln 2, and the [[fault]] entry holds it to offset_spread. That is 200 trip runs in
series, 1325 s on this machine in the redesign's full run, where the fault was caught;
on two cores CI stopped it at its time limit, so the entry runs with ``--release`` only.
In CI, ``tests/test_faults.py`` applies the same patch to a copy and holds it to one
trip run at tt, where the offset leaves the ±9 mV row. The fault is planted in the
sized pair after grid snapping rather than in the specification, which holds one gm/ID
and length per group, so a width patch there would change both input devices, raise
the sigma only to about 2.3 mV and go uncaught.

``tests/faults/tail_resistor_bias.patch`` feeds the tail's mirror from a diode on its
own net, supplied through 2.39 MΩ of res_xhigh_po from vdd, drawn in a block of its
own. The tail current then follows the supply: 4.15 µA at 1.62 V, 4.84 µA at 1.80 V
and 5.53 µA at 1.98 V, against 4.74 µA, 4.85 µA and 4.94 µA from the reference. Under
the bounce bench it read as the design did, 0.625 mV at ss_cold and 0.125 mV at the
other corners. On the redesigned comparator it reads 0.625 mV at ss_cold against the
design's 0.375 mV, one bracket more and far under the 5 mV limit, so the row does not
catch it. The hysteresis of core B is set by
RS/RF and out's swing, and the pair's offset in weak inversion does not depend on its
current, so a tail that moves by ±12 % moves the trips by much less than a bracket,
as Comparator sizing tool: architecture (Sign-off and CI) expected. In phase the tail
does not move at all, because vdd − vss stays fixed, and the bias filter averages the
20 MHz wave. The design is not weakened to catch the fault, which stands in
``signoff/pending`` as ``comparator:faults:tail_resistor_bias``. A second entry could
hold the same patch against a check of the reference's line regulation.

``tests/faults/hold_capacitors_removed.patch`` leaves CF and CP out of the sized
comparator and lets the feedback resistors and the driver be drawn without them, so
schematic and layout agree. Held to ``bounce_edges`` after extraction, out then makes
two extra edges at tt, ff_cold and ff_hot (Edges at a trip point). A rebuild,
extraction and five edges runs take about 7 minutes of CI on two cores, so the entry
runs with ``--release`` only, and ``tests/test_faults.py`` holds the same patch to the
edges bench at tt on the schematic in CI, where out also fires more than once. Either
capacitor alone holds the row, so a patch that drops only one would not be caught.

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

The core that carries the gain and the hysteresis is chosen by a schematic study at
the five corners, which has not run yet. Until then only the input pair is sized
and drawn. It is signed off as the cell ``input_pair`` for DRC, LVS and extraction.
Every other part of the comparator is listed in ``signoff/pending``.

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

Until the sizing engine exists, the pair is sized by hand equations in
``sizer/equations.py``. We use the EKV interpolation of gm/ID against the inversion
coefficient IC,

.. math::

   \frac{g_m}{I_D} = \frac{2}{n U_T \left(1 + \sqrt{1 + 4\,IC}\right)},
   \qquad
   IC = \frac{I_D}{I_{spec} \, W/L}

with two constants fitted to the kit's nfet_01v8 at L = 1 µm. The slope factor
n = 1.35 follows from the weak-inversion ceiling of 21.6 /V that the kit shows at
125 °C (1 / (21.6 /V x 34.3 mV)). The kit gives 20.3 /V at 0.3 µA per square at
27 °C, which is IC = 0.58 and so a specific current of 0.52 µA per square.

The specification asks for gm/ID = 22 /V at 1 µA per device with L = 1.5 µm. That
is IC = 0.39, so W/L = 1 µA / (0.39 x 0.52 µA) = 4.93 and W = 7.40 µm. Offset sets
a floor on the area. With the kit's threshold mismatch of 3.36 mV·µm and its
geometry factor of about 1.15, a pair of two W·L = 10 µm² devices has

.. math::

   \sigma_{V_{OS}} = \sqrt{2} \times \frac{3.36 \times 1.15}{\sqrt{W L}} = 1.73\ \text{mV}

so the width is raised, if needed, until W·L reaches 10 µm². At L = 1.5 µm the
gm/ID width already gives 11.1 µm², so the floor does not bind. Each device is
drawn as four fingers, and the finger width is rounded up to the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - finger W x L
     - 1.855 µm x 1.5 µm
   * - fingers per device
     - 4
   * - W·L per device
     - 11.13 µm²
   * - pair offset sigma, threshold term only
     - 1.64 mV

The 1.64 mV leaves about 2.2 mV of the 3 mV offset row for the loads and the later
stages, which the core study must respect.

Two ngspice runs in ``tests/test_against_ngspice.py`` check these equations at one
point each. A DC sweep of M1's four fingers at tt gives 21.6 /V at 1 µA against the
22 /V asked for. Eighty diode-connected copies of the pair in one run of the tt_mm
section, with seed 7, give an offset sigma of 1.70 mV against the hand figure of
1.64 mV.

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

Each row carries a met2 track for each drain net over its diffusion. The tail
columns of both rows are joined by a met1 bar across the gap between the rows. In
each row one gate net runs on a met1 strap right next to the gate contacts, and the
other is carried on li1 past it to a second met1 strap further out. The top row has
inp inside and the bottom row has inn inside, so both inputs see the same wiring.
Vertical met1 links outside the rows (inp and dp on the left, dn and inn on the
right) join the two rows and run over the dummies. Every port is a label on a met1
pin shape in the top cell.

The figures below come from ``signoff run signoff/comparator.toml`` in CI on a clean
clone (``build/signoff/comparator/report.json``), with drc, lvs and pex passing for
input_pair.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - bounding box
     - 15.03 µm x 8.50 µm
   * - input_pair.area_um2
     - 127.755
   * - input_pair.wiring_fF
     - 27.53
   * - lvs
     - 12 devices and 7 ports match

In the extracted netlist of that run the two inputs carry the same wiring
capacitance: 2.76 fF to vss, 1.03 fF to their own drain, 0.25 fF to the other
drain and 0.69 fF to tail, with 2.33 fF between inp and inn. A first version that
kept inp inside in both rows gave inn 3.60 fF to vss against 2.03 fF on inp.

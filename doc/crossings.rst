Crossing corners and power-up
=============================

The five corners of the specification pair slow devices with the low supply and high
resistors, and fast devices with the high supply and low resistors. The comparator
must also work where those pairings cross, at skewed process, at both ends of the
oscillator's input range and while vdd comes up. ``signoff/crossings.toml`` includes
``signoff/comparator.toml`` and adds eight crossing corners and the power-up bench
(``benches/studies/powerup.sp``). ``make crossings`` runs the trip, delay and supply
benches at the crossing corners, the same benches at vcm 0.87 V and 1.03 V at ss_cold
and ff_hot, the bounce bench at ss_cold and vcm 0.87 V, and the power-up bench at
ss_cold and ff_hot, all on the extracted comparator and outside CI. Offset is not
run here, since its rows need mismatch samples. Every figure below is from ``make
crossings`` on commit be26755 with its default of five workers, and every row that
it ran was met. The target took about five minutes.

Crossing corners
----------------

.. list-table:: Corners added by ``signoff/crossings.toml``
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - resistors and capacitors
   * - ss_cold_rlow
     - ss
     - 1.62 V
     - -40 °C
     - low
   * - ff_hot_1v62_rhigh
     - ff
     - 1.62 V
     - 125 °C
     - high
   * - ff_cold_1v62
     - ff
     - 1.62 V
     - -40 °C
     - low
   * - ss_hot_1v98
     - ss
     - 1.98 V
     - 125 °C
     - high
   * - sf_cold, fs_cold
     - sf, fs
     - 1.62 V
     - -40 °C
     - typical
   * - sf_hot, fs_hot
     - sf, fs
     - 1.98 V
     - 125 °C
     - typical

``signoff sim -j 5 signoff/crossings.toml trip delay supply --samples 0 --corner
ss_cold_rlow,ff_hot_1v62_rhigh,ff_cold_1v62,ss_hot_1v98,sf_cold,fs_cold,sf_hot,fs_hot
--out build/crossings/corners``, vcm 0.95 V and nothing at inp. Trip points are from
vcm; supply is the worst of the ten points of the supply bench.

.. list-table:: Rows at the crossing corners
   :header-rows: 1

   * - corner
     - trip rise
     - trip fall
     - hysteresis, 14 to 26 mV
     - delay rise, at most 50 ns
     - delay fall, at most 50 ns
     - supply, at most 20 µA
   * - ss_cold_rlow
     - 9.64 mV
     - -5.82 mV
     - 15.46 mV
     - 28.93 ns
     - 32.07 ns
     - 9.86 µA
   * - ff_hot_1v62_rhigh
     - 9.20 mV
     - -6.19 mV
     - 15.39 mV
     - 37.48 ns
     - 37.78 ns
     - 10.81 µA
   * - ff_cold_1v62
     - 9.84 mV
     - -5.60 mV
     - 15.45 mV
     - 27.22 ns
     - 31.23 ns
     - 9.30 µA
   * - ss_hot_1v98
     - 9.15 mV
     - -9.68 mV
     - 18.84 mV
     - 39.09 ns
     - 37.97 ns
     - 11.86 µA
   * - sf_cold
     - 11.71 mV
     - -3.76 mV
     - 15.48 mV
     - 32.11 ns
     - 37.25 ns
     - 8.11 µA
   * - fs_cold
     - 9.44 mV
     - -5.98 mV
     - 15.42 mV
     - 33.40 ns
     - 36.00 ns
     - 8.04 µA
   * - sf_hot
     - 9.15 mV
     - -9.71 mV
     - 18.86 mV
     - 33.29 ns
     - 33.39 ns
     - 13.29 µA
   * - fs_hot
     - 9.19 mV
     - -9.64 mV
     - 18.83 mV
     - 35.22 ns
     - 33.38 ns
     - 13.38 µA

The same run took the specification's own rows beyond the five corners to every
crossing corner, since ``--corner`` replaces each row's corners.

.. list-table:: Rows beyond the five corners, at the crossing corners (same run)
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - hysteresis, vcm 0.87 V and 1.03 V
     - 14 mV to 26 mV
     - 15.38 mV, all 16 within 15.38 mV to 18.84 mV
     - ff_hot_1v62_rhigh, vcm 0.87 V
   * - hysteresis, 2 kΩ at inp
     - 14 mV to 26 mV
     - 22.64 mV, all 8 within 18.08 mV to 22.64 mV
     - sf_hot
   * - delay rise, 2 kΩ at inp
     - at most 50 ns
     - 39.95 ns
     - ss_hot_1v98
   * - delay fall, 2 kΩ at inp
     - at most 50 ns
     - 38.75 ns
     - ss_hot_1v98

sf moves the trip points most. At sf_cold both sit about 2 mV above those of fs_cold
(11.71 mV and -3.76 mV against 9.44 mV and -5.98 mV), and the offset reads 3.98 mV,
rising to 4.40 mV at vcm 1.03 V. The hysteresis stays within 0.1 mV of the other cold
corners. out holds both states at both skews, so o1's low rest stays below the first
inverter's threshold (comparator.rst, Driver), and the delays stay under 38 ns and
the parked supply current under 14 µA.

Ends of the input range
-----------------------

``signoff sim -j 5 signoff/crossings.toml trip delay supply --samples 0 --corner
ss_cold,ff_hot --at vcm=0.87,1.03 --out build/crossings/range_ends``.

.. list-table:: Rows at vcm 0.87 V and 1.03 V
   :header-rows: 1

   * - corner, vcm
     - trip rise
     - trip fall
     - hysteresis
     - delay rise
     - delay fall
     - supply
   * - ss_cold, 0.87 V
     - 8.79 mV
     - -6.63 mV
     - 15.42 mV
     - 37.94 ns
     - 41.96 ns
     - 7.23 µA
   * - ss_cold, 1.03 V
     - 10.26 mV
     - -5.15 mV
     - 15.41 mV
     - 37.83 ns
     - 41.38 ns
     - 7.19 µA
   * - ff_hot, 0.87 V
     - 8.43 mV
     - -10.41 mV
     - 18.84 mV
     - 29.37 ns
     - 28.90 ns
     - 15.64 µA
   * - ff_hot, 1.03 V
     - 9.94 mV
     - -8.88 mV
     - 18.83 mV
     - 29.50 ns
     - 28.64 ns
     - 15.75 µA

With 2 kΩ at inp in the same run, the hysteresis reaches 23.31 mV (ff_hot, vcm
1.03 V) and the delays 38.77 ns rising and 42.64 ns falling (ss_cold, vcm 0.87 V). That
falling edge is the slowest in all of these runs, 7.4 ns under its limit.

Bounce at the low end
---------------------

``signoff sim -j 5 signoff/comparator.toml bounce --samples 0 --corner ss_cold --at
vcm=0.87 --out build/crossings/bounce``, 110 mVpp of bounce at 20 MHz on both rails.
The shifts are quantised to the bench's search bracket of 0.125 mV.

.. list-table:: Bounce shift at ss_cold, vcm 0.87 V, at most 5 mV
   :header-rows: 1

   * - source at inp
     - antiphase
     - in phase
     - worst
   * - none
     - 0.625 mV
     - 0.125 mV
     - 0.625 mV
   * - 2 kΩ
     - 0.875 mV
     - 0.375 mV
     - 0.875 mV

Power-up
--------

The power-up bench ramps vdd linearly from 0 V with inn at vcm (0.95 V) and inp held
50 mV above it (side 1) or below it (side -1), then holds vdd for 50 µs. It reports
how long after vdd reaches 90 % out enters the band within 10 % of the right rail and
stays there until the end, and voids the run with an Error line if out ends at the
wrong rail or between the rails, if it leaves the rails, or if nr stays under 20 mV,
which means that the reference has not started. A settle time of
0 means that out was already in that band when vdd passed 90 %.

``signoff sim -j 5 signoff/crossings.toml powerup --corner ss_cold,ff_hot --at
ramp=1u,100u --at side=1,-1 --out build/crossings/powerup``, 100 fF on out.

.. list-table:: Power-up on the extracted comparator
   :header-rows: 1

   * - corner, ramp, inp
     - settle after 90 % vdd
     - vdd as out settles
     - highest out, vdd then
     - nr, reference current
     - supply once settled
   * - ss_cold, 1 µs, above
     - 0.124 µs
     - 1.62 V
     - 1.635 V, 1.62 V
     - 63.1 mV, 0.36 µA
     - 7.21 µA
   * - ss_cold, 1 µs, below
     - 0.119 µs
     - 1.62 V
     - 0.895 V, 0.969 V
     - 63.1 mV, 0.36 µA
     - 6.49 µA
   * - ss_cold, 100 µs, above
     - 0
     - 1.21 V
     - 1.619 V, 1.62 V
     - 63.1 mV, 0.36 µA
     - 7.21 µA
   * - ss_cold, 100 µs, below
     - 0
     - 1.13 V
     - 0.900 V, 0.745 V
     - 63.1 mV, 0.36 µA
     - 6.49 µA
   * - ff_hot, 1 µs, above
     - 0
     - 1.51 V
     - 1.978 V, 1.98 V
     - 106.4 mV, 0.74 µA
     - 14.97 µA
   * - ff_hot, 1 µs, below
     - 0
     - 0.87 V
     - 0.705 V, 0.719 V
     - 106.4 mV, 0.74 µA
     - 14.00 µA
   * - ff_hot, 100 µs, above
     - 0
     - 0.89 V
     - 1.978 V, 1.98 V
     - 106.4 mV, 0.74 µA
     - 14.97 µA
   * - ff_hot, 100 µs, below
     - 0
     - 0.63 V
     - 0.623 V, 0.459 V
     - 106.4 mV, 0.74 µA
     - 14.00 µA

The reference starts and out settles at the right rail in all eight runs. The
reference current is nr, the source of MRN2, over RR at the corner (176.3 kΩ at
ss_cold and 144.0 kΩ at ff_hot, the kit's values from ``sizer/passives.py``), since
the extraction's devices cannot be probed by name. The slowest start is at ss_cold with
the 1 µs ramp, where out settles 19 ns to 24 ns after vdd reaches its full value.

With inp below inn, out rises on the way up before it settles low: to 0.895 V at
ss_cold with the 1 µs ramp while vdd is at 0.969 V, and above vdd at the slow ramps
(0.900 V against 0.745 V at ss_cold). There out is not driven but pulled up from the
inputs, held at their full levels, through RS and RF. A counter on the same vdd may
take that pulse for an edge. No row covers it, so it is not counted as a miss; whether
the oscillator's inputs can stand at their levels before vdd is up is for the
oscillator bench (``sizer:bench:oscillator``).

With the hold capacitors
------------------------

CF and CP (Hysteretic comparator, Edges at a trip point) came after the runs above, so
``make crossings`` was run again on commit 771fc33, which has both, again with five
workers. Every row that it ran was met. The worst figures of that run:

.. list-table::
   :header-rows: 1

   * - row
     - crossing corners
     - ends of the input range
   * - hysteresis
     - 15.37 mV (ff_hot_1v62_rhigh)
     - 15.42 mV (ss_cold, 0.87 V)
   * - delay_rise
     - 40.85 ns (ss_hot_1v98)
     - 39.54 ns (ss_cold, 0.87 V)
   * - delay_fall
     - 39.99 ns (ss_hot_1v98)
     - 44.73 ns (ss_cold, 0.87 V)
   * - supply_current
     - 13.38 µA (fs_hot)
     - 15.75 µA (ff_hot, 1.03 V)
   * - hysteresis_source_resistance
     - 22.64 mV (sf_hot)
     - 23.33 mV (ff_hot, 0.87 V)
   * - delay_rise_source_resistance
     - 41.74 ns (ss_hot_1v98)
     - 40.40 ns (ss_cold, 0.87 V)
   * - delay_fall_source_resistance
     - 40.80 ns (ss_hot_1v98)
     - 45.46 ns (ss_cold, 0.87 V)

The bounce rows at ss_cold and vcm 0.87 V read 0.625 mV (0.875 mV with 2 kΩ at inp).
Out settles at the right rail in all eight power-up runs, and the pulse with inp below
inn is as before, 0.90 V at ss_cold with the 100 µs ramp while vdd is at 0.717 V.

.. ----------------------------------------------------------------------------
.. crossings.rst   blocks at corners between the named ones
.. ----------------------------------------------------------------------------

==============================
pewter-quad corner crossings
==============================

1 Crossings
===========

The four named corners pair slow MOS with slow passives and fast MOS with
fast passives, and tie the supply to the process. The specification's
ranges also allow the crossings below, which were each run once outside CI
with every block's shortest bench. They are defined as extra corners in
``bench/crossings.toml``, which includes the sign-off configuration and
lies outside ``signoff/``, so CI does not run it and the locked limits are
untouched. Slow MOS at 1.08 V and -40 C is the cold corner already.

The crossings are set out in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 10 22 10 14

   * - Crossing
     - MOS
     - Passives and HBT
     - VDD
     - Temperature
   * - fast_low_hot
     - ff
     - bcs
     - 1.08 V
     - 85 C
   * - ff_wcs
     - ff
     - wcs
     - 1.20 V
     - 27 C
   * - ss_bcs
     - ss
     - bcs
     - 1.20 V
     - 27 C

2 Results
=========

Every figure below comes from one run of
``signoff sim bench/crossings.toml BENCH --corner CROSSING --samples 0``,
where BENCH is the bench named in the table, on the schematic view with
every analog block as transistors. The wake run has pq_seq in d_cosim, and
was made at fast_low_hot only. Mismatch samples were left out. The limits
are the specification's rows, and a limit that the specification sets at
one corner only is shown for comparison.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 12 12 12 10

   * - Figure
     - Limit
     - Bench
     - fast_low_hot
     - ff_wcs
     - ss_bcs
     - View
   * - Psat at 2.44 GHz (dBm)
     - at least 12
     - psat
     - 14.30
     - 15.29
     - 15.23
     - schematic
   * - PAE at Psat (%)
     - at least 20
     - psat
     - 31.0
     - 28.7
     - 32.1
     - schematic
   * - Supply current at Psat (mA)
     - at most 145 at typ
     - psat
     - 77.4
     - 95.0
     - 84.0
     - schematic
   * - Stress margin, whole psat run (V)
     - at least 0
     - psat
     - 0.155
     - 0.082
     - 0.113
     - schematic
   * - Driver drain peak (V)
     - none
     - psat
     - 1.270
     - 1.334
     - 1.317
     - schematic
   * - Driver drain valley (V)
     - none
     - psat
     - 0.068
     - 0.084
     - 0.041
     - schematic
   * - Small-signal gain, 2.40 to 2.4835 GHz (dB)
     - at least 18
     - gain
     - 21.08
     - 20.47
     - 22.30
     - schematic
   * - Edwards mu, driver, differential
     - at least 1.05
     - mu
     - 1.066
     - 1.066
     - 1.065
     - schematic
   * - Edwards mu, driver, common mode
     - at least 1.05
     - mu
     - 1.067
     - 1.065
     - 1.065
     - schematic
   * - Edwards mu, output units, differential
     - at least 1.05
     - mu
     - 1.104
     - 1.105
     - 1.106
     - schematic
   * - Edwards mu, output units, common mode
     - at least 1.05
     - mu
     - 1.117
     - 1.113
     - 1.115
     - schematic
   * - Regulator phase margin (deg)
     - at least 45
     - vreg
     - 80.2
     - 84.5
     - 77.6
     - schematic
   * - Driver feed at full-drive load (V)
     - none
     - vreg
     - 0.719
     - 0.757
     - 0.731
     - schematic
   * - Power-down supply current at 85 C (uA)
     - at most 10 at fast
     - pdown
     - 1.95
     - 2.04
     - 0.11
     - schematic, without pq_seq's idle current
   * - EN edge to envelope within 0.5 dB (ns)
     - at most 300
     - wake
     - 130.9
     -
     -
     - schematic, pq_seq in d_cosim
   * - Pout after wake-up (dBm)
     - at least 12
     - wake
     - 14.30
     -
     -
     - schematic, pq_seq in d_cosim

3 Findings
==========

Every block works at every crossing, and no row of the specification is
missed. The smallest margins are the stress margin at ff_wcs (0.082 V, where
the driver's drain peaks at 1.334 V) and the feed regulator's output at
fast_low_hot, 0.719 V against the 0.75 V ± 50 mV set in section 4 of the
pewter-quad architecture. The stretch PAE of
30 %, which the specification sets at the typical corner only, is not
reached at ff_wcs (28.7 %).

The power-down row is held at 85 C by the specification, so the pdown bench
ran at 85 C at every crossing, not at the crossing's own temperature. The
output units' schematic and extracted mu figures are the same run until the
core is drawn.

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
where BENCH is the bench named in the table, made on the design as
committed with the drawn core. The output-stage core is its folded
extraction, and every other analog block is its schematic in transistors,
except in the two rows marked schematic core, which the mu bench's second
deck runs on the core's schematic. Mismatch samples were left out. The
limits are the specification's rows, and a limit that the specification
sets at one corner only is shown for comparison.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 12 12 12

   * - Figure
     - Limit
     - Bench
     - fast_low_hot
     - ff_wcs
     - ss_bcs
   * - Psat at 2.44 GHz (dBm)
     - at least 12
     - psat
     - 14.26
     - 15.33
     - 15.20
   * - PAE at Psat (%)
     - at least 20
     - psat
     - 30.7
     - 28.9
     - 31.8
   * - Supply current at Psat (mA)
     - at most 145 at typ
     - psat
     - 77.4
     - 95.7
     - 84.1
   * - Stress margin, whole psat run (V)
     - at least 0
     - psat
     - 0.156
     - 0.088
     - 0.113
   * - Driver drain peak (V)
     - none
     - psat
     - 1.291
     - 1.352
     - 1.310
   * - Driver drain valley (V)
     - none
     - psat
     - 0.100
     - 0.101
     - 0.075
   * - Small-signal gain, 2.40 to 2.4835 GHz (dB)
     - at least 18
     - gain
     - 20.91
     - 20.53
     - 22.09
   * - Edwards mu, driver, differential
     - at least 1.05
     - mu
     - 1.065
     - 1.066
     - 1.065
   * - Edwards mu, driver, common mode
     - at least 1.05
     - mu
     - 1.067
     - 1.065
     - 1.066
   * - Edwards mu, output units, differential
     - at least 1.05
     - mu
     - 1.089
     - 1.117
     - 1.091
   * - Edwards mu, output units, common mode
     - at least 1.05
     - mu
     - 1.137
     - 1.136
     - 1.137
   * - Edwards mu, output units, differential, schematic core
     - at least 1.05
     - mu
     - 1.153
     - 1.154
     - 1.153
   * - Edwards mu, output units, common mode, schematic core
     - at least 1.05
     - mu
     - 1.136
     - 1.135
     - 1.136
   * - Regulator phase margin (deg)
     - at least 45
     - vreg
     - 80.2
     - 84.5
     - 77.6
   * - Driver feed at full-drive load (V)
     - none
     - vreg
     - 0.719
     - 0.757
     - 0.731
   * - Power-down supply current at 85 C (uA)
     - at most 10 at fast
     - pdown
     - 1.95
     - 2.04
     - 0.11

The wake-up was run once, at fast_low_hot, with pq_seq in d_cosim, before
the core was drawn, so on the core's schematic and the earlier tuning of
the interstage and combiner. The envelope was within 0.5 dB 130.9 ns after
the EN edge and settled at 14.30 dBm. It was not repeated on the drawn core,
because one wake run costs about 11 minutes of CPU and the wake rows at the
four named corners run on the drawn core in CI.

3 Findings
==========

Every block works at every crossing, and no row of the specification is
missed. The smallest margins are the stress margin at ff_wcs (0.088 V, where
the driver's drain peaks at 1.352 V) and the feed regulator's output at
fast_low_hot, 0.719 V against the 0.75 V ± 50 mV set in section 4 of the
pewter-quad architecture. The stretch PAE of 30 %, which the specification
sets at the typical corner only, is not reached at ff_wcs (28.9 %).

The power-down row is held at 85 C by the specification, so the pdown bench
ran at 85 C at every crossing, not at the crossing's own temperature.

4 The kit's RF MOS model
========================

Every sign-off run uses the kit's quasi-static MOS model (rfmode 0). The
kit's RF model (rfmode 1) adds non-quasi-static charge, a gate resistance
of rshg 3 ohm/sq and rgo 40 ohm, substrate resistances and a wider charge
width (dwq 0.48 um a finger), and takes about three times the CPU time in
a transient. It was run once at typ and slow with
``tclsh bench/rf_crossing.tcl``, which copies a finished run of ``signoff
sim --samples 0``, sets rfmode=1 on every MOS instance of its cells (the
folded core included) and runs the deck and its post scripts again. The
runs were made on commit 42e9120. The figures are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - typ, rfmode 0
     - typ, rfmode 1
     - slow, rfmode 0
     - slow, rfmode 1
   * - Small-signal gain, lowest from 2.40 to 2.4835 GHz (dB)
     - 20.62
     - 18.59
     - 19.14
     - 17.12
   * - Psat at 2.44 GHz (dBm)
     - 14.88
     - 14.56
     - 13.38
     - 13.02
   * - PAE at Psat (%)
     - 28.7
     - 27.7
     - 26.0
     - 24.7

The stress measurement knows the ratings under the quasi-static model's
names only, so it refuses these runs, and no stress margin is given on the
RF model. The RF model costs 0.3 to 0.4 dB of Psat and about 2 dB of
gain, which takes the slow corner under the specification's 18 dB, so this
crossing is a finding and is listed in signoff/pending. Nearly all of the
gain is lost in the driver. At slow, rfmode 1 on the
hv devices alone gives 18.96 dB and on the lv devices alone 17.30 dB. The
kit applies rgo to each instance, not to each finger, so the driver's
160 um device, one instance of 40 fingers, gets about 43 ohm of gate
resistance (the real part of its input admittance at 2.44 GHz is 348 uS
against 5 uS on the quasi-static model). Written as 40 one-finger
instances it gets about 4.5 ohm, and the gain at slow is 17.59 dB with
every device on the RF model. The remaining 1.5 dB is the wider charge
width and the substrate network, which detune the input match and the
interstage and load the driver. The driver's own layout will decide which
view holds, so it is drawn and extracted before the gain at slow is
retuned against it.

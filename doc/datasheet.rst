.. ----------------------------------------------------------------------------
.. datasheet.rst   pewter-quad 2.4 GHz power amplifier macro
.. ----------------------------------------------------------------------------

=====================
pewter-quad datasheet
=====================

1 Description
=============

pewter-quad is a 2.4 GHz class-AB power amplifier hard macro for a wireless
microcontroller on IHP SG13G2. It delivers at least 12 dBm into 50 ohm at
every corner from a 1.08 to 1.32 V supply, and wakes from power-down to a
settled burst within 300 ns of its enable.

A pseudo-differential sg13_lv driver feeds four pseudo-differential sg13_hv
output unit amplifiers through a lumped interstage transformer. A lumped
4-way transformer combiner (k 0.75, winding Q 12) wires the four units as
two series pairs in parallel and sums them into one single-ended output.
Every unit amplifier, the driver included, has an inductive degeneration
coil of Q 10 at each source, which gives up some MSG for a higher Edwards mu
in both differential and common mode. The driver's centre tap is fed from a
regulator at 0.75 V, whose reference is a bandgap in the bias block, and a
PMOS clamp on each driver drain conducts from about 0.42 V above the tap,
so the lv drains stay within their rating in compression and into a
mismatched load. A third-harmonic trap at RFOUT keeps H3 under -35 dBc.
A SystemVerilog sequencer on a 32 MHz clock steps bias, driver and output
stage on in that order. The drawn core holds the four output units with
their power-down switches, and the coils and transformers lie outside it.
A half-power mode, selected by HALF, leaves two output units off for a
lower saturated output power at a lower supply current (section 12).

2 Ports
=======

The macro's ports are listed in the following table. VSS is the only
ground, and the reference current returns to it.

.. list-table::
   :header-rows: 1
   :widths: 16 10 50

   * - Port
     - Direction
     - Function
   * - RFIP, RFIN
     - in
     - RF input, 100 ohm differential, full drive 0 dBm available
   * - RFOUT
     - out
     - RF output into 50 ohm, single-ended
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IREF
     - in
     - 50 uA reference current from the microcontroller's bias generator
   * - CLK
     - in
     - 32 MHz clock
   * - RST_N
     - in
     - asynchronous reset, active low
   * - EN
     - in
     - enable, asynchronous to CLK
   * - READY
     - out
     - asserted four clock cycles after the output stage is stepped on
   * - HALF
     - in
     - half-power mode, sampled as the bias is stepped on from power-down,
       stable from the rising EN until then

The analog part, pq_top, also has the sequencer's five outputs to it
(BIAS_EN, DRV_EN, PA_EN, FAST and HALF_EN) as ports. They are driven by
pq_seq in the macro, and a testbench may hold them at their settled levels
instead.

3 Operating conditions
======================

The supply is 1.08 to 1.32 V and the temperature range is -40 to 85 C. The
RF input is driven from two 50 ohm sources in antiphase, RFOUT is loaded by
50 ohm, and VDD is fed through 1 nH and 0.2 ohm. VSS returns to the
testbench ground through 50 pH. IREF is 50 uA from a supply that is not the
macro's, so it is not part of the supply current.
Pin is the available input power, Pout the fundamental power in the load,
and PAE is (Pout - Pin) / (VDD x mean supply current).

The corners are set out in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 10 14

   * - Corner
     - MOS
     - Passives and HBT
     - VDD
     - Temperature
   * - typ
     - tt
     - typ
     - 1.20 V
     - 27 C
   * - slow
     - ss
     - wcs
     - 1.08 V
     - 85 C
   * - cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - fast
     - ff
     - bcs
     - 1.32 V
     - -40 C

Each figure names its view. In the view "extracted core", the output-stage
core is its drawn layout, extracted by Magic with capacitance only and
folded back into the schematic's instances, and every other analog block is
its schematic in transistors. In the view "schematic core", the core's
schematic stands in for its extraction. Coils and transformers are lumped
SPICE models in both views, because the kit has no inductor model.

4 Results at the corners
========================

The figures of this section come from the CI run on commit 9b9e784
(2026-12-22, ``signoff run`` on each configuration in a clean clone, 56.1
minutes of wall time and 263.5 minutes of CPU, high because a second CI run
shared the machine for its first 35 minutes), in the view "extracted core"
unless a row names another. The CI run of commit d1ae805 on 2026-12-22,
alone on the machine, printed the same worst, least and greatest figures in
its results table in 14.7 minutes of wall time and 96.7 minutes of CPU. The
core's configuration ended SIGNOFF PASS and the macro's SIGNOFF OPEN,
because two rows miss their limits and only one of the four planted faults
is caught (see below). Every full-power row of both configurations is met
but the stretch goal on PAE and the model's agreement at fast (section 10).
In the half-power mode the PAE row and its stretch goal are unmet (section
12). The limits are the specification's rows, and a row that the
specification sets at one corner only has no figure at the others. The rows
of the sequencer and its flow are given in section 9, the model's in section
10 and the half-power mode's in section 12.

The results of the macro's configuration are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 8 8 8 20

   * - Row
     - Limit
     - typ
     - slow
     - cold
     - fast
     - View
   * - Psat at 2.44 GHz, full drive (dBm)
     - at least 12
     - 14.69
     - 13.19
     - 14.57
     - 15.87
     - extracted core
   * - PAE at Psat (%)
     - at least 20
     - 27.6
     - 25.0
     - 30.3
     - 29.2
     - extracted core
   * - Small-signal gain, lowest from 2.40 to 2.4835 GHz (dB)
     - at least 18
     - 20.49
     - 19.06
     - 20.44
     - 21.43
     - extracted core
   * - Supply current at Psat (mA)
     - at most 145 at typ
     - 86.0
     -
     -
     -
     - extracted core
   * - Stress margin at Psat and through a power-down from Psat (V)
     - at least 0
     - 0.181
     - 0.179
     - 0.159
     - 0.105
     - extracted core
   * - Stretch: Psat at typ (dBm)
     - at least 14
     - 14.69
     -
     -
     -
     - extracted core
   * - Stretch: PAE at Psat at typ (%), unmet
     - at least 30
     - 27.6
     -
     -
     -
     - extracted core
   * - Edwards mu of the driver, differential, 0.5 to 10 GHz
     - at least 1.05
     - 1.065
     - 1.065
     - 1.065
     - 1.065
     - extracted core
   * - Edwards mu of the driver, common mode, 0.5 to 10 GHz
     - at least 1.05
     - 1.071
     - 1.070
     - 1.070
     - 1.074
     - extracted core
   * - Edwards mu of the output units, differential, 0.5 to 10 GHz
     - at least 1.05
     - 1.099
     - 1.113
     - 1.114
     - 1.085
     - extracted core
   * - Edwards mu of the output units, common mode, 0.5 to 10 GHz
     - at least 1.05
     - 1.138
     - 1.137
     - 1.137
     - 1.139
     - extracted core
   * - Edwards mu of the output units, differential, 0.5 to 10 GHz
     - at least 1.05
     - 1.153
     - 1.154
     - 1.154
     - 1.153
     - schematic core
   * - Edwards mu of the output units, common mode, 0.5 to 10 GHz
     - at least 1.05
     - 1.137
     - 1.136
     - 1.137
     - 1.138
     - schematic core
   * - Phase margin of the driver's feed regulator, idle and full-drive load (deg)
     - at least 45
     - 81.3
     - 87.9
     - 86.6
     - 76.0
     - extracted core
   * - EN edge to envelope within 0.5 dB of final (ns)
     - at most 300
     - 195.6
     - 223.9
     - 207.5
     - 162.8
     - extracted core, pq_seq in d_cosim
   * - Power-down supply current, 1.32 V and 85 C (uA)
     - at most 10 at fast
     -
     -
     -
     - 7.05
     - extracted core, pq_seq as routed kit cells
   * - Pout after wake-up at typ (dBm)
     - at least 12
     - 14.67
     -
     -
     -
     - extracted core, pq_seq in d_cosim
   * - Pout after wake-up (dBm)
     - at least 12
     - 14.67
     - 13.12
     - 14.53
     - 15.87
     - extracted core, pq_seq in d_cosim

Two rows are judged over eight fixed-seed mismatch samples of the unit
amplifiers, the driver, the bias block and the bandgap at typ. Psat lies
between 14.67 and 14.77 dBm against a limit of at least 12 dBm, and the
project's own row on the stress margin over the same samples lies between
0.166 and 0.187 V against at least 0.1 V. Over the same samples the
driver's tap lies between 0.7481 and 0.7613 V. The power-down figure
includes the sequencer's idle current, 3.81 uA of the 7.05 uA, because the
pdown testbench runs pq_seq as its routed netlist of the kit's standard
cells with CLK running.

The project adds rows of its own, set out in the following table. The kick
rows give the ring 40 to 50 ns after a kick into an output gate or VDD
against its first 5 ns, with trapezoidal integration, as the worst of
four. The stress rows hold 0.1 V under each device's rating at every corner
and over the mismatch samples. The driver's tap is held at 0.75 V by pq_vreg
from the bandgap in pq_bias, and its distance from 0.75 V is taken at the
regulator's operating point, idle and at full-drive load. The skew rows
take the kit's lv and hv MOS libraries at opposite extremes (lv ff with hv
ss, and lv ss with hv ff) at the slow and fast corners' supply, temperature
and passives, each the worst of both skews. The VSWR row loads RFOUT with
150 ohm, 30 + j40 ohm, 16.7 ohm and 30 - j40 ohm (VSWR 3:1 at 0, 90, 180
and 270 degrees) at full drive for 80 carrier cycles at the fast corner,
which drives hardest. The wake row takes the driver's largest drain-source
voltage through the whole wake-up.

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 8 8 8 20

   * - Row
     - Limit
     - typ
     - slow
     - cold
     - fast
     - View
   * - Ring after a kick into an output gate or VDD, worst of four (dB)
     - at most -20
     - -64.9
     - -62.1
     - -66.4
     - -72.1
     - extracted core
   * - Stress margin at Psat, every corner (V)
     - at least 0.1
     - 0.181
     - 0.179
     - 0.159
     - 0.105
     - extracted core
   * - H3 at RFOUT at Psat (dBc)
     - at most -35
     - -42.3
     - -41.9
     - -36.9
     - -47.7
     - extracted core
   * - Driver's tap, distance from 0.75 V (V)
     - at most 0.05
     - 0.0014
     - 0.0127
     - 0.0066
     - 0.0019
     - extracted core
   * - Phase margin of the bandgap's own loop (deg)
     - at least 45
     - 61.0
     - 63.1
     - 51.6
     - 57.1
     - extracted core
   * - Driver's largest drain-source voltage through the wake-up (V)
     - at most 1.4
     - 1.308
     - 1.276
     - 1.313
     - 1.296
     - extracted core, pq_seq in d_cosim
   * - lv/hv skews: largest distance of the tap from 0.75 V (V)
     - at most 0.05
     -
     - 0.0128
     -
     - 0.0068
     - extracted core
   * - lv/hv skews: smallest stress margin at Psat (V)
     - at least 0
     -
     - 0.117
     -
     - 0.093
     - extracted core
   * - lv/hv skews: lowest Psat (dBm)
     - at least 12 at slow
     -
     - 13.08
     -
     -
     - extracted core
   * - lv/hv skews: lowest PAE at Psat (%)
     - at least 20 at slow
     -
     - 23.0
     -
     -
     - extracted core
   * - VSWR 3:1 at four phases: smallest stress margin (V)
     - at least 0 at fast
     -
     -
     -
     - 0.057
     - extracted core

At the skews the driver's tap lies within 12.8 mV of 0.75 V, and into the
four VSWR loads the smallest margins are 0.094, 0.093, 0.069 and 0.057 V
at 0, 90, 180 and 270 degrees.

The macro's configuration has four planted faults, each a patch applied
to a copy, and one of them was caught in the same run. With the driver and
output-stage steps swapped in pq_seq, the sequencer's testbench counted
91 failures. With one unit's interstage secondary reversed, the model's
Pout lay 8.25 to 8.71 dB from the transistors' at the four corners, but
the fault is not counted as caught, because the same row already misses
its limit at fast without it (section 10). With the output units' sources
tied to VSS and their coils left out, the output units keep mu 1.081 (dm)
and 1.139 (cm) at the fast corner, held by the combiner's damped tuning
legs, and the driver 1.065, so no mu row falls under 1.05. With the
tuning switches of units 2 and 4 left open in the half-power mode, Pout at
typ falls from 10.30 to 9.83 dBm and PAE from 16.8 % to 13.9 %, which
stays above the 8 dBm row (section 12). These three stay on the pending
list, and the design is not made less stable or weaker to catch them.

The output-stage core has a configuration of its own. Its drawn layout is
269.8 um square, and its checks in the same CI run are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 16 30

   * - Check
     - Limit
     - Result
   * - DRC of pq_core
     - no error
     - no error
   * - LVS of pq_core against its schematic
     - match
     - 16 devices and 26 ports match
   * - Planted fault: one finger without its gate contacts
     - caught by LVS
     - caught

Its one row takes the output units' mu in place, with the extracted core
inside its degeneration coils, the interstage transformer with the driver
behind it, and the combiner loaded by 50 ohm. The row's figures are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 8 8 8 20

   * - Row
     - Limit
     - typ
     - slow
     - cold
     - fast
     - View
   * - core_mu, lowest of both modes, 0.5 to 10 GHz
     - at least 1.05
     - 1.099
     - 1.113
     - 1.114
     - 1.085
     - extracted core

5 Input-power sweep
===================

The large-signal figures against input power come from ``make pout
CORNER=typ`` and ``make pout CORNER=slow`` on commit a4a262a, in the view
"extracted core". Each run is one transient of 910 carrier cycles at
2.44 GHz, in which the available input power starts at -30 dBm for 60
cycles and then rises by 1 dB every 25 cycles to +3 dBm. Each step is
measured over its last 10 cycles. Psat here is the largest Pout of the
sweep, which is reached at +3 dBm, 3 dB past full drive. P1dB is the output
power at which the gain has fallen 1 dB below its value at -30 dBm. The
figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12

   * - Figure
     - typ
     - slow
   * - Small-signal gain at -30 dBm (dB)
     - 21.05
     - 19.59
   * - Output P1dB (dBm)
     - 12.45
     - 9.82
   * - Pout at 0 dBm, full drive (dBm)
     - 14.84
     - 13.34
   * - PAE at 0 dBm (%)
     - 28.5
     - 25.8
   * - Supply current at 0 dBm (mA)
     - 86.2
     - 73.9
   * - Psat, largest Pout of the sweep (dBm)
     - 15.16
     - 13.73
   * - Largest PAE of the sweep (%)
     - 28.5
     - 25.9
   * - Supply current at -30 dBm (mA)
     - 30.4
     - 27.8

At full drive the sweep's Pout lies 0.04 dB below the psat bench's at typ
and 0.05 dB below it at slow, both on commit a4a262a (14.88 and 13.39 dBm
in the CI run of that commit). The CI run of 9b9e784 gives 0.19 dB less
Psat at typ and 0.20 dB less at slow (section 4), because the combiner's
tuning switches for the half-power mode, with their damping and gate
capacitors, cost output power in the full-power mode (doc/failures.rst,
notes 8.6 and 8.7). The sweep measures each step after 15 cycles
at that power, where the psat bench lets the macro settle for 60 cycles.
The output stage is biased in class AB, so its supply current rises with
the drive, from 30.4 mA at -30 dBm to 91.1 mA at +3 dBm at typ.

.. figure:: pout.png
   :width: 90 %

   Pout and PAE (above) and supply current (below) against available input
   power at 2.44 GHz, at typ and slow, in the view "extracted core". Made
   by ``make pout CORNER=typ`` and ``make pout CORNER=slow`` on commit
   a4a262a. The plot is generated by ``make plots`` with
   doc/plots/pout.gp.

Frequency response
------------------

The small-signal gain comes from the gain bench with its sweep widened to
2.1 to 2.8 GHz, and the full-drive figures from the psat bench (0 dBm
available) with the carrier moved, each by ``signoff sim`` at typ and slow
on a copy of commit 9e7a543, in the view "extracted core". The small-signal
gain peaks below the band, at 2.26 GHz at typ (23.63 dB) and 2.29 GHz at
slow (21.54 dB), where the interstage secondary resonates with the output
gates (doc/failures.rst, note 7.11). At full drive the driver's drain
clamps bound its swing, and Pout is within 0.05 dB of its largest from
2.40 to 2.48 GHz at typ. The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 14

   * - GHz
     - Gain typ (dB)
     - Gain slow (dB)
     - Pout typ (dBm)
     - Pout slow (dBm)
     - PAE typ (%)
     - PAE slow (%)
   * - 2.30
     - 23.42
     - 21.53
     - 14.67
     - 13.26
     - 27.2
     - 25.3
   * - 2.36
     - 22.61
     - 21.04
     - 14.83
     - 13.41
     - 28.3
     - 26.2
   * - 2.40
     - 21.96
     - 20.49
     - 14.88
     - 13.43
     - 28.7
     - 26.3
   * - 2.44
     - 21.31
     - 19.86
     - 14.89
     - 13.39
     - 28.7
     - 26.0
   * - 2.48
     - 20.68
     - 19.21
     - 14.84
     - 13.30
     - 28.4
     - 25.4
   * - 2.54
     - 19.76
     - 18.21
     - 14.70
     - 13.06
     - 27.3
     - 23.9
   * - 2.60
     - 18.86
     - 17.22
     - 14.46
     - 12.72
     - 25.7
     - 22.0

6 Harmonics at Psat
===================

The second and third harmonics at RFOUT set the off-chip harmonic filter.
They were measured on the psat bench's waveform at full drive (0 dBm
available), over its measured window of carrier cycles 60 to 80, in the CI
run on commit 9b9e784, in the view "extracted core". Each level is the
harmonic's amplitude against the fundamental's, and the power in dBm adds
the run's Pout. A third-harmonic trap of 1.18 nH and 0.40 pF from RFOUT to
VSS, tuned near 7.1 GHz, sits in pq_comb, and a row of the project's own
holds H3 at -35 dBc or less at every corner. The levels are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 14

   * - Corner
     - Pout (dBm)
     - H2 (dBc)
     - H3 (dBc)
     - H2 (dBm)
     - H3 (dBm)
   * - typ
     - 14.69
     - -39.8
     - -42.3
     - -25.1
     - -27.6
   * - slow
     - 13.19
     - -40.0
     - -41.9
     - -26.8
     - -28.7
   * - cold
     - 14.57
     - -40.2
     - -36.9
     - -25.7
     - -22.3
   * - fast
     - 15.87
     - -39.1
     - -47.7
     - -23.2
     - -31.8

Both harmonics fall in restricted bands of the FCC rules (Title 47 CFR
Part 15, Radio Frequency Devices, section 15.205): 4.88 GHz in 4.5 to
5.15 GHz and 7.32 GHz in 7.25 to 7.75 GHz. There the radiated limit of
section 15.209 is 500 uV/m at 3 m (54 dBuV/m, average), which is
-41.2 dBm EIRP. With an antenna of 0 dBi the board's filter must
therefore reject the second harmonic by at least 18.0 dB (at fast) and the
third by at least 18.9 dB (at cold) at the macro's output, before any
margin that the product sets for its antenna gain and the measurement.
Such a filter can be a low-pass section or part of the antenna's matching
network.

7 Stability
===========

Each stage is taken as a four-port in place, with every other block present
and biased. Port 1 is the stage's gate pair and port 2 its drain pair, each
terminal referred to 50 ohm, so the differential reference is 100 ohm and
the common-mode reference 25 ohm. The common-mode figures include the
50 pH VSS return of section 3, which both halves of a stage share. The
interstage transformer at the output units' gates and the combiner with its
loaded secondary at their drains stay connected, so each unit is loaded by
its share of the combiner. With the sources tied to VSS, the degeneration
coils of every stage are shorted at once. The figures come from
``make mu CORNER=X`` at each corner on commit a4a262a, in the view
"extracted core". Each mu is the lowest from 0.5 to 10 GHz, with the
frequency where it falls in parentheses, and MSG (\|S21\| / \|S12\|) is
taken at 2.44 GHz. The output units give two sets of
figures, one for UA1 and UA3 and one for UA2 and UA4, so each pair shares
one row.
The mu and MSG table is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 16 16 10 10

   * - Corner
     - Stage
     - Sources
     - mu dm (GHz)
     - mu cm (GHz)
     - MSG dm (dB)
     - MSG cm (dB)
   * - typ
     - driver
     - on coils
     - 1.0654 (0.50)
     - 1.0712 (2.95)
     - 16.94
     - 10.12
   * - typ
     - driver
     - tied to VSS
     - 0.9647 (2.11)
     - 1.0424 (8.51)
     - 17.28
     - 10.49
   * - typ
     - UA1 and UA3
     - on coils
     - 1.1078 (10.00)
     - 1.1364 (0.87)
     - 11.14
     - 4.05
   * - typ
     - UA1 and UA3
     - tied to VSS
     - 1.1088 (10.00)
     - 1.1365 (0.88)
     - 10.86
     - 4.30
   * - typ
     - UA2 and UA4
     - on coils
     - 1.1430 (10.00)
     - 1.1364 (0.87)
     - 11.14
     - 4.08
   * - typ
     - UA2 and UA4
     - tied to VSS
     - 1.1205 (7.85)
     - 1.1365 (0.88)
     - 10.86
     - 4.32
   * - slow
     - driver
     - on coils
     - 1.0655 (0.50)
     - 1.0700 (2.85)
     - 16.64
     - 10.10
   * - slow
     - driver
     - tied to VSS
     - 1.0324 (8.81)
     - 1.0590 (3.98)
     - 16.91
     - 10.40
   * - slow
     - UA1 and UA3
     - on coils
     - 1.1237 (10.00)
     - 1.1355 (0.82)
     - 10.30
     - 2.81
   * - slow
     - UA1 and UA3
     - tied to VSS
     - 1.1276 (10.00)
     - 1.1356 (0.82)
     - 9.97
     - 2.96
   * - slow
     - UA2 and UA4
     - on coils
     - 1.1528 (10.00)
     - 1.1355 (0.82)
     - 10.30
     - 2.84
   * - slow
     - UA2 and UA4
     - tied to VSS
     - 1.1494 (7.76)
     - 1.1356 (0.82)
     - 9.97
     - 2.98
   * - cold
     - driver
     - on coils
     - 1.0654 (0.50)
     - 1.0704 (2.91)
     - 16.98
     - 10.51
   * - cold
     - driver
     - tied to VSS
     - 0.9769 (2.09)
     - 1.0529 (4.12)
     - 17.30
     - 10.87
   * - cold
     - UA1 and UA3
     - on coils
     - 1.1260 (10.00)
     - 1.1360 (0.83)
     - 11.33
     - 4.40
   * - cold
     - UA1 and UA3
     - tied to VSS
     - 1.1208 (10.00)
     - 1.1361 (0.84)
     - 11.07
     - 4.67
   * - cold
     - UA2 and UA4
     - on coils
     - 1.1553 (0.50)
     - 1.1360 (0.83)
     - 11.33
     - 4.42
   * - cold
     - UA2 and UA4
     - tied to VSS
     - 1.1341 (7.58)
     - 1.1361 (0.84)
     - 11.07
     - 4.68
   * - fast
     - driver
     - on coils
     - 1.0653 (0.50)
     - 1.0735 (3.05)
     - 17.12
     - 9.99
   * - fast
     - driver
     - tied to VSS
     - 0.7608 (2.14)
     - 0.9856 (8.61)
     - 17.51
     - 10.41
   * - fast
     - UA1 and UA3
     - on coils
     - 1.0930 (10.00)
     - 1.1375 (0.94)
     - 12.04
     - 5.24
   * - fast
     - UA1 and UA3
     - tied to VSS
     - 1.0899 (8.41)
     - 1.1377 (0.95)
     - 11.85
     - 5.64
   * - fast
     - UA2 and UA4
     - on coils
     - 1.1364 (10.00)
     - 1.1375 (0.94)
     - 12.04
     - 5.27
   * - fast
     - UA2 and UA4
     - tied to VSS
     - 1.0945 (7.94)
     - 1.1377 (0.95)
     - 11.85
     - 5.66

Degeneration holds the driver stable. With its sources tied to VSS, the
driver's common-mode mu falls to 0.986 at 8.61 GHz at fast, and its
differential mu to 0.761 at 2.14 GHz, while with the coils both stay at
1.065 or above. The coils cost the driver 0.27 to 0.39 dB of differential
MSG at 2.44 GHz.

The output units do not follow that trade. Their mu barely moves with the
coils (differential 1.108 with them and 1.109 without at typ for UA1 and
UA3, common mode unchanged), and the combiner's damping holds them at 1.090 or above even
with their sources tied to VSS. Their differential MSG is higher with the
coils than without, by 0.19 to 0.33 dB, which goes against the design's
premise that degeneration gives up MSG. Only their common-mode MSG is
lower with the coils, by 0.14 to 0.40 dB.

The mu bench records mu to 30.2 GHz, although the specification's band
ends at 10 GHz. Above 10 GHz, with every coil in place, the lowest mu of
any stage is 1.011 over the four corners. The output units' differential
mu reaches its lowest there, 1.060 near 17.8 GHz at fast (1.074 at typ),
and the driver's differential mu at 30.2 GHz lies between 1.011 and
1.014.

.. figure:: mu_fast.png
   :width: 95 %

   Edwards mu of each stage in place against frequency from 0.5 to
   30.2 GHz at fast, the corner that binds, in differential mode (above)
   and common mode (below), with the sources on their coils (left) and
   tied to VSS (right), in the view "extracted core". UA1 and UA3 lie
   on one line, and UA2 and UA4 on another. The dotted line marks 10 GHz, the end of the
   specification's band, and the dashed line mu = 1.05. Made by ``make mu
   CORNER=fast`` on commit a4a262a. The plot is generated by ``make plots``
   with doc/plots/mu.gp.

8 Wake-up and power-down
========================

The macro wakes from power-down on a rising EN. pq_seq synchronises EN to
CLK and steps bias, driver and output stage on one clock cycle apart, and
asserts READY four cycles after the output stage. A falling EN steps the
stages off in reverse order. The wake-up figures of the CI run on commit
9b9e784 are given in the following table, at full drive, with EN rising
1 ns after a CLK edge (the longest wait of the synchroniser), in the view
"extracted core" with pq_seq in d_cosim.

.. list-table::
   :header-rows: 1
   :widths: 36 14 9 9 9 9

   * - Figure
     - Limit
     - typ
     - slow
     - cold
     - fast
   * - EN edge to envelope within 0.5 dB of final (ns)
     - at most 300
     - 195.6
     - 223.9
     - 207.5
     - 162.8
   * - EN edge to READY (ns)
     -
     - 250.5
     - 250.5
     - 250.5
     - 250.5
   * - Envelope at READY against final (dB)
     -
     - -0.138
     - -0.270
     - -0.188
     - -0.049
   * - Pout after wake-up (dBm)
     - at least 12
     - 14.67
     - 13.12
     - 14.53
     - 15.87
   * - Driver's largest drain-source voltage (V)
     - at most 1.4
     - 1.308
     - 1.276
     - 1.313
     - 1.296
   * - Driver's tap, largest after DRV_EN (V)
     -
     - 0.777
     - 0.749
     - 0.766
     - 0.788

The driver's tap follows the bandgap through a 26 ns filter in pq_vreg, so
it rises without the bandgap's start-up overshoot, and a burst started at
READY starts within the 0.5 dB settling band of its final envelope at every
corner.
In power-down, with CLK running, the macro draws 7.05 uA at the fast corner,
1.32 V and 85 C, against a limit of 10 uA, in the same CI run. That figure
includes the routed sequencer's 3.81 uA (section 9).

The plot below comes from ``make wake CORNER=typ`` on commit a4a262a, in
the same view, which settled 195.6 ns after the EN edge. In that run
BIAS_EN, DRV_EN and PA_EN cross half the supply 63.0, 94.3 and 125.5 ns
after the EN edge, and READY 250.5 ns after it.

.. figure:: wake.png
   :width: 90 %

   Wake-up at full drive at typ, in the view "extracted core" with pq_seq
   in d_cosim. Above, the amplitude of the fundamental at RFOUT, one value
   a carrier cycle. Below, EN, the three enables at pq_top and READY, each
   drawn at its own offset. Made by ``make wake CORNER=typ`` on commit
   a4a262a. The plot is generated by ``make plots`` with doc/plots/wake.gp
   from the table that bench/post_wake.tcl writes in the run folder.

9 Sequencer
===========

pq_seq is a two-flop synchroniser, a three-stage thermometer code for the
enables and a two-bit counter for READY, every flop cleared by RST_N. The
code moves one step a clock cycle, so a stage is never on without the ones
before it, and it holds while the two synchroniser flops disagree. In
power-down only the two synchroniser flops, the clock gate's latch and its
AND gate see CLK.

The first synchroniser flop's output is used directly by three receivers:
the flop of BIAS_EN, the clock gate's latch and the READY counter. Each of
them samples it a whole clock cycle after it was clocked, so the first flop
has a full cycle to resolve before any state depends on it, which makes
each path a two-flop synchroniser in effect. The second flop acts on the
way down: the stages step down only once both flops are low, and the clock
gate stays open while either of them is high.

FAST is high from the BIAS_EN step until one cycle after the PA_EN step,
three clock cycles in all. It is the first cycle after each of the three
steps, and the three are contiguous. The step times, with EN rising 1 ns after a CLK edge, are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 16 44

   * - Output
     - After the EN edge
     - Note
   * - BIAS_EN
     - 61.5 ns
     - second CLK edge after EN
   * - DRV_EN
     - 92.75 ns
     - one cycle after BIAS_EN
   * - PA_EN
     - 124 ns
     - one cycle after DRV_EN
   * - FAST
     - 61.5 to 155.25 ns
     - three cycles, from BIAS_EN to one cycle after PA_EN
   * - READY
     - 249 ns
     - four cycles after PA_EN

When EN falls, READY drops first and PA_EN, DRV_EN and BIAS_EN follow one
cycle apart. RST_N clears every output at once, asynchronously.

The sequencer's self-checking testbench (bench/seq_tb.sv) runs pq_seq in
Icarus with pq_model around it, using the model's parameters at typ
(model/pq_model_typ.params). It checks the step times above, FAST, the
model's envelope within 0.5 dB of its final value at READY at full drive,
the reverse order when EN falls, EN dropped in the middle of a wake-up,
EN pulses shorter than a cycle, the clock stopped for 1 us and restarted,
a reset burst with every stage on, five wake-ups in a row, and that the
gated clock is quiet in power-down. Its reset test counts every output
still unknown after RST_N has been pulsed. The figures of the CI run on
commit 9b9e784 are given in the following table, with those of the flow.

.. list-table::
   :header-rows: 1
   :widths: 46 16 16

   * - Figure
     - Limit
     - Result
   * - Failures of the self-checking testbench
     - at most 0
     - 0
   * - Outputs unknown after reset
     - at most 0
     - 0
   * - Setup slack, worst of slow and fast (ns)
     - at least 0
     - 14.42
   * - Hold slack, worst of slow and fast (ns)
     - at least 0
     - 0.198
   * - Violations after detailed routing
     - at most 0
     - 0
   * - Derate applied in the timing (%)
     - at least 5
     - 5.0

The flow script flow/pq_seq.tcl takes pq_seq through the kit's stock
OpenROAD flow with the cell library's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners and a 32 MHz clock, and times the routed design
with OpenSTA at both corners with a derate of 5 % early and late. The
derate figure is measured by timing the worst paths with and without it.
The clock tree is built on the gated clock only, so CLK drives no buffer.
The flow's LVS step fails as installed and is not run. The routed design
holds 50 cells besides fill, and is written as a SPICE netlist of the
kit's standard cells by flow/cells_spice.tcl in the build. The pdown
testbench runs that netlist on the macro's VDD with CLK running, so the
power-down figure of section 4 includes the sequencer's idle current,
3.81 uA of the 7.05 uA at the fast corner and 85 C.

10 Model
========

pq_model (model/pq_model.sv) is a real-number SystemVerilog model of the
macro. Its inputs are the four enables, HALF_EN, VDD and the input carrier's
amplitude, and its outputs are the output amplitude and the supply current.
Each stage follows a Rapp curve

   y = g x / (1 + (g x / a_sat)^(2p))^(1/(2p))

with gain g, saturation amplitude a_sat and smoothness p. The driver stage
maps the input source's differential EMF to the output gates' differential
amplitude, and the output stage maps that to the amplitude at RFOUT. VDD
scales the output stage's saturation amplitude against the VDD of the fit,
because the driver's feed is regulated. The supply current is the quiescent
current of each enabled stage plus a quadratic in the output amplitude.
Each enable starts a delayed first-order settling of what it turns on.
FAST is an input but is not used, because the fit's enable steps pulse FAST
as pq_seq does, so its effect is in the fitted delays and time constants.

model/fit.tcl takes every parameter from three block runs at the corner
being judged. The whole chain (pq_top with its 50 ohm source and load) is
swept in one transient at eight input powers from -20 to 0 dBm, and gives
the output gates' amplitude against the input. The output stage (pq_out
with the bias block and the driver's regulator) is driven at its gates with
the same sinusoid on every unit, from 0.2 to 1.5 V differential, and gives
Pout and the supply current against the gate amplitude. A run with no
carrier steps the enables one clock apart and gives the delays and time
constants. Each sweep takes 180 carrier cycles, so a corner costs 360
cycles of transistor transient. The model bench (bench/model_bench.tcl)
runs the block runs, fits, sweeps the model in Icarus at the chain's input
powers, and compares the model's Pout with the chain's. The figures of the
CI run on commit 9b9e784 are given in the following table, in the view
"extracted core" for the transistors.

.. list-table::
   :header-rows: 1
   :widths: 36 14 9 9 9 9

   * - Figure
     - Limit
     - typ
     - slow
     - cold
     - fast
   * - Largest difference of the model's Pout from the transistors' (dB)
     - at most 0.5
     - 0.380
     - 0.318
     - 0.394
     - 0.514
   * - Largest Pout of the chain sweep, at 0 dBm (dBm)
     -
     - 14.65
     - 13.14
     - 14.53
     - 15.83

The chain's Psat spans 2.7 dB over the four corners while the
model's largest difference stays under 0.4 dB at typ, slow and cold, so
the model follows its block runs and not fixed numbers. At fast the largest difference is
0.514 dB, over the 0.5 dB limit, since the combiner's tuning switches were
added (0.475 dB before), and the row is pending (doc/failures.rst, note
8.9). The fit's known-answer tests (tests/fit.test) recover a
Rapp curve's parameters from synthetic data and show that a factor of 2 in
the gain data moves the fitted gain by 6.02 dB. The model reads high at every
input power, by 0.16 to 0.38 dB at typ, most at -4 dBm, where the class-AB output
stage's gain rises by about 0.5 dB before it compresses, which a Rapp curve
cannot follow. The fitted smoothness of the output stage is 5.8 at typ, so
the model's output stage is close to a hard limiter. The sweep at typ from
``make model-params`` on commit 91f484b, whose full-power mode has every
tuning switch open (section 12), is given in the following table, in the
view "extracted core". Its largest difference is 0.380 dB, at -4 dBm. The CI
run's sweep at typ gives the same figures at every input power.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12 12 12

   * - Pin (dBm)
     - Gate (V)
     - Gate, model (V)
     - Pout (dBm)
     - Pout, model (dBm)
     - Supply (mA)
     - Supply, model (mA)
   * - -20
     - 0.230
     - 0.233
     - 0.86
     - 1.12
     - 33.5
     - 35.5
   * - -12
     - 0.580
     - 0.571
     - 8.59
     - 8.90
     - 49.0
     - 49.3
   * - -8
     - 0.839
     - 0.838
     - 11.94
     - 12.22
     - 64.1
     - 65.2
   * - -6
     - 0.962
     - 0.970
     - 13.11
     - 13.44
     - 71.6
     - 74.2
   * - -4
     - 1.063
     - 1.078
     - 13.84
     - 14.22
     - 77.5
     - 81.3
   * - -2
     - 1.145
     - 1.151
     - 14.32
     - 14.62
     - 82.0
     - 85.4
   * - -1
     - 1.180
     - 1.177
     - 14.50
     - 14.73
     - 84.0
     - 86.6
   * - 0
     - 1.211
     - 1.195
     - 14.64
     - 14.80
     - 85.8
     - 87.4

The fitted time constants at typ are 19.4 ns for the bias, 10.5 ns for the
driver's feed and 3.5 ns for the output stage, with delays of 0.7, 1.4 and
0.7 ns. ``make model CORNER=X`` runs the model bench at one corner and
prints the fitted parameters and both figures.

In the half-power mode (section 12) pq_model follows a second set of
parameters, which carry a ``half_`` prefix in the parameter file. The set
holds both stages' Rapp curves, the quiescent currents of the bias, the
driver and the output stage, and the supply current's quadratic, because
the driver's bias steps down and only units 1 and 3 are on. The VDD of the
fit, the power-down current and the enables' delays and time constants are
shared by both modes. ``make model HALF=1`` runs the model bench with
HALF_EN held high in its three block runs, fits the half-power set and
sweeps the model with HALF_EN high. In that mode the driver's gate
amplitude is the mean over units 1 and 3, and the output-stage run drives
units 2 and 4 about their own tap, which pq_bias holds at VSS. A parameter
file may hold either set or both, and pq_model stops with an error when
HALF_EN is high and the file has no half-power set. The parameters of both
modes at typ are kept in model/pq_model_typ.params for the sequencer's
testbench, which runs bursts in both modes. ``make model-params`` writes
that file from one model run in each mode at typ.

The settling is shared because the half-power block runs do not call for
a set of its own. At typ on commit 91f484b they gave the driver's feed and
the output stage time constants of 9.9 and 1.8 ns, against 10.5 and 3.5 ns
in the full-power mode, both well inside the 31.25 ns between the steps.
The bias step is followed on the supply current, which in the half-power
mode carries a spike of about 5 mA at BIAS_EN that rings with the supply's
1 nH and the macro's decoupling for about 30 ns. Its 10 % and 63 %
crossings give a time constant of 0.3 ns, which does not describe the bias
mirror, so the full-power fit's 19.4 ns is kept.

A planted fault reverses one output unit's interstage secondary. The chain
sweep sees the cancelled unit, while the output-stage run, whose gates are
all driven alike, does not, so the model no longer predicts the chain. On a
patched copy at typ the chain's largest Pout fell to 9.81 dBm while the
model gave 16.3 dBm, 7.35 dB apart (``signoff sim`` of the model bench),
and in the CI run of 9b9e784 the differences were 8.25 to 8.71 dB at the
four corners. The fault is not counted as caught there, because the row
already misses its limit at fast without it.

11 Layout
=========

The output-stage core, pq_core, is drawn in Magic by layout/pq_core.tcl and
is 269.8 um square. The four output units sit at its four sides, each
mirrored so that its drain pair faces its combiner primary and its gate
pair faces the core's centre. Each unit's two devices are interdigitated
and surrounded by a substrate ring. Drains and sources run on TopMetal1,
and their buses swap roles halfway along each row, so the two halves of a
unit carry the same wiring capacitance within 3 fF. The coils and
transformers lie outside the core.

Extraction is capacitance only, so the gate network is drawn wide enough
that its resistance is small, and that resistance is computed in the
layout script from squares, vias and the kit's sheet resistances. Each
instance has a Metal1 riser to a via tower, and the towers meet TopMetal2
and TopMetal1 buses with 6 um stubs to the ports. The result is 0.73 ohm a
device on the P side and 0.80 ohm on the N side, and Magic's RC
extraction of the drawing gives 0.77 and 0.83 ohm. pq_out holds the rest
as a lumped resistor at each gate port (0.95 and 1.02 ohm, with the
estimated run to the interstage) beside the run's 17 fF.

.. figure:: pq_core_layout.png
   :width: 70 %

   The drawn core pq_core with the kit's layer colours, in the view
   "layout". The plot is generated by ``make layout-plot`` with
   layout/plot.py from the core drawn on commit 3052979, whose drawing is
   unchanged since.

12 Half-power mode
==================

A wireless microcontroller sends most packets below full power, and at
8 dBm output the full-power amplifier runs far below its best efficiency.
With HALF high, output units 2 and 4, one in each series string of the
combiner, stay off, and units 1 and 3 drive the load in parallel, each
into about twice its full-mode load. At the same drain swing each on unit
then delivers about half its full-mode power at about half its current, so
with a lossless combiner the saturated output power would fall by 6 dB and
the output stage's current by a factor of 4, while the small-signal gain
stays close to that of the full-power mode. In the runs below, Pout at full
drive falls by 4.4 dB at typ.

An off unit whose primary keeps its normal tuning resonates near 2.44 GHz,
which leaves its secondary nearly open and breaks its string. Each
combiner primary therefore carries a tuning switch (pq_tsw, an sg13_hv
switch with its capacitors), and TUNE closes all four in the half-power
mode. Across the primaries of units 2 and 4 the switch places 4.0 pF, which
turns their secondaries into a near short. On units 1 and 3 it connects
0.73 pF more to each drain, which retunes them for their doubled load. In
the full-power mode every switch is open, and its capacitance is part of
the primary's tuning. The gates of units 2 and 4 still receive the
interstage drive, so they have their own interstage tap (VG_OFF), which
pq_bias holds at VSS in the half-power mode and ties to VG_OUT otherwise.
The driver's bias steps down in the half-power mode, so that it idles at
8.7 mA instead of 13.0 mA at typ (doc/failures.rst, note 8.5), because the
input power and the driver's current weigh more against the output stage's
smaller current.

pq_seq samples HALF where BIAS_EN rises from power-down, and holds the
mode on HALF_EN until every stage is off again, so the mode never changes
while a stage is on. The tuning switches close with BIAS_EN, ahead of
PA_EN.

The half-power rows of the CI run on commit 9b9e784 (section 4) are given
in the following table. Each row runs at the corners that bound it, with
HALF held high, and a row has no figure at the other corners. The peak
gate voltage of the off units is printed by the psat bench and has no
limit of its own. The kick rows are taken as in section 4.

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 8 8 8 20

   * - Row
     - Limit
     - typ
     - slow
     - cold
     - fast
     - View
   * - Psat at 2.44 GHz, full drive (dBm)
     - at least 8 at typ, 6 at slow
     - 10.30
     - 8.77
     -
     -
     - extracted core
   * - PAE at full drive (%), unmet
     - at least 20 at typ
     - 16.8
     -
     -
     -
     - extracted core
   * - Stretch: PAE at full drive (%), unmet
     - at least 25 at typ
     - 16.8
     -
     -
     -
     - extracted core
   * - Stress margin at full drive and through a power-down (V)
     - at least 0 at typ and fast
     - 0.0165
     -
     -
     - 0.0335
     - extracted core
   * - Peak gate voltage of units 2 and 4 at full drive (V)
     -
     - 0.600
     - 0.587
     -
     - 0.597
     - extracted core
   * - Edwards mu of the driver, differential, 0.5 to 10 GHz
     - at least 1.05
     - 1.065
     - 1.065
     - 1.065
     - 1.065
     - extracted core
   * - Edwards mu of the driver, common mode, 0.5 to 10 GHz
     - at least 1.05
     - 1.071
     - 1.070
     - 1.070
     - 1.072
     - extracted core
   * - Edwards mu of units 1 and 3, differential, 0.5 to 10 GHz
     - at least 1.05
     - 1.092
     - 1.119
     - 1.111
     - 1.074
     - extracted core
   * - Edwards mu of units 1 and 3, common mode, 0.5 to 10 GHz
     - at least 1.05
     - 1.138
     - 1.137
     - 1.138
     - 1.140
     - extracted core
   * - Ring at RFOUT after a kick into an output gate (dB)
     - at most -20 at cold and fast
     -
     -
     - -134.5
     - -142.4
     - extracted core
   * - Ring on VDD after a kick into an output gate (dB)
     - at most -20 at cold and fast
     -
     -
     - -105.3
     - -120.3
     - extracted core
   * - Ring at RFOUT after a kick into VDD (dB)
     - at most -20 at cold and fast
     -
     -
     - -129.2
     - -143.7
     - extracted core
   * - Ring on VDD after a kick into VDD (dB)
     - at most -20 at cold and fast
     -
     -
     - -119.5
     - -137.1
     - extracted core
   * - EN edge to envelope within 0.5 dB of final (ns)
     - at most 300 at slow
     -
     - 236.2
     -
     -
     - extracted core, pq_seq in d_cosim
   * - Pout after wake-up (dBm)
     -
     -
     - 8.56
     -
     -
     - extracted core, pq_seq in d_cosim
   * - Largest difference of the model's Pout from the transistors' (dB)
     - at most 0.5 at typ and slow
     - 0.338
     - 0.368
     -
     -
     - model against extracted core

The PAE row and its stretch goal are unmet, at 16.8 % against 20 % and
25 % at typ, and both are on the pending list (doc/failures.rst, note 8.4).
Every other half-power row is met. At full drive at typ the half-power
mode gives 10.30 dBm at 48.3 mA of supply current in the psat bench,
against 14.69 dBm at 86.0 mA in the full-power mode.
With the tuning switches of units 2 and 4 left open (a planted fault),
Pout at full drive at typ falls to 9.83 dBm and PAE to 13.9 %, so the
psat_half row does not catch that fault, and it is on the pending list
(section 4).

The input-power sweeps and the model's sweeps below come from ``make
pout``, ``make pout HALF=1`` and ``make model HALF=1`` on commit 91f484b,
in the view "extracted core", and each run folder is under
build/signoff/runs/. The model's figure at typ comes from the half-power
run of ``make model-params`` on the same commit. Commit 91f484b already
holds the 3 ohm that commit 6f16384 placed in series with each retune path
of units 1 and 3 (doc/failures.rst, note 8.6), which cost 0.11 dB of Psat
in the half-power mode at typ. The CI run's psat at typ in the half-power
mode (10.30 dBm) lies 0.01 dB above the sweep's Pout at full drive. The
figures of the input-power sweep at typ in both modes are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 28

   * - Figure at typ
     - Full power
     - Half power
     - Run
   * - Small-signal gain at -30 dBm (dB)
     - 20.91
     - 19.08
     - pout-typ, pout-typ-half1
   * - Output P1dB (dBm)
     - 12.14
     - 5.91
     - pout-typ, pout-typ-half1
   * - Pout at 0 dBm, full drive (dBm)
     - 14.65
     - 10.29
     - pout-typ, pout-typ-half1
   * - PAE at 0 dBm (%)
     - 27.4
     - 16.7
     - pout-typ, pout-typ-half1
   * - Supply current at 0 dBm (mA)
     - 85.9
     - 48.3
     - pout-typ, pout-typ-half1
   * - Psat, largest Pout of the sweep (dBm)
     - 14.99
     - 10.50
     - pout-typ, pout-typ-half1
   * - Largest PAE of the sweep (%)
     - 27.4
     - 17.4
     - pout-typ, pout-typ-half1
   * - Supply current at -30 dBm (mA)
     - 30.4
     - 18.8
     - pout-typ, pout-typ-half1
   * - Supply current at 8 dBm output (mA)
     - 46.8
     - 34.8
     - pout-typ, pout-typ-half1
   * - PAE at 8 dBm output (%)
     - 11.2
     - 14.8
     - pout-typ, pout-typ-half1

At 8 dBm output the half-power mode draws 12.0 mA (26 %) less than the
full-power mode at typ. The supply current and PAE at 8 dBm output are
interpolated between the two steps of the sweep whose Pout lies on either
side of 8 dBm. The half-power mode compresses more gradually, and its P1dB
lies 4.4 dB below its Pout at full drive, against 2.5 dB in the full-power
mode.

.. figure:: pout_half.png
   :width: 90 %

   Pout and PAE (above) and supply current (below) against available input
   power at 2.44 GHz at typ, in the full-power and half-power modes, in the
   view "extracted core". Made by ``make pout`` and ``make pout HALF=1`` on
   commit 91f484b. The plot is generated by ``make plots`` with
   doc/plots/pout_half.gp.

The model's half-power set (section 10) is fitted and compared with the
transistors by ``make model HALF=1``, whose figures at typ and slow are
given in the following table. The CI run gives the same figures.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 28

   * - Figure, half-power mode
     - typ
     - slow
     - Run
   * - Largest difference of the model's Pout from the transistors' (dB)
     - 0.338
     - 0.368
     - model-params-half, model-slow-half1
   * - Largest Pout of the chain sweep, at 0 dBm (dBm)
     - 10.29
     - 8.72
     - model-params-half, model-slow-half1

As in the full-power mode, the model reads high at most input powers, most
at -12 dBm, where the chain's output stage gives about 0.3 dB less Pout for
its gate amplitude than the output-stage run.

.. ----------------------------------------------------------------------------
.. failures.rst   design failures met and how each was mended
.. ----------------------------------------------------------------------------

==============================
pewter-quad design failures
==============================

Each note gives the symptom, its cause, the fix and the run that showed it.
All runs are schematic simulations in ngspice unless a note says otherwise.

1 Output stage
==============

1.1 Gate drive power
--------------------

At the typical corner the eight output gates took 12.3 mW at Psat, with a
real part of 6 mS a gate. The hv model gives every instance a fixed gate
resistance of about 35 ohm, whatever its width or finger count. Each output
device is therefore eight instances of 60 um (m = 8), which cut the drive
power to 5.4 mW with 0.15 nH coils. Shown by the output stage's own psat
deck and a Y-parameter sweep of one device.

1.2 Differential-mode mu in band
--------------------------------

With the gate resistance lowered, mu_dm in place fell to 0.61 near
2.34 GHz with 0.15 nH source coils, because the gate resistance had been
hiding the device's potential instability. The coils were raised to
0.5 nH, which lifted mu_dm at 2.44 GHz from 0.69 to 1.36 for 0.3 dB of
Pout. Shown by the output stage's mu deck and a coil sweep.

1.3 Differential-mode mu at 10 GHz
----------------------------------

mu_dm was 1.03 at 10 GHz, where the drain tuning capacitor of the combiner
is nearly lossless (|Sdd22| 0.93). A 4 ohm rppd in series with the tuning
capacitor damps it and gave 1.105. Shown by a sweep of that resistor.

2 Bias and regulator
====================

2.1 Wide PMOS fingers
---------------------

A single 26.6 um finger of sg13_lv_pmos gave the current of an 8 um one,
so VG_DRV sat at 0.63 V. The current a micrometre falls above about 15 um
a finger. Every PMOS now has fingers of 10 um or less. Shown by a width
scan of one device.

2.2 VREF start-up and kick
--------------------------

VREF took 100 ns to rise, because a 4 um long mirror was charged by 10 uA,
and the error amplifier's turn-on then pulled it down by 0.26 V, because
VREF was a 150 kohm node. The reference cell now runs at 50 uA with 1 um
devices and drives 15 kohm with 0.25 pF. Shown by the enable-sequence
transient of the bias block.

2.3 Regulator operating point at cold
-------------------------------------

At the cold corner the full-load operating point of the loop-gain bench
failed (gmin and source stepping both failed) and the fallback transient
point left VOUT at 0.97 V. The ideal 16 mA sink forced current into an
unpowered output. The bench's sink now fades out below 0.1 V. Shown by the
vreg bench at the cold corner.

2.4 Error amplifier offset
--------------------------

The regulator's offset reached 21 mV at the fast corner and 85 °C, from
drain-induced barrier lowering in the weak-inversion NMOS output mirror.
That mirror now has L = 2 um. Shown by a corner scan of VOUT.

2.5 Dropout margin
------------------

At slow and cold with 16 mA the pass device's gate sat near 0.3 V, with
no room left. The pass device was widened from 600 to 1000 um. Shown by a
load scan of VOUT.

2.6 Phase margin at the fast corner
-----------------------------------

With a 2 pF Miller capacitor alone the regulator's phase margin was 48°
at the fast corner. A 540 ohm nulling resistor in series with it gave
65.7°. Shown by the vreg bench.

2.7 Disturbances between bias lines
-----------------------------------

Switching the VG_OUT source at PA_EN moved VG_DRV by 2.6 %, through the
shared mirror line, and VG_OUT dipped 9 mV for 30 to 40 ns when FAST
ended, because the boost replica discharged it as its gate fell. Each
switched source now dumps its current to VSS while off, VG_OUT has a line
of its own, and the boost charges a node (vgf_d) that is joined to VG_OUT
by a switch that carries no current once VG_OUT has arrived. Shown by the
enable-sequence transient.

2.8 Power-down leakage
----------------------

The bias block drew 6.8 uA in power-down at the typical corner and 85 °C,
because the hv diode's leakage voltage turned the lv follower on. The
follower's resistors are now opened and its gate clamped in power-down,
which left 1.08 uA at the fast corner and 85 °C. Shown by the power-down
transient of the bias block.

2.9 Regulator overshoot at power-down
-------------------------------------

VOUT rose to 1.13 V when every enable fell at once, because the driver's
current stopped within 50 ps. DRV_CLAMP now closes over 6 to 10 ns and the
pass gate's pull-up is stronger. Shown by the enable-sequence transient.

3 Driver and interstage
=======================

3.1 Interstage step-up
----------------------

With the real output stage behind it, a 1:2 interstage showed the driver
about 24 ohm. The plan took the output gates as pure capacitance, but the
0.5 nH source coils make each gate look like about 235 ohm in parallel
with 0.83 pF, so a step-up of 2 loads the driver four times harder. The
interstage is now near 1:1 (primary 8 nH, secondary 6 nH), which shows the
driver about 100 ohm differential. Shown by AC runs of pq_split into the
output stage.

3.2 Driver mu at 0.5 GHz
------------------------

With a 6 nH primary the driver's differential mu was 1.048 at 0.5 GHz,
because the primaries nearly short the drains there. A primary of 8 nH or
more gives 1.066. Shown by the driver's in-place mu run.

3.3 Driver mu above 4 GHz
-------------------------

Differential mu was 1.038 at 10 GHz and common-mode mu 1.043 at 4.4 GHz,
because the networks at the driver's gates and drains are nearly lossless
there. 40 ohm gate resistors, an rppd and cap_cmim snubber across the
drains and a 100 ohm rppd in the input coil's centre tap bring both above
1.063 at every corner, for about 0.9 dB of gain. Shown by the driver's
in-place mu runs.

3.4 Driver gate stress and current
----------------------------------

At 0 dBm the driver's gate reached |Vgs| of 1.503, 1.529 and 1.558 V at
the typical, slow and cold corners, past the 1.5 V rating, and the driver
drew 18 to 22 mA against a budget of 16 mA. VG_DRV sat at 0.79 to 0.85 V
because the replica in pq_bias had one 1 um finger while the driver has
4 um fingers, and a 1 um finger carries about 20 % less current a
micrometre, so the driver ran at a higher density than meant. The driver
is now 160 um at 40 uA/um from a replica with one 4 um finger, which gives
about the same gm at a gate bias of 0.63 to 0.72 V and a peak |Vgs| of
1.21 to 1.36 V. Shown by the psat bench at each corner, before and after.

3.5 Interstage tuning under drive
---------------------------------

Smaller interstage tuning capacitors raised the small-signal gain at the
slow corner but cut Psat there by 0.3 to 0.6 dB, because the interstage
resonance moves up under drive. The small-signal peak is kept near
2.33 GHz. Shown by gain sweeps and psat runs at the slow corner.

3.6 Driver drain at the fast corner
-----------------------------------

With an 8 nH to 6 nH interstage the wide driver bottomed out (valley about
0.02 V) and its drain peaked at 1.501 V in steady state and 1.56 V at the
start of drive. A 7 nH secondary loads it harder, which lifted the valley
to 0.054 V, cut the peak to 1.38 V (1.44 V at the start) and raised Psat at
the slow corner from 12.76 to 13.11 dBm. Shown by psat runs at fast and
slow.

3.7 Stress after a power-down from Psat
---------------------------------------

Two devices broke their rating in the power-down tail at the fast corner.
The driver's gate clamps (4 um) left 0.25 V of carrier on the gates while
VDD overshot, giving 1.549 V of |Vgd|; they are now 16 um, which leaves
0.09 V. The reference cascode MNC1 saw 1.536 V of |Vds| because its source
node floated and was pulled to -0.2 V as IREF fell; pull-downs MNX1 to MNX4
now hold the cascode nodes. Shown by psat runs at the fast corner.

3.8 Supply overshoot at the drop of every enable
------------------------------------------------

At the fast corner the supply current falls from 103 to 9 mA within 2 ns
when every enable drops, because the regulator's pass device shuts in
about 1 ns and takes the drive with it, so the 5 ns ramp of PA_CLAMP does
not set the edge. VDD peaks at 1.417 V, inside the lv rating, so nothing
was changed. Shown by a psat run at the fast corner.

4 Measurement
=============

4.1 Multi-port S-parameters
---------------------------

ngspice's .sp analysis took 8.4 s with eight ports and had not finished
ten ports after ten minutes, while six ports took 0.08 s. The in-place
four-ports and the passivity test therefore take the impedance matrix from
AC runs that inject 1 A at one port at a time with every other port open,
and convert it to S. Shown by a scaling run of an RC network with 2 to 12
ports.

4.2 Double-clocked sequencer in the wake bench
----------------------------------------------

In the first wake run at the typical corner READY rose 157 ns after the EN
edge, one cycle after pa_en, instead of four cycles after it, so READY came
while the envelope was still 2.3 dB low. The adc_bridge that feeds CLK to
pq_seq had its thresholds 10 mV apart. Between them it outputs X, and
Icarus takes 0 to X to 1 as two rising edges. With the carrier running the
analog steps are a few picoseconds, so the clock edges landed in the band
and every gated flop counted twice. The thresholds are now 2 uV apart. A
sequencer-only deck with 2 ps steps showed the fault with the 10 mV band
(READY at 220.8 ns) and READY at 314.5 ns with the narrow one.

4.3 Wake run length
-------------------

The four wake runs of 2,930 carrier cycles (1.2 us) took about 38 minutes
each, which held CI at 46 minutes against its aim of 30. The envelope has
settled long before the end, so each run now ends 100 cycles after
EN + 300 ns (988 cycles) and the settling band, Pout and drift_db are
judged on that window. The table compares the two lengths, each one
``signoff sim`` of wake on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cycles
     - t_settle_ns
     - pout_dbm
     - drift_db
     - CPU time
   * - typ
     - 2,930
     - 132.11
     - 15.429
     - -0.001
     - 38.2 min
   * - typ
     - 988
     - 132.11
     - 15.429
     - -0.001
     - 10.2 min
   * - slow
     - 2,930
     - 134.57
     - 13.128
     - 0.000
     - 37.2 min
   * - slow
     - 988
     - 134.57
     - 13.128
     - 0.000
     - 10.6 min

5 Drawn core
============

5.1 Contact bars and Metal1 ends between units
----------------------------------------------

The first drawing failed CntB.a1, CntB.b, CntB.b2 and M1.c1 where the
substrate rings of neighbouring units overlapped and their contact arrays
merged into bars. The rings now touch without overlapping, and their
contacts are drawn as 0.16 um strips, as the kit's PCells draw them. Shown
by the DRC of ``make layout``.

5.2 Substrate ties too far from the devices
-------------------------------------------

LU.b failed because the only ties were in each unit's ring, more than
20 um from the middle of the device row. A tie row now runs just above the
devices. Shown by the DRC of ``make layout``.

5.3 TopVia1 enclosure
---------------------

TV1.d failed where TopVia1 reached the edge of its TopMetal1 stub. The via
is inset by 0.45 um. Shown by the DRC of ``make layout``.

5.4 Stale cells in the drawing
------------------------------

Magic read the previous run's unit cell from build/layout and drew over
it, so a redrawn copy of the core held each unit twice. The script deletes
the old .mag files before it draws. The planted gate-contact fault also
failed to build at first, because ``signoff extract`` writes no netlist
when the match fails, so the fault's build only redraws. Shown by
``signoff extract`` on a copy with the fault patched in.

5.5 Interstage and combiner tuning on the extracted core
---------------------------------------------------------

The folded extraction adds 129 to 133 fF of wiring on each output gate and
190 to 225 fF on each drain, where the schematic had estimates of 15 and
25 fF. At the typical corner, 0.75 V on the gates and the drains at AC
ground, the gate capacitance of one output device reads 754 fF on the
schematic, 831 fF on the folded extraction and 839 fF on Magic's
finger-by-finger extraction (an AC run of the core alone). The gain at
the slow corner fell from 19.40 to 18.45 dB, and a sweep from 1.8 to
3.2 GHz put the drain side's peak at 2.14 GHz against 2.25 GHz on the
schematic. The combiner's primary tuning went from 0.50 to 0.38 pF and
the interstage's from 0.12 to 0.10 pF, which brought both peaks back
(2.36 and 2.26 GHz) and the gain at slow to 19.56 dB. The gate wire
estimates left pq_out, because the extraction now holds that wiring.
Shown by ``signoff sim`` of gain at the slow corner on both views, and the
sweep on copies of its deck.

5.6 Differential-mode mu at 10 GHz on the extracted core
--------------------------------------------------------

With that tuning, the output units' mu_dm on the folded extraction was
1.041 at 10 GHz at the fast corner (1.047 with the old tuning, so the
extraction and not the retune caused it). The drain wiring adds lossless
capacitance where the 4 ohm in series with the tuning was the only damping.
A sweep of that resistor gave 1.055 at 5.6 ohm, 1.074 at 7.6 ohm and 1.112 at
11.8 ohm (typical rppd values), for 0.2 to 0.3 dB of Psat at the slow corner. Shown by mu runs at
the fast corner on copies of the deck.

5.7 Common-mode mu on the finger-by-finger extraction
-----------------------------------------------------

Magic's own extraction, one device a finger, gives each output device
about 0.5 ohm of gate resistance against about 5 ohm as the schematic's
eight instances (the model divides its per-instance term by the
multiplicity), which the AC run of 5.5 also showed (5.8, 4.3 and 0.5 ohm in
series at 2.44 GHz). On it, at the fast corner, the output units' mu_cm was
0.961 and mu_dm 1.027 at 10 GHz, and 1.077 for mu_dm with 9.7 ohm of
drain damping. Drawn gate resistance was tried first in series with every
output gate: 3 ohm gave mu_cm 1.035 and 5 ohm 1.079, but 5 ohm cost 1.35 dB
of gain and 0.87 dB of Psat at the slow corner (18.04 dB and 12.42 dBm on
the folded extraction), which leaves less than 1 dB over either limit.
An RC from each output gate to a common node with 20 ohm to VSS left mu_cm
at 0.965, while the same at the drains lifted it to 1.129, so the mode is
the drains' common mode, which the combiner's centre tap leaves nearly
lossless at 10 GHz. The tuning is now two legs of 0.76 pF with 4.8 ohm each,
meeting at a node with 49 ohm of rppd to VSS: the legs are the differential
tuning with its damping, and the common mode sees the 49 ohm. On the
finger-by-finger extraction at fast this gave mu_dm 1.084 and mu_cm 1.137
with ideal resistors in a copy of the deck, and 1.079 and 1.137 with the
rppd resistors as committed (``signoff sim`` of mu at fast with the core's
``extracted`` key left out, 6.9 minutes of CPU). On the folded extraction, at all
four corners, the output units' worst mu is 1.095, and Psat at the slow
corner is 13.21 dBm against 13.51 dBm with no damping added. A drain snubber
of 0.2 pF and 20 ohm apart from the tuning kept 0.15 dB more Psat, but left
mu_dm at 1.037 to 1.057 on the finger-by-finger extraction. Shown by mu runs
at the fast corner on copies of the deck, gain and psat at the slow corner,
and mu at every corner on the folded extraction.

5.8 The tied-sources fault and the common-mode damping
------------------------------------------------------

The planted fault that ties the output units' sources to VSS was first
aimed at mu_out_cm, which it failed at the fast corner with 1.018. With the
combiner's common-mode damping the output units stay at 1.079 (dm) and
1.137 (cm) without their coils, but the undegenerated gates load the
driver, whose mu_dm falls to 1.041 at fast. The fault now names
mu_drv_dm. Shown by ``signoff sim`` of mu at the fast corner on a patched
copy.

6 Sequencer, model and user runs
================================

6.1 Driver on without bias after a short EN pulse
-------------------------------------------------

An EN pulse caught by one CLK edge gave bias_en for one cycle and then
drv_en alone, because drv_en's next state followed the second synchroniser
flop while bias_en followed the first. The stages are now a thermometer
code that moves one step a cycle and holds while the two synchroniser flops
disagree, so no stage is ever on without the ones before it. On the way
down READY now drops one cycle before pa_en. The rising sequence is
unchanged edge for edge. Shown by the sequencer bench ``seq`` (bench/seq_tb.sv).

6.2 Power-down current with the routed sequencer
------------------------------------------------

With pq_seq as routed kit cells in the pdown bench, the macro drew
11.77 uA at the fast corner and 85 C, 9.53 uA of it in the sequencer. The
stock clock tree had put eight buffers and two dummy loads on the
free-running CLK, and the sequencer alone drew 0.52 uA with CLK stopped,
so the rest was the tree switching. The flow now builds its clock tree on
the gated clock only, so CLK reaches the two synchroniser flops, the gate's
latch and its AND gate directly. The figure is now 5.91 uA, 3.73 uA of it
the sequencer's, still above the 2.5 uA planned for pq_seq. Shown by
``signoff sim`` of pdown at fast with temp=85.

6.3 Model error at low drive
----------------------------

The model reads 0.27 to 0.42 dB high at -20 and -12 dBm at every corner,
0.42 dB at cold against the limit of 0.5 dB. Two causes add up. The
class-AB output stage's gain rises by about 0.5 dB before it compresses
(slow, cold), which a Rapp curve cannot follow, so the fit is about 0.2 dB
off there. The chain's output gates also carry a common-mode second
harmonic (5.7 mV against 245 mV differential at -20 dBm, cold), which the
stage run's pure sinusoid lacks. Adding it to the stage run at four phases
moved its Pout by -0.15 to +0.15 dB. An AC run gives the same gate-to-output
gain in both runs (1.519 against 1.521 at cold), so the linear networks
agree. The fits tried, as the worst error over typ, slow, cold and fast,
are given in the following table. The third is kept.

=================================================  =====  =====  =====  =====
Fit                                                typ    slow   cold   fast
=================================================  =====  =====  =====  =====
least squares in dB, every stage level             0.273  0.360  0.408  0.255
8th power of the dB error, every stage level       0.277  0.367  0.424  0.240
8th power, the levels that the chain reaches       0.275  0.367  0.424  0.234
stage curve resampled at the chain's amplitudes    0.299  0.391  0.445  0.272
=================================================  =====  =====  =====  =====

A time step of a fiftieth of the period against a two-hundredth raised the
chain's Pout by 0.21 dB and the model's by 0.19 dB at -20 dBm and cold, and
left the agreement unchanged. Shown by the model bench at each corner in
``signoff sim``.

6.4 The pout sweep's table
--------------------------

pout_sweep.txt held tens of thousands of rows of garbage. ngspice's wrdata
paired the 34-point vectors with the transient's time scale and read past
their end. The sweep is now written from a plot of its own, with Pin as
its scale. Shown by ``make pout`` at typ.

6.5 The mu sweep's points
-------------------------

Taking the mu sweep to exactly 30 GHz moved every frequency point, so
10 GHz, where the output units are worst, was no longer one of them, and
out_dm_min at typ read 1.1047 instead of 1.1031. The sweep now stops at
0.5 GHz times 20^(356/260), 30.226 GHz, so its points up to 10 GHz are
those of the old sweep, and pq::mu fails where either end of the band is
not a point. Shown by ``make mu`` at every corner, whose row figures equal
the CI run's.

6.6 Two user runs in one folder
-------------------------------

``signoff sim`` keeps one run folder a bench and empties it at every run,
so two corners of one bench could not run at once, and the second wiped
the first. Each make run now has its own folder under
build/signoff/runs/, named after the bench and its conditions.

6.7 The flow under a parallel build
-----------------------------------

``make -j4 build`` stopped in the flow with "No rule to make target
2_1_floorplan.sdc". The flow script's own make inherited the parallel
build's job slots and ran the flow's steps out of order. The script now
clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow. Shown by
``make -j4 build`` from a clean build folder, and by the CI run on commit
61041df.

6.8 User runs with a temperature or a supply
--------------------------------------------

On a fresh clone ``make wake TEMP=-40`` stopped in the build with "Error
opening temporary file -40/...", because make exported TEMP to every
recipe and iverilog takes TEMP as its temporary folder. ``make model
CORNER=fast VDD=1.08 TEMP=85`` ended with "at.temp takes numbers", because
both conditions went to signoff in one --at, where a comma makes a sweep,
and ``make model TEMP=-40`` simulated and then failed to copy the
parameters from a folder named typ_temp_-40.0. ``make pout VDD=2.5`` ran
outside the specified supply and printed 18.99 dBm. The Makefile now keeps
CORNER, TEMP and VDD out of the recipes' environment, gives signoff one
--at a condition, finds the run's one folder whatever its name, and stops
at once on a corner, supply or temperature outside the specification or a
missing kit. Shown by ``make wake TEMP=-40``, ``make model TEMP=-40`` and
``make pout VDD=1.08 TEMP=85`` on a fresh clone with an empty HOME on commit
cf282b1, and by ``make pout VDD=2.5``, which stops with the range.

6.9 OSDI warnings from the resistors
------------------------------------

The wake runs at slow and cold log 26 warnings 'V(i1,c) voltage is greater
than specified by vmax' from the kit's rppd resistors, two for each of the
thirteen in the driver, the input match, the bias block and the regulator.
They are printed once, before the operating point's gmin stepping starts,
just after ngspice reports a singular matrix at the power-down operating
point (every stage off, the output gates' noise nodes floating). vmax of the
kit's r3_cmc model is 9.9e9 V (``showmod`` on an rppd instance), so the
warnings come from the first trial iterations of that operating point and
not from a voltage across any resistor in the accepted solution. Nothing
was changed. Shown by ``signoff sim`` of wake at cold on commit 5f03b3f
(/tmp run, 26 warnings, all in the first 30 lines of run.log) and a
one-resistor deck with ``showmod``.

7 Margins on silicon
====================

7.1 Output gate wiring
----------------------

The drawn gate network put about 7 ohm in series with each output device
(0.5 um stubs, 1 um buses and 0.3 um risers), which no simulated view
held, because extraction is capacitance only. With it the gain at the slow
corner was 18.11 dB against 19.41 dB. The network is now Metal1 risers in
the gaps between instances, via towers to TopMetal2 and TopMetal1 buses of
4 um and 6 um stubs, 0.73 ohm a device on the P side and 0.80 ohm on the N
side from squares and vias, with the table in the layout script. Magic's RC
extraction of the drawing gave 0.77 and 0.83 ohm. What remains, with the
estimated run to pq_split (0.22 ohm and 17 fF), is a lumped resistor of
0.95 and 1.02 ohm at each gate port in pq_out. Shown by ``signoff run
signoff/pq_core.toml`` (DRC, LVS and core_mu) and ``signoff sim`` of gain
at the slow corner.

7.2 Drain and source buses of the two halves
--------------------------------------------

The N half of each unit carried 37 fF more drain and 32 fF more source
capacitance than the P half, so at Psat at the fast corner the gates swung
0.656 V against 0.607 V and the sources' common mode was 0.31 of their
differential swing. The buses now swap roles halfway along each row, and
the fold keeps Magic's junction areas, where it had given every device the
kit's areas for sources on the outside while the drains are on the outer
columns. The extracted wiring now gives each N drain 211.9 fF against
214.9 fF on the P side, and each N source 214.9 fF against 215.9 fF. Shown
by the folded extraction of commit c051636 (the capacitors summed by net)
and ``tests/fold.test``.

7.3 Windings' own capacitance
-----------------------------

The coils and transformers had no capacitance, and the interstage was tuned
by 0.10 pF, less than a drawn 8 nH winding holds. 40 fF at each interstage
terminal alone took the gain at the slow corner to 18.98 dB. Each winding
now carries its capacitance to substrate at both ends and each transformer
the capacitance between its windings, from octagonal TopMetal2 outlines and
the kit's layer capacitances, and the tuning capacitors hold what remains
(the interstage's 0.086 pF a primary, the combiner's legs 0.56 pF). Four
trials failed on the way. Raising the interstage resonance into the band
drove the driver's drain past its rating at the fast corner, so its peak
stays at the band's lower edge. The capacitance between the interstage's
windings alone took margin from the driver in the same way. The combiner's
capacitance between windings raised H2 to about -40 dBc. Smaller tuning
legs left less of their series resistance in the drains' damping, so the
legs now carry a fixed 8.5 ohm. A primary below 7 nH lowered the driver's
mu at 0.5 GHz. Shown by gain, psat and mu runs at the slow and fast
corners, and ``tests/passivity.test`` with the capacitances in place.

7.4 Third harmonic at the fast corner
-------------------------------------

At the fast corner H3 at RFOUT was -29.4 dBc, about -12.5 dBm at 7.32 GHz,
inside a restricted band. A series trap of 1.18 nH and 0.40 pF from RFOUT
to VSS (7.05 GHz at typ, about 7.4 GHz with bcs passives) now sits beside
the combiner's output capacitor, which falls from 1.25 to 0.43 pF because
the trap is capacitive at the carrier. The retune also moved the output
side's peak up into the band. H3 at fast is -46.8 dBc and the gain at the
slow corner 19.00 dB (``signoff sim`` of psat at fast and gain at slow on
commit c051636). The same commit left the driver at fast 0.010 V past its
rating (driver M2, |Vds| 1.510 V with the tap at 0.762 V), so CI failed on
the stress row.

7.5 Driver tap reference
------------------------

The tap reference was twice the difference of an hv and an lv threshold,
so the kit's separate lv and hv corners moved it: with lv ff and hv ss at
1.32 V and -40 C the tap was 0.90 V and the driver's margin -0.237 V, and
with lv ss and hv ff 0.60 V. VREF now comes from a bandgap of the Banba
kind in pq_bias, with npn13G2 diodes of 16 and 32 units (N of 20), rppd
ratios, a PMOS mirror and a one-stage amplifier. Six trials failed on the
way. A mirror of W/L 8 left the amplifier no room at ss and -40 C, so its
W/L is 64. An amplifier load at another current density from the mirror's
put 2 to 4 mV between the diodes and 10 to 20 mV on VREF, so the two now
run at the same density. One HBT pair gave VREF a sigma of 23 mV, because
the kit's mismatch model gives every npn13G2 instance a 10 % area sigma
whatever its emitter count, so each diode is an array of separate
instances (5.1 mV over 30 samples at typ with 16 and 32 of them). Each
instance also adds its own thermal node, and the 48 instances made every
run of the macro about 30 % slower (a 30-cycle psat run at typ took 25.5 s
against 17.5 s with two), which took CI to 33.7 minutes of wall time and
194 of CPU. The arrays are now four instances of two emitters and sixteen
of ten, at twice the current density, with RREF trimmed from 13.8 to
13.6 kohm for the 12 mV that the higher Vbe added. A start-up that released on an
inverter threshold left some samples in a false state at 0.24 V, so the
start-up now compares a replica of the mirror current with a current from
the bias line. A large input pair on the slower diode node gave 40 degrees
of loop margin at cold and fast, so the pair is smaller and the currents
doubled. A short start-up pull-down leaked 0.7 uA at lv ff with hv ss and
85 C and raised VREF by 30 mV, so it is long and its threshold lower. Shown
by the vreg bench at the four corners and, by hand, at the four skews.

7.6 Driver drain past its rating
--------------------------------

With any tap near 0.75 V an overdriven drain swings to about twice the
tap. At the fast corner the driver's |Vds| reached 1.510 V, 1.446 V of it
in steady state and the rest from the tap's overshoot to 0.83 V when the
carrier starts, and into a VSWR 3:1 load it reached 1.65 V. A 300 um lv
PMOS on each drain, its gate on the tap through a 5 ns filter and its well
on the drain, now conducts into VSS from about 0.42 V above the tap. The
filter keeps the clamp level from following the tap's start. The
interstage's tuning falls from 0.086 to 0.055 pF to give back the clamps'
capacitance, which had cost 0.32 dB of gain at the slow corner. The
driver's gate clamps are sg13_hv, because at cold the gates peak near 1.42
V, which the lv clamps saw as |Vds| and |Vgd|. An NMOS diode into the tap
had a sharper knee but followed the tap's overshoot, a larger tap capacitor
cut the regulator's phase margin at fast to 51 degrees, and stacks of lv
diodes to VSS conducted from 1.0 V (two) or not at all (three). Shown by
psat at every corner and the four VSWR loads at fast.

7.7 Efficiency at the typical corner
------------------------------------

At the typical corner the driver's drain reaches 1.40 to 1.43 V without
the clamps, so they conduct there too, and PAE at typ fell from 30.4 to
28.7 %, under the 30 % stretch goal. A 150 um clamp gave 29.2 %, 150 um
with the interstage tuning back at 0.086 pF 29.5 % and 18.90 dB of gain at
slow, and no clamp 29.9 % with the driver at 0.067 V of margin at typ. The
stretch goal is left unmet. Shown by psat at typ and gain at slow on copies
of the design.

7.8 Supply overshoot at a power-down
------------------------------------

With the driver's rating held, the margin at the fast corner was set by
the enable receivers in pq_bias and pq_vreg, 0.089 V, because VDD rang up
to 1.411 V when every enable dropped. The regulator's pass device turned
off within a nanosecond and took the drive, and so the core's current,
with it. Its pull-up is now 1 um wide, so the supply current falls over
about 10 ns and VDD peaks at 1.39 V. A pull-up of 0.5/0.5 um let the
driver's gates swing against a falling drain and left 0.060 V. Shown by
psat at the fast corner on copies of the design.

7.9 Driver drains during the wake-up
------------------------------------

The bandgap overshoots as it starts: its amplifier sees the larger diode
lag behind RGP and pulls the mirror gate too far, so VREF rose to about
1.19 V some 40 ns after bias_en and came back only about 65 ns after it.
drv_en comes one cycle after bias_en, so the regulator followed VREF, the
tap reached 1.099 V and the driver's drains 1.893 V of |Vds| in the wake
run at the fast corner, against the 1.5 V rating. The psat runs start from
the operating point and could not see it. pq_vreg now takes VREF through
13 kohm and 2 pF (26 ns), so the tap rises smoothly. The wake run at fast
then gives 1.342 V of |Vds| and a tap peak of 0.790 V, and the envelope
settles 150.6 ns after EN against 129.2 ns, and 216.1 ns at slow. A 52 ns
filter held the drains to 1.298 V but settled at slow only after 260.0 ns,
with the envelope 0.61 dB short at READY. The wake bench now prints the
driver's largest |Vds|, and a row holds it 0.1 V under the rating. An RC
copy of the slow diode's delay on the other diode and other start-up
circuits left VREF's peak near 1.0 V. Shown by wake runs at the fast and
slow corners on copies of the design, with the driver's drains and the tap
saved.

7.10 CI time
------------

With the bandgap, the skew bench and the VSWR bench, CI took 33.7 minutes
of wall time and 194 of CPU, over its 30 and 170. Two causes were found.
Every npn13G2 instance carries a thermal node, and 48 of them made each
run of the macro about 30 % slower (note 7.5). The VSWR bench held four
macros in one deck, which cost 9.1 minutes of CPU in one run of 9 minutes
of wall time. The bandgap's diodes are now 20 instances, and the VSWR
bench runs one macro a phase, four runs at once through the row's phase
sweep (5.0 minutes of CPU, 1.5 of wall time). Shown by the CI runs on
commits e3a90aa (33.7 and 193.7 minutes) and 54292c4 (28.3 and 166.8
minutes, before the VSWR change), and ``signoff sim`` of vswr at fast.

7.11 Interstage peak below the band
-----------------------------------

The small-signal gain peaks at 2.26 GHz at typ (23.63 dB) and 2.29 GHz at
slow, so it falls by 1.3 dB across the band: 21.96 to 20.62 dB at typ and
20.49 to 19.15 dB at slow. The peak is the interstage secondary's
resonance with the output gates' capacitance: taking every winding
capacitance out moved it only to 2.30 GHz, and the input and output
networks, the primary's tuning and the drain clamps moved it by 30 MHz or
less. Raising it needs a smaller secondary, and that lowers the step-up
that the output gates need at full drive. Five trials, each a change of
pq_split's lp and ls:

- ls 5 nH: peak 2.44 GHz, in-band gain 22.32 dB at typ; Psat at slow
  11.77 dBm, the driver 0.064 V past its rating at fast.
- lp 7 nH, ls 5.5 nH: peak 2.42 GHz; Psat at slow 12.49 dBm, the driver
  0.048 V past its rating at fast and 0.031 V at typ.
- lp 6.3 nH, ls 5.5 nH: peak 2.45 GHz, in-band gain 21.27 dB at typ; Psat
  at slow 12.47 dBm, the driver 0.052 V past its rating at fast.
- ls 6 nH: peak 2.35 GHz; Psat at slow 12.90 dBm, stress margin 0.055 V at
  typ and fast.
- ls 6.5 nH: peak 2.30 GHz; Psat at slow 13.22 dBm, stress margin 0.128 V
  at typ and 0.115 V at fast, PAE at typ 28.4 %.

None centres the peak and keeps the driver within its rating, so lp 8 nH
and ls 7 nH stay, and the centring stays on the pending list. At full
drive the driver's swing is bounded by its drain clamps, and the output
gates' swing changes by 7 % from 2.30 to 2.60 GHz; Pout at full drive is
within 0.05 dB of its largest from 2.40 to 2.48 GHz at typ (largest at
2.44 GHz) and within 0.13 dB at slow (datasheet section 5). Shown by gain
runs at typ and slow with the sweep widened to 2.1 to 2.8 GHz, and psat
runs at typ, slow and fast, all by ``signoff sim`` on copies of commit
9e7a543 with pq_split's parameters changed; the full-drive figures by psat
runs at typ and slow on the same commit with the carrier moved. Every
figure here is in the view "extracted core".

8 Half-power mode
=================

8.1 Drain load and loss with two units off
------------------------------------------

An AC run of pq_comb alone at typ, with current sources and 0.4 pF at each
drain, gave a drain load of 142.5 ohm and a combiner loss of 1.24 dB in
full mode. With units 2 and 4 off, their primaries closed by a series
capacitance and resistance, units 1 and 3 see 277 ohm, and the loss rises
to 2.5 dB, so Psat falls by about 7 dB at the same drain swing. A larger
closing capacitance loses less (2.55 dB at 2.1 pF, 2.37 dB at 5 pF, with
5 ohm), and the switch's resistance costs little (0.1 dB from 5 to
10 ohm). Extra capacitance on the drains of units 1 and 3 only moves their
susceptance. A switched capacitance at RFOUT in half mode lowered the loss
further (2.32 dB and 0.7 dB more power with 0.6 pF), but its switch would
see RFOUT's swing of about 2 V at fast, which takes its floating node below
VSS with VDD as the only bias, so it was not used. Shown by ngspice AC runs
of pq_comb with ideal switches, outside signoff.

8.2 Retuning units 1 and 3
--------------------------

In transient runs the retune of units 1 and 3 matters far more than its
susceptance suggests. With the series capacitance XCR from each of their
drains to their closed switch, psat at typ in half mode gave 8.77 dBm and
11.9 % with none, 10.05 dBm and 18.1 % with 0.49 pF, 10.33 dBm and 18.7 %
with 0.73 pF, 10.15 dBm and 16.2 % with 1.0 pF, and 9.12 dBm and 11.5 %
with 1.35 pF, so XCR is 0.73 pF. Shown by psat runs at typ on copies of
the deck with XCR changed (extracted core, before note 8.4's driver step
was set).

8.3 Operating point of the tuning switches
------------------------------------------

The nodes between XCR and the switches of units 1 and 3 had no DC path,
and the operating point failed with a singular matrix; XRR now holds each
at VSS through 20 kohm. The switch's gate was first fed through 10 kohm of
rppd, so that it would follow the channel's common mode. With that the
operating point met a singular matrix at the switch's internal gate node
in some decks (mu at fast, psat at typ in full mode), which gmin stepping
then resolved, and the mu bench refuses such a run. The same decks with
the gate on TUNE directly, or with an ideal 10 kohm, gave none. The gate is
now driven directly, and the switch stays off in full mode, because its
gate is at VSS and its channel at VDD or above. Shown by operating-point
runs of the mu deck at fast and by psat at typ.

8.4 Efficiency in half mode
---------------------------

PAE at full drive in half mode is 18.6 % at typ against the 20 % row. At
0 dBm in, the driver biases itself to about 20 mA whatever its idle bias,
and about half of its power drives the interstage windings and gates of
units 2 and 4; the output stage loses 2.5 dB in the combiner (note 8.1).
Four attempts, each by psat at typ in half mode on the extracted core:

- The driver's idle bias stepped down: with ideal switches and the bias
  mirror's current scaled, 10.12 dBm and 16.0 % with no step, 10.04 dBm
  and 16.7 % at 0.5, 9.99 dBm and 17.0 % at 0.33, 9.87 dBm and 17.6 % at
  0.1, and 6.44 dBm and 11.6 % at 0.01. With pq_tsw and XCR, the replica
  branch MRH of 2, 8, 12, 24 and 48 um gave 18.6, 18.7, 18.7, 18.8 and
  18.7 %.
- The driver's tap lowered with VREF to 0.8 of its value: 9.57 dBm and
  18.0 %, and 9.74 dBm and 18.2 % with a smaller driver step.
- The output units' bias lowered to 0.8 and 0.65 of its current: 18.5 %
  and 18.4 %.
- The switch's capacitors raised from 6 to 8 pF a side: 19.1 % against
  18.7 % (kept).

The best, 19.1 % with MRH of 8 um, took the driver past its rating (note
8.5), so MRH is 2 um, which gave 18.6 %. The damping and the gate
capacitors of notes 8.6 and 8.7 then cost another 1.8 points, to 16.8 %.
The row is pending with its best figure.

8.5 Driver gate-drain voltage in half mode
------------------------------------------

With the driver's bias stepped down, its |Vgd| passed the lv rating in
the psat bench's power-down from Psat: about five carrier cycles after
every enable drops, VG_DRV has fallen while the drains still swing to
1.22 V. The stress margin in half mode was -0.057 V at typ and -0.040 V at
fast with MRH of 24 um, -0.024 V and -0.009 V with 8 um, and 0.014 V and
0.025 V with 2 um, which is kept; the driver then idles at 8.7 mA against
13.0 mA in full mode. Shown by psat at typ and fast in half mode
(``signoff sim``, extracted core).

8.6 Damping above the band with the switches
--------------------------------------------

With the legs shrunk by the open switches' capacitance (pq_comb's table)
and their 8.5 ohm kept, the output units' mu_dm at 10 GHz at fast on the
folded extraction fell to 1.035 in full mode (units 1 and 3, whose legs
went from 0.56 to 0.33 pF) and 1.027 in half mode. Each leg's resistor now
grows as its capacitor shrinks, so that R times C squared, and with it the
in-band loss, is nearly as before: 24 ohm with 0.33 pF and 50 ohm with
0.23 pF. That gave 1.081 in full mode and 1.051 in half mode, and on
Magic's finger-by-finger extraction at fast 1.065 in full mode but 1.043
in half mode, where the closed retune path XCR carries no loss at 10 GHz.
30 ohm in the legs of units 1 and 3 gave 1.058 on the folded extraction;
3 ohm in series with each XCR gave 1.077, at 0.11 dB of Psat and 0.7
points of PAE in half mode at typ, and is kept as XRD. On the
finger-by-finger extraction at fast with XRD, the output units' lowest
mu_dm is 1.069 with the switches open and 1.066 with them closed (units 1
and 3), and mu_cm 1.139 and 1.140. That run reached the mu bench's
30-minute time-out in its schematic-core deck, because every operating
point of the finger-by-finger netlist needed gmin stepping; both of its
extracted-core decks had finished, and these figures were read from their
raw files with tools/mu.tcl.
The larger leg resistors cost 0.14 dB of Psat and 1.2 points of PAE at typ
in full mode (14.80 dBm and 28.1 % against 14.94 dBm and 29.3 %), which
the legs' termination of the drains' common mode at 2f0 explains. Shown by
mu at fast, cold, typ and slow and psat at typ (``signoff sim``, folded
extraction), and mu at fast with the core's ``extracted`` key left out
(finger by finger), outside CI.

8.7 Ripple on the tuning nets
-----------------------------

With the switch's gate on TUNE and its floating nodes on TUNE_B through
5 kohm, the channel's common mode reached the drivers in pq_bias: at fast
in full mode TUNE swung from -0.06 to 0.08 V and TUNE_B from 1.25 to
1.35 V, and the smallest stress margin fell to 0.083 V (TUNE_B's NMOS),
against the 0.1 V of stress_corners. 2.0 pF from each switch's gate and
from TUNE_B to VSS, and drivers four times wider for half_n, half_on,
tune_n and TUNE_B, give 0.105 V at fast, against 0.109 V before the
mode. The gate capacitors cost 0.11 dB of Psat and 0.5 points of PAE at
typ in full mode, because they hold the switch's gate, which the channel's
common mode moved before. Shown by psat at typ and fast (``signoff sim``,
extracted core).


8.8 The wake bench in a path with capitals
------------------------------------------

The wake bench became a command bench, so that the half-mode wake-up at
slow runs beside the full-mode run and does not wait for the end of
signoff's queue. Its first version wrote the sequencer's path into the
d_cosim line, and ngspice reads that line in lower case. In a CI clone
whose folder name had capitals, Icarus found no sequencer: the enables
never rose, the full-mode runs ended with Pout at -41 dBm, and the two
runs at slow waited on the co-simulator until they were stopped. Each run
now takes a copy of the sequencer under a lower-case name in its own
folder, as signoff does for a deck. Shown by the CI run of commit e94030c
and by ``signoff sim`` of wake at fast in a copy of the project under a
path with capitals.

8.9 Model agreement at fast with the tuning switches
----------------------------------------------------

With the tuning switches, the model's largest Pout error at fast rose from
0.475 dB to 0.514 dB, against the specification's 0.5 dB, at -4 dBm in,
where both the driver's curve and the output stage's curve read high. The
output-stage block run, driven by sinusoids at the gates, gives 0.3 to
0.5 dB more output than the chain at the same gate amplitude from 0.55 to
1.05 V, before and after the change; the switches added about 0.04 dB to
that. Attempts, each by the model bench at fast (``signoff sim`` on copies
of the deck, extracted core):

- The legs retuned for the switch gates' capacitance (0.26 and 0.16 pF,
  36 and 100 ohm): 0.503 dB, and Psat at typ fell to 14.66 dBm.
- The output-stage run with nine gate levels, three of them about the
  knee, in place of eight: 0.508 dB.
- The driver's curve refitted to its errors as seen through the fitted
  output stage: 0.560 dB, because the output stage's own error, not the
  driver's, then sets the largest error.

Taking out the switch gates' 2.0 pF (note 8.7) gave 0.497 dB, and 0.5 or
1.0 pF gave 0.510 and 0.512 dB, but without them the stress margin falls
to 0.087 V at typ and with 0.5 or 1.0 pF to 0.033 and 0.075 V at fast,
against 0.1 V. The leg resistors back at 8.5 ohm gave 0.505 dB and XRD
left out 0.516 dB. The row stays pending at 0.514 dB, and with it the
planted fault that reverses an interstage secondary, which needs the row
to pass without the fault.

8.10 CI time with the half-power mode
-------------------------------------

The half-power rows add psat at typ, slow and fast, kick at fast and cold,
the model at typ and slow, a half-mode deck in each mu run, the half-mode
wake-up at slow and the open-switch fault, about 55 minutes of CPU on this
machine. The CI run of commit 9b9e784 took 56.1 minutes of wall time and
263.5 of CPU, over the 30 and 170 minutes, but a second CI run of a
neighbouring commit shared the machine for its first 35 minutes, so that
run's times are not the design's. The wake runs, which set the wall time,
started 15 minutes into the run instead of about 5. To save time the psat,
VSWR and pdown decks now use KLU (the same figures to the last printed
digit at typ), the half-mode mu deck drives only the driver's and units 1
and 3's ports with their sources on their coils, and the half-mode wake-up
runs beside the full-mode one at slow. The CI run of commit d1ae805, alone
on this machine, took 14.7 minutes of wall time and 96.7 of CPU; the
landing CI of commit c87312f on the CI machine took 33.0 minutes of wall
time (1979 s), over the 30.

8.11 make wake stopped before naming its run
--------------------------------------------

On a fresh clone of commit d1ae805, ``make wake`` and ``make wake
CORNER=slow HALF=1`` printed their figures and then stopped with
"print_run.tcl: no lv in the run's deck or header", so neither ended with
the line that names what it ran. Since the wake bench became a command
bench, its run folder holds signoff's header.spice and also the bench's own
run.sp, which only includes the header; bench/print_run.tcl read run.sp
first and found no corner in it. It now reads header.spice first where
there is one. Run again on the run folders of make wake (typ and slow with
HALF=1), make pout HALF=1, make mu CORNER=fast and make model HALF=1, it
printed each "ran:" line, and a new make wake at typ ended with it.

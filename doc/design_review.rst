.. ----------------------------------------------------------------------------
.. design_review.rst   findings on the plan and where they are covered
.. ----------------------------------------------------------------------------

=====================================
pewter-quad design review findings
=====================================

1 Scope
=======

The plan of pewter-quad was read against its specification before any
circuit was drawn, by reviewers who had no part in it, and a second set of
cases was found later by reading the plan and the specification. Each
finding below was worked as a concrete failing case, and none of them eased
a limit. Findings R1 to R10 come from the first reading, C1 and C2 from the
second, S1 to S5 from a reading of the as-built design before its core was
drawn, T1 to T6 from a reading of the signed-off design for what no
simulated view held, and V1 to V5 from a reading of the plan for the
half-power mode and the skews.

2 Findings
==========

The table gives each finding with its failing case, its severity, the fix
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A driver tap fed through 40 ohm of rppd sits at 0.46 V at the slow
       corner (the ±0.5 V swing clips, Psat 8 to 10 dBm) and peaks near
       1.9 V at the fast corner, past the 1.5 V lv rating.
     - serious
     - pq_vreg holds the driver's centre tap at 0.75 V, and pq_split steps
       the driver's swing up by about 2.
     - ``psat`` (stress, drv_peak_v, drv_valley_v) at every corner,
       ``vreg`` (vreg_stability)
   * - R2
     - One primary coupled at 0.75 to four uncoupled secondaries has the
       normalised eigenvalue 1 − 0.75·√4 = −0.5 and so delivers power.
     - serious
     - Every transformer is written with a positive-definite inductance
       matrix (separate two-winding sections, coupled halves with every
       coupling given).
     - ``tests/passivity.test``: pq_split and pq_comb alone in .sp, and a
       planted indefinite transformer that the test must refuse
   * - R3
     - The psat run (32.8 ns) ended before the sequencer (at least 124 ns)
       had turned anything on, so it measured feedthrough.
     - serious
     - pq_top has the ports BIAS_EN, DRV_EN, PA_EN and FAST; every bench
       but wake and pdown holds them settled through 1 kohm.
     - the operating-point check of ``psat``, ``gain``, ``mu``, ``vreg``
       and ``pout``; function_typ and function through ``wake``
   * - R4
     - With CLK running at the fast corner and 85 °C, about ten flops and
       the clock buffer draw 6 to 8 µA, which d_cosim does not show.
     - serious
     - Only the two synchroniser flops of pq_seq see CLK in power-down; the
       rest is clock-gated.
     - ``pdown`` with pq_seq as the routed kit cells on the macro's VDD
       and CLK running (fast, 85 °C: 5.91 µA in all, 3.73 µA of it the
       sequencer's, in ``signoff sim``). The flow's clock tree is built on
       the gated clock only, because a tree on CLK drew 9.5 µA
   * - R5
     - About 100 mA stopping in under 1 ns into 1 nH rings VDD up by 0.2 to
       0.35 V, past the lv rating.
     - serious
     - At least 200 pF of cap_cmim decoupling in pq_top, and the core's
       clamps close over at least 5 ns.
     - ``psat`` drops every enable with the carrier on, and its stress
       margin spans the whole run
   * - R6
     - The planted LVS fault had nothing to fail in a configuration of kind
       models.
     - serious
     - pq_core gets a configuration of kind analog with locked limits of
       its own before drawing starts.
     - ``signoff/pq_core.toml`` (DRC, LVS, core_mu) and its gate_contact
       fault
   * - R7
     - A separate output register put pa_en at 186.5 ns and READY before
       the envelope had settled.
     - minor
     - bias_en samples the first synchroniser stage; drv_en and pa_en
       follow one and two cycles later, READY four cycles after pa_en.
     - ``wake`` (t_settle_ns, ready_error_db); the sequencer bench
       ``seq`` checks 61.5, 92.75, 124 and 249 ns and the envelope at
       READY (seq_bench)
   * - R8
     - A driver block run loaded only by gates that do not swing sets
       pq_split's resonance near 2.83 GHz, and the model's Pout 1.3 to
       6 dB low.
     - serious
     - The driver's block run has the whole pq_out behind it.
     - model_agreement at every corner: the model bench's chain run
       (``bench/model_chain.sp``) is the whole pq_top
   * - R9
     - The reversed-secondary fault would also fail a model of fixed
       numbers.
     - minor
     - The model's agreement at four corners whose Psat differs by more
       than 1 dB, and a known-answer test of the fit.
     - model_agreement at four corners whose Psat spans 13.2 to
       16.8 dBm, ``tests/fit.test`` (a Rapp curve's parameters recovered,
       a factor of 2 in the gain data moves the gain by 6.02 dB), and the
       reversed_split fault, 7.35 dB apart at typ on a patched copy
   * - R10
     - About 89,000 carrier cycles of whole-macro transient a CI run.
     - minor
     - pout runs only from make; counts are capped (psat 120 cycles, wake
       2,930). The model's two sweeps take 180 cycles each, 360 a corner,
       against S1's 600.
     - the wall time of the CI run
   * - C1
     - A core_mu row on the drawn core alone cannot pass. A device at 2 mA
       with 20 mS and Cgd 0.1 pF needs 2·Re(y11)·Re(y22) of 6e-6 S² at
       0.5 GHz for K ≥ 1, and the bare device gives about 2e-8 S².
     - serious
     - Any mu row of the core's own configuration is the in-place
       measurement: the extracted core inside the specified coils,
       pq_split and the loaded pq_comb.
     - ``bare_ua`` (one unit alone, schematic, typ): mu 0.086 at 0.5 GHz,
       which confirms the case. The locked row core_mu of the core's own
       limits is the in-place measurement: ``bench/core_mu.sp`` in
       ``signoff/pq_core.toml`` puts the extracted core inside its coils,
       pq_split with the driver and pq_comb into 50 ohm, and includes the
       other blocks' schematics itself
   * - C2
     - With the bench's 50 ohm sources at the input, their conductance is
       inside the driver's measured two-port, so a high-impedance source
       could leave the driver conditionally stable behind a passing row.
     - serious
     - The ``mu`` bench leaves the RF sources off, so that only the
       macro's own input match loads the driver's gates.
     - ``mu`` (mu_drv_dm, mu_drv_cm). At the fast corner (schematic,
       ``signoff sim`` of mu with and without 50 ohm at RFIP and RFIN) the
       degenerated driver gives 1.065 (dm, 0.5 GHz) and 1.067 (cm, 3.5 GHz)
       either way. Without degeneration the sources raise dm from 0.755 to
       1.037, so they would have hidden an unstable driver there
   * - S1
     - Magic extracts one device a finger, about 800 in the core, which
       would cost about seven times the schematic's time a step and put
       one extracted wake run near an hour, with CI held to 30 minutes.
     - serious
     - The rows simulate the project's own extraction
       (``layout/fold.tcl``): the fingers folded back into the schematic's
       instances, with all 101 capacitors that Magic extracted. The wake
       runs end 100 cycles after EN + 300 ns.
     - The folded netlist's LVS match in ``signoff/pq_core.toml`` (it
       holds all of Magic's 3.26 pF since the gate network was redrawn),
       ``tests/fold.test``, and the wall and CPU time that ``.ci/run``
       prints. A 120-cycle psat run at typ
       took 145 s of CPU on the folded netlist against 115 s on the
       schematic
   * - S2
     - Gear integration damps a ring numerically, so a kick bench under
       Gear could pass a growing 2.44 GHz mode and hide one at 5 to 10 GHz.
     - serious
     - ``bench/kick.sp`` runs with trapezoidal integration, a 5 ps maximum
       step and a 10 ps raised-cosine kick into an output gate and into
       VDD, and its log shows the method of each run.
     - The own rows kick_gate_rfout, kick_gate_vdd, kick_vdd_rfout and
       kick_vdd_vdd at every corner, and ``tests/ring.test``: tanks at
       2.44 and 8 GHz read within 1 dB of their analytic decay, a growing
       tank reads as growth, and the 8 GHz tank left on Gear reads far
       too low
   * - S3
     - Once the core has its layout, a plain mu deck's own copy of the
       core is replaced, so the rows labelled schematic would silently
       repeat the extracted figures.
     - serious
     - ``mu`` is a command bench (``bench/mu_bench.tcl``) that runs one
       deck on the core that signoff supplies and one on the schematic
       core renamed pq_core_sch, prints both subcircuit headers and fails
       if either deck fails.
     - mu_out_dm, mu_out_cm, mu_out_dm_sch and mu_out_cm_sch at every
       corner. At the fast corner the folded extraction gives 1.095 (dm)
       and the schematic 1.153 (dm)
   * - S4
     - The extraction adds gate and drain capacitance and, finger by
       finger, removes most of the model's gate resistance, which moves
       the interstage and combiner tuning and can undo the output units'
       stability.
     - serious
     - The interstage and combiner tuning were set again on the folded
       extraction. On Magic's finger-by-finger extraction at the fast
       corner mu_cm was 0.961. Drawn gate resistance that held it cost
       1.35 dB of gain at slow, so the combiner's drain tuning was split
       into two legs with common-mode damping (failure notes 5.5 to 5.7).
     - gain at the slow corner and mu at every corner on the folded
       extraction, and one mu run at the fast corner on Magic's
       finger-by-finger extraction, outside CI, which gives the output
       units 1.079 (dm) and 1.137 (cm) (failure note 5.7)
   * - S5
     - The kit's PCell draws a gate contact at each end of every finger,
       so removing one leaves the finger connected and the planted LVS
       fault is not caught.
     - serious
     - The planted fault (``tests/faults/gate_contact.patch``) removes
       both gate contacts of one finger, which leaves that finger on its
       own gate net.
     - The gate_contact fault in ``signoff/pq_core.toml``: LVS finds 17
       devices against 16 and a net with only a gate on it
   * - T1
     - Extraction is capacitance only, and the drawn gate network put about
       7 ohm in series with each output device. With it the gain at the
       slow corner was 18.11 dB.
     - serious
     - The gate network is redrawn to 0.73 and 0.80 ohm a device, computed
       from squares and vias in the layout script, and pq_out holds the
       rest with the run to the interstage as a lumped resistor beside its
       capacitance (failure note 7.1).
     - gain and psat at every corner with the lumped resistance in place;
       DRC, LVS and core_mu in ``signoff/pq_core.toml``
   * - T2
     - The windings had no capacitance, and the interstage was tuned by
       less than a drawn winding holds. 40 fF at each interstage terminal
       with T1's 7 ohm gave 17.94 dB at slow.
     - serious
     - Every winding carries its capacitance to substrate at both ends and
       every transformer its capacitance between windings, from outlines
       and the kit's layer capacitances, and the tuning capacitors hold
       the rest (failure note 7.3). The small-signal peak stays below the
       band, at 2.26 GHz at typ, and is on the pending list: the trials
       that centred it cost Psat at slow and the driver's rating (failure
       note 7.11).
     - gain and mu at every corner, and ``tests/passivity.test`` with the
       capacitances in place and a planted indefinite transformer that
       carries them
   * - T3
     - The driver's tap was 2(Vth,hv - Vth,lv), so with lv ff and hv ss
       it rose to 0.90 V and the driver's margin fell to -0.237 V.
     - serious
     - VREF comes from a bandgap in pq_bias (npn13G2 diodes, rppd ratios,
       a PMOS mirror and a one-stage amplifier), and pq_vreg takes it
       through a 26 ns filter so that the tap does not follow the
       bandgap's start-up (failure notes 7.5 and 7.9).
     - The rows tap, reference_stability and stress_corners at every
       corner, stress_mismatch over eight samples, wake_driver through the
       wake-up at every corner, and the skew bench's rows skew_tap,
       skew_stress, skew_psat and skew_pae at slow and fast
   * - T4
     - ``make wake TEMP=-40`` stopped at iverilog, and ``make model`` with
       two conditions stopped in signoff.
     - serious for users
     - TEMP and VDD reach signoff only as arguments, each its own --at,
       and a condition outside the specified ranges stops the run
       (failure note 6.8).
     - ``.ci/run``, which builds through ``make vreg CORNER=fast TEMP=-40
       VDD=1.32``
   * - T5
     - H3 at Psat at the fast corner was -29.4 dBc, inside the 7.25 to
       7.75 GHz restricted band.
     - serious for a product
     - A third-harmonic trap at RFOUT (failure note 7.4), and the
       rejection that a board filter needs at 2f0 and 3f0 in the
       datasheet's harmonics section.
     - The row h3 (at most -35 dBc) at every corner
   * - T6
     - With RFOUT at VSWR 3:1 at the fast corner the driver's |Vds|
       reached 1.656 V.
     - serious
     - A PMOS clamp on each driver drain, its gate on the tap through a
       5 ns filter, conducts into VSS from about 0.42 V above the tap, so
       the drains stay bounded whatever the load (failure note 7.6).
     - The row vswr_stress: ``bench/vswr.sp`` at fast with the four loads
       (150 ohm, 30 + j40 ohm, 16.7 ohm and 30 - j40 ohm), 80 carrier
       cycles each
   * - V1
     - With the clamps of units 2 and 4 closed on the shared gate tap in
       half mode, VG_OUT would fall to about 20 mV and turn units 1 and 3
       off as well.
     - serious
     - Units 2 and 4 take their tap from VG_OFF, which follows VG_OUT
       through a transmission gate in full mode and is held at VSS in half
       mode by a clamp on VG_OFF alone; XCG of units 2 and 4 is its
       decoupling. No clamp shorts the off units' gates.
     - The rows psat_half (typ) and psat_half_slow (slow), and the off
       units' peak gate voltage that psat prints (off_gate_peak_v)
   * - V2
     - Without a retune of units 1 and 3, half mode loses 2.6 dB in the
       combiner and misses its Pout and PAE rows.
     - serious
     - Every primary carries a pq_tsw: 4.0 pF across the primaries of
       units 2 and 4, and 0.73 pF more a drain on units 1 and 3 through
       XCR (failure notes 8.1 and 8.2). The driver's bias steps down with
       HALF.
     - The rows psat_half, psat_half_slow and pae_half (the last pending,
       failure note 8.4)
   * - V3
     - The open switches and the windings' capacitance shrink the tuning
       legs, whose damping holds the output units' mu at 10 GHz.
     - serious
     - The primary's capacitance is budgeted in pq_comb's comments (open
       switch and leg, 0.56 pF a drain on every unit), and each leg's
       damping resistor grows as its capacitor shrinks, at nearly the same
       in-band loss: 24 ohm with 0.33 pF on units 1 and 3, 50 ohm with
       0.23 pF on units 2 and 4. 3 ohm in series with the retune path of
       units 1 and 3 damps it in half mode (failure note 8.6).
     - The mu rows in both modes at every corner (mu_out_*, mu_half_*),
       and mu at fast on Magic's finger-by-finger extraction with the
       switches open and closed, outside CI (failure note 8.6)
   * - V4
     - A skew check outside signoff would be a judge of the project's own.
     - serious
     - The command bench ``bench/skew_bench.tcl`` at the slow and fast
       corners writes the psat and vreg decks twice from the header that
       signoff gives it, with one MOS family's library line moved to the
       other extreme, and logs both library lines of each deck.
     - The rows skew_tap, skew_stress, skew_psat and skew_pae, and
       ``tests/skew.test``
   * - V5
     - The half-power rows would take CI past its CPU and wall-time
       budget.
     - serious
     - Each half-mode row runs at the corners that bound it: psat at typ,
       slow and fast, kick at fast and cold, the model at typ and slow
       without a half-mode rerun of its fault. The mu bench runs its
       half-mode deck beside its other two, and the wake bench runs the
       half-mode wake-up at slow beside the full-mode run, so that neither
       waits for the end of signoff's queue.
     - The wall and CPU time that ``.ci/run`` prints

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
a limit. Findings R1 to R10 come from the first reading and C1 and C2 from
the second.

2 Findings
==========

The table gives each finding with its failing case, its severity, the fix
and the test or run that covers it. Where the covering part is not built
yet, the entry names the row of ``signoff/pending`` that holds it.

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
     - ``pdown`` with the routed pq_seq (pending: the figure leaves out the
       sequencer until it is routed)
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
     - pending (``pq_core_layout``)
   * - R7
     - A separate output register put pa_en at 186.5 ns and READY before
       the envelope had settled.
     - minor
     - bias_en samples the first synchroniser stage; drv_en and pa_en
       follow one and two cycles later, READY four cycles after pa_en.
     - ``wake`` (t_settle_ns, ready_error_db); the sequencer bench
       (pending)
   * - R8
     - A driver block run loaded only by gates that do not swing sets
       pq_split's resonance near 2.83 GHz, and the model's Pout 1.3 to
       6 dB low.
     - serious
     - The driver's block run has the whole pq_out behind it.
     - model_agreement (pending: the model is not built yet)
   * - R9
     - The reversed-secondary fault would also fail a model of fixed
       numbers.
     - minor
     - The model's agreement at four corners whose Psat differs by more
       than 1 dB, and a known-answer test of the fit.
     - pending (the model and its fit)
   * - R10
     - About 89,000 carrier cycles of whole-macro transient a CI run.
     - minor
     - pout runs only from make; counts are capped (psat 120 cycles, wake
       2,930, each model sweep 900).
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
       limits is the in-place measurement. The core's configuration is not
       built yet, and its pending row (``pq_core_layout``) holds the rule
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

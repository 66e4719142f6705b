Salpix design review
====================

The plan was reviewed before design work by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases by hand and reported faults they
could show. A second reading of the plan added the cases marked S. The table keeps each finding,
what was done about it, and the test or run that covers it now or the work that will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Halving C_ramp or losing the auto-zero on a large M_cmp leaves code_step and fpn passing,
       so a planted circuit fault escapes.
     - Serious
     - Both circuit faults aim at code_step_tt. The auto-zero fault returns the reset switch to
       vdda, so SN resets far above V_T and the darkest codes saturate at 255. The model fault
       gives the ramp sink four parallel copies, so the slope grows fourfold.
     - The faults check of ``signoff run``: ``autozero_lost`` is caught. ``ramp_sink_four_fingers``
       is missed (code_step_tt still steps by 6 codes) and stands in signoff/pending until the
       model's agreement row is built.
   * - R2
     - Five microseconds after release no row has started, so M_pol and the sink carry no current
       and a current-based wake figure reads about 100 %.
     - Serious
     - The wake bench compares vbp and vbn at release + 5 us, read 20 ns ahead of row 0's own edges,
       with their values in row 2 and converts the differences to current through gm/I of M_pol
       and of the sink.
     - Wake bench, row wake_bias.
   * - R3
     - Active-high power-down from a 1.08 V vddd leaves a clamp driver at Vsg = 0.24 V on a
       1.32 V vdda, with tens of nA of leakage.
     - Serious
     - pd_n is active low and enters col_bias through an inverter pair on vdda, so the clamps swing
       to vdda in power-down whatever vddd does.
     - pd bench (row pd_current). The crossed-supply run is among the runs outside CI, not yet
       made.
   * - R4
     - A reference that keeps sinking 1 uA through a clamped diode draws 1000 nA in power-down, and
       its 100 MOhm shunt draws 13 nA.
     - Serious
     - col_bias opens the ibias path in power-down and parks the port at vssa. The benches keep the
       reference live all the time.
     - pd and wake benches.
   * - R5
     - Above about 5.8 nA, SN is below V_T before the count starts, no rising edge comes and the row
       reads 255. The reset injection also pulses pwm until 9.5 us.
     - Serious
     - The sequencer arms its edge detector at the count start and gives code 0 when the
       synchronised pwm is already high then. Earlier edges are ignored.
     - Column bench, row 0 lit at 6 nA, figure code_overlight (must be 0). The case in the
       sequencer's self-checking bench comes with that bench, not yet built.
   * - R6
     - With M_rst at Vgs = 0 and up to 0.7 V across it during the count, its off current plus
       M_cmp's gate current discharge SN like light and break FPN at ff_hot.
     - Serious
     - The reset is two series nMOS whose middle node is held at the row-select level by a pMOS
       during the count, so the sense-node switch sits at Vgs = -V_SN. M_cmp is short (0.13 um)
       because the gate current grows with channel length.
     - fpn bench, figure sn_leak_pa at each corner, and the fpn rows.
   * - R7
     - The comparator's white noise integrated to 1 GHz or 10 GHz gives 0.85 or 2.7 mV, and adding
       kT/C to the reset loop's .noise counts it twice.
     - Serious
     - vn_sense_mv = sqrt(v_reset^2 + v_cmp^2), with v_reset the larger of sqrt(kT/C_SN) and the
       reset loop's .noise at SN over its whole band, and v_cmp the comparator's output noise from
       621.7 Hz to 10 GHz divided by its low-frequency gain.
     - Noise bench, which prints all three parts.
   * - R8
     - Idle pixels load the ramp with 5.65 fF (floating SN) or 10 fF (clamped SN) each, so the
       slope moves with the scene by about 5 codes at the darkest level on a 2.1 pF ramp.
     - Minor
     - C_r of at least 4 pF.
     - The recorded run with the idle pixels all dark and all at 373 pA comes with the corner work,
       not yet made.
   * - R9
     - The ramp mirror's devices need about 170 um2 each at 0 C for the 1.5 % slope budget.
     - Minor
     - 150 to 200 um2 for each weak-inversion device of the ramp chain.
     - fpn rows (the slope's mismatch is part of every sample).
   * - R10
     - The CI count of runs was low.
     - Minor
     - Both circuit faults aim at code_step_tt, which saves 90 fpn runs and two column runs.
     - Timing of the whole ``signoff run`` in CI.
   * - S1
     - The wake bench takes M_pol's gm/I late in the run, when col sits at vdda and M_pol is in
       triode, so gm/I reads about half and the bias error is understated twofold.
     - Serious
     - M_pol's gm/I is taken during row 2's reset, with col at V_T, and the sink's where row 2's
       ramp falls through 0.3 V. The bench fails if either device is out of saturation there.
     - Wake bench (row wake_bias) and its measurement tests.

Salpix design review
====================

The plan was reviewed before design work by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases by hand and reported faults they
could show. A second reading of the plan added the cases marked S. A reading of the first column's
netlists, testbenches and sign-off run added the cases marked C, and a reading of the layout and
corner plan against the sign-off command added the cases marked L. The table keeps each finding,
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
     - The faults check of ``signoff run``: ``autozero_lost`` is caught by code_step_tt.
       ``ramp_sink_four_fingers`` is missed by code_step_tt (it still steps by 6 codes), so it is
       aimed at model_agreement, where the model's slope moves fourfold and the model leaves the
       column by 2.73 % FS at tt (faults check of the clean-clone CI run; the lost auto-zero
       there reads 255 in rows 1 to 4, a least step of 0 codes).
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
     - pd bench (row pd_current), and the crossed-supply corners of ``make crossings``
       (doc/crossings.md).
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
     - Column bench, row 0 lit at 6 nA, figure code_overlight (must be 0), and the directed
       rows of the sequencer's self-checking bench (row seq_bench): pwm high since the previous
       row, an edge 1 ns before the count start and a glitch across it read 0, and a glitch over
       the 9 us sample with no edge reads 255.
   * - R6
     - With M_rst at Vgs = 0 and up to 0.7 V across it during the count, its off current plus
       M_cmp's gate current discharge SN like light and break FPN at ff_hot.
     - Serious
     - The reset is two series nMOS whose middle node is held at the row-select level by a pMOS
       during the count, so the sense-node switch sits at Vgs = -V_SN. M_cmp is 0.5/0.13, because
       its gate current grows with channel length and width (C2).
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
     - C_r of at least 4 pF (4.35 pF).
     - The scene runs of ``make crossings`` (doc/crossings.md), with the idle pixels all dark and all
       at 373 pA.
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
   * - C1
     - Mirror pairs of different length (vbp diode 20/8 against M_pol 5/2, vbn diode 20/8 against
       the sink 5.56/35) let the slope run 15 % fast at ss_cold and 24 % at ff_hot.
     - Serious
     - Every mirror pair is built from one unit device. M_pol and the vbp diode are four parallel
       5/8 pMOS, the vbn branch two of them in series, the vbn diode four parallel 1/40 nMOS and
       the sink three of them in series. Each diode is saturated at every corner.
     - Column bench (ramp_slope_v_per_s and sink_na at each corner) and the code rows.
   * - C2
     - M_cmp's gate current (0.8/0.13) is 1.2 pA at ff_hot, a quarter of the darkest signal.
     - Serious
     - M_cmp is 0.5/0.13, the narrowest size that keeps the stretch FPN row and the reset loop's
       gain at ss_cold.
     - fpn bench, sn_leak_pa at every corner.
   * - C3
     - ramp_rst and ramp_pre switch on one clock edge and overlap by 0.2 to 0.4 ns.
     - Minor
     - The precharge gate closes through a NOR of ramp_pre_n and ramp_rst (break before make).
     - Column bench, and a scratch run of both lines on one edge noted in the design notes.
   * - C4
     - A photodiode drawn smaller than the schematic's 11.2 um2, or a pMOS well beside it, moves
       C_SN and competes for the light.
     - Minor
     - The layout draws Mrst1's source with the schematic's area (11.197 um2 extracted) and keeps
       the pixel's n-well 2.1 um from it.
     - LVS of pix_array, and c_sn_ff of the noise bench on the extracted array against the
       schematic's. They lie 19 % apart at tt, against 10 %, because of the sense node's shielded
       wiring, and the figure stands in signoff/pending.
   * - L1
     - fpn.sp instantiates ``pixel`` on its own, and the reset-loop bench splits the pixel
       subcircuit, but an extracted array is flat.
     - Serious
     - fpn.sp includes the leaf netlists itself and its leakage pixel is the schematic pixel. The
       reset-loop bench finds the device gated by rst7 that touches sn7 in whichever netlist it is
       given and breaks the loop there.
     - fpn and reset_loop rows on the extracted array, and the flat-netlist case of the reset-loop
       tests.
   * - L2
     - The wake bench reads M_pol's gm/I by device name, which the extracted array renumbers.
     - Serious
     - gm/I comes from the vbp and vbn diodes in col_bias, the mirror's own units at the same
       current density.
     - Wake rows on the extracted array.
   * - L3
     - In kind analog a row whose bench holds a listed cell with no layout fails.
     - Serious
     - signoff/pix_array.toml lists pix_array alone, and the fpn deck includes the other leaf
       netlists.
     - The fpn row of signoff/pix_array.toml.
   * - L4
     - The auto-zero fault patched only the schematic, while the column simulates the array
       extracted from the unchanged layout.
     - Serious
     - The patch changes the pixel schematic, pix_array.spice and the layout script, and its build
       remakes the netlists and the layout. The ramp-sink patch is cut again against the new sink.
     - The faults check of ``signoff run``.
   * - L5
     - The leakage was read with SN at 0.55 V, though V_T is 0.36 V at ff_hot.
     - Serious
     - sn_leak_pa is the mean over SN from that corner's V_T to V_T + k·A, both taken from pixel 7
       of the same run.
     - fpn bench, sn_leak_pa at every corner.
   * - C5
     - The plan took the comparator's delay from the column's charge, 1.6 us at the darkest level.
       M_cmp at minimum length has a gain of about 15 into the column, so col follows SN almost
       statically and pwm rises about 14 mV of SN past V_T, 12 us late at the darkest level.
     - Minor
     - The model carries the finite gain through the trip level (V_inv − V_T)/A_v, the Miller
       charge on M_cmp's drain and the reset injection, each taken from block runs at the same
       corner.
     - The model's agreement row (model bench at tt).

Salpix design review
====================

The plan was reviewed before design work by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases by hand and reported faults they
could show. A second reading of the plan added the cases marked S. A reading of the first column's
netlists, testbenches and sign-off run added the cases marked C, and a reading of the layout and
corner plan against the sign-off command added the cases marked L. A reading of the first release
added the cases marked E, a review of the plan for the second release the cases marked N, and a
review of the second release itself, with a clean-clone run and a second mismatch seed, the cases
marked V. The table keeps each finding,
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
     - The auto-zero fault returns the reset switch to vdda, so SN resets far above V_T. It first
       aimed at code_step_tt and, once col_out was auto-zeroed as well, at fpn (see N4). The model
       fault gives the ramp sink four times its current, so the slope grows fourfold.
     - The faults check of ``signoff run``: ``autozero_lost`` is caught by fpn (the faults check of the first clean-clone CI run of this release).
       ``ramp_sink_four_fingers`` is missed by code_step_tt, so it is aimed at model_agreement,
       where it is now missed: the model takes the faulted slope from its block runs and stays
       within 1.95 % FS of the faulted column at tt, against the row's 2 % FS (faults check of the
       clean-clone CI run with the idle clamps; 1.17 % FS in the second release's, 2.73 % FS and
       caught in the first release). It stands in signoff/pending.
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
       statically and pwm rose about 14 mV of SN past V_T, 12 us late at the darkest level.
     - Minor
     - The model carries the finite gain, the Miller charge on M_cmp's drain and the reset
       injection, each taken from block runs at the same corner. Since col_out stores col with the
       pixel in reset, the trip level is col_out's own offset at col, read in a lit row of the
       model's block runs, through the comparator's static transfer.
     - The model's agreement row (model bench at tt).
   * - E1
     - The dummy pixels had no C_ramp and the ramp strap stopped at the last active pixel, so rows 0
       and 15 coupled less wiring to the ramp and crossed 0.34 and 0.28 % FS early at tt.
     - Serious
     - Each dummy pixel carries a C_ramp on vssa and the strap runs over both dummies, so every
       active pixel has the same surroundings (0.429 fF of ramp wiring on every sense node).
     - The rows bench at every corner: the nominal crossings of rows 0, 7 and 15 at 41 pA lie
       0.004, 0.007 and 0.004 % FS apart at tt, ss_cold and ff_hot against a 0.05 % FS budget
       (``signoff sim`` of the rows bench with the first auto-zeroed col_out), and 0.013 % FS at
       ff_hot with the regrown mirror. ``signoff run`` skips the bench, because no locked row uses it.
   * - E2
     - An idle pixel's sense node floats, so its photocurrent drives it below ground and leaves
       through a forward-biased junction into the substrate.
     - Serious
     - An idle clamp in every pixel holds the sense node at vdda while sel is low, so the
       photocurrent leaves through its channel (see V8). The bench that prints the junction's
       share comes with the drawn macro; it stands in signoff/pending as idle_clamp_bench.
     - The wake_powerup and scene benches (V8, V7); the junction's share is not measured yet.
   * - E3
     - The drawn rst line coupled 0.122 fF to SN, so the injection was 7.78, 6.78 and 9.73 mV at
       tt, ss_cold and ff_hot against the plan's 5 mV, and it followed vddd.
     - Serious
     - A vssa shield between the rst gates and the sense-node riser (rst7 to sn7 now 0.020 fF), and a
       short wire on mid beside the riser, whose step to sel as rst falls returns charge to SN.
     - v_inj_mv of the model's block run: 1.99, 1.16 and 2.84 mV at tt, ss_cold and ff_hot
       (model bench, ``signoff sim`` at each corner; the ss_cold and ff_hot figures from the run of
       ``make model-records``, whose tt run failed before the static runs' fix), and -0.14, -0.38
       and -0.14 mV with the idle clamps of V8, whose sense-node wire couples more to mid
       (``make model-records`` of this release).
   * - E4
     - Only pix_array is drawn: the IP has no layout of its other leaves, no assembled macro, no
       LEF and no pin map.
     - Serious
     - The next release draws the four leaves and assembles the macro, each under its own locked
       configuration.
     - Nothing yet: the five configurations stand in signoff/pending (col_bias_drawn,
       wake_bias_drawn, ramp_gen_drawn, col_out_drawn, salpix_col_drawn).
   * - E5
     - The column cannot tile at the pixel pitch: C_r alone is 53.8 um square, each column carries
       its own reference and branches, and rst and sel have no route through.
     - Serious for a later array
     - None in this release. A shared, buffered ramp and bias and rows routed through the column
       come with the array.
     - Nothing yet.
   * - E6
     - FPN at ss_cold was twice that at tt (0.478 against 0.243 % FS), from the comparator's trip
       offset (V_inv − col_az)/A_v with col_az spread by M_sel's cascode during reset.
     - Serious
     - col_out is auto-zeroed: it stores col while the pixel is in reset and trips when col is back
       there, through two matched gain stages so that its own gain drops out. The ramp mirror's
       nMOS unit grew to 1.5/40 and its branch to 0.5 uA.
     - The fpn rows at every corner: 0.137, 0.167 and 0.123 % FS at tt, ss_cold and ff_hot (first clean-clone CI run), against the
       plan's 0.2 % FS.
   * - N1
     - A pMOS gate or a single-device switch on col_out's floating input leaks tens to hundreds of
       picoamps at ff_hot, and a single nMOS switch is too slow at ss_cold.
     - Serious
     - An nMOS input stack of three minimum devices under a cascode, a two-device switch whose
       middle node is held at pd_n's level while az is low, and a capacitive divider at x (ratio
       0.1) that keeps x between 0.25 V and vdda.
     - The col_out bench at every corner: x leaks 0.32 pA at ff_hot, x stays between 0.27 and
       0.56 V over the row, and the switch settles within 0.005 mV by 8.5 us at ss_cold (``signoff
       sim`` of the col_out bench; ``signoff run`` skips it, because no locked row uses it).
   * - N2
     - In power-down col_out's input drifts behind its capacitor, and the first stage draws over
       1 uA after 1 ms at ff_hot, which the 60 us pd bench could not see.
     - Serious
     - pd_n, shifted to vdda inside col_out, cuts both stages through their cascodes and parks
       their outputs so that pwm is low. The pd bench holds power-down for 1.06 ms.
     - The pd rows: 6.07 nA at ff_hot (first clean-clone CI run).
   * - N3
     - Fourfold mirror units leave vbp and vbn over 1 % off 5 us after release at ss_cold.
     - Serious
     - The nMOS unit grows in width (1.5/40), so the sink keeps its 120 um channel, and the wake
       replica uses the same unit. Variants with longer units or sinks failed the wake-up in
       scratch runs.
     - The wake rows at every corner (0.356 % worst, code error 1 LSB at ss_cold, at its limit, first clean-clone CI run) and the fpn rows.
   * - N4
     - With the column auto-zeroed, the planted lost auto-zero no longer fails code_step_tt.
     - Serious
     - The fault is aimed at fpn, where the reset switch's threshold mismatch comes back. The patch
       also wires the fpn bench's own leakage pixel to the vdda port it adds, and the fpn bench runs
       the whole row so that a late crossing is timed.
     - The faults check. Every row of the column at tt under the fault, from one scratch run of the
       patched copy: code_step_tt misses (codes 255, 255, 255, 203, 137, 85, 49, 27), noise misses
       (38.8 mV), fpn gives 8.4 % FS sigma over six samples with one sample of thirty left without an
       edge, pd_current (6.29 nA), active_power (3.83 uW) and az_loop_pm (90.8 deg) are met, and the
       wake, reset_loop, rows, col_out and model benches give no value.
   * - N5
     - Five more configurations did not fit CI's 30 minutes as planned, and the column run was
       about 13 minutes a corner under load.
     - Serious
     - The co-simulated decks take a smooth clock that sets no breakpoints, which roughly halves
       the column run, and the fpn bench's leakage sweep holds az high so that each operating point
       converges at once. The leaf configurations come with the drawn macro.
     - The clean-clone CI time in the README (see its table of minutes).
   * - V1
     - The model bench fails in a checkout whose path holds a capital letter: it writes its own
       column deck with the sequencer build's absolute path, ngspice lowercases d_cosim's sim_args,
       the column runs without its sequencer and model_agreement has no value.
     - Serious
     - The model bench copies the build next to its column deck and names it by its lower-case file
       name, as signoff does for its own benches, and reads the column's log as it runs, so that a
       co-simulation that did not load stops every run at once. The other decks that reach ngspice
       name their files by relative or quoted paths, whose case ngspice keeps.
     - tests/test_model.py (a root with capitals, a missing build, a log of a co-simulation that
       did not load), and the clean-clone ``.ci/run`` under a folder whose name holds capitals
       (README).
   * - V2
     - The fourfold ramp sink is no longer caught: the faulted column still steps by 4 codes at tt
       and ff_hot and 5 at ss_cold, and the model follows its slope.
     - Serious
     - The fourfold sink stays planted as a listed miss. A second slip, the sink's three units
       drawn 160 um long, is aimed at code_step_tt, and the column post now times the ramp over the
       part of its window that the ramp reaches, so that the slow ramp's codes are judged. The model
       bench prints its own least step.
     - The faults check (``ramp_sink_long_units``: code_step_tt 0 codes in the clean-clone CI
       run). Under the slip one column run at tt reads 0, 255, 255, 239, 153, 91, 51, 28 and 15, a
       least step of 0, with the ramp at 837 V/s against 2334 (signoff sim of the column bench on a
       patched copy, run again with pwm held low through the ramp's reset: the same figures).
       ``make model-slip`` at tt, with pwm so held, gives the model's slope as 890 V/s against
       2459 without the slip, its codes as 255, 255, 236, 151, 89, 50, 27 and 14 and
       model_min_step_codes as 0, and err_pct_fs as 1.17 % FS against the column's codes in the
       same run (its run before pwm was held gave 237 for the third code and 0.78 % FS).
   * - V3
     - wake_code sits on its limit at ss_cold: the first row after wake-up reads 239 against 238
       for row 2, and vbn is 0.36 % off 5 us after release, which looked like the cause.
     - Serious
     - The cause is the sense nodes' coupling, not the bias. Each sense node couples to the next
       through 63 aF in the drawn array, and in row 2 pixel 1, reset one row before, falls through
       the count while in row 0 it sits on its clamp. The ramp is held in reset for the first
       10 us of row 0, so vbn's error at 5 us never reaches the slope, and a later start of row 0
       did not move the figure. The wake bench prints first_row_err_lsb, the crossing difference
       in LSB from pwm's edges against each row's count start. Since the idle clamp of V8 holds
       every idle sense node at vdda, no neighbour moves through the count, and the bench lights
       pixels 1 and 3 at mid light like the rest.
     - The wake rows and first_row_err_lsb in the clean-clone CI run (README) and the first_row
       row of ``make crossings`` (doc/crossings.md), at most 0.5 LSB everywhere. A 17-row scratch
       run at ss_cold with the neighbours at 41 pA put row 0 after wake-up 0.13 us from the next
       frame's row 0 and 0.86 us from row 2.
   * - V4
     - The model's drawn sizes are typed in: col_out's coupling capacitor at 25 fF against about
       51 fF drawn, so the column switch's FPN term is twice too large, and the mirrors' unit
       counts likewise.
     - Serious
     - model/drawn.py reads every size and unit count from the netlist that the model bench
       simulates, finding each device by its connections, and a cap_cmim's capacitance from its
       sides with the kit's area and perimeter figures at the corner (Cc 50.9 fF at tt). x's own
       capacitor drops out of the switch term.
     - tests/test_drawn.py: Cc doubled halves the switch term, C_ramp doubled halves its spread, a
       fourfold M_rst1 doubles the injection spread, fourfold sink units halve the sink's term, and
       a missing device or a garbled size fails.
   * - V5
     - The records describe the first release, and the model's records could not be made: at
       ss_cold its static runs fell back to the transient operating point at every sweep point and
       the run passed signoff's 30 minutes.
     - Serious
     - The static runs start from a settling run's nodesets, park col_out's floating nodes through
       1 TOhm in the bench's own copies, and run with every fallback off, so a point that does not
       converge stops the bench. ``make model-records`` runs the model and fpn benches at the three
       corners in one run (about 20 minutes) and holds the model's FPN to the fpn bench's of that
       run. ``make crossings`` ran again on this release, with az_loop_pm and the first row's
       crossing added.
     - doc/model_records.md (with the idle clamps of V8, model FPN 0.152, 0.173 and 0.128 % FS
       against the fpn bench's 0.172, 0.175 and 0.165 at tt, ss_cold and ff_hot, so 0.77 of it at
       ff_hot, which stands in signoff/pending as model_fpn_record; the model within 0.39 % FS of
       the column at each corner; no fallback in any static run), doc/crossings.md (every row
       met), and the plots redrawn from the clean-clone CI run that the datasheet names.
   * - V6
     - On other mismatch draws fpn samples stop with "timestep too small" and the row reads "not
       measured": with seed 7 one sample at ff_hot, 0.29 us after az falls, inside the pwm pulse
       that the switch's charge gives there, and once that is gone, five of 90 samples at ss_cold
       over CI's seed and seeds 7 and 8, each as pwm flips at the crossing.
     - Serious
     - col_out takes ramp_rst, and a minimum nMOS holds its second stage's output, and so pwm, low
       while the ramp is in reset, so az's fall gives no pulse. The fpn transient allows 200 Newton
       iterations a step and solves with KLU; neither is a tolerance, and abstol and the 1e16 ohm
       shunt stay as they were. The iteration limit alone left the five stalls at ss_cold. With the
       idle clamps of V8 three samples stalled again, and the transient now integrates with the
       first-order rule.
     - The fpn rows, and ``make fpn-seeds`` (outside CI), which runs CI's seed and seeds 7 and 8 at
       tt, ss_cold and ff_hot and writes doc/fpn_seeds.md: with the idle clamps every sample of the
       270 ran, worst sigma 0.175 % FS (CI's seed, ss_cold), within 0.2 % FS at every corner on all
       three seeds.
   * - V7
     - The darkest pixel read after three overexposed rows crosses about one code later than after
       three rows at mid light, because overexposed idle pixels load the ramp with their whole
       C_ramp.
     - Serious
     - The idle clamp of V8 holds every idle sense node at vdda, so each loads the ramp with its
       whole C_ramp whatever its light. The scene bench runs the case on two columns driven by one
       sequencer and prints the shift as streak_pct_fs, with the ramp's slope in row 3 for each
       history.
     - The scene bench (``signoff sim signoff/salpix.toml scene``, outside CI): below 1e-5 % FS at
       tt, ss_cold and ff_hot with the clamp, against 0.406, 0.577 and 0.270 % FS before it.
   * - V8
     - After power-up the first row read 4 codes early at ss_cold: floating idle sense nodes
       loaded the ramp less than clamped ones.
     - Serious
     - An idle clamp holds every idle sense node at vdda.
     - wake_code_powerup (wake_powerup bench, CI).
   * - V9
     - With no capacitance on ibias, the bias misses 1 % at ss, 1.08 V, 70 C.
     - Serious
     - The datasheet names the source: 1 uA, 1 pF and 100 MOhm to vssa.
     - wake_bias (wake bench, CI), with that source.

# Salpix design notes

Design failures met on the way, each with its cause and fix. Figures name the run that gave them.

## Photodiode junction leaks through the kit's antenna-diode model

- Seen: a dantenna of any size, reverse biased by 0.2 to 1.2 V, passes 41 to 93 pA at tt and 27 C
  (scratch DC sweep of a 3 um x 3 um and a 1 um x 1 um dantenna, same current for both, not kept).
- Cause: the model's soft-breakdown term (ibv, nbv) is not scaled by area and is present at any
  reverse bias. 41 pA is mid light, and nine times the darkest level.
- Fix: the photodiode is drawn as the n+ source of the sense-node reset switch Mrst1 (as = 11.2 pm2,
  ps = 13.4 um), as in a 3T pixel. The PSP junction model gives it about 12 fF at V_T and no such
  current. The dantenna device is not used.

## Comparator gate current grows with channel length

- Seen: at ff_hot with 0.5 V on the gate, an lv nMOS of 0.5/0.13 takes 0.35 pA of gate current,
  0.6/0.2 takes 2 pA and 1/0.3 takes 7.8 pA (scratch operating points, not kept).
- Cause: the 2.24 nm oxide tunnels, and the current is not set by gate area alone.
- Fix: M_cmp stays at the minimum length and is narrowed to 0.5/0.13. Over the count at ff_hot
  (SN from that corner's V_T up to V_T + k·A) scratch operating points gave 0.34, 0.45, 0.55, 0.63
  and 0.75 pA for W of 0.3, 0.4, 0.5, 0.6 and 0.8 um, about 0.09 pA of each from the photodiode
  and Mrst1. The fpn bench now reads sn_leak_pa over that span (see "Leakage read at the wrong
  bias" below).

## Floating gate in the first pixel schematic

- Seen: xschem exited with code 10 and netlisted Mhold's gate as net1.
- Cause: the gate label was placed on the device origin instead of its gate pin.
- Fix: label moved to the pin. The Makefile now stops on any xschem error or missing symbol.

## vbn diode below saturation

- Seen: the vbn diode (20/8, ng=2, 100 nA) sits at 0.10 V at tt and 0.04 V at ff_hot, so its own
  Vds is below 4 UT at ff_hot. The sink then mirrors with a ratio of 0.13 to 0.16 instead of the
  geometric 0.096, and its current moves by about 18 % across corners (scratch block bench of col_bias
  and wake_bias with a model sink, tt, ss_cold and ff_hot, not kept).
- Cause: a wide, long diode at 100 nA is in deep weak inversion, and the long-channel Vth of the lv
  nMOS is near 0.2 V.
- Fix: the vbn diode is four parallel 1/40 nMOS units (W/L 0.1, 160 um2) fed 0.125 uA by two
  series units of M_pol's pMOS. It keeps 40 mV above vdss at ff_hot, 111 mV at tt and 164 mV at
  ss_cold (scratch DC block bench of col_bias, ramp_gen and four M_pol units, not kept).

## Row switch too weak at ss_cold

- Seen: in the reset-loop bench at ss_cold the loop gain was 0.5 dB instead of about 23 dB, and the
  operating point put col at 1.02 V with M_pol in triode (Vds 0.06 V) and only 0.74 uA flowing
  (reset_loop bench, ss_cold, pixel with Msel 0.5/0.13).
- Cause: Msel passes the column current with its source at V_T (0.51 V at ss_cold) and its gate at
  vddd (1.08 V). With body effect it was barely on, so col could not come down to V_T.
- Fix: Msel is 2/0.13. A scratch pixel bench at ss_cold (not kept) then holds col 34 mV above V_T
  in reset, and the reset loop has 24.6 dB of gain and 62.6 degrees of phase margin (reset_loop bench,
  ss_cold, whole signoff run).

## Ramp slope across corners

- Seen: the ramp slope is 2342 V/s at tt but 15 % fast at ss_cold and 24 % fast at ff_hot (scratch
  block bench of ramp_gen with the 100 nA vbn diode and 16 pixel loads, not kept). The slope also falls by 11 %
  from the top of the ramp to the bottom, through the sink's output conductance.
- Cause: the vbn diode and the sink differ in length, and long lv nMOS change their threshold with
  length differently at each corner. The diode also leaves saturation at ff_hot (see above).
- Fix: every mirror pair is built from one unit device. The sink is three of the vbn diode's 1/40
  units in series, a twelfth of the diode's current. The sink current is 10.55 nA at tt, -1.7 % at
  ss_cold and +1.8 % at ff_hot (column bench, sink_na), so the slope moves mainly with C_r's own
  corner. The model must still carry the ramp's curvature.

## pwm edge on a slow column

- Seen: in the whole column, col of the darkest pixel (row 1, 4.64 pA) rises at only 0.015 to 0.019
  V/us through col_out's threshold, and pwm's 10 to 90 % edge took 30 ns at tt, 65 ns at ff_hot and
  13.9 ns at ss_cold against the 20 ns budget (scratch column runs, not kept).
- Cause: col_out is two inverters, the first starved to tens of nA; their gain of 1000 to 1500 turns
  a col that slow into an edge of tens of ns, with nothing to regenerate it.
- Fix: two minimum devices, Mpf and Mnf, fed back from pwm to the inner nodes of the second stage's
  stacks make it a Schmitt trigger, so pwm snaps over once it starts to move. The hysteresis on col
  is 2.19, 2.76 and 2.04 mV at tt, ff_hot and ss_cold (scratch block run of col_out under a 2 mV/us
  triangle, not kept). The column bench now measures the edge of the darkest row whose pwm rises (pwm_edge_ns, row 1 at
  every corner): 3.24 ns at tt, 2.98 ns
  at ff_hot and 3.71 ns at ss_cold, with every code as before (scratch `signoff sim` runs of the
  column bench at each corner). The model bench at tt agrees within 0.39 % FS in the same scratch
  way, and power-down at ff_hot draws 4.05 nA (pd bench).

## ramp_rst and ramp_pre switch on one clock edge

- Seen: ramp_rst falls and ramp_pre rises on the same falling clock edge. At 10 % of the supply
  the two lines overlap by 0.2 to 0.4 ns (scratch co-simulation of the sequencer through the kit buffers,
  all three corners, not kept).
- Cause: one 1 MHz clock gives no finer step than half a period at 9.5 us.
- Fix: ramp_gen closes the precharge gate through a NOR of ramp_pre_n and ramp_rst, whose long
  series pMOS hold its output low until ramp_rst is well down. With both lines switched on one
  edge through the kit buffers, the nMOS gate of the precharge passes 10 % of the supply 0.54 to
  0.77 ns after ramp_rst has fallen below 10 %, so the overlap became a gap (scratch bench at tt,
  ss_cold and ff_hot, not kept). Precharge still ends 0.18 mV short of vref_ramp at ss_cold.

## Codes 253 and 254 never occur

- Seen: the sequencer's self-checking bench on the first RTL read 255 for an edge 253.5 us into
  the count, where the row timing gives 253 (2437 failures in all).
- Cause: the edge window closed at tick 264, but the samples taken at 264 and 265 us reach the
  synchroniser's output only at tick 265 and at tick 0 of the next row.
- Fix: the window closes at tick 0 of the next row, and that last look reports the previous row in
  code_row. The code counter starts two clocks after the count start, so it holds the code of the
  sample that the synchroniser shows. A row with no edge now pulses code_valid 1 us after the next
  row starts. The column and wake codes at tt did not move (scratch runs of both benches with the
  new RTL).

## Icarus crashes on queues in automatic tasks

- Seen: vvp stopped with a segmentation fault at start-up when a queue was declared inside an
  automatic task, and a queue of structs was rejected at compile time.
- Fix: the sequencer bench keeps its queues at module level, one queue for each field.

## Bench inputs on sampling edges

- Seen: the first directed rows of the sequencer bench disagreed with their written-down codes by
  one code for pwm edges at 80000 and 200000 ns.
- Cause: those edges coincided with rising clock edges, so Icarus decided whether the synchroniser
  saw the old or the new level.
- Fix: every planned input edge is checked to lie off a rising clock edge.

## Simulator tolerances too coarse for picoamp nodes

- Seen: 5 of 90 fpn runs stopped with 'timestep too small' at node ibias near the crossing
  (whole signoff run, ss_cold samples 2, 22, 23 and 27, ff_hot sample 25).
- Cause: the default abstol of 1 pA is coarser than the photocurrents (4.6 pA darkest), and the
  default gmin of 1 pS across every junction puts about 0.5 pA of false leakage on each sense node.
- Fix: every bench runs with abstol = 1e-14 and gmin = 1e-15 (spice options of the signoff
  configuration), and the column codes at tt move by at most 3 codes at the dark end. Four other
  fpn samples then stopped the same way at the row start (whole signoff run, tt samples 23 and 24,
  ss_cold samples 3 and 20), because the default charge tolerance of 10 fC is coarse against
  femtofarad nodes. With chgtol = 1e-16 as well, all 90 fpn runs finish (fpn bench, three corners).

## Ramp-sink fault escapes code_step_tt

- Seen: with the ramp sink given four copies, the smallest code step at tt is still 6 codes
  (faults check of the whole signoff run), so code_step_tt passes and the fault is not caught.
- Cause: the plan expected the two darkest levels 2.4 codes apart with a fourfold slope. Here the
  ramp reaches ground near 64 us, and below 0.1 V the sink leaves saturation and slows, which
  stretches the dark codes apart again.
- Fix: none that keeps the design. The fault moves the slope, so the model's agreement row will
  catch it once the model is built. It stands in signoff/pending as a missed fault.

## Co-simulation time reversal

- Seen: one wake run at ss_cold stopped on 'Error: time reversal (5.0885e-07->5.087666667e-07) in
  Icarus Shim VPI' (whole signoff run).
- Cause: when ngspice rejects a time step, the co-simulated sequencer may already stand a little
  ahead. The shim reports any step back larger than one tick of the Verilog time precision, which
  was 1 ps, although it carries on.
- Fix: the sequencer's timescale is 1 ns / 1 ns. It holds no delays of its own, and its outputs
  pass through 10 ns bridge edges, so a 1 ns tick costs nothing.

## Long sink stack too slow for the wake-up

- Seen: with a 4/40 vbn diode and ten 4/40 units in series for the sink, vbn was still 21 mV low
  5 us after release, a 37 % current error; with 2/40 units (two for the diode, five in series) it
  was 15 % (scratch wake block bench, tt, not kept).
- Cause: a sink of a tenth of the diode's W/L is one 400 um channel, and its gate charge enters
  through that channel with a time constant of tens of microseconds.
- Fix: the narrow 1/40 unit, four in parallel for the diode and three in series for the sink, so
  the sink's channel is 120 um long and the diode keeps the W/L and area that the review proposed.

## Boost switch-off kicked vbp

- Seen: as wake fell, vbp jumped 5 to 10 mV and vbn sagged 9 mV by the start of row 0 (scratch
  wake block bench, tt, not kept).
- Cause: the boost pMOS went from saturation into triode when its drain rose to vdda, and its gate
  charge came out of vbp.
- Fix: the fast charge is a replica (two M_pol units at 0.5 uA into sixteen vbn units) that runs
  all the time, and only a small switch with a half-size dummy joins it to vbn while wake is high.
  Active power rose from 2.53 to 3.18 uW at tt (column bench).

## Sink out of saturation at the bottom of the ramp

- Seen: at ramp = 0.1 V the top sink unit has Vds of 0.054 to 0.059 V against vdss of 0.11 to
  0.14 V, and the sink carries 8 to 11 % less than at 0.3 V (2 to 3 % less at 0.15 V) (scratch DC
  block bench, three corners, not kept).
- Cause: a mirror at 10 nA in weak to moderate inversion needs about 4 U_T across it, and at 70 C
  0.1 V is only 3.4 U_T. A lower current density softens the knee but takes the diode out of
  saturation at ff_hot.
- Tried: stacks of ten 4/40, 8/40, 8/20, 10/20 and 16/16 units, 2/40 (two and five), 1/40 (four and
  three) and 1/50 (five and two). The 1/40 pair keeps the diode 40 mV into saturation at ff_hot.
- Fix: none. The budget stays open in signoff/pending. The darkest level crosses near the knee,
  where the slope loss of a few percent moves its code by a few LSB at every corner alike.

## Co-simulated benches stop at ss_cold in power-down

- Seen: the column and wake benches stopped at ss_cold between 0.1 and 1 us, during power-down,
  with 'timestep too small, trouble with node vddd#branch' (signoff sim, column and wake, ss_cold,
  with the new four-unit M_pol; the pd bench stopped the same way).
- Cause: the supply branches must converge to the 10 fA abstol while the power-down nodes float
  on femtoamps. Extra Newton iterations, rshunt, trtol, vntol, gmin, chgtol, trap integration and
  an RC on vddd did not help (scratch copies of the ss_cold column deck, 30 us each, not kept).
- Fix: the column and wake decks set abstol to 0.1 pA, which runs every corner and gives the same
  codes at tt. The fpn, noise and reset-loop benches keep 10 fA, because the leakage figure moved
  by 3 % at 0.1 pA. The pd bench runs with the trapezoidal rule, which agrees with gear within
  0.06 % at tt.

## Wake figure read across row 0's kick

- Seen: with the four-unit M_pol the wake bench reported a vbp error of 4.6 to 4.8 %.
- Cause: row 0's own edges kick vbp by 10 mV, and interpolating the 0.1 us output grid at release
  + 5 us - 20 ns pulled the kick back onto the reading.
- Fix: the bench reads the last sample at or before that moment, and a unit test covers it. The
  vbp error is then 0.007 % at tt.

## fpn ran its transient twice

- Seen: with a .control section beside the deck-level .meas lines, ngspice -b ran the transient a
  second time, and that run lost t_cross_pct_fs.
- Fix: the control section ends with quit.

## Leakage read at the wrong bias

- Seen: the fpn bench held the leakage pixel's SN at 0.55 V, but V_T is 0.36 V at ff_hot and SN
  runs from V_T + k·A down to V_T during the count.
- Fix: the bench takes V_T and V_T + k·A from pixel 7 of the same run and steps the schematic
  leakage pixel's SN through that span in DC, averaging 40 points. A moving source would have
  passed C·dV/dt, far above the leakage. At ff_hot the 30-sample mean lies 8 to 11 % above the
  nominal sample, because the gate current grows exponentially with SN, so M_cmp was sized on the
  mean.

## Narrow comparator loses headroom at ss_cold

- Seen: at 0.4/0.13 the fpn sigma at ss_cold rose to 0.688 % FS and the reset loop's gain fell to
  15.8 dB (fpn bench on the extracted array, 30 samples, and reset_loop bench, scratch copies).
- Cause: V_T rises to 0.556 V at ss_cold and squeezes the column stack of M_cmp, Msel and M_pol.
- Fix: 0.5/0.13, with 0.478 % FS and 22.7 dB at ss_cold and 0.479 pA mean leakage at ff_hot. Both
  the stretch FPN row and the leakage budget are met there by about 4 %.

## First drawn array failed DRC

- Seen: the first Magic script failed Metal1 space and area, pSD.j, Gat.b and an M2 notch in the
  dummy pixel (KLayout deck through signoff's drc check).
- Cause: the kit's MOS generator centres the gate-contact metal and shifts the diffusion 0.095 um
  when only the top contact is drawn, so the gate-contact islands fell under the Metal1 area rule,
  M_pol's poly heads came 0.05 um apart at a 5.6 um pitch, and the substrate tie was small and
  close to M_cmp.
- Fix: M_cmp re-placed, the islands grown, M_pol's pitch 5.8 um, and a 0.5 um square tie placed
  from M_cmp's width.

## Wide-line space measured on the whole edge

- Seen: the first kit-rule script reported 0.27 um beside the col bus, because a 1 um wide tie in
  the dummy pixel made the whole bus edge count as wide.
- Fix: the space is measured from the metal to its wide part, with the run taken along the wide
  part only, as the kit's own deck does.

## Sense-node capacitance of the drawn array

- Seen: the noise bench gives c_sn_ff of 29.9 fF at tt on the extracted array and 25.1 fF on the
  schematic, 19 % apart against the 10 % that the photodiode check allows (signoff sim, noise, tt,
  with and without --schematic).
- Cause: the drawn photodiode matches (11.197 um2 extracted), but the sense node's wiring adds
  3.98 fF, 3.09 fF of it to vssa through the Metal3 lines and the Metal4 shield, and the extracted
  devices about 0.8 fF more. The schematic carries no estimated wire load now.
- Tried, on scratch copies of the layout script: dropping the sense-node line to the array edge
  (wiring 3.00 fF), removing the Metal4 shield as well (28.56 fF, and the Miller coupling to
  M_cmp's drain grew from 0.12 to 0.16 fF), and cutting the shield to a strip beside col and sel
  (28.60 fF).
- Fix: none kept. The shielded layout stays, and the figure is listed in signoff/pending.

## Clock root over the fanout limit

- Seen: with CTS_BUF_DISTANCE at 100 um on the 165 um sequencer block, the clock root drove all 16
  leaf buffers, twice the Liberty fanout limit of 8.
- Cause: no wire was long enough for the tree builder to add a level.
- Fix: 50 um adds a level, and the largest fanout in the tree is 6. The flow script prints the
  slew, capacitance and fanout violations at each corner.

## Global density rules on a block

- Seen: the stock flow's DRC target reports 15 errors on the routed sequencer, every one a global
  density rule (Activ, GatPoly, Metal1 to Metal5 and TopMetal coverage).
- Cause: the density windows are 800 um, larger than the 165 um block. The stock metal fill
  cleared only the TopMetal rules, and the flow has no Activ or GatPoly fill.
- Fix: none in the block. The violation count runs the flow's deck without its density rules and
  adds the kit's main deck, and the density errors are printed on their own and listed in
  signoff/pending for the chip's fill.

## Asynchronous inputs with only a path bound

- Seen: with only set_max_delay on pd_req and pwm, check_setup reported missing input delays and
  the first synchroniser flops as unconstrained.
- Fix: an input delay of 0 on clk gives the bound its start point. The bound replaces the setup
  check, and the hold check is removed for those two inputs.

## Extraction rules of the kit and of the flow disagree

- Seen: the kit's OpenRCX rules derived from Magic give 3.26, 3.72 and 4.14 pF over the sequencer's
  467 nets, the flow's nominal rules 1.56 pF.
- Fix: the timing script uses the flow's nominal rules, scaled by 1.11 at the slow corner and 0.89
  at the fast one. The factor is an estimate, not kit data.

## Model bench hid signoff's start-up file

- Seen: the first block runs of the model bench stopped with "Unknown model type psp103va".
- Cause: the bench wrote a .spiceinit of its own into its run folders, which took the place of
  the start-up file that signoff provides, so the kit's PSP models were never loaded.
- Fix: the bench writes no start-up file and runs ngspice in signoff's environment.

## Slow DC and AC block deck

- Seen: the model's DC and AC deck took 116 s, because every alter forced a new operating point of
  a netlist holding three extracted arrays (about 6 s each).
- Fix: the held nodes follow the reset copy through controlled sources in the testbench, so one
  operating point serves every analysis (55 s).

## Ramp slope falls over the count

- Seen: the loaded ramp falls at 2513 V/s just after the count start and at 2267 V/s near 0.17 V
  (model bench, tt), while the sink current follows its own DC curve within 0.3 %. A constant
  slope taken at the top put the darkest level about 9 codes early.
- Cause: not found. The effective load grows from 4.31 to 4.56 pF over the count.
- Fix: the model's ramp run covers the whole row, and a loss of slope per volt of fall (droop) is
  fitted from 0.55 V to 0.15 V, within 0.15 mV. The sink's knee below 0.15 V is left out, so the
  model reads the darkest level about 2 codes early.

## pwm high through reset at ss_cold

- Seen: at ss_cold col rests at 0.736 V during reset with V_T at 0.541 V, above col_out's V_inv of
  0.626 V, so pwm is high through every reset and the trip comes 0.72 mV above V_T (model bench,
  ss_cold).
- Cause: M_sel (2/0.13, gate at 1.08 V) cascodes M_cmp during reset, so col sits well above SN.
- Fix: none needed in the circuit, because the sequencer ignores pwm before the count start. The
  model bench reads the trip level from the DC transfer of col against SN instead of rejecting a
  negative one.

## Miller charge taken from the wrong node

- Seen: the first Miller term of the model followed col's swing, which rails at release at ss_cold
  while M_cmp's drain does not.
- Fix: the term is (C_SN with col free - C_SN with col held) / C_SN times (dV_trip - V_inj).

## Column run left behind by a failed block run

- Seen: when a block run of the model bench failed, the column's ngspice went on running.
- Fix: the bench starts the column first and stops it when any block run fails.

## The pwm edge measurement hid the lost auto-zero

- Seen: with the pwm edge measurement in the column bench's post, signoff's planted lost auto-zero
  was no longer caught: the faulted column's darkest rows never trip, the post stopped with "pwm has
  no rising edge in row 1's count", and code_step_tt gave no value instead of a failing one (CI run
  of the Schmitt trigger commit on a clean clone).
- Cause: the edge was timed in row 1 alone, so a column whose row 1 reads 255 had nothing to time,
  although its codes were all there to judge.
- Fix: the post times the edge in the darkest of rows 1 to 8 whose pwm rises in the count, and prints
  that row as pwm_edge_row; with the auto-zero lost that is row 5. A column with no edge in any row
  still stops the post.

## The Schmitt trigger stopped two crossing runs

- Seen: after col_out's second stage became a Schmitt trigger, `make crossings` gave no value for
  pd at ff_hot_vddd_low (ngspice: "Timestep too small" at 25.83 us, the instant pwm snaps high) and
  for wake at ss_cold_high (the operating point failed, gmin and source stepping too). The three
  main corners of the CI run had passed.
- Cause: numerical. The feedback pair snaps pwm over on the femtofarad internal nodes of the
  stacks, which the pd bench's trapezoidal rule cannot follow, and the bistable stage gives Newton
  two answers at the operating point.
- Fix: the pd and wake benches set a 1e16 ohm shunt on every node (rshunt, 0.1 fA per volt). In
  scratch copies of the failed decks it carried both through, and the pd figure at ff_hot_vddd_low
  reads 4.064 nA with it, against 4.064 nA with Gear's rule instead; the design is unchanged.

## The 1 MHz clock set most of the column run's time steps

- Seen: the column bench took 7.7 minutes at tt under load. Its time points came at about 29 a
  microsecond between the row's own events, against the 10 that the 0.1 us step limit sets
  (first 300 us of the tt deck, scratch copy).
- Cause: the pulse source's four corners a clock are breakpoints, and after each one ngspice cuts
  its step to a tenth of the next interval and climbs back.
- Tried: a digital clock (d_osc) into the sequencer's co-simulation. Icarus reported "time
  reversal" whenever the analog step that held a clock edge was redone, and with the output delay
  raised to 120 ns the run stopped with "timestep too small" at row 3's start.
- Fix: the co-simulated decks take a smooth clock from a behavioural source, tanh of a sine with
  edges of about 30 ns, which sets no breakpoints. The input bridge reads it at the simulator's own
  points, so an edge reaches the sequencer up to one step (0.1 us at most) late, alike for the count
  start and the pwm samples. The column at tt gave the same eight codes, power within 0.01 % and the
  same pwm edge, in 4.4 minutes instead of 7.7 (scratch copies of the tt deck run side by side).
- Each row's own edges still cost about 500 time points apiece, from the kit buffers' picosecond
  edges.

## col_out's floating input stalled the operating point

- Seen: with the auto-zeroed first stage, three of thirty fpn samples at tt stopped with "Transient
  op failed", and the col_out bench too.
- Cause: while az is low, x is held only by femtoamp leakages. Newton settled with the first stage
  in its high-gain region and the Schmitt trigger between its states.
- Fix: every transient deck that holds salpix_col starts col_out from a row start's state by .ic
  (x low, y high, pwm low, the switch's middle node at vddd). The decks with an operating point
  alone (the noise bench and the model's static runs) hold col_out in power-down instead, as the
  notes below tell.

## The fpn bench's leakage sweep fell back to a pseudo-transient

- Seen: an fpn sample took 40 s at tt and 25 s to 5 minutes at ss_cold, where the transient itself
  took 10 s (fpn bench at ss_cold, copies of its run decks).
- Cause: the DC sweep of the leakage pixel solves the whole column at each point, and with x
  floating every point failed gmin and source stepping and fell back to a pseudo-transient.
- Fix: the sweep holds az high through an alter of its row driver. A sample takes about 11 s at
  every corner, and sn_leak_pa moved by 0.8 % (0.0849 to 0.0842 pA, same sample).

## Timestep too small in three fpn samples and in the wake run at ss_cold

- Seen: with the auto-zeroed col_out and the regrown mirror, two fpn samples at ss_cold and one at
  ff_hot stopped with "timestep too small" on ibias, and the wake run at ss_cold on vddd's branch
  as pd_req was released.
- Fix: the fpn transient converges currents to 0.1 pA instead of 10 fA, which moved the crossing of
  a sample that ran either way by 0.0004 % FS, and its leakage sweep goes back to 10 fA. The wake
  bench takes the trapezoidal rule, as the pd bench does; with it the failed ss_cold run gave the
  same bias error (0.354 %) and code error as the pulse clock under Gear's rule (0.350 %).

## col_out's first stage leaked through its own drain

- Seen: with one input device on x, its drain at vdda through the count pushed 0.52 pA into x at
  ff_hot through the gate-to-drain overlap (col_out block bench, scratch variant). A single input
  device also trips at 0.25 V at ff_hot, which leaves x no room above its 0.25 V floor.
- Fix: three minimum nMOS in series on x, which raises the trip point to 0.31 V at ff_hot and keeps
  0.06 um2 of gate on x, under a cascode gated by pd_n that holds the top drain off vdda and cuts
  the stage in power-down. x leaks 0.32 pA at ff_hot (col_out bench). A longer switch was stronger
  at 0.6 V but leaked 0.66 pA, so the switch stays at minimum length.

## The first stage's gain set col_out's trip

- Seen: with col_out auto-zeroed, FPN stayed over 0.2 % FS at ff_hot. A paired mismatch study (30
  samples a corner, one block's mismatch multiplied by 0 at a time, scratch runs) gave col_out's
  share as 0.081, 0.058 and 0.208 % FS at tt, ss_cold and ff_hot, nearly all of it from the first
  stage's own devices.
- Cause: after az opens, the first stage's output must still travel from its auto-zero level
  (0.29 V at ff_hot) to the Schmitt trigger's threshold (about 0.6 V), so x must move by that
  difference over the stage's gain. With x tied to y the stack sits near triode, and the gain there
  ran from 26 to 100 over the samples. The coupling ratio of 0.1 takes that to col ten times over.
- Tried (scratch, col_out driven by recorded col waveforms): a 0.3/2 load, a coupling ratio of 0.2
  (x fell to 0.239 V at ff_hot), and a ratio of 0.2 with a fourth stack device (about 0.233 V in
  the column). None kept.
- Fix: a second stage, a copy of the first, between y and the Schmitt trigger, so that its own
  threshold sits at the first stage's auto-zero level and y moves only by the two stages' mismatch,
  then an inverter to keep pwm's polarity. Cc and Cx were doubled together (50 and 450 fF, ratio
  still 0.1), which halves the switch charge seen at col. The fpn bench went from 0.141, 0.175 and
  0.222 to 0.139, 0.167 and 0.122 % FS (30 samples a corner, scratch runs before and after).
- With the first output inverter at minimum size, three samples stopped with "timestep too small"
  at the crossing, because pwm_n drove four small gates too fast for the transient. The inverter
  was doubled.

## A wider row switch did not help the FPN

- Seen: at ss_cold col at auto-zero reaches 0.99 V in the worst mismatch sample, with M_sel's Vds
  up to 0.45 V, because M_sel's source sits at V_T with 1.08 V on its gate.
- Tried: M_sel at 3, 4 and 6 um in copies of the fpn run decks (no layout). col_az's spread fell
  from 478 to 143 mV at 4 um, but the fpn sigma moved by 0.01 % FS at most at any corner, inside
  the samples' own scatter. Once col_out stores col_az, a high col_az no longer shows in the
  crossing. Not kept.

## The ramp mirror's growth is set by the wake-up

- Seen: twofold nMOS units (1.4/56) left vbn 8 to 14 % off at 5 us, and a sink of 240 um channel
  5 to 12 % (scratch wake decks).
- Cause: vbn settles at the charge per unit current of the replica and the vbn diode, and the sink,
  held in triode while ramp_rst is high, refills its channel through the long stack after wake
  falls.
- Fix: the unit grows in width, 1.5/40, so that the sink keeps its 120 um channel. The vbn branch
  runs at 0.5 uA as four strings of two M_pol units, the vbn diode is sixteen units, the sink three
  in series, and the wake replica uses the same unit. sigma(s)/s went from 0.97, 1.05 and 0.93 % to
  0.77, 0.81 and 0.80 % at tt, ss_cold and ff_hot (100-sample scratch mismatch runs of the ramp
  alone), and active power rose by about 0.45 uW.
- A replica built from a smaller unit of the same W/L gave 2 to 23 mV of narrow-width offset, so the
  replica keeps the diode's own unit.

## The vssa shield alone left the injection over 5 mV at ff_hot

- Seen: with a vssa line between the rst gates and the sense-node riser, the injection was 4.11,
  2.95 and 5.67 mV at tt, ss_cold and ff_hot (scratch deck on the extracted array with the model
  bench's definition).
- Cause: even with the rst wiring shielded, Mrst1's own channel charge leaves about 4.6 mV at
  ff_hot.
- Fix: a short wire on mid beside the sense-node riser couples about 0.12 fF to SN. As rst falls,
  Mhold pulls mid up to sel, and that step returns charge to SN. The injection fell to 1.99, 1.22
  and 2.88 mV, and both steps follow vddd together. Mrst1 lost its own gate contact, which sat
  0.18 um from the riser, and takes rst through the poly bar.

## The model's row had no edge to read col_out's trip from

- Seen: the model bench stopped with "pwm swings only 1.16e-09 V in the count".
- Cause: the model's row run keeps the measured pixel dark, for a clean injection, and a dark pixel
  crosses only at the end of the count, past the row.
- Fix: a second row run with the pixel at 41 pA gives col while col_out stores it and col at pwm's
  rise; the dark row still gives V_T, the injection and the ramp.

## The lost auto-zero no longer reached fpn

- Seen: aimed at fpn, the planted fault broke the bench's own leakage pixel ("Too few parameters
  for subcircuit type pixel"), because the patch gives the pixel a vdda port. With that mended, the
  faulted pixel's pwm never rose within the bench's 120 us window with the first col_out, so every
  sample gave no value.
- Fix: the patch wires the leakage pixel to vdda too, and the fpn bench runs the whole row. With the
  two-stage col_out the faulted column reads 8.4 % FS sigma at tt (6 samples, scratch run).

## A slow ramp left the column without codes

- Seen: with the sink's units drawn 160 um long, the column bench printed no figure at all,
  although its codes could be read from the waveform (0, 255, 255, 239, 153, 91, 51, 28 and 15 at
  tt), so a column with a least step of 0 gave code_step_tt no value instead of a miss.
- Cause: the post timed the ramp's slope from 0.55 V to 0.15 V in row 1 and stopped when the ramp
  did not reach 0.15 V. The slow ramp ends the row near 0.38 V.
- Fix: the post times the fall over the part of that window that the ramp reaches, down to 0.15 V
  or to its lowest level before the next row's reset, and stops only when the ramp never comes into
  the window, rises, or passes it in under 10 us. The same column run at tt now prints its codes and
  a least step of 0, with a slope of 837 V/s and a sink of 3.77 nA (signoff sim of the column bench
  on a patched copy). The model bench's ramp fit uses the same span.

## The model's column lost its sequencer under a folder with capitals

- Seen: in the review's clean-clone `.ci/run` under a folder whose name holds capitals, the model bench's
  column log read "Unable to open input file", then "mismatched XSPICE/co-simulator input counts:
  4/0". The column ran its whole ten minutes without the sequencer and model_agreement had no
  value. A one-inverter d_cosim deck under /tmp/ModelScratch/Caps gave the same lines, with the
  path printed as /tmp/modelscratch/caps/inv.vvp (scratch run, not kept).
- Cause: ngspice lowercases the .model line, sim_args included, while .include paths keep their
  case. The model bench wrote the build's absolute path into its own column deck. Without its
  co-simulation ngspice goes on and exits 0. An empty build does the same, with "salpix_seq.vvp:1:
  syntax error" and counts of 4/0 and 50/0.
- Fix: the bench copies build/seq/salpix_seq.vvp into the column's run folder and names it there
  by its lower-case file name, as signoff does for its own benches. A missing build stops the bench
  before any run, with "make seq". While the block runs go on, the bench reads the column's log
  every second and kills every run on the first of those lines. With an empty build in a scratch
  copy of the tree the bench stopped after 3.7 s (`signoff sim signoff/salpix.toml model --corner
  tt` there). From a checkout whose path holds capitals the co-simulation loaded and err_pct_fs read 0.39 % FS
  (`signoff sim signoff/salpix.toml model --corner tt --out build/signoff/model_tt`, 6.9 minutes).

## pwm pulsed at az's fall and stopped an fpn sample

- Seen: with seed 7 one fpn sample at ff_hot stopped with "timestep too small" at 10.785 us, 0.29 us
  after az falls, and the row read "not measured" (`signoff sim signoff/salpix.toml fpn --corner
  ff_hot --seed 7`, sample 70018).
- Cause: while az is high, col_out's second stage sits wherever its own mismatch puts it (y2 at 1.07
  V in that sample, so pwm high). At az's fall the switch's charge kicks the first stage's output
  y from 0.30 V to 0.20 V; y then settles at 0.32 V, and the Schmitt trigger flips pwm from high to
  low. The run stopped at that flip. The row timing allows pwm pulses until 9.5 us, but the pulse
  carried no information and gave the solver a regenerative flip in every row.
- Fix: col_out takes ramp_rst as a new input. A minimum nMOS (Mblank) holds y2 at vssa, and so pwm
  low, while the ramp is in reset (0 to 9.5 us of the row), overpowering the second stage's 8 um
  load. The pulse is gone, and the counter, which samples pwm only from 10 us, is unchanged. With
  it, seed 7's ff_hot samples all ran (0.157 % FS).

## fpn samples stopped at the crossing at ss_cold

- Seen: with pwm blanked, five of 90 fpn samples at ss_cold (one of CI's seed, three of seed 7,
  one of seed 8) stopped with "timestep too small" between 114.2 and 115.5 us, each as y fell
  through the second stage's threshold and pwm flipped high. Every retry of the step failed down
  to 1.25e-19 s. The same samples ran to the end with any small change to the deck (the KLU
  solver, vntol 1e-7, Gear's first order, a 20 ns step limit; scratch copies of the five decks), so
  a single sample cannot judge a remedy.
- Cause: numerical, not traced to one device. Newton did not converge at the flip within the
  iteration limit, and the cut steps did not recover.
- Tried: 200 Newton iterations a step instead of 10. In a scratch copy of one stalled sample, 20
  to 100 iterations stalled at the same time point and 200 ran through, but over the three seeds
  the limit alone left the five stalls at ss_cold (`make fpn-seeds`).
- Fix: the fpn transient also solves with KLU instead of Sparse 1.3. Neither change is a
  tolerance. With both, every sample of CI's seed and of seeds 7 and 8 ran at tt, ss_cold and
  ff_hot, the worst sigma being 0.195 % FS (seed 7, ss_cold; `make fpn-seeds`, doc/fpn_seeds.md).

## The noise bench's operating point needed the transient fallback

- Seen: signoff noted that the noise bench's operating point converged only through ngspice's
  transient fallback. Run at 70 C, gmin stepping failed at every corner, and the operating point came
  from source stepping at tt and ff_hot and from the fallback at ss_cold.
- Cause: with az held high, col_out's two matched stages sit at their trip points, the high-gain
  state that Newton finds hardest. col_out has no part in the noise figures: col reaches it through
  its coupling capacitor alone.
- Fix: the bench wires the leaves itself, with col_out in power-down (pd_n, az and ramp_rst low),
  so its stages are cut and parked, and drops the raised iteration limits. Each operating point now
  converges in dynamic gmin stepping at tt, ss_cold and ff_hot. A starting guess for col converged
  at once at one corner and not at all at another, so none is given. The figures: 0.553, 0.481 and
  0.575 mV rms at tt, ss_cold and ff_hot (`signoff sim signoff/salpix.toml noise`, one corner a run).

## The col_out bench's leakage operating point failed at tt

- Seen: the col_out bench at tt printed its transient figures but no x_leak_pa: the operating point
  after the transient failed gmin stepping, source stepping and the transient fallback. The
  committed bench failed so too (`signoff sim signoff/salpix.toml col_out --corner tt` on a
  checkout of the last commit), so the fault predates pwm's blanking; the bench is in no locked row,
  so CI did not run it.
- Cause: the operating point is taken at the deck's start, where az is low, so the x nodes of the
  column's own col_out and of the step and long copies float on femtoamps, as in the fpn bench's
  leakage sweep.
- Fix: the bench holds those copies' az high for the operating point, through an alter of their
  sources; the leakage copy's az stays low. The bench now gives x_leak_pa at tt, ss_cold and
  ff_hot (-0.003, -0.001 and 0.315 pA).

## Power-down current rose with the second release

- Seen: pd_current at ff_hot rose from 4.05 nA in the first release to 6.07 nA in the second
  (clean-clone CI runs of each).
- Cause: a scratch copy of the pd bench gave each leaf its own vdda source (one run at ff_hot on
  this release and one on the first release's last commit, 8af853f, neither kept). Over the same
  20 us at the end of power-down:

  | leaf | first release (nA) | this release (nA) |
  |---|---|---|
  | col_out | 1.50 | 3.28 |
  | col_bias | 1.16 | 1.40 |
  | ramp_gen | 0.76 | 0.76 |
  | wake_bias | 0.34 | 0.34 |
  | pix_array | 0.29 | 0.29 |
  | total | 4.05 | 6.07 |

  In col_out the output inverter that now drives pwm draws most of it: with pwm parked low, its
  0.6 um pMOS leaks 1.72 nA at 70 C. The power-down inverters add 0.26 nA and the stage's park and
  cascode devices about 0.6 nA. In col_bias the vbn branch went from one string of two pMOS units
  to four, and the vbn diode from four 1 um units to sixteen 1.5 um units, so it leaks 0.23 nA more.
- Fix: none needed for this column, since 6.07 nA is within the 20 nA stretch. A 128-column array
  would draw some 400 nA this way, so the array's slice puts col_out behind a stacked header (the
  plan for the third release).
- Later: the idle clamp raised it to 16.8 nA at ff_hot (see the note on the first row after
  power-up).

## The first row read late, and not because of the bias

- Seen: at ss_cold the wake bench's row 0 read 239 against row 2's 238. Timed from each row's own
  ramp_pre fall to pwm's rise, row 0 crossed 0.45, 0.86 and 0.07 us after row 2 at tt, ss_cold
  and ff_hot (`signoff sim signoff/salpix.toml wake`, neighbours at 41 pA, the ff_hot figure from a
  rerun of its deck). vbn was 0.36 % off 5 us after release at ss_cold, which looked like the
  cause.
- Cause: a neighbour's sense node. Each sense node couples to the next through 63 aF in the drawn
  array. In row 2, pixel 1 has just been reset in its own row, so it floats and falls about
  2.3 mV/us through the count and draws about 0.15 pA from sn2. In row 0, pixel 1 has not been
  reset for a frame and sits on its junction clamp, so it does not move. Runs at ss_cold on scratch
  copies of the deck showed it: pixel 1 overlit gave 0.11 us, the three coupling capacitors
  removed gave 0.22 us, and row 0 started 18 us later (a wake-up wait of 20 clocks) with both
  neighbours overlit gave 0.21 us against 0.16 us with the normal start. The ramp sink sets the
  slope only from the count start, 15 us after release, and by then vbn in row 0 is within
  0.001 % of its value in row 2. A 17-row run at ss_cold with the neighbours at 41 pA (scratch, not
  kept) confirmed it: row 0 after wake-up crossed at 239.13 us, row 0 of the next frame at
  239.00 us and row 2 at 238.26 us, so the first row is 0.13 us from a settled row 0.
- Fix: the wake bench overlights pixels 1 and 3, so the neighbours of both compared pixels sit on
  their clamp in every row and the figure holds the wake-up alone. It prints first_row_err_lsb,
  the crossing difference in LSB, beside wake_code. The coupling itself stands in signoff/pending
  as sn_neighbour_coupling.
- Later: the idle clamp (see the note on the first row after power-up) holds every idle sense
  node at vdda, so a neighbour no longer moves through the count. The wake bench lights pixels 1
  and 3 at mid light again, and row 0 crossed 0.06 LSB from row 2 at ss_cold (`signoff sim` of the
  wake bench); sn_neighbour_coupling left signoff/pending.

## vbn is 0.3 % short 5 us after release at every corner

- Seen: vbn is 1.56 mV low as wake falls and 0.19 mV low at 4.9 us (tt, scratch run with probes),
  and wake_bias reads 0.32 to 0.36 % at tt, ss_cold and ff_hot.
- Cause: the replica adds current and capacitance in the same ratio, so the joined node settles
  hardly faster than vbn alone (0.34 us for the replica's node). Once the switch opens, vbn also
  carries the sink's gates and relaxes with about 0.8 us. The 2 us left before row 0 are about 2.5
  of those at every corner, because both are set by geometry and by gm/I in weak inversion, and
  the wait is counted in clocks.
- Fix: none. The ramp is held in reset for the first 10 us of row 0, so the code does not see it,
  and wake_bias keeps a margin of 2.2 or more.

## The model's static runs fell back at every sweep point at ss_cold

- Seen: at ss_cold the model bench's DC sweeps took ngspice's transient operating point at every
  point, gmin and source stepping failing each time, and the bench did not finish within signoff's
  30 minutes; ff_hot took about a minute.
- Cause: three things together. `gminsteps=50` with the deck's gmin of 1e-15 starts gmin stepping
  at 1e35 S, which fails at once. The kit's PSP models have no voltage limiting, so Newton from zero
  overshoots on nodes that only off devices hold (ibias, col_out's pd) and ends in NaN. With
  col_out in power-down and az low, x and the switch's middle node float on femtoamps, and Newton
  did not converge on them even when started at the solution. The fallback ran only 10 us, which
  left some inner nodes tens of mV from their DC level.
- Fix: a 20 us settling run of the same copies, supplies and reference ramped, gives a .nodeset
  for every node. The bench's own copies of col_out tie x and the middle node to vssa through
  1 TOhm, the DC sweeps run outward from the operating point, and every fallback is switched off
  (`optran 1 0 0 0 10u 0`), so a point that does not converge stops the bench. Each sweep point may
  take 1000 Newton iterations, a limit and not a tolerance. The static runs now take about 20 s
  at ss_cold, and at tt the figures match the old deck's to about seven digits.
- Tried first: az held high gave x a DC path but moved c_col by Cc's series share, about 5 fF.
  Nodesets alone with az low never converged, `.option nodedamping` converged only at times and
  does not act on DC sweeps, and KLU refused the nodesets. 200 iterations a point passed at the
  three corners but not under the long-unit sink slip at tt, whose first sweep point took 201.
  Why each transfer-sweep point needs 40 to 50 iterations was not found; a 1 GOhm park or a
  1e12 Ohm shunt on every node only halved it.

## The model's drawn sizes were typed in

- Seen: the model held col_out's coupling capacitor at 25 fF, while the schematic draws it 5.77 um
  square, about 51 fF, so the column switch's FPN term was twice too large. The mirrors' unit counts
  and areas were typed in the same way.
- Cause: the sizes were copied from an early plan of col_out and never read again.
- Fix: model/drawn.py reads every size and unit count from the netlist that the bench simulates,
  finding each device by its connections, and the capacitor from its sides with the kit's cmim
  area and perimeter figures at the corner. x's own capacitor drops out, because the switch's
  charge reaches col through Cc whatever x holds. tests/test_drawn.py changes sizes in copies of a
  netlist and sees the matching spread move.

## Overexposed rows slow the ramp of the next row

- Seen: the darkest pixel in row 3 crosses 1.04 us later at tt after rows lit at 100, 20 and 6 nA
  than after rows at 41 pA, 1.48 us at ss_cold and 0.69 us at ff_hot (scene bench, one run a
  corner).
- Cause: overexposed idle pixels sit on their junction clamp below vssa and load the ramp with
  their whole C_ramp, while a lightly lit idle pixel follows the ramp in part. The slope in row 3
  falls by 0.41 % at tt, which accounts for 0.88 of the 1.04 us. Row 3's neighbour, pixel 2, also
  differs between the two cases.
- Fix: none in this release. The idle clamp of the drawn macro holds every idle sense node alike.
- Later: the idle clamp came with the repair of the first row after power-up (below), and the
  streak fell below 1e-5 % FS at every corner.

## Where the active power goes

- Seen: active power is 3.72 uW at tt against the plan's estimate of about 2.5 uW.
- Cause: the column bench now prints vdda's power in row 1 block by block. M_pol and the vbp
  diode with ibias take 1 uA each, as planned, but the vbn branch takes 0.51 uA against the plan's
  0.15 uA, because the regrown ramp mirror runs it at 0.5 uA, and wake_bias's replica takes
  another 0.51 uA all the time. The replica stays on, because switching it off as wake fell kicked
  vbp by 10 mV. col_out takes 0.10 uW. M_pol carries its current for nearly the whole row (0.998 uA
  mean), because col rises slowly after the trip.
- Fix: none needed for the active_power row. The vbn branch stands in signoff/pending.
- M_pol's current is read from a replica unit whose gate, drain and supply copy vbp, col and vdda,
  because the extracted array's device names follow the layout. PSP gives a pMOS's terminal
  currents with the sign reversed and calls the terminal at the higher potential its source, so
  the extracted M_pol has its drain on vdda. vddd and the ramp reference are integrated on the
  simulator's own time points, because the 0.1 us grid misses their nanosecond pulses (it read
  4.4 nW and 0.15 nW instead of 5.5 nW and 6.2 nW).

## The column post lost row 1's az pulse at ff_hot

- Seen: in a clean-clone CI run the column post exited at ff_hot with "az rises 1 and falls 1 times
  in row 1, not one pulse", so code_step had no value there, and under the long-unit sink slip at
  tt it found no rise at all, so the fault went uncaught.
- Cause: az rises on the same clock edge as sel1, and the post looked for its rise only from sel1's
  rise on. Where az reached the 0.1 us grid first, row 1's rise was missed and row 2's, just ahead
  of sel2, was taken instead.
- Fix: the post takes the rise within 0.5 us of sel1's, either side, and the first fall after it
  in the row. tests/test_column.py puts az's rise 0.2 us before and after sel1's. The same run's
  waveforms then gave every figure at each corner and under the slip.

## The first row after power-up read up to 4 codes early

- Seen: with both supplies rising from 0 V and the sequencer releasing power-down itself, row 0 at
  the darkest level read 235 against 239 for a settled column at ss_cold, 211 against 213 at tt and
  185 against 185 at ff_hot, its crossing 3.83, 1.44 and 0 LSB early (`signoff sim
  signoff/salpix.toml wake_powerup`, one run a corner, before the repair). The wake bench had not
  seen it: it starts from an operating point, where every idle sense node already sits on its
  junction clamp, and it compared row 0 with row 2 of the same run.
- Cause: the idle sense nodes floated. After power-up they sat near 0 V and fell towards their
  junction clamp (-0.25 V at ss_cold) only at the photocurrent's pace, 0.2 ms at 41 pA; steady
  scanning leaves them on the clamp. A floating idle pixel loads the ramp with C_ramp in series
  with the rest of C_SN, a clamped one with the whole C_ramp, so in the first row the ramp fell
  faster (0.2147 V against 0.2204 V at 200 us at ss_cold). At ff_hot the clamp sits near 0 V, so
  the two states agree.
- Fix: an idle clamp in every pixel. An inverter on vdda gives idle = not sel, and a minimum pMOS
  from idle to SN, gated by sel, holds SN at vdda while the row is idle, in power-down and from
  power-up on. In the row's own count idle is at vssa and the gate, at sel, sits above SN, so the
  clamp is off with its gate-source voltage reversed. Mhold's well joins the clamp's and moves
  from sel to vdda. Every idle pixel now loads the ramp with its whole C_ramp whatever its light or
  history: after the repair the first row reads 244, 218 and 193 as the settled row does, 0.007,
  0.014 and 0.000 LSB apart, and the scene bench's streak after overexposed rows is below
  1e-5 % FS at every corner (one `signoff sim` a corner, extracted array).
- The clamp's pull-down is two minimum nMOS in series, because it holds vdda off in every idle row
  and in power-down: one minimum device leaked 0.29 nA at ff_hot and a 0.5 or 1 um long one
  3.3 to 3.7 nA (scratch DC runs, not kept), and with it the pd bench read 21.4 nA at ff_hot on the
  schematic, over the 20 nA stretch. With the pair it read 18.2 nA on the schematic and 16.8 nA on
  the extracted array. The rest of the rise from 6.1 nA is the bench's own light, 16 pixels at
  373 pA that the clamps now take from vdda, and M_cmp's gate current and the reset switch's
  leakage with SN at vdda, about 0.2 nA a pixel.
- Side effects, from `make model-records` on this release: the clamp's sense-node wire runs below
  the reset switch's middle node, so SN couples 0.21 fF to mid instead of 0.12 fF (extracted), and
  mid steps up by about 0.7 V as rst falls. The injection moved from 1.99, 1.25 and 2.82 mV to
  -0.14, -0.38 and -0.14 mV at tt, ss_cold and ff_hot. C_SN grew by about 0.5 fF and k fell from
  0.428 to 0.419 at tt. Every idle pixel now loads the ramp with its whole C_ramp, so the slope
  fell by 0.9 to 1.3 % and the dark codes rose by up to 7. The sense node's mean leakage at ff_hot
  fell from 0.47 to 0.06 pA, because the clamp's pMOS, the only new device on it, feeds it, but its spread
  over the fpn samples (0.095 pA) is more than the model's leakage term carries, and the model's
  FPN at ff_hot fell to 0.77 of the fpn bench's (signoff/pending, model_fpn_record).
- The bench's first cut drove the settled column through a second buffer on each line and the
  powered-up column through one. That moved the settled pixel's reset injection by 0.8 mV and read
  a 0.66 LSB gap at tt after the repair; with a buffer of its own on every line for each column
  the gap closed to 0.014 LSB.
- With the clamps in, the pd bench stopped with 'timestep too small' as pwm snapped at ff, 70 C,
  vdda 1.32 V and vddd 1.08 V (a crossing corner of `make crossings`), and the rows bench did so at
  ff_hot. Both now allow 200 Newton iterations a step and solve with KLU, as the fpn bench does;
  neither is a tolerance, and pd at ff_hot read 16.757 nA with and without them.
- The first-order rule costs time: CI's sample 3 of the fpn bench at tt took 49 s and 7249 time
  points against 18 s and 3538 with the second-order rule, its crossing 0.004 us apart (scratch
  rerun, not kept). The clean-clone CI run grew from 17 to 62 minutes, most of it in the faults
  check, which runs the lost auto-zero's 90 fpn samples two at a time.

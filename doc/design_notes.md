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
- Fix: M_cmp is 0.8/0.13, which keeps gm at 21 uS at 1 uA (tt) with about 1.1 pA of gate current at
  ff_hot and 0.55 V. The 0.5 pA sense-node leakage budget is therefore still missed at ff_hot; the
  fpn bench prints the figure (sn_leak_pa) and the corners work closes it.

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
- Fix: none yet. The sink is sized on the real chain at tt, so the slope is right there. A diode of
  lower W/L (same area) moves vbn up and is part of the corners work.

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
- Fix: none yet. The ±10 % slope budget is not a locked row, and the codes still step by at least
  4 at each corner (column bench, whole signoff run). Building the diode from the sink's own unit device at a higher
  current density is the planned fix. The model must carry the ramp's curvature.

## pwm edge on a slow column

- Seen: with col rising at 0.05 V/us, pwm's edge is 25 ns at ff_hot, against the 20 ns budget. At
  1 V/us, the rate a tripping pixel gives, it is 3 to 5 ns at every
  corner (scratch block bench of col_out, not kept).
- Cause: two inverters, the first starved to 37 nA at ff_hot, have a gain of only 1000 to 1500.
- Fix: none yet. The column charges at about 1 V/us when a pixel trips, so the slow case is a
  margin case.

## ramp_rst and ramp_pre switch on one clock edge

- Seen: ramp_rst falls and ramp_pre rises on the same falling clock edge. At 10 % of the supply
  the two lines overlap by 0.2 to 0.4 ns (scratch co-simulation of the sequencer through the kit buffers,
  all three corners, not kept).
- Cause: one 1 MHz clock gives no finer step than half a period at 9.5 us.
- Fix: none yet. During the overlap vref_ramp sees the two minimum reset devices in series through
  its 1 kOhm, which draws a few fC. A break-before-make inside ramp_gen is the clean fix.

## Codes 253 and 254 never occur

- The synchroniser's two clocks of latency leave no time in the row for an edge after 253 us to be
  reported, so it reads 255. The darkest test level crosses near 215 us, so no row is affected.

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

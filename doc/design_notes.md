# Salpix design notes

Design failures met on the way, each with its cause and fix. Figures name the run that gave them.

## Photodiode junction leaks through the kit's antenna-diode model

- Seen: a dantenna of any size, reverse biased by 0.2 to 1.2 V, passes 41 to 93 pA at tt and 27 C
  (scratch DC sweep of a 3 um x 3 um and a 1 um x 1 um dantenna, same current for both).
- Cause: the model's soft-breakdown term (ibv, nbv) is not scaled by area and is present at any
  reverse bias. 41 pA is mid light, and nine times the darkest level.
- Fix: the photodiode is drawn as the n+ source of the sense-node reset switch Mrst1 (as = 11.2 pm2,
  ps = 13.4 um), as in a 3T pixel. The PSP junction model gives it about 12 fF at V_T and no such
  current. The dantenna device is not used.

## Comparator gate current grows with channel length

- Seen: at ff_hot with 0.5 V on the gate, an lv nMOS of 0.5/0.13 takes 0.35 pA of gate current,
  0.6/0.2 takes 2 pA and 1/0.3 takes 7.8 pA (scratch operating points).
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
  geometric 0.096, and its current moves by about 18 % across corners (block bench of col_bias and
  wake_bias with a model sink, tt, ss_cold and ff_hot).
- Cause: a wide, long diode at 100 nA is in deep weak inversion, and the long-channel Vth of the lv
  nMOS is near 0.2 V.
- Fix: none yet. The sink is sized on the real chain at tt, so the slope is right there. A diode of
  lower W/L (same area) moves vbn up and is part of the corners work.

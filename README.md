# Salpix

Salpix is a pulse-width-modulated pixel column for a low-power always-on imaging chip, delivered as
a hard macro on IHP SG13G2 (sg13_lv MOS, 1.2 V). Sixteen auto-zeroed pixels share a column bias
with power-down and wake-up, a ramp generator and an auto-zeroed output comparator. A
SystemVerilog sequencer drives the rows and holds the 8-bit counter.

Each pixel's comparator M_cmp is a common-source nMOS loaded by the column source M_pol. During
reset the reset switch ties M_cmp's gate (the sense node SN) to its drain, so SN settles at the
comparator's own trip point and its threshold drops out of the crossing time. A 10 fF ramp
capacitor then couples a 0.6 V ramp step onto SN, the ramp falls over 256 us while the photocurrent
discharges SN, and the column trips when SN is back at the trip point:

    t_x = k A / (k s + I / C_SN),   k = C_ramp / C_SN = 10 fF / 23 fF (plan)

While its row is idle, each pixel's sense node is held at vdda by an idle clamp, a pMOS pass
device fed by an inverter of sel, so that every idle pixel loads the ramp with its whole C_ramp
whatever its light or history, and the first row after power-up starts as any other does.

The column output col_out is auto-zeroed as well. col reaches its first stage through a coupling
capacitor, and while az is high (the first 8.5 us of the row, with the pixel still in reset) a
switch ties the stage's input to its output. The stage then trips when col is back at the level it
held then, that is when SN is back at its own V_T, whatever the comparator's gain or col_out's own
threshold.

The sequencer counts 1 MHz clocks from the count start to the synchronised edge, so the code falls
with light.

## Block diagram

```
 ibias (1 uA sink) --> col_bias ----- vbp ------------------------+
 pd_n ---------------> mirror, PD clamps -- vbn --+               |
 wake ---------------> wake_bias (fast charge)    |               v
                                                  v         M_pol (foot of pix_array)
 vref_ramp (0.6 V) --> ramp_gen --- ramp -----> pixel x16 --- col --> col_out --> pwm
 ramp_rst, ramp_pre ->  C_r, nMOS sink            ^          az ----> auto-zeroed   |
 rst[15:0], sel[15:0] ----------------------------+                   comparator    |
 clk (1 MHz), pd_req --> salpix_seq (SystemVerilog) <-------------------------------+
                          +--> pd_n, wake, rst, sel, ramp_rst, ramp_pre, az, code, code_row, code_valid
```

## Results

The figures below come from the clean-clone CI run of this release (`.ci/run`, which calls `make
test`): `signoff run` of signoff/salpix.toml (kind models) and of signoff/pix_array.toml (kind
analog). In both, pix_array is simulated from the netlist that signoff extracts from the drawn
layout (capacitance only), and col_bias, wake_bias, ramp_gen and col_out from their schematics. The
column runs with the sequencer co-simulated in Icarus. signoff's own table labels every figure of
kind models "on the schematic"; the run decks hold the flat extracted pix_array.

| row | testbench | limit | worst value | corner | other corners | source |
|---|---|---|---|---|---|---|
| code_step_tt | column | at least 4 codes | 12 codes | tt | | extracted array |
| code_step | column | at least 4 codes | 11 codes | ff_hot | 12 at tt, 14 at ss_cold | extracted array |
| fpn (salpix) | fpn, 30 fixed-seed samples | at most 1.0 % FS sigma | 0.175 % FS | ss_cold | 0.172 at tt, 0.165 at ff_hot | extracted array |
| fpn_stretch | fpn, 30 samples | at most 0.5 % FS (stretch) | 0.175 % FS | ss_cold | as above | extracted array |
| fpn (pix_array) | fpn, 30 samples | at most 1.0 % FS sigma | 0.172 % FS | tt | the row is set at tt alone | extracted array |
| noise | noise (at 70 C, an estimate from .noise and kT/C) | at most 1.2 mV rms | 0.571 mV | ff_hot | 0.548 at tt, 0.476 at ss_cold | extracted array |
| pd_current | pd (1.06 ms of power-down) | at most 100 nA | 16.76 nA | ff_hot | 6.55 at tt, 6.04 at ss_cold | extracted array |
| pd_current_stretch | pd | at most 20 nA (stretch) | 16.76 nA | ff_hot | as above | extracted array |
| wake_bias | wake | at most 1 % | 0.364 % | ss_cold | 0.314 at tt, 0.330 at ff_hot | extracted array |
| wake_code | wake | at most 1 LSB | 0 LSB | every corner | | extracted array |
| wake_code_powerup | wake_powerup | at most 1 LSB | 0 LSB | every corner | | extracted array |
| active_power | column | at most 6 uW | 3.74 uW | tt | | extracted array |
| reset_loop_pm | reset_loop | at least 45 deg | 91.3 deg | tt | 93.8 at ss_cold, 93.7 at ff_hot | extracted array |
| az_loop_pm | az_loop | at least 45 deg | 90.5 deg | ss_cold | 90.7 at tt, 91.0 at ff_hot | extracted array |
| model_agreement | model | at most 2 % FS | 0.39 % FS | tt | | model against the extracted array |
| seq_bench | seq_tb | 0 failures | 0 | none bears on it | | RTL in Icarus |
| seq_reset | seq_reset | 0 unknown outputs | 0 | none bears on it | | RTL in Icarus |
| seq_route | seq_flow | 0 violations | 0 | routed once | 15 density errors left to the chip's fill | routed block |
| seq_setup_slow | seq_flow | at least 0 ns | 19.160 ns | slow Liberty, 5 % derate | | routed block |
| seq_hold_slow | seq_flow | at least 0 ns | 0.309 ns | slow Liberty, 5 % derate | | routed block |
| seq_setup_fast | seq_flow | at least 0 ns | 19.546 ns | fast Liberty, 5 % derate | | routed block |
| seq_hold_fast | seq_flow | at least 0 ns | 0.091 ns | fast Liberty, 5 % derate | | routed block |

FPN is within the plan's 0.2 % FS at every corner, and on seeds 7 and 8 too (doc/fpn_seeds.md,
`make fpn-seeds`, every one of the 270 samples run). The first row after a release from
power-down crosses within 0.001, 0.060 and 0.012 LSB of row 2 at tt, ss_cold and ff_hot
(first_row_err_lsb of the wake bench), and the first row after power-up within 0.014, 0.007 and
0.000 LSB of a column settled from the start (first_row_err_lsb of the wake_powerup bench), both
at the darkest level. pix_array.toml also passes DRC (the kit's KLayout deck, zero errors), LVS
(netgen, a match) and extraction, and its planted layout slip fails LVS as it must. pix_array.toml
ends SIGNOFF PASS. salpix.toml meets all 19 locked rows and catches three of its four planted
faults; the fourth stands in signoff/pending as a listed miss, so its verdict is SIGNOFF OPEN. The planted faults are aimed as follows: the lost
auto-zero at fpn (with col_out auto-zeroed the codes still step, so code_step_tt no longer sees it;
under it two of the 30 fpn samples at tt give pwm no edge at all and the others spread by about
28 % FS), the ramp sink with four times its
current at model_agreement, which misses it (the model takes the faulted slope from its block runs
and stays within 1.95 % FS of the faulted column, against the row's 2 % FS), the sink's units drawn 160 um long at
code_step_tt, which reads 0 codes under it, and the counter slip at seq_bench, which catches it.

The eight codes of the column testbench, darkest level first (row 0, lit at 6 nA, reads 0 at every
corner), with the ramp slope and the sink current that the same bench measures over row 1's count:

| corner | 4.64 pA | 8.69 | 16.3 | 30.4 | 56.9 | 106.6 | 199.5 | 373 pA | slope (V/s) | sink (nA) | power |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 218 | 190 | 153 | 113 | 76 | 47 | 27 | 15 | 2303 | 10.57 | 3.74 uW |
| ss_cold | 244 | 212 | 171 | 126 | 84 | 52 | 30 | 16 | 2057 | 10.36 | 3.34 uW |
| ff_hot | 193 | 168 | 137 | 101 | 68 | 42 | 24 | 13 | 2622 | 10.80 | 4.17 uW |

The sink current stays within 2.2 % of its tt value, so the slope moves mainly with the MIM
capacitor's own corner. Every idle pixel now loads the ramp with its whole C_ramp, so the slope is
0.9 to 1.3 % lower than in the second release and the dark codes up to 7 higher. pwm's 10 to 90 % edge in
row 1 is 0.20 ns at tt, 0.32 ns at ss_cold and 0.83 ns at ff_hot, against a 20 ns budget.

Three benches print figures that no locked row holds, so `signoff run` skips them and they are run
with `signoff sim` (`make blocks`):

- rows: the nominal crossings of rows 0, 7 and 15 at 41 pA lie within 0.0001 % FS of each other at
  tt, ss_cold and ff_hot, against the plan's 0.05 % FS (`signoff sim` of the rows bench at each
  corner, this release).
- col_out: at ff_hot x leaks 0.32 pA into its 500 fF and stays between 0.27 and 0.40 V over the
  row, the switch settles to 0.003 mV by 8.5 us at ss_cold, and the first stage draws 56 to 62 nA
  (`signoff sim` of the col_out bench at each corner, this release).
- scene: the darkest pixel in row 3 crosses at the same time after three overexposed rows as after
  three rows at mid light, within 1e-5 % FS at tt, ss_cold and ff_hot, against the plan's
  0.1 % FS, because the idle clamps hold every idle sense node at vdda (one `signoff sim` a corner,
  two columns on one sequencer).

The model (model/column_model.py) predicts the eight codes from block runs of the same netlists at
the same corner, and its command bench compares them with one column run. It reads every drawn size
that its mismatch terms need from the netlist that it simulates. Records too long for CI come from
the model alone and are written by `make model-records` into doc/model_records.md and doc/model/,
from one run of the model and fpn benches at the three corners: the model's FPN is 0.152, 0.173 and
0.128 % FS at tt, ss_cold and ff_hot against the fpn bench's 0.172, 0.175 and 0.165 in the same
run, within 20 % at tt and ss_cold but 0.77 of it at ff_hot, where the model carries none of the
idle clamp's leakage on the sense node; that record stands in signoff/pending. The crossing
corners that the specification's ranges allow are run outside CI by `make crossings`, which writes
doc/crossings.md; every row is met there, and the first row's crossing is at most 0.09 LSB after a
release from power-down and 0.013 LSB after power-up.

Minutes of each configuration in a second clean-clone run of the same sources on 8 cores, with
nothing else running but two one-minute scratch runs (its figures equal the first run's):

| configuration | minutes |
|---|---|
| signoff/pix_array.toml | 4 |
| signoff/salpix.toml | 58, of which 21 for the rows and the rest for the faults check |
| whole `.ci/run` | 62 |

The fpn testbench integrates with the first-order rule since the idle clamps came, which takes
about 2.7 times the time points of the second-order rule, and the faults check runs the lost
auto-zero's 90 fpn samples two at a time, so the run takes longer than the plan's 30 minutes.

doc/datasheet.md describes the macro for its users. signoff/pending lists what is still unmet and
what is not built yet: the extracted sense-node capacitance, the sink's saturation at 0.1 V, the
density rules that the sequencer block leaves to the chip's fill, the four leaves and the macro
still to be drawn, the idle clamp's own testbench, the vbn branch's current against its budget,
and the fourfold ramp sink that no locked row catches.

## Layout

![pix_array as drawn](doc/pix_array.png)

pix_array is drawn by layout/pix_array.tcl, a Magic script that places the kit's device
generators: sixteen identical pixels at an 8 um pitch in one orientation, a dummy pixel at each
end, and M_pol as four 5/8 units in one n-well at the foot. Each dummy carries a C_ramp on vssa
and the ramp strap runs over both dummies, so every active pixel has the same surroundings. Each
pixel's sense node runs on Metal3 between vssa lines under a Metal4 vssa shield, away from col and
sel. A vssa line sits between the rst gates and the sense-node riser, and a short wire on the reset
switch's middle node beside the riser returns part of the reset injection as rst falls. The photodiode is Mrst1's source diffusion with the schematic's area, and the
pixel's n-well, on vdda, holds Mhold and the idle clamp's two pMOS and sits 2.1 um from it. The
idle clamp's two pMOS and two nMOS are each drawn as one diffusion with two gates in series, their
gates joined in poly, and vdda reaches every pixel on a Metal4 bus from the tap at the foot. Every
pixel has a substrate tie.
layout/kit_rules.py measures two kit rules on the built GDS (LU.b and the spaces beside wide
metal), and layout/render.py draws the picture above.

## Cells

| cell | file | ports |
|---|---|---|
| pixel | design/pixel.sch | col ramp rst sel sn vssa vdda |
| pix_array | design/pix_array.spice, layout/pix_array.tcl | vdda vssa vbp col ramp rst15..rst0 sel15..sel0 sn15..sn0 |
| col_bias | design/col_bias.sch | vdda vssa ibias pd_n vbp vbn col |
| wake_bias | design/wake_bias.sch | vdda vssa wake vbp vbn |
| ramp_gen | design/ramp_gen.sch | vdda vssa vbn vref_ramp ramp_rst ramp_pre ramp |
| col_out | design/col_out.sch | vdda vssa col az ramp_rst pd_n vbp pwm |
| salpix_col | design/salpix_col.spice | vdda vssa vddd ibias vref_ramp pd_n wake rst15..rst0 sel15..sel0 ramp_rst ramp_pre az sn15..sn0 pwm |
| salpix_seq | rtl/salpix_seq.sv | clk rst_n pd_req pwm, out pd_n wake rst sel ramp_rst ramp_pre az code code_row code_valid |

The leaf cells are xschem schematics, netlisted by the Makefile. The levels above are hand-written
SPICE, and design/pix_array.spice is the schematic that LVS compares with the layout. Every mirror
pair is built from one unit device: a 5/8 pMOS for M_pol, the vbp diode and the vbn branch, and a
1.5/40 nMOS for the vbn diode and the ramp sink. col_out takes vbp for its stages' loads and pd_n
to cut them in power-down, both from inside salpix_col. Testbenches are plain ngspice decks in benches/,
with their shared supplies, row drivers and leaf-cell includes in benches/include/, their
measurement scripts in benches/post/ and those scripts' tests in tests/. The model and its command
bench are in model/, the sequencer's testbenches and reference model in verif/, and its OpenROAD
configuration and flow script in flow/.

## Running it

The tools come with the machine: xschem, ngspice 45, Icarus Verilog 13, Yosys, OpenROAD with the
stock flow under `$FLOW_HOME`, Magic, netgen, KLayout (with its Python module under
`$PYTHON_EXE`) and the IHP SG13G2 PDK under `$PDK_ROOT`. A make target stops with a message when
one is missing. The model needs numpy and scipy, and the plots matplotlib.

- The main job, the column testbench at tt with the sequencer in the loop, printing the eight codes
  (about 9 minutes on 8 cores, one ngspice thread, and it prints nothing until the end):

      make column

- Every test: build the netlists, the layout and the co-simulated sequencer from source, measure
  the two kit rules on the GDS, run our own unit tests, then `signoff run` on each configuration in
  signoff/ (62 minutes on 8 cores in the last clean-clone run, under a folder whose name holds
  capitals and with an empty HOME; the column bench, the model bench and the faults check are the
  longest parts):

      make test

  `.ci/run` installs what it needs (pytest, numpy, scipy, and make, patch and rsync where they are
  absent) and calls `make test`, then prints signoff/pending.

- Outside CI:
  - `make crossings` runs the crossing corners (about 15 minutes with CROSSING_JOBS=5) and writes
    doc/crossings.md.
  - `make model-records` runs the model and fpn benches at the three corners in one run (about 20
    minutes with MODEL_JOBS=2) and writes doc/model_records.md and doc/model/.
  - `make model-slip` applies the long-unit sink patch (tests/faults/ramp_sink_long_units.patch)
    to a copy of the tree in build/model_slip and runs the model bench there at tt (the
    model run about 5 minutes).
  - `make fpn-seeds` runs the fpn bench at tt, ss_cold and ff_hot on CI's seed and on seeds 7 and
    8, one run at a time on 7 cores (about 11 minutes), and writes doc/fpn_seeds.md.
  - `make plots` draws doc/codes.png, doc/fpn.png and doc/wake.png from the folder of the last
    whole run (PLOT_RUN, build/signoff/salpix by default) and the model's records.
  - `make flow` runs the sequencer's OpenROAD flow and timing into build/flow (about 3 minutes),
    and `make seq-bench` its Icarus testbenches.
  - `make layout` builds build/layout/pix_array.gds, `make kit-rules` measures it, and
    `make layout-png` redraws doc/pix_array.png.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines. It runs our testbenches
at the corners and holds each figure to the specification's locked limits. signoff/salpix.toml
(kind models) covers the whole column and includes signoff/salpix.limits.toml. signoff/pix_array.toml
(kind analog) covers the drawn array alone, with DRC, LVS, extraction and the fpn row, and
includes signoff/pix_array.limits.toml. Both limit files are equal copies of the lock. The last
line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed, with its reason, in signoff/pending.

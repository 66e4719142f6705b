# Salpix pixel column

Salpix is one pulse-width-modulated pixel column for a low-power always-on imaging chip, delivered
as a hard macro on IHP SG13G2. Sixteen pixels share a column bias with power-down and wake-up, a
ramp generator and an auto-zeroed output comparator. A SystemVerilog
sequencer drives the rows, times the column's output edge and holds the 8-bit code. Every MOS
device is sg13_lv at 1.2 V.

Each pixel's comparator M_cmp is a common-source nMOS whose gate is the sense node SN and whose load
is the column source M_pol. During reset the reset switch ties SN to M_cmp's drain, so SN settles at
the comparator's own trip point V_T and its threshold drops out of the crossing time. A 10 fF ramp
capacitor then couples a step of A = 0.6 V onto SN, the ramp falls at s = A / 256 us, and the
photocurrent I discharges SN. The column trips when SN is back at V_T:

    t_x = k A / (k s + I / C_SN),   k = C_ramp / C_SN

While its row is idle, each pixel's sense node is held at vdda by an idle clamp, a pMOS pass
device fed by an inverter of sel, so that every idle pixel loads the ramp with its whole C_ramp
whatever its light or history, and the first row after power-up starts as any other does.

The output comparator col_out is auto-zeroed too: col reaches its first stage through a coupling
capacitor, and while az is high the stage's input is tied to its output, so it stores col as it
stands with the pixel in reset. It then trips when col is back at that level, so neither the
pixel's gain nor col_out's own threshold moves the crossing. The sequencer counts 1 MHz clocks from
the count start to the synchronised edge, so the code falls with light. Fixed-pattern noise is
below 1 % of full scale with no trim.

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

## Pins

The analog macro, salpix_col:

| pin | direction | supply | function |
|---|---|---|---|
| vdda | supply | | analog supply, 1.08 to 1.32 V; the idle clamps hold the idle pixels' sense nodes on it, so it carries their photocurrent |
| vssa | supply | | analog ground |
| vddd | supply | | supply of the row drivers and the sequencer, 1.08 to 1.32 V |
| ibias | input | vdda | reference current, drawn by a 1 uA sink to vssa with 1 pF and 100 MOhm across it; opened and parked at vssa in power-down |
| vref_ramp | input | vdda | ramp top, 0.6 V |
| pd_n | input | vddd | power-down, active low |
| wake | input | vddd | fast charge of the bias after power-down |
| rst[15:0] | input | vddd | reset of each row |
| sel[15:0] | input | vddd | select of each row |
| ramp_rst | input | vddd | holds the ramp at vssa, and pwm low |
| ramp_pre | input | vddd | precharges the ramp to vref_ramp |
| az | input | vddd | auto-zero of col_out, high for the first 8.5 us of each row |
| sn[15:0] | inout | vdda | sense nodes, brought out only so that a testbench can inject the photocurrent |
| pwm | output | vdda | column output, rises when the selected pixel crosses |

The sequencer, salpix_seq:

| pin | direction | function |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | asynchronous reset, active low, released on clk |
| pd_req | input | power-down request, synchronised |
| pwm | input | column output, synchronised by two flops |
| pd_n, wake, rst[15:0], sel[15:0], ramp_rst, ramp_pre, az | output | controls of salpix_col |
| code[7:0] | output | code of the last row read |
| code_row[3:0] | output | row of that code |
| code_valid | output | one-clock pulse with each new code |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdda, vddd | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| ibias (1 uA sink, 1 pF and 100 MOhm to vssa) | | 1 | | uA |
| vref_ramp (behind 1 kOhm) | | 0.6 | | V |
| clk | | 1 | | MHz |
| photocurrent (16 pW to 1.28 nW at 0.29 A/W) | 4.6 | 41 | 373 | pA |

The corners of the specification are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives wcs) and
ff_hot (ff, 1.32 V, 70 C, passives bcs).

## Row timing

At 1 MHz, with t from the row start:

| t (us) | event |
|---|---|
| 0 | sel[r], rst[r] and az rise, and ramp_rst holds the ramp at vssa and pwm low |
| 8.5 | az falls; col_out holds col as it stands with the pixel in reset |
| 9.0 | rst[r] falls; SN holds V_T less the reset injection |
| 9.5 | ramp_rst falls and ramp_pre rises, so the ramp steps to A and SN to V_T + k A |
| 10.0 | ramp_pre falls, the ramp starts to fall and the count starts |
| 10 + t_x + t_d | pwm rises; the code is floor((t_pwm - t_count) / 1 us), and code_valid pulses 2 to 3 us later |
| 266 | sel[r] falls and the next row starts |

A pixel whose pwm is already high at the count start reads 0, and an edge before the count start is
ignored. pwm is held low until ramp_rst falls at 9.5 us, so az's fall gives no pulse on it. A row
with no edge reads 255, and its code_valid comes 1 us into the next row. A row takes 266 us, so 128
rows would give 29.4 frames/s.

## Power-down and wake-up

pd_req aborts the row two to three clocks after it rises. pd_n falls, every rst and sel line falls,
az falls and ramp_rst rises. col_bias then clamps vbp to vdda, vbn and col to vssa, and opens the
ibias port, so a reference that stays on draws nothing from vdda. col_out cuts its stages and parks
their outputs, so its floating input cannot bias them and pwm stays low.

At release pd_n rises, wake is high for 3 clocks and 2 more clocks pass, so row 0 starts 5 us after
release. By then the bias is within 1 % of its settled current, with 1 pF on ibias, whose charge,
parked at vssa in power-down, pulls vbp down at release. With no capacitance on ibias the bias fails
the 1 % at ss, 1.08 V and 70 C. The ramp is held in reset for the first 10 us of the row, so its
slope is set 15 us after release, when vbn has settled. The idle clamps hold every idle sense node
at vdda in power-down and from power-up on, so the first row starts as any other does. At the
darkest level, the first row after a release from power-down crosses within 0.06 LSB of row 2 (wake
testbench), and the first row after power-up, with both supplies rising from 0 V and the sequencer
raising pd_n itself, within 0.014 LSB of a column that was settled from the start (wake_powerup
testbench), at tt, ss_cold and ff_hot in the CI run and at most 0.09 and 0.013 LSB at the seven
crossing corners of `make crossings`. The first row's code can still differ from a settled row's by
one code, because a crossing that falls next to a clock edge can land on either side of it.

The wake testbench starts from an operating point in power-down and compares row 0 with row 2 at
the darkest level, every other pixel at mid light. The wake_powerup testbench powers a column up
from 0 V with no initial condition and compares its row 0 with row 0 of a second column whose
supplies, bias and light are on in the operating point, both on one sequencer and at the same
light: the darkest pixel in row 0 and every other pixel at mid light.

![Bias at wake-up](wake.png)

The plot shows vbp and vbn at tt around the release of pd_n, from the wake testbench of the CI run.

## Electrical characteristics

Every figure below comes from one CI run (`.ci/run` on a clean clone, which calls `make test` and
with it `signoff run` of signoff/salpix.toml and signoff/pix_array.toml), unless its row names
another run. In that run pix_array is simulated from the netlist that signoff extracts from the
drawn layout (capacitance only), and col_bias, wake_bias, ramp_gen and col_out from their
schematics. signoff's own table labels every figure of signoff/salpix.toml "on the schematic",
because that configuration is of kind models, although its decks hold the extracted array.

| parameter | tt | ss_cold | ff_hot | limit | testbench | source |
|---|---|---|---|---|---|---|
| code at 4.64, 8.69, 16.3, 30.4 pA | 218, 190, 153, 113 | 244, 212, 171, 126 | 193, 168, 137, 101 | | column | extracted array |
| code at 56.9, 106.6, 199.5, 373 pA | 76, 47, 27, 15 | 84, 52, 30, 16 | 68, 42, 24, 13 | | column | extracted array |
| least step between adjacent levels (codes) | 12 | 14 | 11 | at least 4 | column | extracted array |
| code at 6 nA (overlit row) | 0 | 0 | 0 | 0 | column | extracted array |
| ramp slope (V/s) | 2303 | 2057 | 2622 | | column | extracted array |
| ramp sink current (nA) | 10.57 | 10.36 | 10.80 | | column | extracted array |
| pwm rise time, 10 to 90 %, darkest level (ns) | 0.20 | 0.32 | 0.83 | budget 20 | column | extracted array |
| active power, vdda with ibias (uW) | 3.74 | 3.34 | 4.17 | at most 6 at tt | column | extracted array |
| FPN at 41 pA, sigma of 30 samples (% FS) | 0.172 | 0.175 | 0.165 | at most 1.0 (0.5 stretch) | fpn | extracted array |
| sense-node leakage, mean of 30 samples (pA) | 0.146 | 0.068 | 0.064 | budget 0.5 at ff_hot | fpn | schematic pixel over the extracted pixel 7's span |
| sense-node noise at 70 C, estimate (mV rms) | 0.548 | 0.476 | 0.571 | at most 1.2 | noise | extracted array |
| power-down current of vdda after 1.06 ms, every pixel at 373 pA (nA) | 6.55 | 6.04 | 16.76 | at most 100 (20 stretch) | pd | extracted array |
| bias error 5 us after release (%) | 0.314 | 0.364 | 0.330 | at most 1 | wake | extracted array |
| first row's code against a settled row's (LSB) | 0 | 0 | 0 | at most 1 | wake | extracted array |
| first row's crossing against a settled row's (LSB) | 0.001 | 0.060 | 0.012 | goal 0.5 | wake | extracted array |
| first row after power-up, code against a settled column's (LSB) | 0 | 0 | 0 | at most 1 | wake_powerup | extracted array |
| first row after power-up, crossing against a settled column's (LSB) | 0.014 | 0.007 | 0.000 | goal 0.5 | wake_powerup | extracted array |
| phase margin of the pixel's auto-zero loop (deg) | 91.3 | 93.8 | 93.7 | at least 45 | reset_loop | extracted array |
| phase margin of col_out's auto-zero loop (deg) | 90.7 | 90.5 | 91.0 | at least 45 | az_loop | extracted array |
| model against the column, largest difference (% FS) | 0.39 | | | at most 2 at tt | model | model against the extracted array |

The sense-node leakage is the mean of the 30 samples' sn_leak_pa in the CI run's fpn logs, because
`signoff run` prints only the crossing's sigma. The power-down current includes the bench's light:
the idle clamps take the 16 pixels' 373 pA from vdda, about 6 nA.
The noise figure is an estimate from .noise and kT/C, because ngspice has no periodic noise
analysis. pix_array.toml holds the drawn array to its own fpn row at tt, 0.172 % FS, with zero DRC errors and
an LVS match in the same run.

The points of the plot below are the CI run's column codes, the lines the model's transfer curves
from `make model-records`, and the dashed line the ideal law with the plan's values (k = 10/23,
C_SN = 23 fF, s = A / 256 us).

![Codes against light](codes.png)

The crossing time of pixel 7 at 41 pA for each of the 30 mismatch samples of the CI run's fpn
testbench, less its mean:

![FPN samples](fpn.png)

## Power

Active power at tt is 3.74 uW a column, about 1 nJ for a row of 266 us. The table splits vdda's
mean power over row 1 (the darkest level) by block, from the column testbench at tt in the CI run.
Each block is the sum of its devices' DC currents at their vdda terminals. M_pol's comes from a
replica unit on M_pol's own terminal voltages, because the extracted array's device names follow
the layout. The remainder is what the supply draws beyond the blocks' sum: mostly the pixels'
photocurrent, 7.1 nA in this bench (8.5 nW), which the idle clamps take from vdda, with the charge
currents and the extracted wiring.

| block | power (uW) | share |
|---|---|---|
| M_pol, four units at the foot of pix_array | 1.207 | 32.2 % |
| vbp diode with ibias | 1.207 | 32.3 % |
| vbn branch | 0.609 | 16.3 % |
| wake_bias's replica, on all the time | 0.609 | 16.3 % |
| col_out's first stage | 0.035 | 0.9 % |
| col_out's second stage | 0.061 | 1.6 % |
| col_out's Schmitt trigger, output inverter and power-down logic | 0.005 | 0.1 % |
| col_bias's power-down logic and ramp_gen's logic | 0.0001 | |
| remainder | 0.009 | 0.2 % |
| vdda in all (active_power) | 3.742 | |

M_pol carries its 1 uA for nearly the whole row, because col rises slowly after the trip. While az
is high col_out's first stage draws 58.2 nA and its second stage 58.5 nA, the crowbar current of a
stage held at its trip point. The sequencer's side is apart from vdda: vddd shows 5.4 nW in the
testbench, which is only the kit buffers of the row lines and of pwm, because the sequencer itself
is a co-simulated model. The stock flow's power report of the routed sequencer gives 6.3 uW at the
slow Liberty corner and 9.1 uW at the fast one at 1 MHz, with the timing tool's default switching
activity (`make flow`). C_r is charged from vref_ramp, 6.3 nW.

## Model

A Python model (model/column_model.py) gives the code of any light level from the crossing law with
the photocurrent's start at the reset release, the reset injection, the comparator's finite gain,
the Miller charge on M_cmp's drain, the ramp's loss of slope over the count, the sense-node leakage
and the counter's quantisation and saturation. Its parameters come from block runs of the extracted
array with the schematic cells at the same corner, and its command bench runs the column once to
compare. Every drawn size that the model's mismatch terms need (C_ramp, C_r, M_rst1, M_cmp, the
mirrors' units, col_out's switch and coupling capacitor) is read from the netlist that the testbench
simulates. The records below come from the model alone, written by `make model-records` into
doc/model_records.md and doc/model/ from one run of the model and fpn testbenches at the three
corners:

| record | tt | ss_cold | ff_hot |
|---|---|---|---|
| model against the column in the same run, largest difference (% FS) | 0.39 | 0.39 | 0.39 |
| gain error against the ideal law at 4.64 pA (% FS) | 1.62 | 11.53 | -8.14 |
| gain error at 41 pA (% FS) | 0.81 | 4.61 | -3.02 |
| code 0 from (nA) | 3.16 | 3.55 | 3.16 |
| FPN of a 128-column, 16-row array at 41 pA (% FS) | 0.152 | 0.173 | 0.128 |
| FPN of the fpn testbench in the same run, 30 samples (% FS) | 0.172 | 0.175 | 0.165 |

The model's FPN lies within 12 % of the fpn testbench's at tt and ss_cold, but reads 0.77 of it at
ff_hot, and 0.77 and 0.83 of seeds 7 and 8 there (doc/fpn_seeds.md). Its leakage term carries only
M_cmp's threshold spread, 0.020 pA at ff_hot, while the fpn testbench's sense-node leakage spreads
by 0.095 pA over the CI run's 30 samples with the idle clamp's pMOS on the sense node. At 41 pA
that spread alone adds about 0.05 % FS in quadrature, which explains part of the gap. The record
stands in signoff/pending.

## Sequencer

In the CI run salpix_seq passes its self-checking testbench against a reference model written
from the row timing (row seq_bench, 0 failures in 481547 checks) and its reset test in Icarus (row
seq_reset, no unknown output after reset). The stock OpenROAD flow routes it on ihp-sg13g2 at 1 MHz, and flow/run_flow.py times
the routed block at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 %
derate (seq_flow testbench of the CI run, 5.2 minutes of flow on a loaded machine):

| figure | value | limit |
|---|---|---|
| routing, DRC and antenna violations | 0 | 0 |
| setup slack, slow (ns) | 19.160 | at least 0 |
| hold slack, slow (ns) | 0.309 | at least 0 |
| setup slack, fast (ns) | 19.546 | at least 0 |
| hold slack, fast (ns) | 0.091 | at least 0 |
| cells | 511 | |
| cell area, utilisation | 8598 um2, 50.7 % | |
| die | 167.34 um x 167.34 um | |

## Layout

![pix_array as drawn](pix_array.png)

pix_array is drawn by a Magic script as sixteen identical pixels at an 8 um pitch with a dummy
pixel at each end and M_pol at the foot, 10.2 um by 167.6 um. Each sense node runs on Metal3
between vssa lines under a Metal4 shield, and every pixel has a substrate tie. Each pixel's n-well
is on vdda and holds Mhold and the idle clamp's pMOS pair; vdda reaches it on a Metal4 bus from the
tap at the foot.

## Unmet figures and open items

These stand in signoff/pending, each with its reason:

- C_SN of the drawn array is about 30.1 fF at tt on the extracted netlist against 25.2 fF on the
  schematic, more than the 10 % that the photodiode check allows. Three recorded layout attempts,
  made before the idle clamp, reached 28.56 fF at best, and the row stands as out of reach.
- The ramp sink leaves saturation near 0.1 V: its current at a ramp of 0.1 V is 0.931, 0.944 and
  0.893 of that at 0.3 V (tt, ss_cold, ff_hot, scratch block run).
- The sequencer's violation count leaves out the kit's global density rules, whose 800 um windows
  the chip's own fill must meet.
- The vbn branch draws 0.51 uA against the plan's 0.15 uA.
- col_bias, wake_bias, ramp_gen and col_out are not drawn, and the macro is not assembled and has
  no LEF.
- The idle clamp has no testbench of its own yet that prints the lowest idle sense node and the
  junction's share of the photocurrent at each corner, with the 6 nA case and the crossed
  supplies.

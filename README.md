# Salpix

Salpix is a pulse-width-modulated pixel column for a low-power always-on imaging chip, delivered as
a hard macro on IHP SG13G2 (sg13_lv MOS, 1.2 V). Sixteen auto-zeroed pixels share a column bias
with power-down and wake-up, a ramp generator and a two-inverter output chain. A SystemVerilog
sequencer drives the rows and holds the 8-bit counter.

Each pixel's comparator M_cmp is a common-source nMOS loaded by the column source M_pol. During
reset the reset switch ties M_cmp's gate (the sense node SN) to its drain, so SN settles at the
comparator's own trip point and its threshold drops out of the crossing time. A 10 fF ramp
capacitor then couples a 0.6 V ramp step onto SN, the ramp falls over 256 us while the photocurrent
discharges SN, and the column trips when SN is back at the trip point:

    t_x = k A / (k s + I / C_SN),   k = C_ramp / C_SN = 10 fF / 23 fF

The sequencer counts 1 MHz clocks from the count start to the synchronised edge, so the code falls
with light.

## Block diagram

```
 ibias (1 uA sink) --> col_bias ----- vbp ------------------------+
 pd_n ---------------> mirror, PD clamps -- vbn --+               |
 wake ---------------> wake_bias (fast charge)    |               v
                                                  v         M_pol (foot of pix_array)
 vref_ramp (0.6 V) --> ramp_gen --- ramp -----> pixel x16 --- col --> col_out --> pwm
 ramp_rst, ramp_pre ->  C_r, nMOS sink            ^                   2 inverters   |
 rst[15:0], sel[15:0] ----------------------------+                                 |
 clk (1 MHz), pd_req --> salpix_seq (SystemVerilog) <-------------------------------+
                          +--> pd_n, wake, rst, sel, ramp_rst, ramp_pre, code, code_row, code_valid
```

## Results

All figures come from the schematic netlists (no layout is drawn yet), in one whole
`signoff run signoff/salpix.toml` (kind models) on a clean clone. Each names its testbench and the
corner of its worst value. The column runs with the sequencer co-simulated in Icarus.

| row | testbench | limit | worst value | corner | other corners |
|---|---|---|---|---|---|
| code_step_tt | column | at least 4 codes | 12 codes | tt | |
| code_step | column | at least 4 codes | 11 codes | ff_hot | 12 at tt and ss_cold |
| fpn | fpn (30 fixed-seed samples) | at most 1.0 % FS sigma | 0.243 % FS | tt | 0.238 at ss_cold, 0.234 at ff_hot |
| noise | noise (at 70 C, an estimate from .noise and kT/C) | at most 1.2 mV rms | 0.550 mV | ff_hot | 0.526 at tt, 0.480 at ss_cold |
| pd_current | pd | at most 100 nA | 2.97 nA | ff_hot | 0.28 at tt, 0.05 at ss_cold |
| wake_bias | wake | at most 1 % | 0.565 % | ff_hot | 0.521 at tt, 0.499 at ss_cold |
| wake_code | wake | at most 1 LSB | 0 LSB | all | |
| active_power | column | at most 6 uW | 2.53 uW | tt | |
| reset_loop_pm | reset_loop | at least 45 deg | 62.6 deg | ss_cold | 91.2 at tt, 93.8 at ff_hot |

The eight codes of the column testbench, darkest level first (row 0, lit at 6 nA, reads 0 at every
corner):

| corner | 4.64 pA | 8.69 | 16.3 | 30.4 | 56.9 | 106.6 | 199.5 | 373 pA | power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 220 | 190 | 152 | 112 | 75 | 46 | 26 | 14 | 2.53 uW |
| ss_cold | 190 | 168 | 138 | 105 | 73 | 46 | 27 | 15 | 2.14 uW |
| ff_hot | 190 | 164 | 134 | 100 | 68 | 42 | 24 | 13 | 2.91 uW |

The same run prints more figures. The sense-node leakage (fpn testbench, sn_leak_pa) is 0.19 pA
mean at tt and 1.23 pA mean at ff_hot, against a 0.5 pA budget. The noise testbench gives a C_SN
of 28.6 fF at tt (Miller capacitance included) and a v_cmp of 0.13 mV. The model, the sequencer's
own bench and flow, and the layout are not built yet, so their rows are open in signoff/pending,
which also lists the budgets not yet met. The verdict of that run is SIGNOFF OPEN.

## Cells

| cell | file | ports |
|---|---|---|
| pixel | design/pixel.sch | col ramp rst sel sn vssa |
| pix_array | design/pix_array.spice | vdda vssa vbp col ramp rst15..rst0 sel15..sel0 sn15..sn0 |
| col_bias | design/col_bias.sch | vdda vssa ibias pd_n vbp vbn col |
| wake_bias | design/wake_bias.sch | vdda vssa wake vbp vbn |
| ramp_gen | design/ramp_gen.sch | vdda vssa vbn vref_ramp ramp_rst ramp_pre ramp |
| col_out | design/col_out.sch | vdda vssa col pwm |
| salpix_col | design/salpix_col.spice | vdda vssa vddd ibias vref_ramp pd_n wake rst15..rst0 sel15..sel0 ramp_rst ramp_pre sn15..sn0 pwm |
| salpix_seq | rtl/salpix_seq.sv | clk rst_n pd_req pwm, out pd_n wake rst sel ramp_rst ramp_pre code code_row code_valid |

The leaf cells are xschem schematics, netlisted by the Makefile. The levels above are hand-written
SPICE. Testbenches are plain ngspice decks in benches/, with their measurement scripts in
benches/post/ and those scripts' tests in tests/.

## Running it

The tools come with the machine: xschem, ngspice 45, Icarus Verilog 13, Yosys and the IHP SG13G2
PDK under `$PDK_ROOT`. A make target stops with a message when one is missing.

- The main job, the column testbench at tt with the sequencer in the loop, printing the eight codes:

      make column

- Every test: build the netlists and the co-simulated sequencer from source, run our own unit
  tests, then `signoff run` on each configuration in signoff/:

      make test

  `.ci/run` installs what it needs (pytest, numpy, and make, patch and rsync where they are absent)
  and calls `make test`, then prints signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines. It runs our testbenches
at the corners and holds each figure to the specification's locked limits
(signoff/salpix.limits.toml, an equal copy of the lock). Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed, with its
reason, in signoff/pending.

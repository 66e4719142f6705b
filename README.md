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

RESULTS_TABLE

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

Salpix wake-up from power-up: row 0 of a column powered up from 0 V against row 0 of a settled column
.include ../design/salpix_col.spice
.include include/seq_io.spice

* Two columns share one run and one sequencer, so that both rows start at the same moment and the
* sequencer's clock samples both pwm edges on the same time points.
* - xup powers up: its supplies, its reference current, vref_ramp and its light rise from 0 V in
*   1 us, so the operating point holds every node of it, the sense nodes included, at 0 V. The
*   sequencer leaves reset at 4.2 us, raises pd_n itself at 6.5 us and starts row 0 at 11.5 us.
* - xset is settled from the start: its supplies and light are on in the operating point, its pd_n
*   is tied high, so its bias and its idle sense nodes start where steady scanning leaves them.

* SUPPLIES AND REFERENCES
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})
Iref ibias 0 pwl(0 0 1u 1u)
Rshunt ibias 0 100meg
Cref ibias 0 1p
Vref ref 0 pwl(0 0 1u 0.6)
Rref ref vref_ramp 1k
Vdda_s vdda_s 0 {vdd}
Vddd_s vddd_s 0 {vddd}
Iref_s ibias_s 0 1u
Rshunt_s ibias_s 0 100meg
Cref_s ibias_s 0 1p
Vref_s ref_s 0 0.6
Rref_s ref_s vref_ramp_s 1k

* CLOCK AND SEQUENCER CONTROLS
* The smooth clock of the column bench; its rising edges cross half of vddd at 0.5 us + n us.
Bclk clk 0 V = time < 0.25u ? 0 : {vddd}/2*(1+tanh(20*sin(2*pi*1e6*(time-0.5u))))
Vrstn rst_n 0 pwl(0 0 4.2u 0 4.21u {vddd})
Vpd pd_req 0 0
Xseq vddd clk rst_n pd_req pwm_d pd_n wake rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ramp_rst ramp_pre az code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid
+ seq_io

* LIGHT
* Pixel 0 at the darkest level, every other pixel, its neighbour included, at mid light.
Iph0 sn0 0 pwl(0 0 1u 4.64p)
Iph1 sn1 0 pwl(0 0 1u 41p)
Iph2 sn2 0 pwl(0 0 1u 41p)
Iph3 sn3 0 pwl(0 0 1u 41p)
Iph4 sn4 0 pwl(0 0 1u 41p)
Iph5 sn5 0 pwl(0 0 1u 41p)
Iph6 sn6 0 pwl(0 0 1u 41p)
Iph7 sn7 0 pwl(0 0 1u 41p)
Iph8 sn8 0 pwl(0 0 1u 41p)
Iph9 sn9 0 pwl(0 0 1u 41p)
Iph10 sn10 0 pwl(0 0 1u 41p)
Iph11 sn11 0 pwl(0 0 1u 41p)
Iph12 sn12 0 pwl(0 0 1u 41p)
Iph13 sn13 0 pwl(0 0 1u 41p)
Iph14 sn14 0 pwl(0 0 1u 41p)
Iph15 sn15 0 pwl(0 0 1u 41p)
Iph0_s sn0_s 0 4.64p
Iph1_s sn1_s 0 41p
Iph2_s sn2_s 0 41p
Iph3_s sn3_s 0 41p
Iph4_s sn4_s 0 41p
Iph5_s sn5_s 0 41p
Iph6_s sn6_s 0 41p
Iph7_s sn7_s 0 41p
Iph8_s sn8_s 0 41p
Iph9_s sn9_s 0 41p
Iph10_s sn10_s 0 41p
Iph11_s sn11_s 0 41p
Iph12_s sn12_s 0 41p
Iph13_s sn13_s 0 41p
Iph14_s sn14_s 0 41p
Iph15_s sn15_s 0 41p

* ROW DRIVERS OF EACH COLUMN
* Each column has a kit buffer of its own on every control, fed by the sequencer's, so that both
* see the same edges: a second buffer on the settled column's lines alone moved its reset
* injection by 0.8 mV at tt.
XBrst0_u rst0_u rst0 vddd 0 sg13g2_buf_1
XBrst1_u rst1_u rst1 vddd 0 sg13g2_buf_1
XBrst2_u rst2_u rst2 vddd 0 sg13g2_buf_1
XBrst3_u rst3_u rst3 vddd 0 sg13g2_buf_1
XBrst4_u rst4_u rst4 vddd 0 sg13g2_buf_1
XBrst5_u rst5_u rst5 vddd 0 sg13g2_buf_1
XBrst6_u rst6_u rst6 vddd 0 sg13g2_buf_1
XBrst7_u rst7_u rst7 vddd 0 sg13g2_buf_1
XBrst8_u rst8_u rst8 vddd 0 sg13g2_buf_1
XBrst9_u rst9_u rst9 vddd 0 sg13g2_buf_1
XBrst10_u rst10_u rst10 vddd 0 sg13g2_buf_1
XBrst11_u rst11_u rst11 vddd 0 sg13g2_buf_1
XBrst12_u rst12_u rst12 vddd 0 sg13g2_buf_1
XBrst13_u rst13_u rst13 vddd 0 sg13g2_buf_1
XBrst14_u rst14_u rst14 vddd 0 sg13g2_buf_1
XBrst15_u rst15_u rst15 vddd 0 sg13g2_buf_1
XBsel0_u sel0_u sel0 vddd 0 sg13g2_buf_1
XBsel1_u sel1_u sel1 vddd 0 sg13g2_buf_1
XBsel2_u sel2_u sel2 vddd 0 sg13g2_buf_1
XBsel3_u sel3_u sel3 vddd 0 sg13g2_buf_1
XBsel4_u sel4_u sel4 vddd 0 sg13g2_buf_1
XBsel5_u sel5_u sel5 vddd 0 sg13g2_buf_1
XBsel6_u sel6_u sel6 vddd 0 sg13g2_buf_1
XBsel7_u sel7_u sel7 vddd 0 sg13g2_buf_1
XBsel8_u sel8_u sel8 vddd 0 sg13g2_buf_1
XBsel9_u sel9_u sel9 vddd 0 sg13g2_buf_1
XBsel10_u sel10_u sel10 vddd 0 sg13g2_buf_1
XBsel11_u sel11_u sel11 vddd 0 sg13g2_buf_1
XBsel12_u sel12_u sel12 vddd 0 sg13g2_buf_1
XBsel13_u sel13_u sel13 vddd 0 sg13g2_buf_1
XBsel14_u sel14_u sel14 vddd 0 sg13g2_buf_1
XBsel15_u sel15_u sel15 vddd 0 sg13g2_buf_1
XBramp_rst_u ramp_rst_u ramp_rst vddd 0 sg13g2_buf_1
XBramp_pre_u ramp_pre_u ramp_pre vddd 0 sg13g2_buf_1
XBaz_u az_u az vddd 0 sg13g2_buf_1
XBpd_n_u pd_n_u pd_n vddd 0 sg13g2_buf_1
XBwake_u wake_u wake vddd 0 sg13g2_buf_1
XBrst0_s rst0_s rst0 vddd_s 0 sg13g2_buf_1
XBrst1_s rst1_s rst1 vddd_s 0 sg13g2_buf_1
XBrst2_s rst2_s rst2 vddd_s 0 sg13g2_buf_1
XBrst3_s rst3_s rst3 vddd_s 0 sg13g2_buf_1
XBrst4_s rst4_s rst4 vddd_s 0 sg13g2_buf_1
XBrst5_s rst5_s rst5 vddd_s 0 sg13g2_buf_1
XBrst6_s rst6_s rst6 vddd_s 0 sg13g2_buf_1
XBrst7_s rst7_s rst7 vddd_s 0 sg13g2_buf_1
XBrst8_s rst8_s rst8 vddd_s 0 sg13g2_buf_1
XBrst9_s rst9_s rst9 vddd_s 0 sg13g2_buf_1
XBrst10_s rst10_s rst10 vddd_s 0 sg13g2_buf_1
XBrst11_s rst11_s rst11 vddd_s 0 sg13g2_buf_1
XBrst12_s rst12_s rst12 vddd_s 0 sg13g2_buf_1
XBrst13_s rst13_s rst13 vddd_s 0 sg13g2_buf_1
XBrst14_s rst14_s rst14 vddd_s 0 sg13g2_buf_1
XBrst15_s rst15_s rst15 vddd_s 0 sg13g2_buf_1
XBsel0_s sel0_s sel0 vddd_s 0 sg13g2_buf_1
XBsel1_s sel1_s sel1 vddd_s 0 sg13g2_buf_1
XBsel2_s sel2_s sel2 vddd_s 0 sg13g2_buf_1
XBsel3_s sel3_s sel3 vddd_s 0 sg13g2_buf_1
XBsel4_s sel4_s sel4 vddd_s 0 sg13g2_buf_1
XBsel5_s sel5_s sel5 vddd_s 0 sg13g2_buf_1
XBsel6_s sel6_s sel6 vddd_s 0 sg13g2_buf_1
XBsel7_s sel7_s sel7 vddd_s 0 sg13g2_buf_1
XBsel8_s sel8_s sel8 vddd_s 0 sg13g2_buf_1
XBsel9_s sel9_s sel9 vddd_s 0 sg13g2_buf_1
XBsel10_s sel10_s sel10 vddd_s 0 sg13g2_buf_1
XBsel11_s sel11_s sel11 vddd_s 0 sg13g2_buf_1
XBsel12_s sel12_s sel12 vddd_s 0 sg13g2_buf_1
XBsel13_s sel13_s sel13 vddd_s 0 sg13g2_buf_1
XBsel14_s sel14_s sel14 vddd_s 0 sg13g2_buf_1
XBsel15_s sel15_s sel15 vddd_s 0 sg13g2_buf_1
XBramp_rst_s ramp_rst_s ramp_rst vddd_s 0 sg13g2_buf_1
XBramp_pre_s ramp_pre_s ramp_pre vddd_s 0 sg13g2_buf_1
XBaz_s az_s az vddd_s 0 sg13g2_buf_1
XBpd_n_s pd_n_s vddd_s vddd_s 0 sg13g2_buf_1
XBwake_s wake_s 0 vddd_s 0 sg13g2_buf_1

* COLUMN POWERED UP
Xup vdda 0 vddd ibias vref_ramp pd_n_u wake_u
+ rst15_u rst14_u rst13_u rst12_u rst11_u rst10_u rst9_u rst8_u rst7_u rst6_u rst5_u rst4_u rst3_u rst2_u rst1_u rst0_u
+ sel15_u sel14_u sel13_u sel12_u sel11_u sel10_u sel9_u sel8_u sel7_u sel6_u sel5_u sel4_u sel3_u sel2_u sel1_u sel0_u
+ ramp_rst_u ramp_pre_u az_u
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ pwm salpix_col
XBpwm pwm_d pwm vddd 0 sg13g2_buf_1
Cpwm pwm_d 0 10f

* SETTLED COLUMN
Xset vdda_s 0 vddd_s ibias_s vref_ramp_s pd_n_s wake_s
+ rst15_s rst14_s rst13_s rst12_s rst11_s rst10_s rst9_s rst8_s rst7_s rst6_s rst5_s rst4_s rst3_s rst2_s rst1_s rst0_s
+ sel15_s sel14_s sel13_s sel12_s sel11_s sel10_s sel9_s sel8_s sel7_s sel6_s sel5_s sel4_s sel3_s sel2_s sel1_s sel0_s
+ ramp_rst_s ramp_pre_s az_s
+ sn15_s sn14_s sn13_s sn12_s sn11_s sn10_s sn9_s sn8_s sn7_s sn6_s sn5_s sn4_s sn3_s sn2_s sn1_s sn0_s
+ pwm_s salpix_col
XBpwm_s pwm_d_s pwm_s vddd_s 0 sg13g2_buf_1
Cpwm_s pwm_d_s 0 10f

* The wake bench's options: currents converge to 0.1 pA, a 1e16 ohm shunt on every node and the
* trapezoidal rule.
.option abstol=1e-13 rshunt=1e16 method=trap

* The settled column's operating point starts from a row start's state in col_out, as in the wake
* bench: x low, y high, y2 low, pwm low.
.ic v(xset.xout.x)=0.2 v(xset.xout.y)={vdd} v(pwm_s)=0 v(xset.xout.mid)={vddd} v(xset.xout.y2)=0 v(xset.xout.pwm_n)={vdd}
.tran 0.1u 280u 0 0.1u
.save v(pwm_d) v(pwm_d_s) v(clk) v(ramp_pre) v(sel0) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(row0) v(row1) v(row2) v(row3) v(code_valid) v(pd_n)

.control
run
set wr_singlescale
set wr_vecnames
* the edges need the simulator's own time points, on which the sequencer's bridges read them
wrdata wake_powerup_edges.txt pwm_d pwm_d_s clk ramp_pre sel0
linearize code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid pd_n
wrdata wake_powerup.txt code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid pd_n
.endc
.end

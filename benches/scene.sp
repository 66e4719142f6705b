Salpix streak: the darkest pixel in row 3 after three bright rows and after three mid-light rows
.include ../design/salpix_col.spice
.include include/seq_io.spice
.include include/supplies.spice

* CLOCK AND SEQUENCER CONTROLS
* The clock drives only the sequencer's input bridge, which reads it at the simulator's own time
* points, so its smooth edges set no breakpoints (as in the column bench).
Bclk clk 0 V = time < 0.25u ? 0 : {vddd}/2*(1+tanh(20*sin(2*pi*1e6*(time-0.5u))))
Vrstn rst_n 0 pwl(0 0 1.5u 0 1.51u {vddd})
Vpd pd_req 0 pwl(0 {vddd} 2.5u {vddd} 2.51u 0)
Xseq vddd clk rst_n pd_req pwm_d pd_n wake rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ramp_rst ramp_pre az code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid
+ seq_io

* SECOND COLUMN'S REFERENCES
* The mid-light column gets its own bias sink and ramp reference, the same as the bright one's.
Iref_mid ibias_mid 0 1u
Rshunt_mid ibias_mid 0 100meg
Cref_mid ibias_mid 0 1p
Vref_mid ref_mid 0 0.6
Rref_mid ref_mid vref_ramp_mid 1k

* LIGHT
* Rows 0 to 2 lit at 100, 20 and 6 nA in one column and at 41 pA in the other. Row 3 holds the
* darkest level in both, and rows 4 to 15 sit at mid light.
Ib0 sb0 0 100n
Ib1 sb1 0 20n
Ib2 sb2 0 6n
Ib3 sb3 0 4.64p
Ib4 sb4 0 41p
Ib5 sb5 0 41p
Ib6 sb6 0 41p
Ib7 sb7 0 41p
Ib8 sb8 0 41p
Ib9 sb9 0 41p
Ib10 sb10 0 41p
Ib11 sb11 0 41p
Ib12 sb12 0 41p
Ib13 sb13 0 41p
Ib14 sb14 0 41p
Ib15 sb15 0 41p
Im0 sm0 0 41p
Im1 sm1 0 41p
Im2 sm2 0 41p
Im3 sm3 0 4.64p
Im4 sm4 0 41p
Im5 sm5 0 41p
Im6 sm6 0 41p
Im7 sm7 0 41p
Im8 sm8 0 41p
Im9 sm9 0 41p
Im10 sm10 0 41p
Im11 sm11 0 41p
Im12 sm12 0 41p
Im13 sm13 0 41p
Im14 sm14 0 41p
Im15 sm15 0 41p

* COLUMNS
* Both columns take the same row lines, so their count starts are one edge and the sequencer's
* sampling of its clock cancels in the shift. The sequencer's pwm input comes from the bright
* column; pwm only latches codes, so the row timing does not depend on it. Each pwm drives one kit
* buffer, so both carry the same load.
Xbright vdda 0 vddd ibias vref_ramp pd_n wake
+ rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ ramp_rst ramp_pre az
+ sb15 sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0
+ pwm_bright salpix_col
Xmid vdda 0 vddd ibias_mid vref_ramp_mid pd_n wake
+ rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ ramp_rst ramp_pre az
+ sm15 sm14 sm13 sm12 sm11 sm10 sm9 sm8 sm7 sm6 sm5 sm4 sm3 sm2 sm1 sm0
+ pwm_mid salpix_col
XBpwm pwm_d pwm_bright vddd 0 sg13g2_buf_1
XBpwm_mid pwm_mid_d pwm_mid vddd 0 sg13g2_buf_1

* The co-simulated column needs 0.1 pA on the supply branches to pass power-down at ss_cold, as
* in the column bench.
.option abstol=1e-13

* x floats on femtoamps while az is low, so each column's operating point starts from a row
* start's state: x low, y high, y2 low, pwm low.
.ic v(xbright.xout.x)=0.2 v(xbright.xout.y)={vdd} v(pwm_bright)=0 v(xbright.xout.mid)={vddd} v(xbright.xout.y2)=0 v(xbright.xout.pwm_n)={vdd}
.ic v(xmid.xout.x)=0.2 v(xmid.xout.y)={vdd} v(pwm_mid)=0 v(xmid.xout.mid)={vddd} v(xmid.xout.y2)=0 v(xmid.xout.pwm_n)={vdd}
.tran 0.1u 1.076m 0 0.1u
.save v(pwm_bright) v(pwm_mid) v(ramp_pre) v(sel3) v(xbright.ramp) v(xmid.ramp)

* pwm's edges need the simulator's own time points, so nothing is linearized.
.control
run
let ramp_bright = xbright.ramp
let ramp_mid = xmid.ramp
set wr_singlescale
set wr_vecnames
wrdata scene.txt pwm_bright pwm_mid ramp_pre sel3 ramp_bright ramp_mid
.endc
.end

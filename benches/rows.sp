Salpix rows: nominal crossing of rows 0, 7 and 15 at mid light, one column each
.include ../design/salpix_col.spice

.include include/leaf_cells.spice

.include include/supplies.spice

.param t0=2u iph=41p

* ROW CONTROLS
* Each measured row has a column of its own, so that every row starts from the same state. The first
* column takes the reference current of supplies.spice, and the others have their own.
Xdrive0 vddd sel0 rst0 ramp_rst0 ramp_pre0 az0 pd_n0 low0 row_drivers t0={t0}
Xdrive7 vddd sel7 rst7 ramp_rst7 ramp_pre7 az7 pd_n7 low7 row_drivers t0={t0}
Xdrive15 vddd sel15 rst15 ramp_rst15 ramp_pre15 az15 pd_n15 low15 row_drivers t0={t0}

* ROW 0
Iph0_0 sn0_0 0 {iph}
Iph0_1 sn0_1 0 {iph}
Iph0_2 sn0_2 0 {iph}
Iph0_3 sn0_3 0 {iph}
Iph0_4 sn0_4 0 {iph}
Iph0_5 sn0_5 0 {iph}
Iph0_6 sn0_6 0 {iph}
Iph0_7 sn0_7 0 {iph}
Iph0_8 sn0_8 0 {iph}
Iph0_9 sn0_9 0 {iph}
Iph0_10 sn0_10 0 {iph}
Iph0_11 sn0_11 0 {iph}
Iph0_12 sn0_12 0 {iph}
Iph0_13 sn0_13 0 {iph}
Iph0_14 sn0_14 0 {iph}
Iph0_15 sn0_15 0 {iph}
Xcol0 vdda 0 vddd ibias vref_ramp pd_n0 low0
+ low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 rst0
+ low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 sel0
+ ramp_rst0 ramp_pre0 az0
+ sn0_15 sn0_14 sn0_13 sn0_12 sn0_11 sn0_10 sn0_9 sn0_8 sn0_7 sn0_6 sn0_5 sn0_4 sn0_3 sn0_2 sn0_1 sn0_0
+ pwm0 salpix_col
XBpwm0 pwm_d0 pwm0 vddd 0 sg13g2_buf_1

* ROW 7
Iph7_0 sn7_0 0 {iph}
Iph7_1 sn7_1 0 {iph}
Iph7_2 sn7_2 0 {iph}
Iph7_3 sn7_3 0 {iph}
Iph7_4 sn7_4 0 {iph}
Iph7_5 sn7_5 0 {iph}
Iph7_6 sn7_6 0 {iph}
Iph7_7 sn7_7 0 {iph}
Iph7_8 sn7_8 0 {iph}
Iph7_9 sn7_9 0 {iph}
Iph7_10 sn7_10 0 {iph}
Iph7_11 sn7_11 0 {iph}
Iph7_12 sn7_12 0 {iph}
Iph7_13 sn7_13 0 {iph}
Iph7_14 sn7_14 0 {iph}
Iph7_15 sn7_15 0 {iph}
Xcol7 vdda 0 vddd ibias7 vref_ramp pd_n7 low7
+ low7 low7 low7 low7 low7 low7 low7 low7 rst7 low7 low7 low7 low7 low7 low7 low7
+ low7 low7 low7 low7 low7 low7 low7 low7 sel7 low7 low7 low7 low7 low7 low7 low7
+ ramp_rst7 ramp_pre7 az7
+ sn7_15 sn7_14 sn7_13 sn7_12 sn7_11 sn7_10 sn7_9 sn7_8 sn7_7 sn7_6 sn7_5 sn7_4 sn7_3 sn7_2 sn7_1 sn7_0
+ pwm7 salpix_col
XBpwm7 pwm_d7 pwm7 vddd 0 sg13g2_buf_1
Iref7 ibias7 0 1u
Rshunt7 ibias7 0 100meg
Cref7 ibias7 0 1p

* ROW 15
Iph15_0 sn15_0 0 {iph}
Iph15_1 sn15_1 0 {iph}
Iph15_2 sn15_2 0 {iph}
Iph15_3 sn15_3 0 {iph}
Iph15_4 sn15_4 0 {iph}
Iph15_5 sn15_5 0 {iph}
Iph15_6 sn15_6 0 {iph}
Iph15_7 sn15_7 0 {iph}
Iph15_8 sn15_8 0 {iph}
Iph15_9 sn15_9 0 {iph}
Iph15_10 sn15_10 0 {iph}
Iph15_11 sn15_11 0 {iph}
Iph15_12 sn15_12 0 {iph}
Iph15_13 sn15_13 0 {iph}
Iph15_14 sn15_14 0 {iph}
Iph15_15 sn15_15 0 {iph}
Xcol15 vdda 0 vddd ibias15 vref_ramp pd_n15 low15
+ rst15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15
+ sel15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15 low15
+ ramp_rst15 ramp_pre15 az15
+ sn15_15 sn15_14 sn15_13 sn15_12 sn15_11 sn15_10 sn15_9 sn15_8 sn15_7 sn15_6 sn15_5 sn15_4 sn15_3 sn15_2 sn15_1 sn15_0
+ pwm15 salpix_col
XBpwm15 pwm_d15 pwm15 vddd 0 sg13g2_buf_1
Iref15 ibias15 0 1u
Rshunt15 ibias15 0 100meg
Cref15 ibias15 0 1p

* x floats on femtoamps while az is low, and the operating point can stall with col_out's first
* stage in its high-gain region and the Schmitt trigger between its states. The operating point
* starts from a row start's state instead: x low, y high, y2 low, pwm low.
.ic v(xcol0.xout.x)=0.2 v(xcol0.xout.y)={vdd} v(pwm0)=0 v(xcol0.xout.mid)={vddd} v(xcol0.xout.y2)=0 v(xcol0.xout.pwm_n)={vdd}
.ic v(xcol7.xout.x)=0.2 v(xcol7.xout.y)={vdd} v(pwm7)=0 v(xcol7.xout.mid)={vddd} v(xcol7.xout.y2)=0 v(xcol7.xout.pwm_n)={vdd}
.ic v(xcol15.xout.x)=0.2 v(xcol15.xout.y)={vdd} v(pwm15)=0 v(xcol15.xout.mid)={vddd} v(xcol15.xout.y2)=0 v(xcol15.xout.pwm_n)={vdd}
* As in the fpn bench, currents converge to 0.1 pA, every node is shunted by 1e16 ohm, and the
* transient allows 200 Newton iterations a step and solves with KLU: at ff_hot the run stopped with
* 'timestep too small' as pwm flipped at the crossing without them.
.option abstol=1e-13 rshunt=1e16 itl4=200 klu
.tran 0.1u 125u
.save v(pwm0) v(pwm7) v(pwm15)

* CROSSINGS
.meas tran t_pwm0 when v(pwm0)='vdd/2' rise=1 td='t0+10.2u'
.meas tran t_pwm7 when v(pwm7)='vdd/2' rise=1 td='t0+10.2u'
.meas tran t_pwm15 when v(pwm15)='vdd/2' rise=1 td='t0+10.2u'
.meas tran row0_pct_fs param='100*(t_pwm0-t0-10u)/256u'
.meas tran row7_pct_fs param='100*(t_pwm7-t0-10u)/256u'
.meas tran row15_pct_fs param='100*(t_pwm15-t0-10u)/256u'
.meas tran row_spread_pct_fs param='max(max(row0_pct_fs,row7_pct_fs),row15_pct_fs)-min(min(row0_pct_fs,row7_pct_fs),row15_pct_fs)'
.end

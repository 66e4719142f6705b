Salpix scene load: pixel 7 at the darkest level, the fifteen idle pixels at iph_idle
.include ../design/salpix_col.spice

.include include/leaf_cells.spice

.include include/supplies.spice

.param t0=2u iph=4.64p iph_idle=0

* ROW CONTROLS
Xdrive vddd sel7 rst7 ramp_rst ramp_pre az pd_n low row_drivers t0={t0}

* LIGHT
* Idle pixels are never reset here, so a lit one sits on its junction clamp below vssa and a
* dark one floats, as late in a frame.
Iph0 sn0 0 {iph_idle}
Iph1 sn1 0 {iph_idle}
Iph2 sn2 0 {iph_idle}
Iph3 sn3 0 {iph_idle}
Iph4 sn4 0 {iph_idle}
Iph5 sn5 0 {iph_idle}
Iph6 sn6 0 {iph_idle}
Iph7 sn7 0 {iph}
Iph8 sn8 0 {iph_idle}
Iph9 sn9 0 {iph_idle}
Iph10 sn10 0 {iph_idle}
Iph11 sn11 0 {iph_idle}
Iph12 sn12 0 {iph_idle}
Iph13 sn13 0 {iph_idle}
Iph14 sn14 0 {iph_idle}
Iph15 sn15 0 {iph_idle}

* COLUMN
Xcol vdda 0 vddd ibias vref_ramp pd_n low
+ low low low low low low low low rst7 low low low low low low low
+ low low low low low low low low sel7 low low low low low low low
+ ramp_rst ramp_pre az
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ pwm salpix_col
XBpwm pwm_d pwm vddd 0 sg13g2_buf_1

* x floats on femtoamps while az is low, and the operating point can stall with col_out's first
* stage in its high-gain region and the Schmitt trigger between its states. The operating point
* starts from a row start's state instead: x low, y high, y2 low, pwm low.
.ic v(xcol.xout.x)=0.2 v(xcol.xout.y)={vdd} v(pwm)=0 v(xcol.xout.mid)={vddd} v(xcol.xout.y2)=0 v(xcol.xout.pwm_n)={vdd}
.tran 0.1u 270u
.save v(pwm) v(xcol.ramp) v(sn0)
.meas tran t_pwm when v(pwm)='vdd/2' rise=1 td='t0+10.2u'
.meas tran t_cross_us param='1e6*(t_pwm-t0-10u)'
.meas tran t_ramp_top when v(xcol.ramp)=0.55 fall=1 td='t0+10u'
.meas tran t_ramp_bottom when v(xcol.ramp)=0.15 fall=1 td='t0+10u'
.meas tran ramp_slope_v_per_s param='0.4/(t_ramp_bottom-t_ramp_top)'
.meas tran sn_idle_v find v(sn0) at='t0+10u'
.end

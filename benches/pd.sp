Salpix power-down: a bright row, then 1.06 ms of power-down
.include ../design/salpix_col.spice
.include include/supplies.spice

.param t0=2u tpd=268u iph=373p

* ROW CONTROLS
Xdrive vddd sel0 rst0 ramp_rst ramp_pre az pd_n low row_drivers t0={t0} tend={tpd} tpd={tpd}

* LIGHT
Iph0 sn0 0 {iph}
Iph1 sn1 0 {iph}
Iph2 sn2 0 {iph}
Iph3 sn3 0 {iph}
Iph4 sn4 0 {iph}
Iph5 sn5 0 {iph}
Iph6 sn6 0 {iph}
Iph7 sn7 0 {iph}
Iph8 sn8 0 {iph}
Iph9 sn9 0 {iph}
Iph10 sn10 0 {iph}
Iph11 sn11 0 {iph}
Iph12 sn12 0 {iph}
Iph13 sn13 0 {iph}
Iph14 sn14 0 {iph}
Iph15 sn15 0 {iph}

* COLUMN
Xcol vdda 0 vddd ibias vref_ramp pd_n low
+ low low low low low low low low low low low low low low low rst0
+ low low low low low low low low low low low low low low low sel0
+ ramp_rst ramp_pre az
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ pwm salpix_col
XBpwm pwm_d pwm vddd 0 sg13g2_buf_1

* Gear stops with a timestep too small in power-down at ss and 0 C, where the ramp sink's inner
* nodes float on femtoamps. The trapezoidal rule runs through it at 1.08 V, and at 1.32 V the
* supply branches also need 0.1 pA of abstol, as in the co-simulated decks. With col_out's
* Schmitt trigger the trapezoidal rule stops on pwm's snap at ff, 70 C and a 1.08 V vddd; a
* 1e16 ohm shunt on every node, 0.1 fA per volt, carried it through until the idle clamps came;
* since then it stalls there again on pwm's snap, and as in the fpn bench the transient allows 200
* Newton iterations a step and solves with KLU, neither of them a tolerance.
.option method=trap abstol=1e-13 rshunt=1e16 itl4=200 klu
* Power-down is held 1.06 ms, because col_out's input x floats behind its coupling capacitor and
* takes most of a millisecond to settle at ff_hot.
* x floats on femtoamps while az is low, and the operating point can stall with col_out's first
* stage in its high-gain region and the Schmitt trigger between its states. The operating point
* starts from a row start's state instead: x low, y high, y2 low, pwm low.
.ic v(xcol.xout.x)=0.2 v(xcol.xout.y)={vdd} v(pwm)=0 v(xcol.xout.mid)={vddd} v(xcol.xout.y2)=0 v(xcol.xout.pwm_n)={vdd}
.tran 0.1u 1.328m
.save i(vdda) i(vddd) v(pwm)
.meas tran t_pwm when v(pwm)='vdd/2' rise=1 td='t0+10.2u'
.meas tran i_pd avg i(vdda) from=1.308m to=1.328m
.meas tran idd_na param='-1e9*i_pd'
.meas tran i_pd_digital avg i(vddd) from=1.308m to=1.328m
.meas tran idd_digital_na param='-1e9*i_pd_digital'
.end

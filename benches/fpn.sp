Salpix FPN: one row of pixel 7 at mid light
.include ../design/salpix_col.spice

.include include/leaf_cells.spice

.include include/supplies.spice

.param t0=2u iph=41p

* ROW CONTROLS
Xdrive vddd sel7 rst7 ramp_rst ramp_pre az pd_n low row_drivers t0={t0}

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
+ low low low low low low low low rst7 low low low low low low low
+ low low low low low low low low sel7 low low low low low low low
+ ramp_rst ramp_pre az
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ pwm salpix_col
XBpwm pwm_d pwm vddd 0 sg13g2_buf_1

* SN LEAKAGE
* Xleak is the schematic pixel of build/netlist/pixel.spice, also when the array is extracted.
* It is held as during the count: row on, reset off, drain pulled low, its idle clamp open. Its SN
* source is stepped in DC after the transient, because a moving source would pass C dV/dt, far
* above the leakage.
Xleak 0 lramp 0 lsel lsn 0 lvdda pixel
Vlvdda lvdda 0 {vdd}
Vlsel lsel 0 {vddd}
Vlsn lsn 0 0.55
Vlramp lramp 0 0.3

* x floats on femtoamps while az is low, and the operating point can stall with col_out's first
* stage in its high-gain region and the Schmitt trigger between its states. The operating point
* starts from a row start's state instead: x low, y high, y2 low, pwm low.
.ic v(xcol.xout.x)=0.2 v(xcol.xout.y)={vdd} v(pwm)=0 v(xcol.xout.mid)={vddd} v(xcol.xout.y2)=0 v(xcol.xout.pwm_n)={vdd}
* Some samples stopped with 'timestep too small' on ibias as the ramp stepped or at the crossing.
* The transient converges currents to 0.1 pA instead of 10 fA and shunts every node by 1e16 ohm
* (0.1 fA per volt), as the pd and wake benches do; the trapezoidal rule failed other samples. The
* leakage sweep goes back to 10 fA. The run covers the whole row, so that a late crossing is still
* timed.
* At ss_cold five of 90 samples over three seeds still stopped so at the crossing, as pwm flips:
* every retry of the step failed down to 1.25e-19 s. The transient allows 200 Newton iterations a
* step instead of 10 and solves with KLU instead of Sparse 1.3; neither is a tolerance, and with
* both every sample of CI's seed and of seeds 7 and 8 ran at tt, ss_cold and ff_hot (make
* fpn-seeds). The iteration limit alone left the five stalls.
* With the idle clamps, three of CI's 30 samples at ss_cold stalled so again: the node between each
* idle pixel's two pull-down nMOS floats on attoamps at 0 C, and a 1 TOhm park on it in a scratch
* copy let a stalled sample run. The transient integrates with the first-order rule (maxord=1),
* which ran each of the three; an integration order is no tolerance, and the crossing moved by
* 0.009 us against the second-order rule on the sample that both ran.
.option abstol=1e-13 rshunt=1e16 itl4=200 klu maxord=1
.tran 0.1u 268u
.save v(pwm) v(sn7) i(vlsn)
.meas tran t_pwm when v(pwm)='vdd/2' rise=1 td='t0+10.2u'
.meas tran t_cross_pct_fs param='100*(t_pwm-t0-10u)/256u'

* LEAKAGE OVER THE COUNT
* Pixel 7's SN just before the ramp steps is its own trip point, and just after the step the top
* of the count. The sample times follow t0 = 2 us. quit keeps ngspice -b from running the
* transient a second time for the .meas lines.
.control
run
meas tran sn_trip_v find v(sn7) at=11.4u
meas tran sn_top_v find v(sn7) at=12.2u
let sn_step = (sn_top_v - sn_trip_v) / 40
* az is held high for the sweep, so that col_out's input x has a DC path. With x floating, each
* operating point of the sweep fell back to a pseudo-transient, up to five minutes a run at
* ss_cold. Xleak has supplies of its own.
alter @v.xdrive.vaz[pwl] = [ 0 1 1 1 ]
option abstol=1e-14
dc vlsn $&sn_trip_v $&sn_top_v $&sn_step
let sn_leak_pa = -1e12 * mean(i(vlsn))
echo note: sn_leak_pa comes from Xleak, a schematic pixel held in DC over the SN span of pixel 7
print sn_leak_pa
quit
.endc
.end

Salpix col_out: the auto-zeroed first stage in the column and on a stepped source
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

* STEPPED SOURCE
* Xstep sees a column that settles at 0.55 V in reset and steps to 10 mV at the count start, so
* that x's drift over the count is leakage alone. Xlong holds its switch closed for 100 us and
* gives the value that Xstep's x settles to. Xhold's x is held by Vhold for the leakage in DC.
Vcol_step col_step 0 pwl(0 {vdd} {t0} {vdd} {t0+10n} 0.55 {t0+10u} 0.55 {t0+10u+50n} 0.01)
Vaz_long az_long_in 0 pwl(0 0 {t0} 0 {t0+10n} {vddd} {t0+100u} {vddd} {t0+100u+10n} 0)
XBaz_long az_long az_long_in vddd 0 sg13g2_buf_1
Xstep vdda 0 col_step az ramp_rst pd_n xcol.vbp pwm_step col_out
Xlong vdda 0 col_step az_long ramp_rst pd_n xcol.vbp pwm_long col_out
Xhold vdda 0 col_step low ramp_rst pd_n xcol.vbp pwm_hold col_out
Vhold xhold.x 0 0.3

* The operating point fails at ff_hot with the three extra col_out copies, whose pwm nodes and
* inner stacks float on femtoamps. A 1e16 ohm shunt on every node, 0.1 fA per volt, lets it
* converge, as in the pd and wake benches.
.option rshunt=1e16

* With az low at the start, x floats on femtoamps, and at tt the operating point stalls with the
* first stage in its high-gain region and the Schmitt trigger between its states. Each copy is held
* in the state of a row start for the operating point instead: x low, y high, y2 low, pwm low.
.ic v(xcol.xout.x)=0.2 v(xcol.xout.y)={vdd} v(pwm)=0 v(xcol.xout.mid)={vddd} v(xcol.xout.y2)=0 v(xcol.xout.pwm_n)={vdd}
.ic v(xstep.x)=0.2 v(xstep.y)={vdd} v(pwm_step)=0 v(xstep.mid)={vddd} v(xstep.y2)=0 v(xstep.pwm_n)={vdd}
.ic v(xlong.x)=0.2 v(xlong.y)={vdd} v(pwm_long)=0 v(xlong.mid)={vddd} v(xlong.y2)=0 v(xlong.pwm_n)={vdd}
.ic v(xhold.y)={vdd} v(pwm_hold)=0 v(xhold.mid)={vddd} v(xhold.y2)=0 v(xhold.pwm_n)={vdd}
.tran 0.1u 270u
.save v(pwm) v(xcol.xout.x) v(xcol.xout.y) v(xstep.x) v(xlong.x) i(vhold)
+ @n.xcol.xout.xmload.nsg13_lv_pmos[ids] @n.xcol.xout.xmp2_1.nsg13_lv_pmos[ids] @n.xcol.xout.xmnf.nsg13_lv_nmos[ids]
.meas tran t_pwm when v(pwm)='vdd/2' rise=1 td='t0+10.2u'
.meas tran t_cross_pct_fs param='100*(t_pwm-t0-10u)/256u'

* ROW IN THE COLUMN
* The currents are taken at 8 us, with the first stage held at its trip point by its switch.
.meas tran x_low_v min v(xcol.xout.x) from='t0+10u' to='t0+266u'
.meas tran x_high_v max v(xcol.xout.x) from='t0' to='t0+266u'
.meas tran i_first find @n.xcol.xout.xmload.nsg13_lv_pmos[ids] at='t0+8u'
.meas tran first_stage_na param='1e9*abs(i_first)'
.meas tran i_crowbar_up find @n.xcol.xout.xmp2_1.nsg13_lv_pmos[ids] at='t0+8u'
.meas tran i_crowbar_fb find @n.xcol.xout.xmnf.nsg13_lv_nmos[ids] at='t0+8u'
.meas tran crowbar_na param='1e9*(abs(i_crowbar_up)+abs(i_crowbar_fb))'

* SWITCH SETTLING
.meas tran x_az_end find v(xstep.x) at='t0+8.49u'
.meas tran x_settled find v(xlong.x) at='t0+99u'
.meas tran az_settle_mv param='1000*abs(x_az_end-x_settled)'

* DRIFT OVER THE COUNT
.meas tran x_count_start find v(xstep.x) at='t0+10.5u'
.meas tran x_count_end find v(xstep.x) at='t0+266u'
.meas tran x_drift_mv param='1000*(x_count_end-x_count_start)'

* LEAKAGE IN DC
* Vhold is stepped to Xstep's x 2.5 us into the count (t0 = 2 us). quit keeps ngspice -b from running the
* transient a second time for the .meas lines.
* The other copies' az is held high for this operating point, so that their x has a DC path; with
* it low, the operating point failed gmin and source stepping and the transient fallback at tt.
* Xhold's own az stays low, as during the count, so its leakage is unchanged.
.control
run
meas tran x_count find v(xstep.x) at=12.5u
alter vhold dc = $&x_count
alter @v.xdrive.vaz[pwl] = [ 0 1 1 1 ]
alter @vaz_long[pwl] = [ 0 1 1 1 ]
op
let x_leak_pa = 1e12 * i(vhold)
echo note: x_leak_pa is the current into x of Xhold, held in DC at the level of x in Xstep during the count
print x_leak_pa
quit
.endc
.end

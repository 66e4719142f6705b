Salpix power-down: a bright row, then 60 us of power-down
.include ../design/salpix_col.spice

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref ibias 0 1u
Rshunt ibias 0 100meg
Cref ibias 0 1p
Vref ref 0 0.6
Rref ref vref_ramp 1k
.param t0=2u tpd=268u iph=373p

* ROW CONTROLS
* Kit buffers on vddd drive every line, as the sequencer's row drivers will.
Vsel sel_in 0 pwl(0 0 {t0} 0 {t0+10n} {vddd} {tpd} {vddd} {tpd+10n} 0)
Vrst rst_in 0 pwl(0 0 {t0} 0 {t0+10n} {vddd} {t0+9u} {vddd} {t0+9u+10n} 0)
Vrrst rrst_in 0 pwl(0 {vddd} {t0+9.5u} {vddd} {t0+9.5u+10n} 0 {tpd} 0 {tpd+10n} {vddd})
Vrpre rpre_in 0 pwl(0 0 {t0+9.5u+20n} 0 {t0+9.5u+30n} {vddd} {t0+10u} {vddd} {t0+10u+10n} 0)
XBsel sel0 sel_in vddd 0 sg13g2_buf_1
XBrst rst0 rst_in vddd 0 sg13g2_buf_1
XBrrst ramp_rst rrst_in vddd 0 sg13g2_buf_1
XBrpre ramp_pre rpre_in vddd 0 sg13g2_buf_1
XBpd pd_n pdn_in vddd 0 sg13g2_buf_1
XBlow low 0 vddd 0 sg13g2_buf_1
Vpdn pdn_in 0 pwl(0 {vddd} {tpd} {vddd} {tpd+10n} 0)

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
+ ramp_rst ramp_pre
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ pwm salpix_col
XBpwm pwm_d pwm vddd 0 sg13g2_buf_1

.tran 0.1u 328u
.save i(vdda) i(vddd) v(pwm)
.meas tran t_pwm when v(pwm)='vdd/2' rise=1 td='t0+10.2u'
.meas tran i_pd avg i(vdda) from=308u to=328u
.meas tran idd_na param='-1e9*i_pd'
.meas tran i_pd_digital avg i(vddd) from=308u to=328u
.meas tran idd_digital_na param='-1e9*i_pd_digital'
.end

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref ibias 0 1u
Rshunt ibias 0 100meg
Cref ibias 0 1p
Vref ref 0 0.6
Rref ref vref_ramp 1k

* ROW DRIVERS
* One row from t0: reset to t0+9 us with az to t0+8.5 us, ramp reset released at t0+9.5 us,
* precharge to t0+10 us, then the count to tend. pd_n falls at tpd. Kit buffers on vddd drive every line, as the
* sequencer's row drivers will.
.subckt row_drivers vddd sel rst ramp_rst ramp_pre az pd_n low params: t0=2u tend=268u tpd=1
Vsel sel_in 0 pwl(0 0 {t0} 0 {t0+10n} {vddd} {tend} {vddd} {tend+10n} 0)
Vrst rst_in 0 pwl(0 0 {t0} 0 {t0+10n} {vddd} {t0+9u} {vddd} {t0+9u+10n} 0)
Vaz az_in 0 pwl(0 0 {t0} 0 {t0+10n} {vddd} {t0+8.5u} {vddd} {t0+8.5u+10n} 0)
Vrrst rrst_in 0 pwl(0 {vddd} {t0+9.5u} {vddd} {t0+9.5u+10n} 0 {tend} 0 {tend+10n} {vddd})
Vrpre rpre_in 0 pwl(0 0 {t0+9.5u+20n} 0 {t0+9.5u+30n} {vddd} {t0+10u} {vddd} {t0+10u+10n} 0)
Vpdn pdn_in 0 pwl(0 {vddd} {tpd} {vddd} {tpd+10n} 0)
XBsel sel sel_in vddd 0 sg13g2_buf_1
XBrst rst rst_in vddd 0 sg13g2_buf_1
XBaz az az_in vddd 0 sg13g2_buf_1
XBrrst ramp_rst rrst_in vddd 0 sg13g2_buf_1
XBrpre ramp_pre rpre_in vddd 0 sg13g2_buf_1
XBpd pd_n pdn_in vddd 0 sg13g2_buf_1
XBlow low 0 vddd 0 sg13g2_buf_1
.ends row_drivers

Salpix sense-node noise: pixel 7 in reset, and its comparator at the trip point
.include ../design/salpix_col.spice

.include include/leaf_cells.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* Each copy wires the leaves as salpix_col does, but holds col_out in power-down (pd_n, az and
* ramp_rst low): its stages are cut and their outputs parked. With col_out running and az high,
* its two matched stages sit at their trip points: gmin stepping failed at every corner, and the
* operating point came from source stepping at tt and ff_hot and from ngspice's transient
* fallback at ss_cold (each at 70 C, as the noise row runs). col reaches col_out through
* the coupling capacitor alone, so col's DC level is the same, and its load is Cc in series with
* x's capacitance, as during the count, when az is low and x floats. col_bias keeps pd_n high.

* COLUMN IN RESET
* Row 7 selected and in reset, the ramp held at vssa, as from 0 to 9 us of a row.
Iref_reset ibias_reset 0 1u
Rshunt_reset ibias_reset 0 100meg
Cref_reset ibias_reset 0 1p
Rvref_reset vref_reset 0 1k
Xbias_reset vdda 0 ibias_reset vddd vbp_reset vbn_reset col_reset col_bias
Xwake_reset vdda 0 0 vbp_reset vbn_reset wake_bias
Xramp_reset vdda 0 vbn_reset vref_reset vddd 0 ramp_reset ramp_gen
Xarray_reset vdda 0 vbp_reset col_reset ramp_reset
+ 0 0 0 0 0 0 0 0 vddd 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vddd 0 0 0 0 0 0 0
+ reset_sn15 reset_sn14 reset_sn13 reset_sn12 reset_sn11 reset_sn10 reset_sn9 reset_sn8 sn_reset reset_sn6 reset_sn5 reset_sn4 reset_sn3 reset_sn2 reset_sn1 reset_sn0
+ pix_array
Xout_reset vdda 0 col_reset 0 0 0 vbp_reset pwm_reset col_out
Iph_reset sn_reset 0 dc 41p ac 1

* COLUMN AT THE TRIP POINT
* Reset open and SN held at the reset column's own V_T, so col sits where the crossing happens.
Iref_trip ibias_trip 0 1u
Rshunt_trip ibias_trip 0 100meg
Cref_trip ibias_trip 0 1p
Rvref_trip vref_trip 0 1k
Xbias_trip vdda 0 ibias_trip vddd vbp_trip vbn_trip col_trip col_bias
Xwake_trip vdda 0 0 vbp_trip vbn_trip wake_bias
Xramp_trip vdda 0 vbn_trip vref_trip vddd 0 ramp_trip ramp_gen
Xarray_trip vdda 0 vbp_trip col_trip ramp_trip
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vddd 0 0 0 0 0 0 0
+ trip_sn15 trip_sn14 trip_sn13 trip_sn12 trip_sn11 trip_sn10 trip_sn9 trip_sn8 sn_trip trip_sn6 trip_sn5 trip_sn4 trip_sn3 trip_sn2 trip_sn1 trip_sn0
+ pix_array
Xout_trip vdda 0 col_trip 0 0 0 vbp_trip pwm_trip col_out
Vsn sn_trip 0 dc 0.4 ac 1

* x floats on femtoamps in power-down: a 1e16 ohm shunt on every node, 0.1 fA per volt, gives it
* a DC path, as in the pd and wake benches. Each operating point then converges in ngspice's
* dynamic gmin stepping at tt, ss_cold and ff_hot, without source stepping or the transient
* fallback. A starting guess for col (.nodeset) converged at once at one corner and failed to
* converge at all at another, so none is given.
.option rshunt=1e16

.control
op
let v_trip = v(sn_reset)
alter vsn dc = v_trip
op
print v(sn_reset) v(sn_trip) v(col_trip) v(col_reset)

* sense-node capacitance, from the charging current at 100 kHz
ac lin 1 100k 100k
let c_sn = abs(imag(i(vsn))) / (2 * pi * 100k)
print c_sn

* comparator gain below the reset loop's poles
ac lin 1 1k 1k
let gain_lf = abs(v(col_trip))
print gain_lf

* reset noise at SN over its whole band
noise v(sn_reset) iph_reset dec 20 1 100G
let v_noise_reset = onoise_total
print v_noise_reset

* comparator output noise from the count's band edge to 10 GHz
noise v(col_trip) vsn dec 20 621.7 10G
let v_noise_cmp_out = onoise_total
print v_noise_cmp_out
.endc
.end

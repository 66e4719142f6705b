Salpix sense-node noise: pixel 7 in reset, and its comparator at the trip point
.include ../design/salpix_col.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* COLUMN IN RESET
* Row 7 selected and in reset, the ramp held at vssa, as from 0 to 9 us of a row.
Iref_reset ibias_reset 0 1u
Rshunt_reset ibias_reset 0 100meg
Cref_reset ibias_reset 0 1p
Rvref_reset vref_reset 0 1k
Xreset vdda 0 vddd ibias_reset vref_reset vddd 0
+ 0 0 0 0 0 0 0 0 vddd 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vddd 0 0 0 0 0 0 0
+ vddd 0 vddd
+ reset_sn15 reset_sn14 reset_sn13 reset_sn12 reset_sn11 reset_sn10 reset_sn9 reset_sn8 sn_reset reset_sn6 reset_sn5 reset_sn4 reset_sn3 reset_sn2 reset_sn1 reset_sn0
+ pwm_reset salpix_col
Iph_reset sn_reset 0 dc 41p ac 1

* COLUMN AT THE TRIP POINT
* Reset open and SN held at the reset column's own V_T, so col sits where the crossing happens.
* col_out's az is held high, so that its input x has a DC path; col reaches x through its
* coupling capacitor alone either way.
Iref_trip ibias_trip 0 1u
Rshunt_trip ibias_trip 0 100meg
Cref_trip ibias_trip 0 1p
Rvref_trip vref_trip 0 1k
Xtrip vdda 0 vddd ibias_trip vref_trip vddd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vddd 0 0 0 0 0 0 0
+ vddd 0 vddd
+ trip_sn15 trip_sn14 trip_sn13 trip_sn12 trip_sn11 trip_sn10 trip_sn9 trip_sn8 sn_trip trip_sn6 trip_sn5 trip_sn4 trip_sn3 trip_sn2 trip_sn1 trip_sn0
+ pwm_trip salpix_col
Vsn sn_trip 0 dc 0.4 ac 1

* The noise operating points need more iterations than the default to converge. At ss_cold,
* 70 C every operating point failed with the auto-zeroed col_out and the regrown mirror, and a
* 1e16 ohm shunt on every node, 0.1 fA per volt, lets it converge as in the pd and wake benches.
.option itl1=500 gminsteps=50 rshunt=1e16

.control
op
let v_trip = v(sn_reset)
alter vsn dc = v_trip
op
print v(sn_reset) v(sn_trip) v(xtrip.col) v(xreset.col)

* sense-node capacitance, from the charging current at 100 kHz
ac lin 1 100k 100k
let c_sn = abs(imag(i(vsn))) / (2 * pi * 100k)
print c_sn

* comparator gain below the reset loop's poles
ac lin 1 1k 1k
let gain_lf = abs(v(xtrip.col))
print gain_lf

* reset noise at SN over its whole band
noise v(sn_reset) iph_reset dec 20 1 100G
let v_noise_reset = onoise_total
print v_noise_reset

* comparator output noise from the count's band edge to 10 GHz
noise v(xtrip.col) vsn dec 20 621.7 10G
let v_noise_cmp_out = onoise_total
print v_noise_cmp_out
.endc
.end

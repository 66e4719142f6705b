.subckt salpix_col vdda vssa vddd ibias vref_ramp pd_n wake
+ rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ ramp_rst ramp_pre az
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ pwm

Xbias vdda vssa ibias pd_n vbp vbn col col_bias
Xwake vdda vssa wake vbp vbn wake_bias
Xramp vdda vssa vbn vref_ramp ramp_rst ramp_pre ramp ramp_gen
Xarray vdda vssa vbp col ramp
+ rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ pix_array
Xout vdda vssa col az ramp_rst pd_n vbp pwm col_out
.ends salpix_col

.subckt seq_io vddd clk rst_n pd_req pwm pd_n wake
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ ramp_rst ramp_pre az code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid

* INPUT BRIDGES
* Both thresholds sit at half of vddd, so an input edge never passes through x. An x on clk
* would give the Verilog model two rising edges for one.
ain [clk rst_n pd_req pwm] [d_clk d_rst_n d_pd_req d_pwm] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* SEQUENCER
* Vectors are listed MSB first, in the order of the module's ports.
aseq [d_clk d_rst_n d_pd_req d_pwm]
+ [d_pd_n d_wake
+ d_rst15 d_rst14 d_rst13 d_rst12 d_rst11 d_rst10 d_rst9 d_rst8
+ d_rst7 d_rst6 d_rst5 d_rst4 d_rst3 d_rst2 d_rst1 d_rst0
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_ramp_rst d_ramp_pre d_az
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_row3 d_row2 d_row1 d_row0 d_code_valid] salpix_seq
.model salpix_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/salpix_seq.vvp"] delay=100p

* CONTROL BRIDGES
aout [d_pd_n d_wake
+ d_rst0 d_rst1 d_rst2 d_rst3 d_rst4 d_rst5 d_rst6 d_rst7
+ d_rst8 d_rst9 d_rst10 d_rst11 d_rst12 d_rst13 d_rst14 d_rst15
+ d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7
+ d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15
+ d_ramp_rst d_ramp_pre d_az]
+ [a_pd_n a_wake
+ a_rst0 a_rst1 a_rst2 a_rst3 a_rst4 a_rst5 a_rst6 a_rst7
+ a_rst8 a_rst9 a_rst10 a_rst11 a_rst12 a_rst13 a_rst14 a_rst15
+ a_sel0 a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7
+ a_sel8 a_sel9 a_sel10 a_sel11 a_sel12 a_sel13 a_sel14 a_sel15
+ a_ramp_rst a_ramp_pre a_az] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=10n t_fall=10n

* CONTROL BUFFERS
xb_pd_n pd_n a_pd_n vddd 0 sg13g2_buf_1
xb_wake wake a_wake vddd 0 sg13g2_buf_1
xb_rst0 rst0 a_rst0 vddd 0 sg13g2_buf_1
xb_rst1 rst1 a_rst1 vddd 0 sg13g2_buf_1
xb_rst2 rst2 a_rst2 vddd 0 sg13g2_buf_1
xb_rst3 rst3 a_rst3 vddd 0 sg13g2_buf_1
xb_rst4 rst4 a_rst4 vddd 0 sg13g2_buf_1
xb_rst5 rst5 a_rst5 vddd 0 sg13g2_buf_1
xb_rst6 rst6 a_rst6 vddd 0 sg13g2_buf_1
xb_rst7 rst7 a_rst7 vddd 0 sg13g2_buf_1
xb_rst8 rst8 a_rst8 vddd 0 sg13g2_buf_1
xb_rst9 rst9 a_rst9 vddd 0 sg13g2_buf_1
xb_rst10 rst10 a_rst10 vddd 0 sg13g2_buf_1
xb_rst11 rst11 a_rst11 vddd 0 sg13g2_buf_1
xb_rst12 rst12 a_rst12 vddd 0 sg13g2_buf_1
xb_rst13 rst13 a_rst13 vddd 0 sg13g2_buf_1
xb_rst14 rst14 a_rst14 vddd 0 sg13g2_buf_1
xb_rst15 rst15 a_rst15 vddd 0 sg13g2_buf_1
xb_sel0 sel0 a_sel0 vddd 0 sg13g2_buf_1
xb_sel1 sel1 a_sel1 vddd 0 sg13g2_buf_1
xb_sel2 sel2 a_sel2 vddd 0 sg13g2_buf_1
xb_sel3 sel3 a_sel3 vddd 0 sg13g2_buf_1
xb_sel4 sel4 a_sel4 vddd 0 sg13g2_buf_1
xb_sel5 sel5 a_sel5 vddd 0 sg13g2_buf_1
xb_sel6 sel6 a_sel6 vddd 0 sg13g2_buf_1
xb_sel7 sel7 a_sel7 vddd 0 sg13g2_buf_1
xb_sel8 sel8 a_sel8 vddd 0 sg13g2_buf_1
xb_sel9 sel9 a_sel9 vddd 0 sg13g2_buf_1
xb_sel10 sel10 a_sel10 vddd 0 sg13g2_buf_1
xb_sel11 sel11 a_sel11 vddd 0 sg13g2_buf_1
xb_sel12 sel12 a_sel12 vddd 0 sg13g2_buf_1
xb_sel13 sel13 a_sel13 vddd 0 sg13g2_buf_1
xb_sel14 sel14 a_sel14 vddd 0 sg13g2_buf_1
xb_sel15 sel15 a_sel15 vddd 0 sg13g2_buf_1
xb_ramp_rst ramp_rst a_ramp_rst vddd 0 sg13g2_buf_1
xb_ramp_pre ramp_pre a_ramp_pre vddd 0 sg13g2_buf_1
xb_az az a_az vddd 0 sg13g2_buf_1

* CODE BRIDGES
aword [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7
+ d_row0 d_row1 d_row2 d_row3 d_code_valid]
+ [code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid] seq_out
.ends seq_io

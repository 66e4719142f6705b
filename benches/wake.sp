Salpix wake-up: rows 0 to 2 after power-down, bias against its late value
.include ../design/salpix_col.spice
.include include/seq_io.spice
.include include/supplies.spice

* CLOCK AND SEQUENCER CONTROLS
* The clock drives only the sequencer's input bridge, which reads it at the simulator's own time
* points. Its edges are smooth, about 30 ns, so that they set no breakpoints: a pulse source's
* corners forced some twenty extra steps a clock, two thirds of the run's time points. Each edge
* then reaches the sequencer up to one time step late, 0.1 us at most, alike for the count start
* and the pwm samples.
Bclk clk 0 V = time < 0.25u ? 0 : {vddd}/2*(1+tanh(20*sin(2*pi*1e6*(time-0.5u))))
Vrstn rst_n 0 pwl(0 0 1.5u 0 1.51u {vddd})
Vpd pd_req 0 pwl(0 {vddd} 2.5u {vddd} 2.51u 0)
Xseq vddd clk rst_n pd_req pwm_d pd_n wake rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ramp_rst ramp_pre az code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid
+ seq_io

* LIGHT
* Rows 0 and 2 at the darkest level, where a bias error costs the most codes, and every other
* pixel at mid light. The idle clamps hold every idle sense node at vdda, so row 2's neighbour,
* read one row before, is held like row 0's.
Iph0 sn0 0 4.64p
Iph1 sn1 0 41p
Iph2 sn2 0 4.64p
Iph3 sn3 0 41p
Iph4 sn4 0 41p
Iph5 sn5 0 41p
Iph6 sn6 0 41p
Iph7 sn7 0 41p
Iph8 sn8 0 41p
Iph9 sn9 0 41p
Iph10 sn10 0 41p
Iph11 sn11 0 41p
Iph12 sn12 0 41p
Iph13 sn13 0 41p
Iph14 sn14 0 41p
Iph15 sn15 0 41p

* COLUMN
Xcol vdda 0 vddd ibias vref_ramp pd_n wake
+ rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ ramp_rst ramp_pre az
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ pwm salpix_col
XBpwm pwm_d pwm vddd 0 sg13g2_buf_1

* At ss_cold the co-simulated run stops in power-down with 'timestep too small' on the supply
* branches when currents must converge to 10 fA. 0.1 pA passes and leaves the tt codes unchanged.
* With col_out's Schmitt trigger the operating point fails at ss, 0 C and 1.32 V, gmin and source
* stepping too; a 1e16 ohm shunt on every node, 0.1 fA per volt, lets it converge. With the
* smooth clock Gear's rule stopped at ss_cold as pd_req was released, and the trapezoidal rule
* runs through it with the same figures as the pulse clock under Gear's rule.
.option abstol=1e-13 rshunt=1e16 method=trap

* x floats on femtoamps while az is low, and the operating point can stall with col_out's first
* stage in its high-gain region and the Schmitt trigger between its states. The operating point
* starts from a row start's state instead: x low, y high, y2 low, pwm low.
.ic v(xcol.xout.x)=0.2 v(xcol.xout.y)={vdd} v(pwm)=0 v(xcol.xout.mid)={vddd} v(xcol.xout.y2)=0 v(xcol.xout.pwm_n)={vdd}
.tran 0.1u 0.81m 0 0.1u
.save v(pwm) v(sel0) v(ramp_pre) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(row0) v(row1) v(row2) v(row3) v(code_valid) v(pd_n) v(sel2) v(xcol.vbp) v(xcol.vbn) v(xcol.ramp) @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[gm] @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[ids] @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[vds] @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[vdss] @n.xcol.xbias.xmvbn1.nsg13_lv_nmos[gm] @n.xcol.xbias.xmvbn1.nsg13_lv_nmos[ids] @n.xcol.xbias.xmvbn1.nsg13_lv_nmos[vds] @n.xcol.xbias.xmvbn1.nsg13_lv_nmos[vdss]

* The diodes of col_bias stay schematic and are the mirrors' own unit devices, so their gm/I is
* that of M_pol and of the ramp sink.
.control
run
set wr_singlescale
set wr_vecnames
* pwm's edge needs the simulator's own time points, so the edges are written before the grid is made even
wrdata wake_edges.txt pwm sel0 sel2 ramp_pre
linearize code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid pd_n sel2 xcol.vbp xcol.vbn xcol.ramp @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[gm] @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[ids] @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[vds] @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[vdss] @n.xcol.xbias.xmvbn1.nsg13_lv_nmos[gm] @n.xcol.xbias.xmvbn1.nsg13_lv_nmos[ids] @n.xcol.xbias.xmvbn1.nsg13_lv_nmos[vds] @n.xcol.xbias.xmvbn1.nsg13_lv_nmos[vdss]
let vbp_diode_gm = abs(@n.xcol.xbias.xmdiode1.nsg13_lv_pmos[gm])
let vbp_diode_ids = abs(@n.xcol.xbias.xmdiode1.nsg13_lv_pmos[ids])
let vbp_diode_vds = abs(@n.xcol.xbias.xmdiode1.nsg13_lv_pmos[vds])
let vbp_diode_vdss = abs(@n.xcol.xbias.xmdiode1.nsg13_lv_pmos[vdss])
let vbn_diode_gm = abs(@n.xcol.xbias.xmvbn1.nsg13_lv_nmos[gm])
let vbn_diode_ids = abs(@n.xcol.xbias.xmvbn1.nsg13_lv_nmos[ids])
let vbn_diode_vds = abs(@n.xcol.xbias.xmvbn1.nsg13_lv_nmos[vds])
let vbn_diode_vdss = abs(@n.xcol.xbias.xmvbn1.nsg13_lv_nmos[vdss])
let vbp = xcol.vbp
let vbn = xcol.vbn
let ramp = xcol.ramp
wrdata wake.txt code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid pd_n sel2 vbp vbn ramp vbp_diode_gm vbp_diode_ids vbp_diode_vds vbp_diode_vdss vbn_diode_gm vbn_diode_ids vbn_diode_vds vbn_diode_vdss
.endc
.end

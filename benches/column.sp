Salpix column: eight light levels, sequencer in the loop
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
* Row 0 is overlit and must read 0; rows 1 to 8 take the eight levels, darkest first.
Iph0 sn0 0 6n
Iph1 sn1 0 4.64p
Iph2 sn2 0 8.69p
Iph3 sn3 0 16.3p
Iph4 sn4 0 30.4p
Iph5 sn5 0 56.9p
Iph6 sn6 0 106.6p
Iph7 sn7 0 199.5p
Iph8 sn8 0 373p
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
.option abstol=1e-13

* M_POL REPLICA
* pix_array runs from its extracted netlist, whose device names follow the layout, so M_pol's
* current is read from one unit of its size whose gate, drain and supply copy vbp, col and vdda
* through ideal sources. It loads no node of the column, and its current times four is M_pol's.
Empol_gate mpol_gate 0 xcol.vbp 0 1
Empol_drain mpol_drain 0 xcol.col 0 1
Vmpol mpol_supply 0 {vdd}
XMpol_replica mpol_drain mpol_gate mpol_supply mpol_supply sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* x floats on femtoamps while az is low, and the operating point can stall with col_out's first
* stage in its high-gain region and the Schmitt trigger between its states. The operating point
* starts from a row start's state instead: x low, y high, y2 low, pwm low.
.ic v(xcol.xout.x)=0.2 v(xcol.xout.y)={vdd} v(pwm)=0 v(xcol.xout.mid)={vddd} v(xcol.xout.y2)=0 v(xcol.xout.pwm_n)={vdd}
.tran 0.1u 2.2m 0 0.1u
.save v(pwm) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(row0) v(row1) v(row2) v(row3) v(code_valid) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(vdda) i(vdda) v(xcol.ramp) @n.xcol.xramp.xmsink1.nsg13_lv_nmos[ids]
.save v(az) v(vddd) i(vddd) v(ref) i(vref)

* BLOCK CURRENTS
* The vdda terminals of every device on vdda, block by block, from the model's DC terminal
* currents. Charge currents are left to the remainder.
.save @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[ise] @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[ibe] @n.xcol.xbias.xmdiode2.nsg13_lv_pmos[ise]
+ @n.xcol.xbias.xmdiode2.nsg13_lv_pmos[ibe] @n.xcol.xbias.xmdiode3.nsg13_lv_pmos[ise] @n.xcol.xbias.xmdiode3.nsg13_lv_pmos[ibe]
+ @n.xcol.xbias.xmdiode4.nsg13_lv_pmos[ise] @n.xcol.xbias.xmdiode4.nsg13_lv_pmos[ibe]
.save @n.xcol.xbias.xmbranch1.nsg13_lv_pmos[ise] @n.xcol.xbias.xmbranch1.nsg13_lv_pmos[ibe] @n.xcol.xbias.xmbranch2.nsg13_lv_pmos[ibe]
+ @n.xcol.xbias.xmbranch3.nsg13_lv_pmos[ise] @n.xcol.xbias.xmbranch3.nsg13_lv_pmos[ibe] @n.xcol.xbias.xmbranch4.nsg13_lv_pmos[ibe]
+ @n.xcol.xbias.xmbranch5.nsg13_lv_pmos[ise] @n.xcol.xbias.xmbranch5.nsg13_lv_pmos[ibe] @n.xcol.xbias.xmbranch6.nsg13_lv_pmos[ibe]
+ @n.xcol.xbias.xmbranch7.nsg13_lv_pmos[ise] @n.xcol.xbias.xmbranch7.nsg13_lv_pmos[ibe] @n.xcol.xbias.xmbranch8.nsg13_lv_pmos[ibe]
.save @n.xcol.xbias.xmpd_up.nsg13_lv_pmos[ise] @n.xcol.xbias.xmpd_up.nsg13_lv_pmos[ibe] @n.xcol.xbias.xmrun_up.nsg13_lv_pmos[ise]
+ @n.xcol.xbias.xmrun_up.nsg13_lv_pmos[ibe] @n.xcol.xbias.xmclamp_vbp.nsg13_lv_pmos[ise] @n.xcol.xbias.xmclamp_vbp.nsg13_lv_pmos[ibe]
.save @n.xcol.xwake.xmwake_up.nsg13_lv_pmos[ise] @n.xcol.xwake.xmwake_up.nsg13_lv_pmos[ibe] @n.xcol.xwake.xmboost1.nsg13_lv_pmos[ise]
+ @n.xcol.xwake.xmboost1.nsg13_lv_pmos[ibe] @n.xcol.xwake.xmboost2.nsg13_lv_pmos[ise] @n.xcol.xwake.xmboost2.nsg13_lv_pmos[ibe]
.save @n.xcol.xramp.xmpre_p.nsg13_lv_pmos[ibe] @n.xcol.xramp.xminv_p.nsg13_lv_pmos[ise] @n.xcol.xramp.xminv_p.nsg13_lv_pmos[ibe]
+ @n.xcol.xramp.xmnor_p1.nsg13_lv_pmos[ise] @n.xcol.xramp.xmnor_p1.nsg13_lv_pmos[ibe] @n.xcol.xramp.xmnor_p2.nsg13_lv_pmos[ibe]
+ @n.xcol.xramp.xmon_p.nsg13_lv_pmos[ise] @n.xcol.xramp.xmon_p.nsg13_lv_pmos[ibe]
.save @n.xcol.xout.xmload.nsg13_lv_pmos[ise] @n.xcol.xout.xmload.nsg13_lv_pmos[ibe] @n.xcol.xout.xmpark.nsg13_lv_pmos[ise]
+ @n.xcol.xout.xmpark.nsg13_lv_pmos[ibe]
.save @n.xcol.xout.xmload2.nsg13_lv_pmos[ise] @n.xcol.xout.xmload2.nsg13_lv_pmos[ibe]
.save @n.xcol.xout.xmp2_1.nsg13_lv_pmos[ise] @n.xcol.xout.xmp2_1.nsg13_lv_pmos[ibe] @n.xcol.xout.xmp2_2.nsg13_lv_pmos[ibe]
+ @n.xcol.xout.xmpf.nsg13_lv_pmos[ibe] @n.xcol.xout.xmnf.nsg13_lv_nmos[ide]
.save @n.xcol.xout.xmout_p.nsg13_lv_pmos[ise] @n.xcol.xout.xmout_p.nsg13_lv_pmos[ibe]
.save @n.xcol.xout.xmpd_up.nsg13_lv_pmos[ise] @n.xcol.xout.xmpd_up.nsg13_lv_pmos[ibe] @n.xcol.xout.xmrun_up.nsg13_lv_pmos[ise]
+ @n.xcol.xout.xmrun_up.nsg13_lv_pmos[ibe]
.save @n.xmpol_replica.nsg13_lv_pmos[ise] @n.xmpol_replica.nsg13_lv_pmos[ibe]

.control
run

* PSP gives its terminal currents with a pMOS's sign reversed, and names the pMOS terminal at the
* higher potential its source whichever way the device is drawn.
let i_mpol = -4 * (@n.xmpol_replica.nsg13_lv_pmos[ise] + @n.xmpol_replica.nsg13_lv_pmos[ibe])
let i_vbp_diode = -(@n.xcol.xbias.xmdiode1.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmdiode1.nsg13_lv_pmos[ibe])
let i_vbp_diode = i_vbp_diode - (@n.xcol.xbias.xmdiode2.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmdiode2.nsg13_lv_pmos[ibe])
let i_vbp_diode = i_vbp_diode - (@n.xcol.xbias.xmdiode3.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmdiode3.nsg13_lv_pmos[ibe])
let i_vbp_diode = i_vbp_diode - (@n.xcol.xbias.xmdiode4.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmdiode4.nsg13_lv_pmos[ibe])
let i_vbn_branch = -(@n.xcol.xbias.xmbranch1.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmbranch1.nsg13_lv_pmos[ibe])
let i_vbn_branch = i_vbn_branch - (@n.xcol.xbias.xmbranch2.nsg13_lv_pmos[ibe])
let i_vbn_branch = i_vbn_branch - (@n.xcol.xbias.xmbranch3.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmbranch3.nsg13_lv_pmos[ibe])
let i_vbn_branch = i_vbn_branch - (@n.xcol.xbias.xmbranch4.nsg13_lv_pmos[ibe])
let i_vbn_branch = i_vbn_branch - (@n.xcol.xbias.xmbranch5.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmbranch5.nsg13_lv_pmos[ibe])
let i_vbn_branch = i_vbn_branch - (@n.xcol.xbias.xmbranch6.nsg13_lv_pmos[ibe])
let i_vbn_branch = i_vbn_branch - (@n.xcol.xbias.xmbranch7.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmbranch7.nsg13_lv_pmos[ibe])
let i_vbn_branch = i_vbn_branch - (@n.xcol.xbias.xmbranch8.nsg13_lv_pmos[ibe])
let i_bias_logic = -(@n.xcol.xbias.xmpd_up.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmpd_up.nsg13_lv_pmos[ibe])
let i_bias_logic = i_bias_logic - (@n.xcol.xbias.xmrun_up.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmrun_up.nsg13_lv_pmos[ibe])
let i_bias_logic = i_bias_logic - (@n.xcol.xbias.xmclamp_vbp.nsg13_lv_pmos[ise] + @n.xcol.xbias.xmclamp_vbp.nsg13_lv_pmos[ibe])
let i_wake_bias = -(@n.xcol.xwake.xmwake_up.nsg13_lv_pmos[ise] + @n.xcol.xwake.xmwake_up.nsg13_lv_pmos[ibe])
let i_wake_bias = i_wake_bias - (@n.xcol.xwake.xmboost1.nsg13_lv_pmos[ise] + @n.xcol.xwake.xmboost1.nsg13_lv_pmos[ibe])
let i_wake_bias = i_wake_bias - (@n.xcol.xwake.xmboost2.nsg13_lv_pmos[ise] + @n.xcol.xwake.xmboost2.nsg13_lv_pmos[ibe])
let i_ramp_gen = -(@n.xcol.xramp.xmpre_p.nsg13_lv_pmos[ibe])
let i_ramp_gen = i_ramp_gen - (@n.xcol.xramp.xminv_p.nsg13_lv_pmos[ise] + @n.xcol.xramp.xminv_p.nsg13_lv_pmos[ibe])
let i_ramp_gen = i_ramp_gen - (@n.xcol.xramp.xmnor_p1.nsg13_lv_pmos[ise] + @n.xcol.xramp.xmnor_p1.nsg13_lv_pmos[ibe])
let i_ramp_gen = i_ramp_gen - (@n.xcol.xramp.xmnor_p2.nsg13_lv_pmos[ibe])
let i_ramp_gen = i_ramp_gen - (@n.xcol.xramp.xmon_p.nsg13_lv_pmos[ise] + @n.xcol.xramp.xmon_p.nsg13_lv_pmos[ibe])
let i_out_first = -(@n.xcol.xout.xmload.nsg13_lv_pmos[ise] + @n.xcol.xout.xmload.nsg13_lv_pmos[ibe])
let i_out_first = i_out_first - (@n.xcol.xout.xmpark.nsg13_lv_pmos[ise] + @n.xcol.xout.xmpark.nsg13_lv_pmos[ibe])
let i_out_second = -(@n.xcol.xout.xmload2.nsg13_lv_pmos[ise] + @n.xcol.xout.xmload2.nsg13_lv_pmos[ibe])
let i_out_schmitt = -(@n.xcol.xout.xmp2_1.nsg13_lv_pmos[ise] + @n.xcol.xout.xmp2_1.nsg13_lv_pmos[ibe])
let i_out_schmitt = i_out_schmitt - (@n.xcol.xout.xmp2_2.nsg13_lv_pmos[ibe])
let i_out_schmitt = i_out_schmitt - (@n.xcol.xout.xmpf.nsg13_lv_pmos[ibe])
let i_out_schmitt = i_out_schmitt + @n.xcol.xout.xmnf.nsg13_lv_nmos[ide]
let i_out_driver = -(@n.xcol.xout.xmout_p.nsg13_lv_pmos[ise] + @n.xcol.xout.xmout_p.nsg13_lv_pmos[ibe])
let i_out_logic = -(@n.xcol.xout.xmpd_up.nsg13_lv_pmos[ise] + @n.xcol.xout.xmpd_up.nsg13_lv_pmos[ibe])
let i_out_logic = i_out_logic - (@n.xcol.xout.xmrun_up.nsg13_lv_pmos[ise] + @n.xcol.xout.xmrun_up.nsg13_lv_pmos[ibe])

* vddd's and the ramp reference's currents come in pulses of a few ns, which the grid below would
* miss, so their energies are summed on the simulator's own points.
let e_vddd = integ(-vddd * vddd#branch)
let e_vref = integ(-ref * vref#branch)

set wr_singlescale
set wr_vecnames
* pwm's edge needs the simulator's own time points, so it is written before the grid is made even
wrdata pwm_edge.txt pwm sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
linearize code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid sel1 sel2 vdda vdda#branch xcol.ramp @n.xcol.xramp.xmsink1.nsg13_lv_nmos[ids] az e_vddd e_vref i_mpol i_vbp_diode i_vbn_branch i_bias_logic i_wake_bias i_ramp_gen i_out_first i_out_second i_out_schmitt i_out_driver i_out_logic
let i_vdda = vdda#branch
let ramp = xcol.ramp
let sink_ids = abs(@n.xcol.xramp.xmsink1.nsg13_lv_nmos[ids])
wrdata column.txt code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 code_valid sel1 sel2 vdda i_vdda ramp sink_ids az e_vddd e_vref i_mpol i_vbp_diode i_vbn_branch i_bias_logic i_wake_bias i_ramp_gen i_out_first i_out_second i_out_schmitt i_out_driver i_out_logic
.endc
.end

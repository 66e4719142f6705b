.subckt pix_array vdda vssa vbp col ramp
+ rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0

* PIXELS
Xpix0 col ramp rst0 sel0 sn0 vssa pixel
Xpix1 col ramp rst1 sel1 sn1 vssa pixel
Xpix2 col ramp rst2 sel2 sn2 vssa pixel
Xpix3 col ramp rst3 sel3 sn3 vssa pixel
Xpix4 col ramp rst4 sel4 sn4 vssa pixel
Xpix5 col ramp rst5 sel5 sn5 vssa pixel
Xpix6 col ramp rst6 sel6 sn6 vssa pixel
Xpix7 col ramp rst7 sel7 sn7 vssa pixel
Xpix8 col ramp rst8 sel8 sn8 vssa pixel
Xpix9 col ramp rst9 sel9 sn9 vssa pixel
Xpix10 col ramp rst10 sel10 sn10 vssa pixel
Xpix11 col ramp rst11 sel11 sn11 vssa pixel
Xpix12 col ramp rst12 sel12 sn12 vssa pixel
Xpix13 col ramp rst13 sel13 sn13 vssa pixel
Xpix14 col ramp rst14 sel14 sn14 vssa pixel
Xpix15 col ramp rst15 sel15 sn15 vssa pixel

* END DUMMIES
* C_ramp of each dummy pixel, its lower plate on vssa
XCdummy0 ramp vssa cap_cmim w=2.53u l=2.53u m=1
XCdummy1 ramp vssa cap_cmim w=2.53u l=2.53u m=1

* COLUMN SOURCE
* four units of the mirror pMOS, the vbp diode's own size
XMpol1 col vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpol2 col vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpol3 col vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpol4 col vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends pix_array
.subckt pixel col ramp rst sel sn vssa
*.PININFO col:B ramp:B rst:I sel:I sn:B vssa:B
XMsel col sel drain vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcmp drain sn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrst2 drain rst mid vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrst1 mid rst sn vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=11.2p ad=0.051p ps=13.4u pd=0.98u
XMhold mid rst sel sel sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCramp ramp sn cap_cmim w=2.53u l=2.53u m=1
.ends
.subckt col_bias vdda vssa ibias pd_n vbp vbn col
*.PININFO vdda:B vssa:B ibias:B pd_n:I vbp:O vbn:O col:B
XMpd_up pd pd_n vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd_dn1 pd pd_n pd_stack vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd_dn2 pd_stack pd_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_up pd_b pd vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_dn pd_b pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdiode1 vbp vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdiode2 vbp vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdiode3 vbp vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdiode4 vbp vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMref_sw1 vbp pd_b ref_stack vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_sw2 ref_stack pd_b ibias vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_park ibias pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclamp_vbp vbp pd_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclamp_vbn vbn pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMclamp_col col pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbranch1 branch1 vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch2 vbn vbp branch1 vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch3 branch2 vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch4 vbn vbp branch2 vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch5 branch3 vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch6 vbn vbp branch3 vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch7 branch4 vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch8 vbn vbp branch4 vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMvbn1 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn2 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn3 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn4 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn5 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn6 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn7 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn8 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn9 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn10 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn11 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn12 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn13 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn14 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn15 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn16 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends
.subckt wake_bias vdda vssa wake vbp vbn
*.PININFO vdda:B vssa:B wake:I vbp:B vbn:B
XMwake_up wake_b wake vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMwake_dn1 wake_b wake wake_stack vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMwake_dn2 wake_stack wake vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMboost1 load vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMboost2 load vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMload1 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload2 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload3 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload4 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload5 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload6 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload7 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload8 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload9 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload10 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload11 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload12 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload13 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload14 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload15 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload16 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload_sw vbn wake load vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMload_dummy vbn wake_b vbn vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
.subckt ramp_gen vdda vssa vbn vref_ramp ramp_rst ramp_pre ramp
*.PININFO vdda:B vssa:B vbn:I vref_ramp:I ramp_rst:I ramp_pre:I ramp:B
XMsink1 ramp vbn sink1 vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsink2 sink1 vbn sink2 vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsink3 sink2 vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCr ramp vssa cap_cmim w=53.8u l=53.8u m=1
XCwire ramp vssa cparasitic C=30f
XMrst1 ramp ramp_rst rst_mid vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrst2 rst_mid ramp_rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpre_n vref_ramp pre_on ramp vssa sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMpre_p ramp pre_off vref_ramp vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMinv_p ramp_pre_n ramp_pre vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMinv_n ramp_pre_n ramp_pre vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnor_p1 nor_mid ramp_pre_n vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnor_p2 pre_on ramp_rst nor_mid vdda sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnor_n1 pre_on ramp_pre_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnor_n2 pre_on ramp_rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMon_p pre_off pre_on vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMon_n pre_off pre_on vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
.subckt col_out vdda vssa col az ramp_rst pd_n vbp pwm
*.PININFO vdda:B vssa:B col:I az:I ramp_rst:I pd_n:I vbp:I pwm:O
XMpd_up pd pd_n vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd_dn1 pd pd_n pd_stack vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd_dn2 pd_stack pd_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_up run pd vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_dn run pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMload y vbp vdda vdda sg13_lv_pmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpark y run vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcas y pd_n cas vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin1 cas x in1 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin2 in1 x in2 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin3 in2 x vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMaz1 x az mid vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMaz2 mid az y vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhold mid az pd_n pd_n sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp2_1 pwm_up y2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMp2_2 pwm_n y2 pwm_up vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn2_1 pwm_n y2 pwm_down vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn2_2 pwm_down y2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpf vssa pwm_n pwm_up vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnf vdda pwm_n pwm_down vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCc col x cap_cmim w=5.77u l=5.77u m=1
XCx x vssa cap_cmim w=17.32u l=17.32u m=1
XMload2 y2 vbp vdda vdda sg13_lv_pmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpark2 y2 pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMcas2 y2 pd_n cas2 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin4 cas2 y in4 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin5 in4 y in5 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin6 in5 y vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMout_p pwm pwm_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMout_n pwm pwm_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMblank y2 ramp_rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column output} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -670 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vssa}
C {ipin.sym} 0 -610 0 0 {name=p3 lab=col}
C {ipin.sym} 0 -580 0 0 {name=p4 lab=az}
C {ipin.sym} 0 -550 0 0 {name=p8 lab=ramp_rst}
C {ipin.sym} 0 -520 0 0 {name=p5 lab=pd_n}
C {ipin.sym} 0 -490 0 0 {name=p6 lab=vbp}
C {opin.sym} 0 -460 0 0 {name=p7 lab=pwm}
C {sym/lv_pmos.sym} 400 -640 0 0 {name=Mpd_up w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 380 -640 0 0 {name=l2 lab=pd_n}
C {lab_pin.sym} 420 -610 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 420 -640 0 1 {name=l4 lab=vdda}
T {weak, pd_n may sit 0.24 V under vdda} 510 -660 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -510 0 0 {name=Mpd_dn1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -540 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 380 -510 0 0 {name=l6 lab=pd_n}
C {lab_pin.sym} 420 -480 0 1 {name=l7 lab=pd_stack}
C {lab_pin.sym} 420 -510 0 1 {name=l8 lab=vssa}
T {overpowers Mpd_up at crossed supplies} 510 -530 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -380 0 0 {name=Mpd_dn2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=l9 lab=pd_stack}
C {lab_pin.sym} 380 -380 0 0 {name=l10 lab=pd_n}
C {lab_pin.sym} 420 -350 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 420 -380 0 1 {name=l12 lab=vssa}
T {stacked with Mpd_dn1} 510 -400 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 400 -250 0 0 {name=Mrun_up w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 380 -250 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=run}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=vdda}
T {run at vdda level for Mpark} 510 -270 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -120 0 0 {name=Mrun_dn w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l17 lab=run}
C {lab_pin.sym} 380 -120 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 420 -90 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 420 -120 0 1 {name=l20 lab=vssa}
T {minimum} 510 -140 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 400 10 0 0 {name=Mload w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -20 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 380 10 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 420 40 0 1 {name=l23 lab=y}
C {lab_pin.sym} 420 10 0 1 {name=l24 lab=vdda}
T {a fifth of an M_pol unit: 50 to 60 nA
at the trip point, little load on vbp} 510 -10 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 400 140 0 0 {name=Mpark w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 380 140 0 0 {name=l26 lab=run}
C {lab_pin.sym} 420 170 0 1 {name=l27 lab=y}
C {lab_pin.sym} 420 140 0 1 {name=l28 lab=vdda}
T {parks y at vdda in power-down, pwm low} 510 120 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 270 0 0 {name=Mcas w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 1 {name=l29 lab=y}
C {lab_pin.sym} 380 270 0 0 {name=l30 lab=pd_n}
C {lab_pin.sym} 420 300 0 1 {name=l31 lab=cas}
C {lab_pin.sym} 420 270 0 1 {name=l32 lab=vssa}
T {cascode on pd_n: keeps Min1's drain off vdda,
whose overlap tunnelling would charge x,
and cuts the stage in power-down} 510 250 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 400 0 0 {name=Min1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l33 lab=cas}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=x}
C {lab_pin.sym} 420 430 0 1 {name=l35 lab=in1}
C {lab_pin.sym} 420 400 0 1 {name=l36 lab=vssa}
T {three minimum nMOS: short-channel Vth and the stack
lift the trip point to 0.31 V at ff_hot, so x stays above
0.25 V, and keep the gate on x small (0.06 um2)} 510 380 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 530 0 0 {name=Min2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 500 0 1 {name=l37 lab=in1}
C {lab_pin.sym} 380 530 0 0 {name=l38 lab=x}
C {lab_pin.sym} 420 560 0 1 {name=l39 lab=in2}
C {lab_pin.sym} 420 530 0 1 {name=l40 lab=vssa}
T {input stack} 510 510 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1500 -640 0 0 {name=Min3 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 1 {name=l41 lab=in2}
C {lab_pin.sym} 1480 -640 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1520 -610 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 1520 -640 0 1 {name=l44 lab=vssa}
T {input stack} 1610 -660 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1500 -510 0 0 {name=Maz1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -540 0 1 {name=l45 lab=x}
C {lab_pin.sym} 1480 -510 0 0 {name=l46 lab=az}
C {lab_pin.sym} 1520 -480 0 1 {name=l47 lab=mid}
C {lab_pin.sym} 1520 -510 0 1 {name=l48 lab=vssa}
T {minimum: least charge into x; reverse-gated
when az is low, with mid held at pd_n} 1610 -530 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1500 -380 0 0 {name=Maz2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 1 {name=l49 lab=mid}
C {lab_pin.sym} 1480 -380 0 0 {name=l50 lab=az}
C {lab_pin.sym} 1520 -350 0 1 {name=l51 lab=y}
C {lab_pin.sym} 1520 -380 0 1 {name=l52 lab=vssa}
T {wider y-side half, its charge goes to y} 1610 -400 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1500 -250 0 0 {name=Mhold w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l53 lab=pd_n}
C {lab_pin.sym} 1480 -250 0 0 {name=l54 lab=az}
C {lab_pin.sym} 1520 -220 0 1 {name=l55 lab=mid}
C {lab_pin.sym} 1520 -250 0 1 {name=l56 lab=pd_n}
T {holds mid at vddd level while az is low;
source and gate in the same domain} 1610 -270 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1500 -120 0 0 {name=Mp2_1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -150 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 1480 -120 0 0 {name=l58 lab=y2}
C {lab_pin.sym} 1520 -90 0 1 {name=l59 lab=pwm_up}
C {lab_pin.sym} 1520 -120 0 1 {name=l60 lab=vdda}
T {minimum Schmitt trigger, small load on y2} 1610 -140 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1500 10 0 0 {name=Mp2_2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -20 0 1 {name=l61 lab=pwm_up}
C {lab_pin.sym} 1480 10 0 0 {name=l62 lab=y2}
C {lab_pin.sym} 1520 40 0 1 {name=l63 lab=pwm_n}
C {lab_pin.sym} 1520 10 0 1 {name=l64 lab=vdda}
T {stacked for hysteresis} 1610 -10 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1500 140 0 0 {name=Mn2_1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 110 0 1 {name=l65 lab=pwm_n}
C {lab_pin.sym} 1480 140 0 0 {name=l66 lab=y2}
C {lab_pin.sym} 1520 170 0 1 {name=l67 lab=pwm_down}
C {lab_pin.sym} 1520 140 0 1 {name=l68 lab=vssa}
T {minimum, mid-rail threshold with Mp2} 1610 120 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1500 270 0 0 {name=Mn2_2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 240 0 1 {name=l69 lab=pwm_down}
C {lab_pin.sym} 1480 270 0 0 {name=l70 lab=y2}
C {lab_pin.sym} 1520 300 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 1520 270 0 1 {name=l72 lab=vssa}
T {stacked like Mp2} 1610 250 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1500 400 0 0 {name=Mpf w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l73 lab=pwm_up}
C {lab_pin.sym} 1480 400 0 0 {name=l74 lab=pwm_n}
C {lab_pin.sym} 1520 430 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 1520 400 0 1 {name=l76 lab=vdda}
T {feedback with Mnf makes the stage a Schmitt trigger:
col rises at only 0.015 V/us at the darkest level} 1610 380 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1500 530 0 0 {name=Mnf w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 500 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1480 530 0 0 {name=l78 lab=pwm_n}
C {lab_pin.sym} 1520 560 0 1 {name=l79 lab=pwm_down}
C {lab_pin.sym} 1520 530 0 1 {name=l80 lab=vssa}
T {minimum} 1610 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -640 0 0 {name=Cc model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -670 0 1 {name=l81 lab=col}
C {lab_pin.sym} 2600 -610 0 1 {name=l82 lab=x}
T {50 fF: the switch's charge refers to col as Q/Cc,
half of it with 25 fF} 2710 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -510 0 0 {name=Cx model=cap_cmim w=17.32u l=17.32u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -540 0 1 {name=l83 lab=x}
C {lab_pin.sym} 2600 -480 0 1 {name=l84 lab=vssa}
T {450 fF: x swings a tenth of col, so it stays
above 0.25 V when col falls from col_az to vssa} 2710 -530 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 3700 -640 0 0 {name=Mload2 w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -670 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 3680 -640 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 3720 -610 0 1 {name=l87 lab=y2}
C {lab_pin.sym} 3720 -640 0 1 {name=l88 lab=vdda}
T {copy of Mload: the second stage trips where
the first one settles in auto-zero} 3810 -660 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 3700 -510 0 0 {name=Mpark2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -540 0 1 {name=l89 lab=y2}
C {lab_pin.sym} 3680 -510 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 3720 -480 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 3720 -510 0 1 {name=l92 lab=vssa}
T {parks y2 at vssa in power-down, pwm low} 3810 -530 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 3700 -380 0 0 {name=Mcas2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -410 0 1 {name=l93 lab=y2}
C {lab_pin.sym} 3680 -380 0 0 {name=l94 lab=pd_n}
C {lab_pin.sym} 3720 -350 0 1 {name=l95 lab=cas2}
C {lab_pin.sym} 3720 -380 0 1 {name=l96 lab=vssa}
T {copy of Mcas, cuts the stage in power-down} 3810 -400 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 3700 -250 0 0 {name=Min4 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -280 0 1 {name=l97 lab=cas2}
C {lab_pin.sym} 3680 -250 0 0 {name=l98 lab=y}
C {lab_pin.sym} 3720 -220 0 1 {name=l99 lab=in4}
C {lab_pin.sym} 3720 -250 0 1 {name=l100 lab=vssa}
T {copy of the input stack} 3810 -270 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 3700 -120 0 0 {name=Min5 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -150 0 1 {name=l101 lab=in4}
C {lab_pin.sym} 3680 -120 0 0 {name=l102 lab=y}
C {lab_pin.sym} 3720 -90 0 1 {name=l103 lab=in5}
C {lab_pin.sym} 3720 -120 0 1 {name=l104 lab=vssa}
T {copy of the input stack} 3810 -140 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 3700 10 0 0 {name=Min6 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -20 0 1 {name=l105 lab=in5}
C {lab_pin.sym} 3680 10 0 0 {name=l106 lab=y}
C {lab_pin.sym} 3720 40 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 3720 10 0 1 {name=l108 lab=vssa}
T {copy of the input stack} 3810 -10 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 3700 140 0 0 {name=Mout_p w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 110 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 3680 140 0 0 {name=l110 lab=pwm_n}
C {lab_pin.sym} 3720 170 0 1 {name=l111 lab=pwm}
C {lab_pin.sym} 3720 140 0 1 {name=l112 lab=vdda}
T {output inverter, restores pwm's polarity;
twice minimum to load pwm_n, whose edge
is otherwise too fast for the transient} 3810 120 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 3700 270 0 0 {name=Mout_n w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 240 0 1 {name=l113 lab=pwm}
C {lab_pin.sym} 3680 270 0 0 {name=l114 lab=pwm_n}
C {lab_pin.sym} 3720 300 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 3720 270 0 1 {name=l116 lab=vssa}
T {half of Mout_p} 3810 250 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 4500 -640 0 0 {name=Mblank w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -670 0 1 {name=l120 lab=y2}
C {lab_pin.sym} 4480 -640 0 0 {name=l121 lab=ramp_rst}
C {lab_pin.sym} 4520 -610 0 1 {name=l122 lab=vssa}
C {lab_pin.sym} 4520 -640 0 1 {name=l123 lab=vssa}
T {holds y2 at vssa and pwm low while the ramp is in reset,
so az's fall cannot pulse pwm; minimum, it overpowers Mload2} 4610 -660 0 0 0.2 0.2 {}

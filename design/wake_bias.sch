v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wake-up fast charge of vbn} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -670 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vssa}
C {ipin.sym} 0 -610 0 0 {name=p3 lab=wake}
C {iopin.sym} 0 -580 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 -550 0 0 {name=p5 lab=vbn}
T {CONTROL} 260 -760 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 300 -660 0 0 {name=Mwake_up w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -690 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 280 -660 0 0 {name=l2 lab=wake}
C {lab_pin.sym} 320 -630 0 1 {name=l3 lab=wake_b}
C {lab_pin.sym} 320 -660 0 1 {name=l4 lab=vdda}
T {weak, wake may sit 0.24 V under vdda} 410 -680 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 -550 0 0 {name=Mwake_dn1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l5 lab=wake_b}
C {lab_pin.sym} 280 -550 0 0 {name=l6 lab=wake}
C {lab_pin.sym} 320 -520 0 1 {name=l7 lab=wake_stack}
C {lab_pin.sym} 320 -550 0 1 {name=l8 lab=vssa}
T {stack, holds vdda when idle} 410 -570 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 -440 0 0 {name=Mwake_dn2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l9 lab=wake_stack}
C {lab_pin.sym} 280 -440 0 0 {name=l10 lab=wake}
C {lab_pin.sym} 320 -410 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 320 -440 0 1 {name=l12 lab=vssa}
T {stack, holds vdda when idle} 410 -460 0 0 0.2 0.2 {}
T {REPLICA} 960 -760 0 0 0.3 0.3 {}
T {The replica runs all the time. Switching Mboost off as wake falls kicked vbp
by 10 mV and left vbn 9 mV low when row 0 started.} 960 -730 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1000 -660 0 0 {name=Mboost1 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -690 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 980 -660 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1020 -630 0 1 {name=l15 lab=load}
C {lab_pin.sym} 1020 -660 0 1 {name=l16 lab=vdda}
T {M_pol units, 0.5 uA as in the vbn branch} 1110 -680 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1000 -550 0 0 {name=Mboost2 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -580 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 980 -550 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1020 -520 0 1 {name=l19 lab=load}
C {lab_pin.sym} 1020 -550 0 1 {name=l20 lab=vdda}
C {sym/lv_nmos.sym} 1000 -440 0 0 {name=Mload1 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l21 lab=load}
C {lab_pin.sym} 980 -440 0 0 {name=l22 lab=load}
C {lab_pin.sym} 1020 -410 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 1020 -440 0 1 {name=l24 lab=vssa}
T {Mvbn units at vbn's own current density} 1110 -460 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1000 -330 0 0 {name=Mload2 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -360 0 1 {name=l25 lab=load}
C {lab_pin.sym} 980 -330 0 0 {name=l26 lab=load}
C {lab_pin.sym} 1020 -300 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 1020 -330 0 1 {name=l28 lab=vssa}
C {sym/lv_nmos.sym} 1000 -220 0 0 {name=Mload3 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -250 0 1 {name=l29 lab=load}
C {lab_pin.sym} 980 -220 0 0 {name=l30 lab=load}
C {lab_pin.sym} 1020 -190 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1020 -220 0 1 {name=l32 lab=vssa}
C {sym/lv_nmos.sym} 1000 -110 0 0 {name=Mload4 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -140 0 1 {name=l33 lab=load}
C {lab_pin.sym} 980 -110 0 0 {name=l34 lab=load}
C {lab_pin.sym} 1020 -80 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 1020 -110 0 1 {name=l36 lab=vssa}
C {sym/lv_nmos.sym} 1000 0 0 0 {name=Mload5 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=load}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=load}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=vssa}
C {sym/lv_nmos.sym} 1000 110 0 0 {name=Mload6 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 80 0 1 {name=l41 lab=load}
C {lab_pin.sym} 980 110 0 0 {name=l42 lab=load}
C {lab_pin.sym} 1020 140 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 1020 110 0 1 {name=l44 lab=vssa}
C {sym/lv_nmos.sym} 1000 220 0 0 {name=Mload7 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l45 lab=load}
C {lab_pin.sym} 980 220 0 0 {name=l46 lab=load}
C {lab_pin.sym} 1020 250 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1020 220 0 1 {name=l48 lab=vssa}
C {sym/lv_nmos.sym} 1000 330 0 0 {name=Mload8 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l49 lab=load}
C {lab_pin.sym} 980 330 0 0 {name=l50 lab=load}
C {lab_pin.sym} 1020 360 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 1020 330 0 1 {name=l52 lab=vssa}
C {sym/lv_nmos.sym} 1000 440 0 0 {name=Mload9 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l53 lab=load}
C {lab_pin.sym} 980 440 0 0 {name=l54 lab=load}
C {lab_pin.sym} 1020 470 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 1020 440 0 1 {name=l56 lab=vssa}
C {sym/lv_nmos.sym} 1000 550 0 0 {name=Mload10 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l57 lab=load}
C {lab_pin.sym} 980 550 0 0 {name=l58 lab=load}
C {lab_pin.sym} 1020 580 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 1020 550 0 1 {name=l60 lab=vssa}
C {sym/lv_nmos.sym} 1000 660 0 0 {name=Mload11 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l61 lab=load}
C {lab_pin.sym} 980 660 0 0 {name=l62 lab=load}
C {lab_pin.sym} 1020 690 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 1020 660 0 1 {name=l64 lab=vssa}
C {sym/lv_nmos.sym} 1000 770 0 0 {name=Mload12 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 740 0 1 {name=l65 lab=load}
C {lab_pin.sym} 980 770 0 0 {name=l66 lab=load}
C {lab_pin.sym} 1020 800 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 1020 770 0 1 {name=l68 lab=vssa}
C {sym/lv_nmos.sym} 1000 880 0 0 {name=Mload13 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l69 lab=load}
C {lab_pin.sym} 980 880 0 0 {name=l70 lab=load}
C {lab_pin.sym} 1020 910 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 1020 880 0 1 {name=l72 lab=vssa}
C {sym/lv_nmos.sym} 1000 990 0 0 {name=Mload14 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 960 0 1 {name=l73 lab=load}
C {lab_pin.sym} 980 990 0 0 {name=l74 lab=load}
C {lab_pin.sym} 1020 1020 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 1020 990 0 1 {name=l76 lab=vssa}
C {sym/lv_nmos.sym} 1000 1100 0 0 {name=Mload15 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l77 lab=load}
C {lab_pin.sym} 980 1100 0 0 {name=l78 lab=load}
C {lab_pin.sym} 1020 1130 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 1020 1100 0 1 {name=l80 lab=vssa}
C {sym/lv_nmos.sym} 1000 1210 0 0 {name=Mload16 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1180 0 1 {name=l81 lab=load}
C {lab_pin.sym} 980 1210 0 0 {name=l82 lab=load}
C {lab_pin.sym} 1020 1240 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1020 1210 0 1 {name=l84 lab=vssa}
T {SWITCH} 1660 -760 0 0 0.3 0.3 {}
C {sym/lv_nmos.sym} 1700 -660 0 0 {name=Mload_sw w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -690 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 1680 -660 0 0 {name=l86 lab=wake}
C {lab_pin.sym} 1720 -630 0 1 {name=l87 lab=load}
C {lab_pin.sym} 1720 -660 0 1 {name=l88 lab=vssa}
T {small, its charge lands on vbn} 1810 -680 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1700 -550 0 0 {name=Mload_dummy w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -580 0 1 {name=l89 lab=vbn}
C {lab_pin.sym} 1680 -550 0 0 {name=l90 lab=wake_b}
C {lab_pin.sym} 1720 -520 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 1720 -550 0 1 {name=l92 lab=vssa}
T {half the switch, takes its charge back} 1810 -570 0 0 0.2 0.2 {}

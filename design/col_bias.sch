v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column bias mirror with power-down clamps} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=vssa}
C {iopin.sym} 0 -340 0 0 {name=p3 lab=ibias}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=pd_n}
C {opin.sym} 0 -280 0 0 {name=p5 lab=vbp}
C {opin.sym} 0 -250 0 0 {name=p6 lab=vbn}
C {iopin.sym} 0 -220 0 0 {name=p7 lab=col}
T {LEVEL SHIFT} 260 -460 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 300 -360 0 0 {name=Mpd_up w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l1 lab=pd}
C {lab_pin.sym} 280 -360 0 0 {name=l2 lab=pd_n}
C {lab_pin.sym} 320 -390 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 320 -360 0 1 {name=l4 lab=vdda}
T {weak, pd_n may sit 0.24 V under vdda} 520 -370 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 -250 0 0 {name=Mpd_dn1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=pd_n}
C {lab_pin.sym} 320 -220 0 1 {name=l7 lab=pd_stack}
C {lab_pin.sym} 320 -250 0 1 {name=l8 lab=vssa}
T {stack, holds vdda in power-down} 520 -260 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 -140 0 0 {name=Mpd_dn2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l9 lab=pd_stack}
C {lab_pin.sym} 280 -140 0 0 {name=l10 lab=pd_n}
C {lab_pin.sym} 320 -110 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 320 -140 0 1 {name=l12 lab=vssa}
T {stack, holds vdda in power-down} 520 -150 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 300 -30 0 0 {name=Mrun_up w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l13 lab=pd_b}
C {lab_pin.sym} 280 -30 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 320 -60 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 320 -30 0 1 {name=l16 lab=vdda}
T {long L, holds vdda in power-down} 520 -40 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 80 0 0 {name=Mrun_dn w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l17 lab=pd_b}
C {lab_pin.sym} 280 80 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 320 110 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 320 80 0 1 {name=l20 lab=vssa}
T {on in power-down} 520 70 0 0 0.2 0.2 {}
T {MIRROR} 900 -460 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 940 -360 0 0 {name=Mdiode w=20u l=8u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 920 -360 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 960 -390 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 960 -360 0 1 {name=l24 lab=vdda}
T {W/L of M_pol, 160 um2 for matching} 1160 -370 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 940 -250 0 0 {name=Mbranch w=7u l=28u ng=1 m=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -220 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 920 -250 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 960 -280 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 960 -250 0 1 {name=l28 lab=vdda}
T {0.1 uA, 196 um2 for matching} 1160 -260 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 940 -140 0 0 {name=Mvbn w=20u l=8u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -170 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 920 -140 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 960 -110 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 960 -140 0 1 {name=l32 lab=vssa}
T {set with the ramp sink, 160 um2} 1160 -150 0 0 0.2 0.2 {}
T {POWER-DOWN} 1540 -460 0 0 0.3 0.3 {}
C {sym/lv_nmos.sym} 1580 -360 0 0 {name=Mref_sw1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -390 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 1560 -360 0 0 {name=l34 lab=pd_b}
C {lab_pin.sym} 1600 -330 0 1 {name=l35 lab=ref_stack}
C {lab_pin.sym} 1600 -360 0 1 {name=l36 lab=vssa}
T {nMOS, vbp is 0.6 V at ss_cold} 1800 -370 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1580 -250 0 0 {name=Mref_sw2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -280 0 1 {name=l37 lab=ref_stack}
C {lab_pin.sym} 1560 -250 0 0 {name=l38 lab=pd_b}
C {lab_pin.sym} 1600 -220 0 1 {name=l39 lab=ibias}
C {lab_pin.sym} 1600 -250 0 1 {name=l40 lab=vssa}
T {stack, holds vdda in power-down} 1800 -260 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1580 -140 0 0 {name=Mref_park w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -170 0 1 {name=l41 lab=ibias}
C {lab_pin.sym} 1560 -140 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 1600 -110 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 1600 -140 0 1 {name=l44 lab=vssa}
T {carries the live 1 uA reference} 1800 -150 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1580 -30 0 0 {name=Mclamp_vbp w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 0 0 1 {name=l45 lab=vbp}
C {lab_pin.sym} 1560 -30 0 0 {name=l46 lab=pd_b}
C {lab_pin.sym} 1600 -60 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 1600 -30 0 1 {name=l48 lab=vdda}
T {leaks 0.1 nA into vbp at ff_hot} 1800 -40 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1580 80 0 0 {name=Mclamp_vbn w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 50 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 1560 80 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1600 110 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 1600 80 0 1 {name=l52 lab=vssa}
T {small, its leakage is taken from vbn} 1800 70 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1580 190 0 0 {name=Mclamp_col w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 160 0 1 {name=l53 lab=col}
C {lab_pin.sym} 1560 190 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1600 220 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 1600 190 0 1 {name=l56 lab=vssa}
T {sinks M_pol leakage} 1800 180 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wake-up fast charge of vbn} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=vssa}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=wake}
C {iopin.sym} 0 -310 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 -280 0 0 {name=p5 lab=vbn}
T {CONTROL} 260 -460 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 300 -360 0 0 {name=Mwake_up w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l1 lab=wake_b}
C {lab_pin.sym} 280 -360 0 0 {name=l2 lab=wake}
C {lab_pin.sym} 320 -390 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 320 -360 0 1 {name=l4 lab=vdda}
T {weak, wake may sit 0.24 V under vdda} 520 -370 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 -250 0 0 {name=Mwake_dn1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l5 lab=wake_b}
C {lab_pin.sym} 280 -250 0 0 {name=l6 lab=wake}
C {lab_pin.sym} 320 -220 0 1 {name=l7 lab=wake_stack}
C {lab_pin.sym} 320 -250 0 1 {name=l8 lab=vssa}
T {stack, holds vdda when idle} 520 -260 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 -140 0 0 {name=Mwake_dn2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l9 lab=wake_stack}
C {lab_pin.sym} 280 -140 0 0 {name=l10 lab=wake}
C {lab_pin.sym} 320 -110 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 320 -140 0 1 {name=l12 lab=vssa}
T {stack, holds vdda when idle} 520 -150 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 300 -30 0 0 {name=Mlate_up w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l13 lab=wake_late}
C {lab_pin.sym} 280 -30 0 0 {name=l14 lab=wake_b}
C {lab_pin.sym} 320 -60 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 320 -30 0 1 {name=l16 lab=vdda}
T {long L, holds vdda when idle} 520 -40 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 80 0 0 {name=Mlate_dn w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l17 lab=wake_late}
C {lab_pin.sym} 280 80 0 0 {name=l18 lab=wake_b}
C {lab_pin.sym} 320 110 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 320 80 0 1 {name=l20 lab=vssa}
T {on when idle} 520 70 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 300 190 0 0 {name=Mlate_b_up w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l21 lab=wake_late_b}
C {lab_pin.sym} 280 190 0 0 {name=l22 lab=wake_late}
C {lab_pin.sym} 320 160 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 320 190 0 1 {name=l24 lab=vdda}
T {on when idle} 520 180 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 300 0 0 {name=Mlate_b_dn1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=wake_late_b}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=wake_late}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=late_stack}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vssa}
T {stack, holds vdda when idle} 520 290 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 410 0 0 {name=Mlate_b_dn2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 380 0 1 {name=l29 lab=late_stack}
C {lab_pin.sym} 280 410 0 0 {name=l30 lab=wake_late}
C {lab_pin.sym} 320 440 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 320 410 0 1 {name=l32 lab=vssa}
T {stack, holds vdda when idle} 520 400 0 0 0.2 0.2 {}
T {FAST CHARGE} 900 -460 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 940 -360 0 0 {name=Mboost w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l33 lab=boost}
C {lab_pin.sym} 920 -360 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 960 -390 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 960 -360 0 1 {name=l36 lab=vdda}
T {four times the Mbranch current} 1160 -370 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 940 -250 0 0 {name=Mboost_sw1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -280 0 1 {name=l37 lab=boost}
C {lab_pin.sym} 920 -250 0 0 {name=l38 lab=wake}
C {lab_pin.sym} 960 -220 0 1 {name=l39 lab=boost_stack}
C {lab_pin.sym} 960 -250 0 1 {name=l40 lab=vssa}
T {stack, off leakage into vbn} 1160 -260 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 940 -140 0 0 {name=Mboost_sw2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -170 0 1 {name=l41 lab=boost_stack}
C {lab_pin.sym} 920 -140 0 0 {name=l42 lab=wake}
C {lab_pin.sym} 960 -110 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 960 -140 0 1 {name=l44 lab=vssa}
T {opens first as wake falls} 1160 -150 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 940 -30 0 0 {name=Mload_sw w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -60 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 920 -30 0 0 {name=l46 lab=wake_late}
C {lab_pin.sym} 960 0 0 1 {name=l47 lab=load}
C {lab_pin.sym} 960 -30 0 1 {name=l48 lab=vssa}
T {opens after the boost path} 1160 -40 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 940 80 0 0 {name=Mload w=80u l=8u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 50 0 1 {name=l49 lab=load}
C {lab_pin.sym} 920 80 0 0 {name=l50 lab=load}
C {lab_pin.sym} 960 110 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 960 80 0 1 {name=l52 lab=vssa}
T {four Mvbn units, same L and fingers} 1160 70 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 940 190 0 0 {name=Mload_park w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 160 0 1 {name=l53 lab=load}
C {lab_pin.sym} 920 190 0 0 {name=l54 lab=wake_late_b}
C {lab_pin.sym} 960 220 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 960 190 0 1 {name=l56 lab=vssa}
T {idle gate held at vssa} 1160 180 0 0 0.2 0.2 {}

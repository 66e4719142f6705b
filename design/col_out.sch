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
C {ipin.sym} 0 -580 0 0 {name=p5 lab=az}
C {ipin.sym} 0 -550 0 0 {name=p6 lab=pd_n}
C {ipin.sym} 0 -520 0 0 {name=p7 lab=vbp}
C {opin.sym} 0 -490 0 0 {name=p4 lab=pwm}
C {sym/lv_pmos.sym} 400 -640 0 0 {name=Mp1 w=0.6u l=1.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -610 0 1 {name=l1 lab=col_n}
C {lab_pin.sym} 380 -640 0 0 {name=l2 lab=col}
C {lab_pin.sym} 420 -670 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 420 -640 0 1 {name=l4 lab=vdda}
T {long pMOS: V_inv 0.62 to 0.72 V over corners,
high gain, 14 fF on col} 510 -660 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -520 0 0 {name=Mn1_1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -550 0 1 {name=l5 lab=col_n}
C {lab_pin.sym} 380 -520 0 0 {name=l6 lab=col}
C {lab_pin.sym} 420 -490 0 1 {name=l7 lab=stack1}
C {lab_pin.sym} 420 -520 0 1 {name=l8 lab=vssa}
T {minimum nMOS, twelve in series: short-channel Vth
tracks M_cmp, 17 nA at col = V_T (tt)} 510 -540 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -420 0 0 {name=Mn1_2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -450 0 1 {name=l9 lab=stack1}
C {lab_pin.sym} 380 -420 0 0 {name=l10 lab=col}
C {lab_pin.sym} 420 -390 0 1 {name=l11 lab=stack2}
C {lab_pin.sym} 420 -420 0 1 {name=l12 lab=vssa}
T {series nMOS of the starved stage} 510 -440 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -320 0 0 {name=Mn1_3 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=l13 lab=stack2}
C {lab_pin.sym} 380 -320 0 0 {name=l14 lab=col}
C {lab_pin.sym} 420 -290 0 1 {name=l15 lab=stack3}
C {lab_pin.sym} 420 -320 0 1 {name=l16 lab=vssa}
T {series nMOS of the starved stage} 510 -340 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -220 0 0 {name=Mn1_4 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 1 {name=l17 lab=stack3}
C {lab_pin.sym} 380 -220 0 0 {name=l18 lab=col}
C {lab_pin.sym} 420 -190 0 1 {name=l19 lab=stack4}
C {lab_pin.sym} 420 -220 0 1 {name=l20 lab=vssa}
T {series nMOS of the starved stage} 510 -240 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -120 0 0 {name=Mn1_5 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l21 lab=stack4}
C {lab_pin.sym} 380 -120 0 0 {name=l22 lab=col}
C {lab_pin.sym} 420 -90 0 1 {name=l23 lab=stack5}
C {lab_pin.sym} 420 -120 0 1 {name=l24 lab=vssa}
T {series nMOS of the starved stage} 510 -140 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -20 0 0 {name=Mn1_6 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l25 lab=stack5}
C {lab_pin.sym} 380 -20 0 0 {name=l26 lab=col}
C {lab_pin.sym} 420 10 0 1 {name=l27 lab=stack6}
C {lab_pin.sym} 420 -20 0 1 {name=l28 lab=vssa}
T {series nMOS of the starved stage} 510 -40 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 80 0 0 {name=Mn1_7 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l29 lab=stack6}
C {lab_pin.sym} 380 80 0 0 {name=l30 lab=col}
C {lab_pin.sym} 420 110 0 1 {name=l31 lab=stack7}
C {lab_pin.sym} 420 80 0 1 {name=l32 lab=vssa}
T {series nMOS of the starved stage} 510 60 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 180 0 0 {name=Mn1_8 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l33 lab=stack7}
C {lab_pin.sym} 380 180 0 0 {name=l34 lab=col}
C {lab_pin.sym} 420 210 0 1 {name=l35 lab=stack8}
C {lab_pin.sym} 420 180 0 1 {name=l36 lab=vssa}
T {series nMOS of the starved stage} 510 160 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 280 0 0 {name=Mn1_9 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l37 lab=stack8}
C {lab_pin.sym} 380 280 0 0 {name=l38 lab=col}
C {lab_pin.sym} 420 310 0 1 {name=l39 lab=stack9}
C {lab_pin.sym} 420 280 0 1 {name=l40 lab=vssa}
T {series nMOS of the starved stage} 510 260 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 380 0 0 {name=Mn1_10 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=l41 lab=stack9}
C {lab_pin.sym} 380 380 0 0 {name=l42 lab=col}
C {lab_pin.sym} 420 410 0 1 {name=l43 lab=stack10}
C {lab_pin.sym} 420 380 0 1 {name=l44 lab=vssa}
T {series nMOS of the starved stage} 510 360 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 480 0 0 {name=Mn1_11 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l45 lab=stack10}
C {lab_pin.sym} 380 480 0 0 {name=l46 lab=col}
C {lab_pin.sym} 420 510 0 1 {name=l47 lab=stack11}
C {lab_pin.sym} 420 480 0 1 {name=l48 lab=vssa}
T {series nMOS of the starved stage} 510 460 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 580 0 0 {name=Mn1_12 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l49 lab=stack11}
C {lab_pin.sym} 380 580 0 0 {name=l50 lab=col}
C {lab_pin.sym} 420 610 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 420 580 0 1 {name=l52 lab=vssa}
T {series nMOS of the starved stage} 510 560 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1000 -640 0 0 {name=Mp2_1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -610 0 1 {name=l53 lab=pwm_up}
C {lab_pin.sym} 980 -640 0 0 {name=l54 lab=col_n}
C {lab_pin.sym} 1020 -670 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 1020 -640 0 1 {name=l56 lab=vdda}
T {minimum, small load on the high-impedance col_n} 1110 -660 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1000 -540 0 0 {name=Mp2_2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l57 lab=pwm}
C {lab_pin.sym} 980 -540 0 0 {name=l58 lab=col_n}
C {lab_pin.sym} 1020 -570 0 1 {name=l59 lab=pwm_up}
C {lab_pin.sym} 1020 -540 0 1 {name=l60 lab=vdda}
T {stacked for gain on slow col edges} 1110 -560 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1000 -420 0 0 {name=Mn2_1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l61 lab=pwm}
C {lab_pin.sym} 980 -420 0 0 {name=l62 lab=col_n}
C {lab_pin.sym} 1020 -390 0 1 {name=l63 lab=pwm_down}
C {lab_pin.sym} 1020 -420 0 1 {name=l64 lab=vssa}
T {minimum, mid-rail threshold with Mp2} 1110 -440 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1000 -320 0 0 {name=Mn2_2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 1 {name=l65 lab=pwm_down}
C {lab_pin.sym} 980 -320 0 0 {name=l66 lab=col_n}
C {lab_pin.sym} 1020 -290 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 1020 -320 0 1 {name=l68 lab=vssa}
T {stacked like Mp2} 1110 -340 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1400 -640 0 0 {name=Mpf w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=l69 lab=pwm_up}
C {lab_pin.sym} 1380 -640 0 0 {name=l70 lab=pwm}
C {lab_pin.sym} 1420 -610 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 1420 -640 0 1 {name=l72 lab=vdda}
T {feedback with Mnf makes the second stage a Schmitt
trigger: col rises at only 0.015 V/us at the darkest
level, and without it pwm's edge took 65 ns at ff_hot} 1510 -660 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1400 -420 0 0 {name=Mnf w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -450 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 1380 -420 0 0 {name=l74 lab=pwm}
C {lab_pin.sym} 1420 -390 0 1 {name=l75 lab=pwm_down}
C {lab_pin.sym} 1420 -420 0 1 {name=l76 lab=vssa}
T {minimum: 2.0 to 2.8 mV of hysteresis on col} 1510 -440 0 0 0.2 0.2 {}

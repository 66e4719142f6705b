v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column bias mirror with power-down clamps} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -670 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vssa}
C {iopin.sym} 0 -610 0 0 {name=p3 lab=ibias}
C {ipin.sym} 0 -580 0 0 {name=p4 lab=pd_n}
C {opin.sym} 0 -550 0 0 {name=p5 lab=vbp}
C {opin.sym} 0 -520 0 0 {name=p6 lab=vbn}
C {iopin.sym} 0 -490 0 0 {name=p7 lab=col}
T {LEVEL SHIFT} 260 -760 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 300 -660 0 0 {name=Mpd_up w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -690 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 280 -660 0 0 {name=l2 lab=pd_n}
C {lab_pin.sym} 320 -630 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 320 -660 0 1 {name=l4 lab=vdda}
T {weak, pd_n may sit 0.24 V under vdda} 410 -680 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 -550 0 0 {name=Mpd_dn1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 280 -550 0 0 {name=l6 lab=pd_n}
C {lab_pin.sym} 320 -520 0 1 {name=l7 lab=pd_stack}
C {lab_pin.sym} 320 -550 0 1 {name=l8 lab=vssa}
T {stack, holds vdda in power-down} 410 -570 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 -440 0 0 {name=Mpd_dn2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l9 lab=pd_stack}
C {lab_pin.sym} 280 -440 0 0 {name=l10 lab=pd_n}
C {lab_pin.sym} 320 -410 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 320 -440 0 1 {name=l12 lab=vssa}
T {stack, holds vdda in power-down} 410 -460 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 300 -330 0 0 {name=Mrun_up w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -360 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 280 -330 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 320 -300 0 1 {name=l15 lab=pd_b}
C {lab_pin.sym} 320 -330 0 1 {name=l16 lab=vdda}
T {long L, holds vdda in power-down} 410 -350 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 300 -220 0 0 {name=Mrun_dn w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -250 0 1 {name=l17 lab=pd_b}
C {lab_pin.sym} 280 -220 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 320 -190 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 320 -220 0 1 {name=l20 lab=vssa}
T {on in power-down} 410 -240 0 0 0.2 0.2 {}
T {VBP DIODE} 960 -760 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 1000 -660 0 0 {name=Mdiode1 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -690 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 980 -660 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1020 -630 0 1 {name=l23 lab=vbp}
C {lab_pin.sym} 1020 -660 0 1 {name=l24 lab=vdda}
T {M_pol unit, four in parallel as in M_pol} 1110 -680 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1000 -550 0 0 {name=Mdiode2 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -580 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 980 -550 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1020 -520 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} 1020 -550 0 1 {name=l28 lab=vdda}
C {sym/lv_pmos.sym} 1000 -440 0 0 {name=Mdiode3 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 980 -440 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1020 -410 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 1020 -440 0 1 {name=l32 lab=vdda}
C {sym/lv_pmos.sym} 1000 -330 0 0 {name=Mdiode4 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -360 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 980 -330 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1020 -300 0 1 {name=l35 lab=vbp}
C {lab_pin.sym} 1020 -330 0 1 {name=l36 lab=vdda}
T {POWER-DOWN} 1660 -760 0 0 0.3 0.3 {}
C {sym/lv_nmos.sym} 1700 -660 0 0 {name=Mref_sw1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -690 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 1680 -660 0 0 {name=l38 lab=pd_b}
C {lab_pin.sym} 1720 -630 0 1 {name=l39 lab=ref_stack}
C {lab_pin.sym} 1720 -660 0 1 {name=l40 lab=vssa}
T {nMOS, vbp is 0.6 V at ss_cold} 1810 -680 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1700 -550 0 0 {name=Mref_sw2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -580 0 1 {name=l41 lab=ref_stack}
C {lab_pin.sym} 1680 -550 0 0 {name=l42 lab=pd_b}
C {lab_pin.sym} 1720 -520 0 1 {name=l43 lab=ibias}
C {lab_pin.sym} 1720 -550 0 1 {name=l44 lab=vssa}
T {stack, holds vdda in power-down} 1810 -570 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1700 -440 0 0 {name=Mref_park w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -470 0 1 {name=l45 lab=ibias}
C {lab_pin.sym} 1680 -440 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1720 -410 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 1720 -440 0 1 {name=l48 lab=vssa}
T {carries the live 1 uA reference} 1810 -460 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1700 -330 0 0 {name=Mclamp_vbp w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -360 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 1680 -330 0 0 {name=l50 lab=pd_b}
C {lab_pin.sym} 1720 -300 0 1 {name=l51 lab=vbp}
C {lab_pin.sym} 1720 -330 0 1 {name=l52 lab=vdda}
T {leaks 0.1 nA into vbp at ff_hot} 1810 -350 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1700 -220 0 0 {name=Mclamp_vbn w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -250 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 1680 -220 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1720 -190 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 1720 -220 0 1 {name=l56 lab=vssa}
T {small, its leakage is taken from vbn} 1810 -240 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1700 -110 0 0 {name=Mclamp_col w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -140 0 1 {name=l57 lab=col}
C {lab_pin.sym} 1680 -110 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1720 -80 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 1720 -110 0 1 {name=l60 lab=vssa}
T {sinks M_pol leakage} 1810 -130 0 0 0.2 0.2 {}
T {VBN BRANCH} 2360 -760 0 0 0.3 0.3 {}
C {sym/lv_pmos.sym} 2400 -660 0 0 {name=Mbranch1 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -690 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 2380 -660 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 2420 -630 0 1 {name=l63 lab=branch1}
C {lab_pin.sym} 2420 -660 0 1 {name=l64 lab=vdda}
C {sym/lv_pmos.sym} 2400 -550 0 0 {name=Mbranch2 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -580 0 1 {name=l65 lab=branch1}
C {lab_pin.sym} 2380 -550 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 2420 -520 0 1 {name=l67 lab=vbn}
C {lab_pin.sym} 2420 -550 0 1 {name=l68 lab=vdda}
C {sym/lv_pmos.sym} 2400 -440 0 0 {name=Mbranch3 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -470 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 2380 -440 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 2420 -410 0 1 {name=l71 lab=branch2}
C {lab_pin.sym} 2420 -440 0 1 {name=l72 lab=vdda}
C {sym/lv_pmos.sym} 2400 -330 0 0 {name=Mbranch4 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -360 0 1 {name=l73 lab=branch2}
C {lab_pin.sym} 2380 -330 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 2420 -300 0 1 {name=l75 lab=vbn}
C {lab_pin.sym} 2420 -330 0 1 {name=l76 lab=vdda}
C {sym/lv_pmos.sym} 2400 -220 0 0 {name=Mbranch5 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -250 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 2380 -220 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 2420 -190 0 1 {name=l79 lab=branch3}
C {lab_pin.sym} 2420 -220 0 1 {name=l80 lab=vdda}
C {sym/lv_pmos.sym} 2400 -110 0 0 {name=Mbranch6 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -140 0 1 {name=l81 lab=branch3}
C {lab_pin.sym} 2380 -110 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 2420 -80 0 1 {name=l83 lab=vbn}
C {lab_pin.sym} 2420 -110 0 1 {name=l84 lab=vdda}
C {sym/lv_pmos.sym} 2400 0 0 0 {name=Mbranch7 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 2380 0 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 2420 30 0 1 {name=l87 lab=branch4}
C {lab_pin.sym} 2420 0 0 1 {name=l88 lab=vdda}
C {sym/lv_pmos.sym} 2400 110 0 0 {name=Mbranch8 w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 80 0 1 {name=l89 lab=branch4}
C {lab_pin.sym} 2380 110 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 2420 140 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 2420 110 0 1 {name=l92 lab=vdda}
T {four strings of two M_pol units, 0.5 uA:
320 um2 against the diode's 160} 2510 -680 0 0 0.2 0.2 {}
T {VBN DIODE} 3060 -760 0 0 0.3 0.3 {}
C {sym/lv_nmos.sym} 3100 -660 0 0 {name=Mvbn1 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -690 0 1 {name=l93 lab=vbn}
C {lab_pin.sym} 3080 -660 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 3120 -630 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 3120 -660 0 1 {name=l96 lab=vssa}
C {sym/lv_nmos.sym} 3100 -550 0 0 {name=Mvbn2 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -580 0 1 {name=l97 lab=vbn}
C {lab_pin.sym} 3080 -550 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 3120 -520 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 3120 -550 0 1 {name=l100 lab=vssa}
C {sym/lv_nmos.sym} 3100 -440 0 0 {name=Mvbn3 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -470 0 1 {name=l101 lab=vbn}
C {lab_pin.sym} 3080 -440 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 3120 -410 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 3120 -440 0 1 {name=l104 lab=vssa}
C {sym/lv_nmos.sym} 3100 -330 0 0 {name=Mvbn4 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -360 0 1 {name=l105 lab=vbn}
C {lab_pin.sym} 3080 -330 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 3120 -300 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 3120 -330 0 1 {name=l108 lab=vssa}
C {sym/lv_nmos.sym} 3100 -220 0 0 {name=Mvbn5 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -250 0 1 {name=l109 lab=vbn}
C {lab_pin.sym} 3080 -220 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 3120 -190 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 3120 -220 0 1 {name=l112 lab=vssa}
C {sym/lv_nmos.sym} 3100 -110 0 0 {name=Mvbn6 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -140 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 3080 -110 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 3120 -80 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 3120 -110 0 1 {name=l116 lab=vssa}
C {sym/lv_nmos.sym} 3100 0 0 0 {name=Mvbn7 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l117 lab=vbn}
C {lab_pin.sym} 3080 0 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 3120 30 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 3120 0 0 1 {name=l120 lab=vssa}
C {sym/lv_nmos.sym} 3100 110 0 0 {name=Mvbn8 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 80 0 1 {name=l121 lab=vbn}
C {lab_pin.sym} 3080 110 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 3120 140 0 1 {name=l123 lab=vssa}
C {lab_pin.sym} 3120 110 0 1 {name=l124 lab=vssa}
C {sym/lv_nmos.sym} 3900 -660 0 0 {name=Mvbn9 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -690 0 1 {name=l125 lab=vbn}
C {lab_pin.sym} 3880 -660 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 3920 -630 0 1 {name=l127 lab=vssa}
C {lab_pin.sym} 3920 -660 0 1 {name=l128 lab=vssa}
C {sym/lv_nmos.sym} 3900 -550 0 0 {name=Mvbn10 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -580 0 1 {name=l129 lab=vbn}
C {lab_pin.sym} 3880 -550 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 3920 -520 0 1 {name=l131 lab=vssa}
C {lab_pin.sym} 3920 -550 0 1 {name=l132 lab=vssa}
C {sym/lv_nmos.sym} 3900 -440 0 0 {name=Mvbn11 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -470 0 1 {name=l133 lab=vbn}
C {lab_pin.sym} 3880 -440 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 3920 -410 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 3920 -440 0 1 {name=l136 lab=vssa}
C {sym/lv_nmos.sym} 3900 -330 0 0 {name=Mvbn12 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -360 0 1 {name=l137 lab=vbn}
C {lab_pin.sym} 3880 -330 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 3920 -300 0 1 {name=l139 lab=vssa}
C {lab_pin.sym} 3920 -330 0 1 {name=l140 lab=vssa}
C {sym/lv_nmos.sym} 3900 -220 0 0 {name=Mvbn13 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -250 0 1 {name=l141 lab=vbn}
C {lab_pin.sym} 3880 -220 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 3920 -190 0 1 {name=l143 lab=vssa}
C {lab_pin.sym} 3920 -220 0 1 {name=l144 lab=vssa}
C {sym/lv_nmos.sym} 3900 -110 0 0 {name=Mvbn14 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -140 0 1 {name=l145 lab=vbn}
C {lab_pin.sym} 3880 -110 0 0 {name=l146 lab=vbn}
C {lab_pin.sym} 3920 -80 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 3920 -110 0 1 {name=l148 lab=vssa}
C {sym/lv_nmos.sym} 3900 0 0 0 {name=Mvbn15 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l149 lab=vbn}
C {lab_pin.sym} 3880 0 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 3920 30 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 3920 0 0 1 {name=l152 lab=vssa}
C {sym/lv_nmos.sym} 3900 110 0 0 {name=Mvbn16 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 80 0 1 {name=l153 lab=vbn}
C {lab_pin.sym} 3880 110 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 3920 140 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 3920 110 0 1 {name=l156 lab=vssa}
T {ramp sink unit, sixteen in parallel for 960 um2. At 1.5/40
the sink's three get 180 um2 on a 120 um channel} 3210 -680 0 0 0.2 0.2 {}

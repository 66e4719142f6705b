v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp generator} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -670 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vssa}
C {ipin.sym} 0 -610 0 0 {name=p3 lab=vbn}
C {ipin.sym} 0 -580 0 0 {name=p4 lab=vref_ramp}
C {ipin.sym} 0 -550 0 0 {name=p5 lab=ramp_rst}
C {ipin.sym} 0 -520 0 0 {name=p6 lab=ramp_pre}
C {iopin.sym} 0 -490 0 0 {name=p7 lab=ramp}
T {SINK} 360 -760 0 0 0.3 0.3 {}
C {sym/lv_nmos.sym} 400 -660 0 0 {name=Msink1 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -690 0 1 {name=l1 lab=ramp}
C {lab_pin.sym} 380 -660 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 420 -630 0 1 {name=l3 lab=sink1}
C {lab_pin.sym} 420 -660 0 1 {name=l4 lab=vssa}
T {Mvbn unit, three in series: a 48th of the vbn branch. Wider
rather than longer, so that the channel charges within the wake-up} 510 -680 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -550 0 0 {name=Msink2 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -580 0 1 {name=l5 lab=sink1}
C {lab_pin.sym} 380 -550 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 420 -520 0 1 {name=l7 lab=sink2}
C {lab_pin.sym} 420 -550 0 1 {name=l8 lab=vssa}
C {sym/lv_nmos.sym} 400 -440 0 0 {name=Msink3 w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l9 lab=sink2}
C {lab_pin.sym} 380 -440 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 420 -410 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 420 -440 0 1 {name=l12 lab=vssa}
T {RAMP CAPACITOR} 960 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -660 0 0 {name=Cr model=cap_cmim w=53.8u l=53.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -690 0 1 {name=l13 lab=ramp}
C {lab_pin.sym} 1000 -630 0 1 {name=l14 lab=vssa}
T {4.35 pF: 2344 V/s at tt with the sink,
the pixels and the wiring} 1030 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -520 0 0 {name=Cwire model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1000 -550 0 1 {name=l15 lab=ramp}
C {lab_pin.sym} 1000 -490 0 1 {name=l16 lab=vssa}
T {estimated ramp wiring} 1030 -530 0 0 0.2 0.2 {}
T {RESET AND PRECHARGE} 960 -260 0 0 0.3 0.3 {}
C {sym/lv_nmos.sym} 1000 -160 0 0 {name=Mrst1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l17 lab=ramp}
C {lab_pin.sym} 980 -160 0 0 {name=l18 lab=ramp_rst}
C {lab_pin.sym} 1020 -130 0 1 {name=l19 lab=rst_mid}
C {lab_pin.sym} 1020 -160 0 1 {name=l20 lab=vssa}
T {minimum, stacked: under 0.1 nA off current at ff_hot} 1110 -180 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1000 -50 0 0 {name=Mrst2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l21 lab=rst_mid}
C {lab_pin.sym} 980 -50 0 0 {name=l22 lab=ramp_rst}
C {lab_pin.sym} 1020 -20 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 1020 -50 0 1 {name=l24 lab=vssa}
T {minimum, lower half of the reset stack} 1110 -70 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1000 60 0 0 {name=Mpre_n w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=vref_ramp}
C {lab_pin.sym} 980 60 0 0 {name=l26 lab=pre_on}
C {lab_pin.sym} 1020 90 0 1 {name=l27 lab=ramp}
C {lab_pin.sym} 1020 60 0 1 {name=l28 lab=vssa}
T {precharge TG: 0.18 mV short of vref_ramp at 10 us (ss_cold)} 1110 40 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1000 170 0 0 {name=Mpre_p w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 140 0 1 {name=l29 lab=vref_ramp}
C {lab_pin.sym} 980 170 0 0 {name=l30 lab=pre_off}
C {lab_pin.sym} 1020 200 0 1 {name=l31 lab=ramp}
C {lab_pin.sym} 1020 170 0 1 {name=l32 lab=vdda}
T {twice the nMOS, both halves are weak at 0.6 V on a 1.08 V supply} 1110 150 0 0 0.2 0.2 {}
T {BREAK BEFORE MAKE} 1760 -760 0 0 0.3 0.3 {}
T {ramp_rst and ramp_pre move on one clock edge. pre_on rises only once ramp_rst
is below the NOR's trip point, which the long series pMOS hold low.} 1760 -730 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1800 -660 0 0 {name=Minv_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -690 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1780 -660 0 0 {name=l34 lab=ramp_pre}
C {lab_pin.sym} 1820 -630 0 1 {name=l35 lab=ramp_pre_n}
C {lab_pin.sym} 1820 -660 0 1 {name=l36 lab=vdda}
C {sym/lv_nmos.sym} 1800 -550 0 0 {name=Minv_n w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -580 0 1 {name=l37 lab=ramp_pre_n}
C {lab_pin.sym} 1780 -550 0 0 {name=l38 lab=ramp_pre}
C {lab_pin.sym} 1820 -520 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 1820 -550 0 1 {name=l40 lab=vssa}
T {minimum inverter} 1910 -570 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1800 -440 0 0 {name=Mnor_p1 w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1780 -440 0 0 {name=l42 lab=ramp_pre_n}
C {lab_pin.sym} 1820 -410 0 1 {name=l43 lab=nor_mid}
C {lab_pin.sym} 1820 -440 0 1 {name=l44 lab=vdda}
C {sym/lv_pmos.sym} 1800 -330 0 0 {name=Mnor_p2 w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -360 0 1 {name=l45 lab=nor_mid}
C {lab_pin.sym} 1780 -330 0 0 {name=l46 lab=ramp_rst}
C {lab_pin.sym} 1820 -300 0 1 {name=l47 lab=pre_on}
C {lab_pin.sym} 1820 -330 0 1 {name=l48 lab=vdda}
T {long L, pulls the trip point low} 1910 -350 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1800 -220 0 0 {name=Mnor_n1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -250 0 1 {name=l49 lab=pre_on}
C {lab_pin.sym} 1780 -220 0 0 {name=l50 lab=ramp_pre_n}
C {lab_pin.sym} 1820 -190 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 1820 -220 0 1 {name=l52 lab=vssa}
C {sym/lv_nmos.sym} 1800 -110 0 0 {name=Mnor_n2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -140 0 1 {name=l53 lab=pre_on}
C {lab_pin.sym} 1780 -110 0 0 {name=l54 lab=ramp_rst}
C {lab_pin.sym} 1820 -80 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 1820 -110 0 1 {name=l56 lab=vssa}
C {sym/lv_pmos.sym} 1800 0 0 0 {name=Mon_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=pre_on}
C {lab_pin.sym} 1820 30 0 1 {name=l59 lab=pre_off}
C {lab_pin.sym} 1820 0 0 1 {name=l60 lab=vdda}
C {sym/lv_nmos.sym} 1800 110 0 0 {name=Mon_n w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 80 0 1 {name=l61 lab=pre_off}
C {lab_pin.sym} 1780 110 0 0 {name=l62 lab=pre_on}
C {lab_pin.sym} 1820 140 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 1820 110 0 1 {name=l64 lab=vssa}
T {minimum inverter for the pMOS gate} 1910 90 0 0 0.2 0.2 {}

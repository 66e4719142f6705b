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
C {sym/lv_nmos.sym} 400 -600 0 0 {name=Msink w=5.56u l=35u ng=1 m=1 as=1.89p ad=1.89p ps=11.8u pd=11.8u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l1 lab=ramp}
C {lab_pin.sym} 380 -600 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 420 -570 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 420 -600 0 1 {name=l4 lab=vssa}
T {slope sink, a single device: W/L gives s = 2344 V/s at tt,
195 um2 for weak-inversion matching} 510 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=Cr model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l5 lab=ramp}
C {lab_pin.sym} 400 -390 0 1 {name=l6 lab=vssa}
T {4.06 pF, idle-pixel load about 2 % of it} 430 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -280 0 0 {name=Cwire model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 -310 0 1 {name=l7 lab=ramp}
C {lab_pin.sym} 400 -250 0 1 {name=l8 lab=vssa}
T {estimated ramp wiring} 430 -290 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1000 -600 0 0 {name=Mrst1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l9 lab=ramp}
C {lab_pin.sym} 980 -600 0 0 {name=l10 lab=ramp_rst}
C {lab_pin.sym} 1020 -570 0 1 {name=l11 lab=rst_mid}
C {lab_pin.sym} 1020 -600 0 1 {name=l12 lab=vssa}
T {minimum, stacked: under 0.1 nA off current at ff_hot} 1110 -620 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1000 -480 0 0 {name=Mrst2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l13 lab=rst_mid}
C {lab_pin.sym} 980 -480 0 0 {name=l14 lab=ramp_rst}
C {lab_pin.sym} 1020 -450 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1020 -480 0 1 {name=l16 lab=vssa}
T {minimum, lower half of the reset stack} 1110 -500 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1000 -320 0 0 {name=Mpre_n w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 1 {name=l17 lab=vref_ramp}
C {lab_pin.sym} 980 -320 0 0 {name=l18 lab=ramp_pre}
C {lab_pin.sym} 1020 -290 0 1 {name=l19 lab=ramp}
C {lab_pin.sym} 1020 -320 0 1 {name=l20 lab=vssa}
T {precharge TG: 0.12 mV short of vref_ramp at 10 us (ss_cold),
0.2 mV injection} 1110 -340 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1000 -200 0 0 {name=Mpre_p w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l21 lab=ramp}
C {lab_pin.sym} 980 -200 0 0 {name=l22 lab=ramp_pre_n}
C {lab_pin.sym} 1020 -230 0 1 {name=l23 lab=vref_ramp}
C {lab_pin.sym} 1020 -200 0 1 {name=l24 lab=vdda}
T {twice the nMOS, both halves are weak
at 0.6 V on a 1.08 V supply} 1110 -220 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1700 -600 0 0 {name=Minv_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -570 0 1 {name=l25 lab=ramp_pre_n}
C {lab_pin.sym} 1680 -600 0 0 {name=l26 lab=ramp_pre}
C {lab_pin.sym} 1720 -630 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1720 -600 0 1 {name=l28 lab=vdda}
T {minimum inverter, drives only the TG gate} 1810 -620 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1700 -480 0 0 {name=Minv_n w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -510 0 1 {name=l29 lab=ramp_pre_n}
C {lab_pin.sym} 1680 -480 0 0 {name=l30 lab=ramp_pre}
C {lab_pin.sym} 1720 -450 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1720 -480 0 1 {name=l32 lab=vssa}
T {minimum: the only vdda leak in power-down} 1810 -500 0 0 0.2 0.2 {}

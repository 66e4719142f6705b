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
T {slope sink, one device: W/L sets s = 2344 V/s;
195 um2 for weak-inversion matching} 510 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=Cr model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l5 lab=ramp}
C {lab_pin.sym} 400 -390 0 1 {name=l6 lab=vssa}
T {4.06 pF, keeps the idle-pixel load under 2.5 %} 430 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -280 0 0 {name=Cwire model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 -310 0 1 {name=l7 lab=ramp}
C {lab_pin.sym} 400 -250 0 1 {name=l8 lab=vssa}
T {estimated ramp wiring} 430 -290 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 900 -600 0 0 {name=Mrst1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l9 lab=ramp}
C {lab_pin.sym} 880 -600 0 0 {name=l10 lab=ramp_rst}
C {lab_pin.sym} 920 -570 0 1 {name=l11 lab=rst_mid}
C {lab_pin.sym} 920 -600 0 1 {name=l12 lab=vssa}
T {minimum, stacked: ramp leakage 80 pA at ff_hot} 1010 -620 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 900 -480 0 0 {name=Mrst2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -510 0 1 {name=l13 lab=rst_mid}
C {lab_pin.sym} 880 -480 0 0 {name=l14 lab=ramp_rst}
C {lab_pin.sym} 920 -450 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 920 -480 0 1 {name=l16 lab=vssa}
T {minimum, lower half of the reset stack} 1010 -500 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 900 -320 0 0 {name=Mpre_n w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l17 lab=vref_ramp}
C {lab_pin.sym} 880 -320 0 0 {name=l18 lab=ramp_pre}
C {lab_pin.sym} 920 -290 0 1 {name=l19 lab=ramp}
C {lab_pin.sym} 920 -320 0 1 {name=l20 lab=vssa}
T {precharge TG: settles in 0.5 us at ss_cold,
small for little injection} 1010 -340 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 900 -200 0 0 {name=Mpre_p w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l21 lab=ramp}
C {lab_pin.sym} 880 -200 0 0 {name=l22 lab=ramp_pre_n}
C {lab_pin.sym} 920 -230 0 1 {name=l23 lab=vref_ramp}
C {lab_pin.sym} 920 -200 0 1 {name=l24 lab=vdda}
T {TG pMOS, about twice the nMOS,
both weak at 0.6 V on 1.08 V} 1010 -220 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1400 -600 0 0 {name=Minv_p w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l25 lab=ramp_pre_n}
C {lab_pin.sym} 1380 -600 0 0 {name=l26 lab=ramp_pre}
C {lab_pin.sym} 1420 -630 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1420 -600 0 1 {name=l28 lab=vdda}
T {minimum inverter, drives only the TG gate} 1510 -620 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 1400 -480 0 0 {name=Minv_n w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l29 lab=ramp_pre_n}
C {lab_pin.sym} 1380 -480 0 0 {name=l30 lab=ramp_pre}
C {lab_pin.sym} 1420 -450 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1420 -480 0 1 {name=l32 lab=vssa}
T {minimum: the only vdda leak in power-down} 1510 -500 0 0 0.2 0.2 {}

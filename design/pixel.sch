v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PWM pixel with auto-zeroed comparator} 0 -620 0 0 0.4 0.4 {}
T {The photodiode is the n+ / p-sub junction that forms the source of Mrst1 (as, ps),
the usual 3T layout. The kit's dantenna model carries a soft-breakdown current of
40 to 90 pA at any reverse bias, larger than the darkest photocurrent, so it is not used.} 0 -580 0 0 0.25 0.25 {}
C {iopin.sym} 0 -460 0 0 {name=p1 lab=col}
C {iopin.sym} 0 -430 0 0 {name=p2 lab=ramp}
C {ipin.sym} 0 -400 0 0 {name=p3 lab=rst}
C {ipin.sym} 0 -370 0 0 {name=p4 lab=sel}
C {iopin.sym} 0 -340 0 0 {name=p5 lab=sn}
C {iopin.sym} 0 -310 0 0 {name=p6 lab=vssa}
C {iopin.sym} 0 -280 0 0 {name=p7 lab=vdda}
C {sym/lv_nmos.sym} 400 -420 0 0 {name=Msel w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -450 0 1 {name=l1 lab=col}
C {lab_pin.sym} 380 -420 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 420 -390 0 1 {name=l3 lab=drain}
C {lab_pin.sym} 420 -420 0 1 {name=l4 lab=vssa}
T {row switch, 35 mV at 1 uA at ss_cold,
where its source sits at V_T} 450 -440 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 400 -240 0 0 {name=Mcmp w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l5 lab=drain}
C {lab_pin.sym} 380 -240 0 0 {name=l6 lab=sn}
C {lab_pin.sym} 420 -210 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 420 -240 0 1 {name=l8 lab=vssa}
T {weak inversion, gm 19 uS at 1 uA (tt); W trades
SN gate current at ff_hot against headroom at ss_cold} 450 -260 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 700 -420 0 0 {name=Mrst2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l9 lab=drain}
C {lab_pin.sym} 680 -420 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 720 -390 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 720 -420 0 1 {name=l12 lab=vssa}
T {minimum: reset switch, drain side} 750 -440 0 0 0.2 0.2 {}
C {sym/lv_nmos.sym} 700 -240 0 0 {name=Mrst1 w=0.15u l=0.13u ng=1 m=1 as=11.2p ad=0.051p ps=13.4u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -210 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 680 -240 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 720 -270 0 1 {name=l15 lab=mid}
C {lab_pin.sym} 720 -240 0 1 {name=l16 lab=vssa}
T {minimum for 4.7 mV injection;
source is the 11.2 um2 photodiode, 12 fF at V_T} 750 -260 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1000 -420 0 0 {name=Mhold w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 980 -420 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1020 -450 0 1 {name=l19 lab=sel}
C {lab_pin.sym} 1020 -420 0 1 {name=l20 lab=vdda}
T {minimum: holds mid at sel during the count,
so Mrst1 sits at Vgs = -V_SN and SN leaks no subthreshold current;
its well is the idle clamp's, on vdda} 1050 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=Cramp model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l21 lab=ramp}
C {lab_pin.sym} 400 -70 0 1 {name=l22 lab=sn}
T {10 fF, k = 10 / 23} 430 -110 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1300 -240 0 0 {name=Mclamp w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l23 lab=idle}
C {lab_pin.sym} 1280 -240 0 0 {name=l24 lab=sel}
C {lab_pin.sym} 1320 -210 0 1 {name=l25 lab=sn}
C {lab_pin.sym} 1320 -240 0 1 {name=l26 lab=vdda}
T {idle clamp, minimum: ties SN to vdda while sel is low, so an idle
SN never floats; in the count idle is at vssa and the gate at sel sits
above SN, so it is off with Vgs reversed and leaks no subthreshold current} 1350 -260 0 0 0.2 0.2 {}
C {sym/lv_pmos.sym} 1300 -420 0 0 {name=Midle_p w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -450 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 1280 -420 0 0 {name=l28 lab=sel}
C {lab_pin.sym} 1320 -390 0 1 {name=l29 lab=idle}
C {lab_pin.sym} 1320 -420 0 1 {name=l30 lab=vdda}
C {sym/lv_nmos.sym} 1300 -100 0 0 {name=Midle_n1 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l31 lab=idle}
C {lab_pin.sym} 1280 -100 0 0 {name=l32 lab=sel}
C {lab_pin.sym} 1320 -70 0 1 {name=l33 lab=idle_s}
C {lab_pin.sym} 1320 -100 0 1 {name=l34 lab=vssa}
C {sym/lv_nmos.sym} 1300 20 0 0 {name=Midle_n2 w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -10 0 1 {name=l35 lab=idle_s}
C {lab_pin.sym} 1280 20 0 0 {name=l36 lab=sel}
C {lab_pin.sym} 1320 50 0 1 {name=l37 lab=vssa}
C {lab_pin.sym} 1320 20 0 1 {name=l38 lab=vssa}
T {inverter on vdda, idle = not sel, minimum devices; the nMOS pair
wins over the pMOS weakly on when vddd is below vdda, and is stacked
because it holds vdda off in every idle row and in power-down:
0.09 nA at ff_hot against 0.29 nA for one device (a longer one leaks more)} 1350 -440 0 0 0.2 0.2 {}

.subckt pix_array vdda vssa vbp col ramp
+ rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
X0 xpix6_drain sel6 col vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
X1 vssa sn6 xpix6_drain vssa sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
X2 xpix6_mid rst6 xpix6_drain vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X3 sn6 rst6 xpix6_mid vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=11.2p ad=0.051p ps=13.4u pd=0.98u
X4 sel6 rst6 xpix6_mid sel6 sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X5 ramp sn6 cap_cmim w=2.53u l=2.53u
X6 xpix7_drain sel7 col vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
X7 vssa sn7 xpix7_drain vssa sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
X8 xpix7_mid rst7 xpix7_drain vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X9 sn7 rst7 xpix7_mid vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=11.2p ad=0.051p ps=13.4u pd=0.98u
X10 sel7 rst7 xpix7_mid sel7 sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
X11 ramp sn7 cap_cmim w=2.53u l=2.53u
X12 col vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
C0 sn7 vssa 1.21f
C1 xpix7_mid sn7 0.08f
C2 col vssa 38.4f
.ends

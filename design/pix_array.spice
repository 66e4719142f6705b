.subckt pix_array vdda vssa vbp col ramp
+ rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0

* PIXELS
Xpix0 col ramp rst0 sel0 sn0 vssa vdda pixel
Xpix1 col ramp rst1 sel1 sn1 vssa vdda pixel
Xpix2 col ramp rst2 sel2 sn2 vssa vdda pixel
Xpix3 col ramp rst3 sel3 sn3 vssa vdda pixel
Xpix4 col ramp rst4 sel4 sn4 vssa vdda pixel
Xpix5 col ramp rst5 sel5 sn5 vssa vdda pixel
Xpix6 col ramp rst6 sel6 sn6 vssa vdda pixel
Xpix7 col ramp rst7 sel7 sn7 vssa vdda pixel
Xpix8 col ramp rst8 sel8 sn8 vssa vdda pixel
Xpix9 col ramp rst9 sel9 sn9 vssa vdda pixel
Xpix10 col ramp rst10 sel10 sn10 vssa vdda pixel
Xpix11 col ramp rst11 sel11 sn11 vssa vdda pixel
Xpix12 col ramp rst12 sel12 sn12 vssa vdda pixel
Xpix13 col ramp rst13 sel13 sn13 vssa vdda pixel
Xpix14 col ramp rst14 sel14 sn14 vssa vdda pixel
Xpix15 col ramp rst15 sel15 sn15 vssa vdda pixel

* END DUMMIES
* C_ramp of each dummy pixel, its lower plate on vssa
XCdummy0 ramp vssa cap_cmim w=2.53u l=2.53u m=1
XCdummy1 ramp vssa cap_cmim w=2.53u l=2.53u m=1

* COLUMN SOURCE
* four units of the mirror pMOS, the vbp diode's own size
XMpol1 col vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpol2 col vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpol3 col vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMpol4 col vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends pix_array

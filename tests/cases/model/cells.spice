* The cells of bench model
* pix_array, extracted by Magic
.subckt pix_array vdda vssa vbp col ramp rst15 rst14 rst13 rst12 rst11 rst10 rst9 rst8 rst7 rst6 rst5 rst4 rst3 rst2 rst1 rst0 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
X0 xpix15_mid rst15 xpix15_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X1 vssa vssa vssa vssa sg13_lv_nmos ad=0.68p pd=4.68u as=21.8683p ps=0.23952m w=2u l=0.13u pre_layout=0
X2 xpix15_drain sn15 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 xpix12_mid rst12 sel12 sel12 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X4 xpix15_drain sel15 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 xpix5_mid rst5 xpix5_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X6 xpix5_drain sn5 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X7 xpix9_mid rst9 sel9 sel9 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X8 xpix1_mid rst1 sel1 sel1 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X9 xpix5_drain sel5 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X10 ramp sn2 cap_cmim l=2.53u w=2.53u
X11 ramp sn4 cap_cmim l=2.53u w=2.53u
X12 xpix1_drain sel1 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X13 xpix3_drain sn3 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X14 sn7 rst7 xpix7_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X15 vssa vssa vssa vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X16 ramp sn1 cap_cmim l=2.53u w=2.53u
X17 vdda vbp col vdda sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=8u pre_layout=0
X18 ramp vssa cap_cmim l=2.53u w=2.53u
X19 sn3 rst3 xpix3_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X20 xpix6_mid rst6 xpix6_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X21 vssa vssa vssa vssa sg13_lv_pmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X22 vssa vssa vssa vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X23 vssa vssa vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.13u pre_layout=0
X24 xpix13_mid rst13 sel13 sel13 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X25 ramp sn13 cap_cmim l=2.53u w=2.53u
X26 vssa vssa vssa vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u pre_layout=0
X27 xpix2_drain sel2 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X28 xpix6_drain sn6 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X29 xpix10_mid rst10 sel10 sel10 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X30 xpix2_mid rst2 sel2 sel2 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X31 xpix6_drain sel6 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X32 ramp sn10 cap_cmim l=2.53u w=2.53u
X33 sn4 rst4 xpix4_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X34 xpix4_drain sn4 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X35 sn8 rst8 xpix8_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X36 xpix14_mid rst14 sel14 sel14 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X37 ramp sn7 cap_cmim l=2.53u w=2.53u
X38 ramp sn9 cap_cmim l=2.53u w=2.53u
X39 xpix7_mid rst7 xpix7_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X40 xpix11_mid rst11 sel11 sel11 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X41 xpix7_drain sn7 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X42 ramp sn6 cap_cmim l=2.53u w=2.53u
X43 xpix7_drain sel7 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X44 xpix0_mid rst0 xpix0_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X45 xpix3_drain sel3 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X46 sn12 rst12 xpix12_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X47 sn9 rst9 xpix9_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X48 xpix3_mid rst3 sel3 sel3 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X49 xpix15_mid rst15 sel15 sel15 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X50 xpix11_drain sn11 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X51 xpix1_mid rst1 xpix1_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X52 xpix4_drain sel4 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X53 xpix8_mid rst8 xpix8_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X54 xpix8_drain sn8 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X55 xpix5_mid rst5 sel5 sel5 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X56 xpix11_drain sel11 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X57 xpix8_drain sel8 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X58 xpix4_mid rst4 sel4 sel4 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X59 sn13 rst13 xpix13_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X60 vssa vssa vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.13u pre_layout=0
X61 sn10 rst10 xpix10_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X62 vdda vbp col vdda sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=8u pre_layout=0
X63 vssa vssa vssa vssa sg13_lv_pmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X64 xpix12_mid rst12 xpix12_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X65 xpix12_drain sn12 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X66 ramp sn3 cap_cmim l=2.53u w=2.53u
X67 xpix9_mid rst9 xpix9_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X68 xpix6_mid rst6 sel6 sel6 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X69 xpix12_drain sel12 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X70 xpix9_drain sel9 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X71 ramp sn0 cap_cmim l=2.53u w=2.53u
X72 sn14 rst14 xpix14_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X73 xpix2_mid rst2 xpix2_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X74 xpix9_drain sn9 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X75 ramp sn15 cap_cmim l=2.53u w=2.53u
X76 ramp vssa cap_cmim l=2.53u w=2.53u
X77 xpix0_drain sn0 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X78 sn11 rst11 xpix11_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X79 ramp sn14 cap_cmim l=2.53u w=2.53u
X80 ramp sn12 cap_cmim l=2.53u w=2.53u
X81 vdda vbp col vdda sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=8u pre_layout=0
X82 sn0 rst0 xpix0_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X83 ramp sn11 cap_cmim l=2.53u w=2.53u
X84 xpix13_mid rst13 xpix13_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X85 xpix13_drain sn13 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X86 vdda vbp col vdda sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=8u pre_layout=0
X87 xpix10_mid rst10 xpix10_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X88 xpix13_drain sel13 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X89 xpix7_mid rst7 sel7 sel7 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X90 xpix10_drain sn10 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X91 xpix10_drain sel10 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X92 xpix3_mid rst3 xpix3_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X93 sn15 rst15 xpix15_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X94 ramp sn8 cap_cmim l=2.53u w=2.53u
X95 sn1 rst1 xpix1_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X96 xpix1_drain sn1 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X97 xpix14_mid rst14 xpix14_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X98 ramp sn5 cap_cmim l=2.53u w=2.53u
X99 sn5 rst5 xpix5_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X100 xpix14_drain sel14 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X101 xpix11_mid rst11 xpix11_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X102 xpix14_drain sn14 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X103 xpix4_mid rst4 xpix4_drain vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X104 vssa vssa vssa vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X105 xpix0_drain sel0 col vssa sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X106 xpix8_mid rst8 sel8 sel8 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X107 xpix2_drain sn2 vssa vssa sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X108 sn6 rst6 xpix6_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X109 xpix0_mid rst0 sel0 sel0 sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X110 vssa vssa vssa vssa sg13_lv_nmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X111 sn2 rst2 xpix2_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 col ramp 2.47e-16
Cw1 col rst0 3.983e-17
Cw2 col rst1 4.333e-17
Cw3 col rst10 4.333e-17
Cw4 col rst11 4.333e-17
Cw5 col rst12 4.333e-17
Cw6 col rst13 4.333e-17
Cw7 col rst14 4.333e-17
Cw8 col rst15 4.333e-17
Cw9 col rst2 4.333e-17
Cw10 col rst3 4.333e-17
Cw11 col rst4 4.333e-17
Cw12 col rst5 4.333e-17
Cw13 col rst6 4.333e-17
Cw14 col rst7 4.333e-17
Cw15 col rst8 4.333e-17
Cw16 col rst9 4.333e-17
Cw17 col sel0 2.4141e-16
Cw18 col sel1 2.5819e-16
Cw19 col sel10 2.5819e-16
Cw20 col sel11 2.5819e-16
Cw21 col sel12 2.5819e-16
Cw22 col sel13 2.5819e-16
Cw23 col sel14 2.5819e-16
Cw24 col sel15 2.5585e-16
Cw25 col sel2 2.5819e-16
Cw26 col sel3 2.5819e-16
Cw27 col sel4 2.5819e-16
Cw28 col sel5 2.5819e-16
Cw29 col sel6 2.5819e-16
Cw30 col sel7 2.5819e-16
Cw31 col sel8 2.5819e-16
Cw32 col sel9 2.5819e-16
Cw33 col sn0 1.202e-17
Cw34 col sn1 1.202e-17
Cw35 col sn10 1.202e-17
Cw36 col sn11 1.202e-17
Cw37 col sn12 1.202e-17
Cw38 col sn13 1.202e-17
Cw39 col sn14 1.202e-17
Cw40 col sn15 1.182e-17
Cw41 col sn2 1.202e-17
Cw42 col sn3 1.202e-17
Cw43 col sn4 1.202e-17
Cw44 col sn5 1.202e-17
Cw45 col sn6 1.202e-17
Cw46 col sn7 1.202e-17
Cw47 col sn8 1.202e-17
Cw48 col sn9 1.202e-17
Cw49 col vbp 1.50852e-15
Cw50 col vdda 2.7123e-16
Cw51 col vssa 3.52527e-14
Cw52 col xpix0_drain 2.8471e-16
Cw53 col xpix10_drain 2.8471e-16
Cw54 col xpix11_drain 2.8471e-16
Cw55 col xpix12_drain 2.8471e-16
Cw56 col xpix13_drain 2.8471e-16
Cw57 col xpix14_drain 2.8471e-16
Cw58 col xpix15_drain 2.8471e-16
Cw59 col xpix1_drain 2.8471e-16
Cw60 col xpix2_drain 2.8471e-16
Cw61 col xpix3_drain 2.8471e-16
Cw62 col xpix4_drain 2.8471e-16
Cw63 col xpix5_drain 2.8471e-16
Cw64 col xpix6_drain 2.8471e-16
Cw65 col xpix7_drain 2.8471e-16
Cw66 col xpix8_drain 2.8471e-16
Cw67 col xpix9_drain 2.8471e-16
Cw68 ramp rst0 2.528e-17
Cw69 ramp rst1 2.553e-17
Cw70 ramp rst10 2.553e-17
Cw71 ramp rst11 2.553e-17
Cw72 ramp rst12 2.553e-17
Cw73 ramp rst13 2.553e-17
Cw74 ramp rst14 2.553e-17
Cw75 ramp rst15 2.553e-17
Cw76 ramp rst2 2.553e-17
Cw77 ramp rst3 2.553e-17
Cw78 ramp rst4 2.553e-17
Cw79 ramp rst5 2.553e-17
Cw80 ramp rst6 2.553e-17
Cw81 ramp rst7 2.553e-17
Cw82 ramp rst8 2.553e-17
Cw83 ramp rst9 2.553e-17
Cw84 ramp sel0 1.62e-17
Cw85 ramp sel1 1.62e-17
Cw86 ramp sel10 1.62e-17
Cw87 ramp sel11 1.62e-17
Cw88 ramp sel12 1.62e-17
Cw89 ramp sel13 1.62e-17
Cw90 ramp sel14 1.62e-17
Cw91 ramp sel15 1.62e-17
Cw92 ramp sel2 1.62e-17
Cw93 ramp sel3 1.62e-17
Cw94 ramp sel4 1.62e-17
Cw95 ramp sel5 1.62e-17
Cw96 ramp sel6 1.62e-17
Cw97 ramp sel7 1.62e-17
Cw98 ramp sel8 1.62e-17
Cw99 ramp sel9 1.62e-17
Cw100 ramp sn0 4.2822e-16
Cw101 ramp sn1 4.2822e-16
Cw102 ramp sn10 4.2822e-16
Cw103 ramp sn11 4.2822e-16
Cw104 ramp sn12 4.2822e-16
Cw105 ramp sn13 4.2822e-16
Cw106 ramp sn14 4.2822e-16
Cw107 ramp sn15 4.2822e-16
Cw108 ramp sn2 4.2822e-16
Cw109 ramp sn3 4.2822e-16
Cw110 ramp sn4 4.2822e-16
Cw111 ramp sn5 4.2822e-16
Cw112 ramp sn6 4.2822e-16
Cw113 ramp sn7 4.2822e-16
Cw114 ramp sn8 4.2822e-16
Cw115 ramp sn9 4.2822e-16
Cw116 ramp vbp 9.73e-18
Cw117 ramp vssa 1.26243e-14
Cw118 ramp xpix0_drain 9.84e-18
Cw119 ramp xpix0_mid 1.195e-17
Cw120 ramp xpix10_drain 9.84e-18
Cw121 ramp xpix10_mid 1.195e-17
Cw122 ramp xpix11_drain 9.84e-18
Cw123 ramp xpix11_mid 1.195e-17
Cw124 ramp xpix12_drain 9.84e-18
Cw125 ramp xpix12_mid 1.195e-17
Cw126 ramp xpix13_drain 9.84e-18
Cw127 ramp xpix13_mid 1.195e-17
Cw128 ramp xpix14_drain 9.84e-18
Cw129 ramp xpix14_mid 1.195e-17
Cw130 ramp xpix15_drain 9.84e-18
Cw131 ramp xpix15_mid 1.195e-17
Cw132 ramp xpix1_drain 9.84e-18
Cw133 ramp xpix1_mid 1.195e-17
Cw134 ramp xpix2_drain 9.84e-18
Cw135 ramp xpix2_mid 1.195e-17
Cw136 ramp xpix3_drain 9.84e-18
Cw137 ramp xpix3_mid 1.195e-17
Cw138 ramp xpix4_drain 9.84e-18
Cw139 ramp xpix4_mid 1.195e-17
Cw140 ramp xpix5_drain 9.84e-18
Cw141 ramp xpix5_mid 1.195e-17
Cw142 ramp xpix6_drain 9.84e-18
Cw143 ramp xpix6_mid 1.195e-17
Cw144 ramp xpix7_drain 9.84e-18
Cw145 ramp xpix7_mid 1.195e-17
Cw146 ramp xpix8_drain 9.84e-18
Cw147 ramp xpix8_mid 1.195e-17
Cw148 ramp xpix9_drain 9.84e-18
Cw149 ramp xpix9_mid 1.195e-17
Cw150 rst0 rst1 7.03e-18
Cw151 rst0 sel0 3.6094e-16
Cw152 rst0 sel1 1.16e-18
Cw153 rst0 sn0 2.002e-17
Cw154 rst0 vssa 8.3748e-16
Cw155 rst0 xpix0_drain 1.9174e-16
Cw156 rst0 xpix0_mid 7.794e-17
Cw157 rst1 rst2 7.03e-18
Cw158 rst1 sel0 1.18e-18
Cw159 rst1 sel1 3.6094e-16
Cw160 rst1 sel2 1.16e-18
Cw161 rst1 sn0 4.62e-18
Cw162 rst1 sn1 2.002e-17
Cw163 rst1 vssa 8.1625e-16
Cw164 rst1 xpix0_drain 4.92e-18
Cw165 rst1 xpix1_drain 1.9174e-16
Cw166 rst1 xpix1_mid 7.794e-17
Cw167 rst10 rst11 7.03e-18
Cw168 rst10 rst9 7.03e-18
Cw169 rst10 sel10 3.6094e-16
Cw170 rst10 sel11 1.16e-18
Cw171 rst10 sel9 1.18e-18
Cw172 rst10 sn10 2.002e-17
Cw173 rst10 sn9 4.62e-18
Cw174 rst10 vssa 8.1625e-16
Cw175 rst10 xpix10_drain 1.9174e-16
Cw176 rst10 xpix10_mid 7.794e-17
Cw177 rst10 xpix9_drain 4.92e-18
Cw178 rst11 rst12 7.03e-18
Cw179 rst11 sel10 1.18e-18
Cw180 rst11 sel11 3.6094e-16
Cw181 rst11 sel12 1.16e-18
Cw182 rst11 sn10 4.62e-18
Cw183 rst11 sn11 2.002e-17
Cw184 rst11 vssa 8.1625e-16
Cw185 rst11 xpix10_drain 4.92e-18
Cw186 rst11 xpix11_drain 1.9174e-16
Cw187 rst11 xpix11_mid 7.794e-17
Cw188 rst12 rst13 7.03e-18
Cw189 rst12 sel11 1.18e-18
Cw190 rst12 sel12 3.6094e-16
Cw191 rst12 sel13 1.16e-18
Cw192 rst12 sn11 4.62e-18
Cw193 rst12 sn12 2.002e-17
Cw194 rst12 vssa 8.1625e-16
Cw195 rst12 xpix11_drain 4.92e-18
Cw196 rst12 xpix12_drain 1.9174e-16
Cw197 rst12 xpix12_mid 7.794e-17
Cw198 rst13 rst14 7.03e-18
Cw199 rst13 sel12 1.18e-18
Cw200 rst13 sel13 3.6094e-16
Cw201 rst13 sel14 1.16e-18
Cw202 rst13 sn12 4.62e-18
Cw203 rst13 sn13 2.002e-17
Cw204 rst13 vssa 8.1625e-16
Cw205 rst13 xpix12_drain 4.92e-18
Cw206 rst13 xpix13_drain 1.9174e-16
Cw207 rst13 xpix13_mid 7.794e-17
Cw208 rst14 rst15 7.03e-18
Cw209 rst14 sel13 1.18e-18
Cw210 rst14 sel14 3.6094e-16
Cw211 rst14 sel15 1.16e-18
Cw212 rst14 sn13 4.62e-18
Cw213 rst14 sn14 2.002e-17
Cw214 rst14 vssa 8.1625e-16
Cw215 rst14 xpix13_drain 4.92e-18
Cw216 rst14 xpix14_drain 1.9174e-16
Cw217 rst14 xpix14_mid 7.794e-17
Cw218 rst15 sel14 1.18e-18
Cw219 rst15 sel15 3.6094e-16
Cw220 rst15 sn14 4.62e-18
Cw221 rst15 sn15 2.002e-17
Cw222 rst15 vssa 8.2467e-16
Cw223 rst15 xpix14_drain 4.92e-18
Cw224 rst15 xpix15_drain 1.9174e-16
Cw225 rst15 xpix15_mid 7.794e-17
Cw226 rst2 rst3 7.03e-18
Cw227 rst2 sel1 1.18e-18
Cw228 rst2 sel2 3.6094e-16
Cw229 rst2 sel3 1.16e-18
Cw230 rst2 sn1 4.62e-18
Cw231 rst2 sn2 2.002e-17
Cw232 rst2 vssa 8.1625e-16
Cw233 rst2 xpix1_drain 4.92e-18
Cw234 rst2 xpix2_drain 1.9174e-16
Cw235 rst2 xpix2_mid 7.794e-17
Cw236 rst3 rst4 7.03e-18
Cw237 rst3 sel2 1.18e-18
Cw238 rst3 sel3 3.6094e-16
Cw239 rst3 sel4 1.16e-18
Cw240 rst3 sn2 4.62e-18
Cw241 rst3 sn3 2.002e-17
Cw242 rst3 vssa 8.1625e-16
Cw243 rst3 xpix2_drain 4.92e-18
Cw244 rst3 xpix3_drain 1.9174e-16
Cw245 rst3 xpix3_mid 7.794e-17
Cw246 rst4 rst5 7.03e-18
Cw247 rst4 sel3 1.18e-18
Cw248 rst4 sel4 3.6094e-16
Cw249 rst4 sel5 1.16e-18
Cw250 rst4 sn3 4.62e-18
Cw251 rst4 sn4 2.002e-17
Cw252 rst4 vssa 8.1625e-16
Cw253 rst4 xpix3_drain 4.92e-18
Cw254 rst4 xpix4_drain 1.9174e-16
Cw255 rst4 xpix4_mid 7.794e-17
Cw256 rst5 rst6 7.03e-18
Cw257 rst5 sel4 1.18e-18
Cw258 rst5 sel5 3.6094e-16
Cw259 rst5 sel6 1.16e-18
Cw260 rst5 sn4 4.62e-18
Cw261 rst5 sn5 2.002e-17
Cw262 rst5 vssa 8.1625e-16
Cw263 rst5 xpix4_drain 4.92e-18
Cw264 rst5 xpix5_drain 1.9174e-16
Cw265 rst5 xpix5_mid 7.794e-17
Cw266 rst6 rst7 7.03e-18
Cw267 rst6 sel5 1.18e-18
Cw268 rst6 sel6 3.6094e-16
Cw269 rst6 sel7 1.16e-18
Cw270 rst6 sn5 4.62e-18
Cw271 rst6 sn6 2.002e-17
Cw272 rst6 vssa 8.1625e-16
Cw273 rst6 xpix5_drain 4.92e-18
Cw274 rst6 xpix6_drain 1.9174e-16
Cw275 rst6 xpix6_mid 7.794e-17
Cw276 rst7 rst8 7.03e-18
Cw277 rst7 sel6 1.18e-18
Cw278 rst7 sel7 3.6094e-16
Cw279 rst7 sel8 1.16e-18
Cw280 rst7 sn6 4.62e-18
Cw281 rst7 sn7 2.002e-17
Cw282 rst7 vssa 8.1625e-16
Cw283 rst7 xpix6_drain 4.92e-18
Cw284 rst7 xpix7_drain 1.9174e-16
Cw285 rst7 xpix7_mid 7.794e-17
Cw286 rst8 rst9 7.03e-18
Cw287 rst8 sel7 1.18e-18
Cw288 rst8 sel8 3.6094e-16
Cw289 rst8 sel9 1.16e-18
Cw290 rst8 sn7 4.62e-18
Cw291 rst8 sn8 2.002e-17
Cw292 rst8 vssa 8.1625e-16
Cw293 rst8 xpix7_drain 4.92e-18
Cw294 rst8 xpix8_drain 1.9174e-16
Cw295 rst8 xpix8_mid 7.794e-17
Cw296 rst9 sel10 1.16e-18
Cw297 rst9 sel8 1.18e-18
Cw298 rst9 sel9 3.6094e-16
Cw299 rst9 sn8 4.62e-18
Cw300 rst9 sn9 2.002e-17
Cw301 rst9 vssa 8.1625e-16
Cw302 rst9 xpix8_drain 4.92e-18
Cw303 rst9 xpix9_drain 1.9174e-16
Cw304 rst9 xpix9_mid 7.794e-17
Cw305 sel0 sel1 1.588e-17
Cw306 sel0 sn0 1.753e-17
Cw307 sel0 vssa 1.51236e-15
Cw308 sel0 xpix0_drain 6.599e-17
Cw309 sel0 xpix0_mid 4.266e-17
Cw310 sel1 sel2 1.588e-17
Cw311 sel1 sn0 1.76e-18
Cw312 sel1 sn1 1.753e-17
Cw313 sel1 vssa 1.47342e-15
Cw314 sel1 xpix0_drain 3.32e-18
Cw315 sel1 xpix1_drain 6.599e-17
Cw316 sel1 xpix1_mid 4.266e-17
Cw317 sel10 sel11 1.588e-17
Cw318 sel10 sel9 1.588e-17
Cw319 sel10 sn10 1.753e-17
Cw320 sel10 sn9 1.76e-18
Cw321 sel10 vssa 1.47342e-15
Cw322 sel10 xpix10_drain 6.599e-17
Cw323 sel10 xpix10_mid 4.266e-17
Cw324 sel10 xpix9_drain 3.32e-18
Cw325 sel11 sel12 1.588e-17
Cw326 sel11 sn10 1.76e-18
Cw327 sel11 sn11 1.753e-17
Cw328 sel11 vssa 1.47342e-15
Cw329 sel11 xpix10_drain 3.32e-18
Cw330 sel11 xpix11_drain 6.599e-17
Cw331 sel11 xpix11_mid 4.266e-17
Cw332 sel12 sel13 1.588e-17
Cw333 sel12 sn11 1.76e-18
Cw334 sel12 sn12 1.753e-17
Cw335 sel12 vssa 1.47342e-15
Cw336 sel12 xpix11_drain 3.32e-18
Cw337 sel12 xpix12_drain 6.599e-17
Cw338 sel12 xpix12_mid 4.266e-17
Cw339 sel13 sel14 1.588e-17
Cw340 sel13 sn12 1.76e-18
Cw341 sel13 sn13 1.753e-17
Cw342 sel13 vssa 1.47342e-15
Cw343 sel13 xpix12_drain 3.32e-18
Cw344 sel13 xpix13_drain 6.599e-17
Cw345 sel13 xpix13_mid 4.266e-17
Cw346 sel14 sel15 1.588e-17
Cw347 sel14 sn13 1.76e-18
Cw348 sel14 sn14 1.753e-17
Cw349 sel14 vssa 1.47342e-15
Cw350 sel14 xpix13_drain 3.32e-18
Cw351 sel14 xpix14_drain 6.599e-17
Cw352 sel14 xpix14_mid 4.266e-17
Cw353 sel15 sn14 1.76e-18
Cw354 sel15 sn15 1.753e-17
Cw355 sel15 vssa 1.49317e-15
Cw356 sel15 xpix14_drain 3.32e-18
Cw357 sel15 xpix15_drain 6.599e-17
Cw358 sel15 xpix15_mid 4.266e-17
Cw359 sel2 sel3 1.588e-17
Cw360 sel2 sn1 1.76e-18
Cw361 sel2 sn2 1.753e-17
Cw362 sel2 vssa 1.47342e-15
Cw363 sel2 xpix1_drain 3.32e-18
Cw364 sel2 xpix2_drain 6.599e-17
Cw365 sel2 xpix2_mid 4.266e-17
Cw366 sel3 sel4 1.588e-17
Cw367 sel3 sn2 1.76e-18
Cw368 sel3 sn3 1.753e-17
Cw369 sel3 vssa 1.47342e-15
Cw370 sel3 xpix2_drain 3.32e-18
Cw371 sel3 xpix3_drain 6.599e-17
Cw372 sel3 xpix3_mid 4.266e-17
Cw373 sel4 sel5 1.588e-17
Cw374 sel4 sn3 1.76e-18
Cw375 sel4 sn4 1.753e-17
Cw376 sel4 vssa 1.47342e-15
Cw377 sel4 xpix3_drain 3.32e-18
Cw378 sel4 xpix4_drain 6.599e-17
Cw379 sel4 xpix4_mid 4.266e-17
Cw380 sel5 sel6 1.588e-17
Cw381 sel5 sn4 1.76e-18
Cw382 sel5 sn5 1.753e-17
Cw383 sel5 vssa 1.47342e-15
Cw384 sel5 xpix4_drain 3.32e-18
Cw385 sel5 xpix5_drain 6.599e-17
Cw386 sel5 xpix5_mid 4.266e-17
Cw387 sel6 sel7 1.588e-17
Cw388 sel6 sn5 1.76e-18
Cw389 sel6 sn6 1.753e-17
Cw390 sel6 vssa 1.47342e-15
Cw391 sel6 xpix5_drain 3.32e-18
Cw392 sel6 xpix6_drain 6.599e-17
Cw393 sel6 xpix6_mid 4.266e-17
Cw394 sel7 sel8 1.588e-17
Cw395 sel7 sn6 1.76e-18
Cw396 sel7 sn7 1.753e-17
Cw397 sel7 vssa 1.47342e-15
Cw398 sel7 xpix6_drain 3.32e-18
Cw399 sel7 xpix7_drain 6.599e-17
Cw400 sel7 xpix7_mid 4.266e-17
Cw401 sel8 sel9 1.588e-17
Cw402 sel8 sn7 1.76e-18
Cw403 sel8 sn8 1.753e-17
Cw404 sel8 vssa 1.47342e-15
Cw405 sel8 xpix7_drain 3.32e-18
Cw406 sel8 xpix8_drain 6.599e-17
Cw407 sel8 xpix8_mid 4.266e-17
Cw408 sel9 sn8 1.76e-18
Cw409 sel9 sn9 1.753e-17
Cw410 sel9 vssa 1.47342e-15
Cw411 sel9 xpix8_drain 3.32e-18
Cw412 sel9 xpix9_drain 6.599e-17
Cw413 sel9 xpix9_mid 4.266e-17
Cw414 sn0 sn1 6.336e-17
Cw415 sn0 vssa 3.21535e-15
Cw416 sn0 xpix0_drain 9.803e-17
Cw417 sn0 xpix0_mid 1.1848e-16
Cw418 sn0 xpix1_mid 1.77e-17
Cw419 sn1 sn2 6.336e-17
Cw420 sn1 vssa 3.15198e-15
Cw421 sn1 xpix1_drain 9.803e-17
Cw422 sn1 xpix1_mid 1.1848e-16
Cw423 sn1 xpix2_mid 1.77e-17
Cw424 sn10 sn11 6.336e-17
Cw425 sn10 sn9 6.336e-17
Cw426 sn10 vssa 3.15198e-15
Cw427 sn10 xpix10_drain 9.803e-17
Cw428 sn10 xpix10_mid 1.1848e-16
Cw429 sn10 xpix11_mid 1.77e-17
Cw430 sn11 sn12 6.336e-17
Cw431 sn11 vssa 3.15198e-15
Cw432 sn11 xpix11_drain 9.803e-17
Cw433 sn11 xpix11_mid 1.1848e-16
Cw434 sn11 xpix12_mid 1.77e-17
Cw435 sn12 sn13 6.336e-17
Cw436 sn12 vssa 3.15198e-15
Cw437 sn12 xpix12_drain 9.803e-17
Cw438 sn12 xpix12_mid 1.1848e-16
Cw439 sn12 xpix13_mid 1.77e-17
Cw440 sn13 sn14 6.336e-17
Cw441 sn13 vssa 3.15198e-15
Cw442 sn13 xpix13_drain 9.803e-17
Cw443 sn13 xpix13_mid 1.1848e-16
Cw444 sn13 xpix14_mid 1.77e-17
Cw445 sn14 sn15 6.336e-17
Cw446 sn14 vssa 3.15198e-15
Cw447 sn14 xpix14_drain 9.803e-17
Cw448 sn14 xpix14_mid 1.1848e-16
Cw449 sn14 xpix15_mid 1.77e-17
Cw450 sn15 vssa 3.23969e-15
Cw451 sn15 xpix15_drain 9.803e-17
Cw452 sn15 xpix15_mid 1.1848e-16
Cw453 sn2 sn3 6.336e-17
Cw454 sn2 vssa 3.15198e-15
Cw455 sn2 xpix2_drain 9.803e-17
Cw456 sn2 xpix2_mid 1.1848e-16
Cw457 sn2 xpix3_mid 1.77e-17
Cw458 sn3 sn4 6.336e-17
Cw459 sn3 vssa 3.15198e-15
Cw460 sn3 xpix3_drain 9.803e-17
Cw461 sn3 xpix3_mid 1.1848e-16
Cw462 sn3 xpix4_mid 1.77e-17
Cw463 sn4 sn5 6.336e-17
Cw464 sn4 vssa 3.15198e-15
Cw465 sn4 xpix4_drain 9.803e-17
Cw466 sn4 xpix4_mid 1.1848e-16
Cw467 sn4 xpix5_mid 1.77e-17
Cw468 sn5 sn6 6.336e-17
Cw469 sn5 vssa 3.15198e-15
Cw470 sn5 xpix5_drain 9.803e-17
Cw471 sn5 xpix5_mid 1.1848e-16
Cw472 sn5 xpix6_mid 1.77e-17
Cw473 sn6 sn7 6.336e-17
Cw474 sn6 vssa 3.15198e-15
Cw475 sn6 xpix6_drain 9.803e-17
Cw476 sn6 xpix6_mid 1.1848e-16
Cw477 sn6 xpix7_mid 1.77e-17
Cw478 sn7 sn8 6.336e-17
Cw479 sn7 vssa 3.15198e-15
Cw480 sn7 xpix7_drain 9.803e-17
Cw481 sn7 xpix7_mid 1.1848e-16
Cw482 sn7 xpix8_mid 1.77e-17
Cw483 sn8 sn9 6.336e-17
Cw484 sn8 vssa 3.15198e-15
Cw485 sn8 xpix8_drain 9.803e-17
Cw486 sn8 xpix8_mid 1.1848e-16
Cw487 sn8 xpix9_mid 1.77e-17
Cw488 sn9 vssa 3.15198e-15
Cw489 sn9 xpix10_mid 1.77e-17
Cw490 sn9 xpix9_drain 9.803e-17
Cw491 sn9 xpix9_mid 1.1848e-16
Cw492 vbp vdda 1.82602e-14
Cw493 vbp vssa 1.5664e-15
Cw494 vdda vssa 2.0463e-16
Cw495 vssa xpix0_drain 6.5351e-16
Cw496 vssa xpix0_mid 2.9776e-16
Cw497 vssa xpix10_drain 6.461e-16
Cw498 vssa xpix10_mid 2.7954e-16
Cw499 vssa xpix11_drain 6.461e-16
Cw500 vssa xpix11_mid 2.7954e-16
Cw501 vssa xpix12_drain 6.461e-16
Cw502 vssa xpix12_mid 2.7954e-16
Cw503 vssa xpix13_drain 6.461e-16
Cw504 vssa xpix13_mid 2.7954e-16
Cw505 vssa xpix14_drain 6.461e-16
Cw506 vssa xpix14_mid 2.7954e-16
Cw507 vssa xpix15_drain 6.6097e-16
Cw508 vssa xpix15_mid 2.7954e-16
Cw509 vssa xpix1_drain 6.461e-16
Cw510 vssa xpix1_mid 2.7954e-16
Cw511 vssa xpix2_drain 6.461e-16
Cw512 vssa xpix2_mid 2.7954e-16
Cw513 vssa xpix3_drain 6.461e-16
Cw514 vssa xpix3_mid 2.7954e-16
Cw515 vssa xpix4_drain 6.461e-16
Cw516 vssa xpix4_mid 2.7954e-16
Cw517 vssa xpix5_drain 6.461e-16
Cw518 vssa xpix5_mid 2.7954e-16
Cw519 vssa xpix6_drain 6.461e-16
Cw520 vssa xpix6_mid 2.7954e-16
Cw521 vssa xpix7_drain 6.461e-16
Cw522 vssa xpix7_mid 2.7954e-16
Cw523 vssa xpix8_drain 6.461e-16
Cw524 vssa xpix8_mid 2.7954e-16
Cw525 vssa xpix9_drain 6.461e-16
Cw526 vssa xpix9_mid 2.7954e-16
Cw527 xpix0_drain xpix0_mid 6.086e-17
Cw528 xpix0_drain xpix1_drain 6.38e-18
Cw529 xpix10_drain xpix10_mid 6.086e-17
Cw530 xpix10_drain xpix11_drain 6.38e-18
Cw531 xpix10_drain xpix9_drain 6.38e-18
Cw532 xpix11_drain xpix11_mid 6.086e-17
Cw533 xpix11_drain xpix12_drain 6.38e-18
Cw534 xpix12_drain xpix12_mid 6.086e-17
Cw535 xpix12_drain xpix13_drain 6.38e-18
Cw536 xpix13_drain xpix13_mid 6.086e-17
Cw537 xpix13_drain xpix14_drain 6.38e-18
Cw538 xpix14_drain xpix14_mid 6.086e-17
Cw539 xpix14_drain xpix15_drain 6.38e-18
Cw540 xpix15_drain xpix15_mid 6.086e-17
Cw541 xpix1_drain xpix1_mid 6.086e-17
Cw542 xpix1_drain xpix2_drain 6.38e-18
Cw543 xpix2_drain xpix2_mid 6.086e-17
Cw544 xpix2_drain xpix3_drain 6.38e-18
Cw545 xpix3_drain xpix3_mid 6.086e-17
Cw546 xpix3_drain xpix4_drain 6.38e-18
Cw547 xpix4_drain xpix4_mid 6.086e-17
Cw548 xpix4_drain xpix5_drain 6.38e-18
Cw549 xpix5_drain xpix5_mid 6.086e-17
Cw550 xpix5_drain xpix6_drain 6.38e-18
Cw551 xpix6_drain xpix6_mid 6.086e-17
Cw552 xpix6_drain xpix7_drain 6.38e-18
Cw553 xpix7_drain xpix7_mid 6.086e-17
Cw554 xpix7_drain xpix8_drain 6.38e-18
Cw555 xpix8_drain xpix8_mid 6.086e-17
Cw556 xpix8_drain xpix9_drain 6.38e-18
Cw557 xpix9_drain xpix9_mid 6.086e-17
.ends pix_array

* col_bias
.subckt col_bias vdda vssa ibias pd_n vbp vbn col
XMpd_up pd pd_n vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd_dn1 pd pd_n pd_stack vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd_dn2 pd_stack pd_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_up pd_b pd vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_dn pd_b pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdiode1 vbp vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdiode2 vbp vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdiode3 vbp vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdiode4 vbp vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMref_sw1 vbp pd_b ref_stack vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_sw2 ref_stack pd_b ibias vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_park ibias pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclamp_vbp vbp pd_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclamp_vbn vbn pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMclamp_col col pd vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbranch1 branch1 vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch2 vbn vbp branch1 vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch3 branch2 vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch4 vbn vbp branch2 vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch5 branch3 vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch6 vbn vbp branch3 vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch7 branch4 vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMbranch8 vbn vbp branch4 vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMvbn1 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn2 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn3 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn4 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn5 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn6 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn7 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn8 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn9 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn10 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn11 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn12 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn13 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn14 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn15 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMvbn16 vbn vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends col_bias

* wake_bias
.subckt wake_bias vdda vssa wake vbp vbn
XMwake_up wake_b wake vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMwake_dn1 wake_b wake wake_stack vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMwake_dn2 wake_stack wake vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMboost1 load vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMboost2 load vbp vdda vdda sg13_lv_pmos w=5u l=8u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMload1 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload2 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload3 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload4 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload5 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload6 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload7 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload8 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload9 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload10 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload11 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload12 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload13 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload14 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload15 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload16 load load vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMload_sw vbn wake load vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMload_dummy vbn wake_b vbn vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends wake_bias

* ramp_gen
.subckt ramp_gen vdda vssa vbn vref_ramp ramp_rst ramp_pre ramp
XMsink1 ramp vbn sink1 vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsink2 sink1 vbn sink2 vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMsink3 sink2 vbn vssa vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCr ramp vssa cap_cmim w=53.8u l=53.8u m=1
XCwire ramp vssa cparasitic C=30f
XMrst1 ramp ramp_rst rst_mid vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrst2 rst_mid ramp_rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpre_n vref_ramp pre_on ramp vssa sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMpre_p ramp pre_off vref_ramp vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMinv_p ramp_pre_n ramp_pre vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMinv_n ramp_pre_n ramp_pre vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnor_p1 nor_mid ramp_pre_n vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnor_p2 pre_on ramp_rst nor_mid vdda sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnor_n1 pre_on ramp_pre_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnor_n2 pre_on ramp_rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMon_p pre_off pre_on vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMon_n pre_off pre_on vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends ramp_gen

* col_out
.subckt col_out vdda vssa col az ramp_rst pd_n vbp pwm
XMpd_up pd pd_n vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd_dn1 pd pd_n pd_stack vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpd_dn2 pd_stack pd_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_up run pd vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrun_dn run pd vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMload y vbp vdda vdda sg13_lv_pmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpark y run vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcas y pd_n cas vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin1 cas x in1 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin2 in1 x in2 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin3 in2 x vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMaz1 x az mid vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMaz2 mid az y vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMhold mid az pd_n pd_n sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMp2_1 pwm_up y2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMp2_2 pwm_n y2 pwm_up vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn2_1 pwm_n y2 pwm_down vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMn2_2 pwm_down y2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpf vssa pwm_n pwm_up vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnf vdda pwm_n pwm_down vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCc col x cap_cmim w=5.77u l=5.77u m=1
XCx x vssa cap_cmim w=17.32u l=17.32u m=1
XMload2 y2 vbp vdda vdda sg13_lv_pmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpark2 y2 pd vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMcas2 y2 pd_n cas2 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin4 cas2 y in4 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin5 in4 y in5 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMin6 in5 y vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMout_p pwm pwm_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMout_n pwm pwm_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMblank y2 ramp_rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends col_out

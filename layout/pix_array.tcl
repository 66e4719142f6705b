# PARAMETERS
set cmp_w 0.5                   ;# M_cmp in um, or CMP_W and CMP_L from the environment
set cmp_l 0.13
if {[info exists env(CMP_W)]} {set cmp_w $env(CMP_W)}
if {[info exists env(CMP_L)]} {set cmp_l $env(CMP_L)}
set out build/layout
set pitch 8.0                   ;# pixel height
set width 10.0                  ;# array width
set rows 16
set pol_pitch 5.8

snap internal
drc off
crashbackups stop

# PROCEDURES
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# square pad of one layer centred on a point
proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal $from up to metal $to; the intermediate metals get 0.4 um pads for their area rule
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        pad via$level $x $y 0.3
        if {$level > $from} {pad metal$level $x $y 0.4}
    }
}

proc place {def name x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $def child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

proc text {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# DEVICES
# Each generator is called once, in a scratch cell, and its cell placed where needed.
set device_options {viasrc 0 viadrn 0 viagate 0 botc 0 doports 0 full_metal 0}
load pix_devices
proc generate {name args} {
    box 0 0 0 0
    magic::gencell {*}$args
    set def [instance list celldef $name]
    return $def
}
set nmos_min [generate g1 sg13g2::sg13_lv_nmos g1 w 0.15 l 0.13 nf 1 {*}$device_options]
set pmos_min [generate g2 sg13g2::sg13_lv_pmos g2 w 0.15 l 0.13 nf 1 {*}$device_options]
set nmos_bare [generate g7 sg13g2::sg13_lv_nmos g7 w 0.15 l 0.13 nf 1 topc 0 {*}$device_options]
set nmos_sel [generate g3 sg13g2::sg13_lv_nmos g3 w 2 l 0.13 nf 1 {*}$device_options]
set nmos_cmp [generate g4 sg13g2::sg13_lv_nmos g4 w $cmp_w l $cmp_l nf 1 {*}$device_options]
set pmos_pol [generate g5 sg13g2::sg13_lv_pmos g5 w 5 l 8 nf 1 {*}$device_options]
set cap_ramp [generate g6 sg13g2::cap_cmim g6 w 2.53 l 2.53 doports 0]
set pmos_pair [generate g8 sg13g2::sg13_lv_pmos g8 w 0.15 l 0.13 nf 2 {*}$device_options]
set nmos_pair [generate g9 sg13g2::sg13_lv_nmos g9 w 0.15 l 0.13 nf 2 topc 0 {*}$device_options]

# PIXEL CORE
# Devices, photodiode and local wiring, shared by the pixel and the dummy pixel.
load pixel_core
place $pmos_min Mhold 3.0 3.3
place $nmos_min Mrst2 4.6 3.3
place $nmos_bare Mrst1 5.735 3.165 h
place $nmos_sel Msel 2.3 6.0
# the generator draws the gate contact on top, so the diffusion's centre sits 0.095 um below the origin
place $nmos_cmp Mcmp 3.6 5.595

# photodiode: Mrst1's source diffusion grown to 11.2 um2 and 13.4 um; its top stays 0.07 um below the rst poly
rect ndiff 5.87 0.025 9.27 3.315

# Mhold's well, joined to the idle clamp's well below and tapped on vdda there
rect nwell 1.66 2.705 3.745 3.625

# substrate tie below M_cmp, 0.35 um from its gate for pSD.j
set tie_y [expr {5.5 - $cmp_w / 2.0 - 0.6}]
rect psd 3.05 [expr {$tie_y - 0.25}] 3.55 [expr {$tie_y + 0.25}]
pad psc 3.3 $tie_y 0.16

# rst: poly across the three gates, one contact between Mhold and Mrst2
rect poly 2.85 3.385 5.8 3.685
pad pc 3.75 3.535 0.16
pad metal1 3.75 3.535 0.3
stack 3.75 3.535 1 3
rect metal3 0 3.6 3.9 3.8

# gate contacts of Mhold and Mrst2, grown to the metal1 area rule
# Mrst1 has no gate contact of its own, so no rst metal sits beside the sense-node riser.
rect metal1 2.87 3.455 3.13 3.9
rect metal1 4.47 3.455 4.73 3.9

# sel: Mhold's source, riser to Msel's gate
rect metal1 1.45 3.085 2.795 3.245
pad metal1 1.6 3.165 0.3
stack 1.6 3.165 1 3
rect metal3 0 3.065 1.75 3.265
rect metal2 1.42 3.015 1.62 7.7
rect metal1 2.22 7.045 2.43 7.7
pad metal1 2.3 7.55 0.3
pad via1 2.3 7.55 0.3
rect metal2 1.42 7.4 2.45 7.7

# mid: Mrst2 to Mrst1 above, Mhold below
rect metal1 4.755 3.085 5.53 3.245
rect metal1 3.205 2.45 3.365 3.245
rect metal1 4.805 2.45 4.965 3.245
rect metal1 3.205 2.45 4.965 2.61

# comparator drain: Msel, M_cmp and Mrst2 meet on metal2
set cmp_contact [expr {$cmp_l / 2.0 + 0.19}]
set cmp_half [expr {min($cmp_w / 2.0 - 0.07, 0.13)}]
set drain_x [expr {3.6 + $cmp_contact}]
set source_x [expr {3.6 - $cmp_contact}]
pad metal1 2.585 5.5 0.3
pad via1 2.585 5.5 0.3
pad metal1 $drain_x 5.5 0.3
pad via1 $drain_x 5.5 0.3
rect metal1 4.1 3.085 4.26 4.3
pad metal1 4.18 4.5 0.4
pad via1 4.18 4.5 0.3
rect metal2 4.08 4.3 4.28 5.65
rect metal2 2.435 5.35 4.28 5.65

# vssa: M_cmp's source, the tie, a metal3 line to the bus and the metal4 shield
rect metal1 [expr {$source_x - 0.13}] [expr {$tie_y - 0.2}] [expr {$source_x + 0.13}] [expr {5.5 + $cmp_half}]
pad metal1 3.3 $tie_y 0.4
stack 3.3 $tie_y 1 4
rect metal3 0.85 [expr {$tie_y - 0.1}] 3.5 [expr {$tie_y + 0.1}]
pad via2 1.0 $tie_y 0.3
pad metal2 1.0 $tie_y 0.3

# sense node: Mrst1's source up to M_cmp's gate and the stack to the MIM plate
set sn_y [expr {5.5 + $cmp_w / 2.0 + 0.22}]
rect metal1 6.05 3.085 6.21 [expr {$sn_y + 0.08}]
rect metal1 3.47 [expr {$sn_y - 0.08}] 6.21 [expr {$sn_y + 0.08}]
pad metal1 6.08 5.92 0.4
stack 6.08 5.92 1 5
pad metal5 6.08 5.92 0.4

# sense-node line to the right edge between two vssa lines
rect metal3 6.08 5.82 $width 6.02
rect metal3 5.8 5.2 $width 5.4
rect metal3 5.8 6.44 $width 6.64
pad metal3 6.1 5.3 0.4
pad via3 6.1 5.3 0.3
pad metal3 6.1 6.54 0.4
pad via3 6.1 6.54 0.3

# vssa shield between the rst gates and the sense-node riser, tied to the metal3 vssa line
rect metal1 5.04 3.465 5.2 5.45
pad metal1 5.12 5.3 0.3
pad via1 5.12 5.3 0.3
pad metal2 5.12 5.3 0.4
pad via2 5.12 5.3 0.3
rect metal3 4.92 5.2 5.8 5.4

# mid finger beside the sense-node riser
# mid steps up to sel as rst falls, and this coupling returns to SN about half of the charge
# that Mrst1 and the rst wiring take from it, at every supply.
rect metal1 5.42 3.2 5.58 3.585
rect metal1 5.42 3.425 5.85 3.585
rect metal1 5.69 3.425 5.85 3.75

# metal4 shield under the MIM plate, open around the sense-node stack
rect metal4 2.5 4.3 6.43 5.47
rect metal4 2.5 6.37 6.43 8.23
rect metal4 2.5 5.47 5.63 6.37

# col: Msel's drain to a metal3 stub
pad metal1 2.015 6.5 0.3
pad via1 2.015 6.5 0.3
rect metal2 1.865 6.2 2.165 6.8
pad via2 2.015 6.5 0.3
rect metal3 0.15 6.4 2.165 6.6

# IDLE CLAMP
# Each pair is one diffusion with two gates in series, the gates joined in poly as an inverter's:
# pMOS vdda | Midle_p | idle | Mclamp | SN over nMOS idle | Midle_n1 | idle_s | Midle_n2 | vssa
# (left to right, vssa on the left below). SN reaches the photodiode's left edge in metal1.
place $pmos_pair Mclamp 2.75 1.75
place $nmos_pair Midle_n 2.75 0.55
rect poly 2.4 0.805 2.53 1.36
rect poly 2.97 0.805 3.1 1.36
rect nwell 1.16 1.05 3.78 2.71
# vdda: the well's tap and Midle_p's source; the pixel drops it from the vdda bus
rect nsd 1.4 1.3 1.8 1.7
pad nsc 1.6 1.5 0.16
pad metal1 1.6 1.5 0.3
rect metal1 1.75 1.45 2.31 1.61
# sel: the riser down to the two gate contacts on top
rect metal2 1.42 2.05 1.62 3.1
pad via1 1.57 2.2 0.3
rect metal1 1.42 1.905 3.165 2.065
# idle: Midle_p and Mclamp's shared diffusion down to Midle_n1
rect metal1 2.62 1.1 2.88 1.695
rect metal1 2.62 1.1 3.45 1.26
rect metal1 3.29 0.47 3.45 1.26
# idle_s: Midle_n1 and Midle_n2's shared diffusion, its pad grown to the metal1 area rule
rect metal1 2.62 0.27 2.88 0.63
# vssa: Midle_n2's source to the bus
rect metal1 0.85 0.47 2.31 0.63
pad via1 1.0 0.55 0.3
# SN: Mclamp's drain to a contact on the photodiode
rect metal1 3.19 1.535 6.2 1.695
pad ndc 6.05 1.615 0.16

# PIXEL
load pixel
place pixel_core core 0 0
place $cap_ramp Cramp 4.465 6.265
pad via2 0.34 6.5 0.3
stack 1.6 1.5 1 4

# DUMMY PIXEL
# Every net of the core is tied to vssa, so each device is a shorted dummy. Its C_ramp joins the
# ramp strap and ties its lower plate to vssa, so that the end pixels see the same ramp wiring.
load pixel_dummy
place pixel_core core 0 0
place $cap_ramp Cramp 4.465 6.265
pad via2 1.0 6.5 0.3
rect metal1 0.85 1.35 1.6 1.65
pad via1 1.0 1.5 0.3
rect metal1 2.31 0.47 3.45 0.63
rect metal1 1.45 2.35 1.72 2.61
rect metal2 0.85 3.2 1.52 4.2
pad via2 1.0 3.7 0.3
rect metal2 1.0 5.4 2.95 5.6
rect metal1 1.45 2.45 3.365 2.61
rect metal1 1.45 2.45 1.61 3.2
rect metal3 9.6 5.2 9.9 6.64

# ARRAY
load pix_array
place pixel_dummy dummy_bottom 0 0
for {set row 0} {$row < $rows} {incr row} {
    place pixel pixel$row 0 [expr {($row + 1) * $pitch}]
}
place pixel_dummy dummy_top 0 [expr {($rows + 1) * $pitch}]
set top [expr {($rows + 2) * $pitch}]

# column source at the foot, four units in one well
set pol_y {}
for {set unit 0} {$unit < 4} {incr unit} {
    set y [expr {-3.1 - $unit * $pol_pitch}]
    lappend pol_y $y
    place $pmos_pol Mpol[expr {$unit + 1}] 5.0 $y
    pad metal1 0.81 $y 0.3
    pad via1 0.81 $y 0.3
    rect metal2 0.15 [expr {$y - 0.15}] 0.96 [expr {$y + 0.15}]
    rect metal1 4.85 [expr {$y + 2.545}] 5.15 [expr {$y + 2.975}]
    pad via1 5.0 [expr {$y + 2.8}] 0.3
}
set pol_bottom [expr {[lindex $pol_y end] - 2.905}]
set pol_top [expr {[lindex $pol_y 0] + 2.715}]
rect nwell 0.35 $pol_bottom 10.2 $pol_top
rect nsd 9.55 [expr {[lindex $pol_y end] - 2.5}] 9.95 [expr {[lindex $pol_y 0] + 2.3}]
rect nsc 9.67 [expr {[lindex $pol_y end] - 2.4}] 9.83 [expr {[lindex $pol_y 0] + 2.2}]
rect metal1 9.24 [expr {[lindex $pol_y end] - 2.525}] 9.95 [expr {[lindex $pol_y 0] + 2.335}]
rect metal2 4.85 [expr {$pol_bottom + 0.2}] 5.15 [expr {[lindex $pol_y 0] + 2.95}]

# buses
rect metal2 0.15 [expr {[lindex $pol_y end] - 0.15}] 0.53 [expr {$rows * $pitch + $pitch}]
rect metal2 0.8 0 1.18 $top
# vdda for the idle clamps: a metal4 bus down the array and a strap over the column source to its tap
rect metal4 1.35 -1.9 1.85 [expr {$rows * $pitch + $pitch}]
rect metal4 1.35 -1.9 9.85 -1.4
stack 9.6 -1.65 1 4
rect metal6 3.4 5.2 5.53 [expr {($rows + 1) * $pitch + 7.33}]

# PORTS
text vdda metal1 9.24 [expr {$pol_bottom + 0.5}] 9.95 [expr {$pol_bottom + 0.9}]
text vbp metal2 4.85 [expr {$pol_bottom + 0.2}] 5.15 [expr {$pol_bottom + 0.5}]
text col metal2 0.15 [expr {$rows * $pitch + $pitch - 0.5}] 0.53 [expr {$rows * $pitch + $pitch}]
text vssa metal2 0.8 [expr {$top - 0.5}] 1.18 $top
text ramp metal6 3.4 [expr {$rows * $pitch + 6.0}] 5.53 [expr {$rows * $pitch + 7.33}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($row + 1) * $pitch}]
    text rst$row metal3 0 [expr {$y + 3.6}] 0.2 [expr {$y + 3.8}]
    text sel$row metal3 0 [expr {$y + 3.065}] 0.2 [expr {$y + 3.265}]
    text sn$row metal3 [expr {$width - 0.2}] [expr {$y + 5.82}] $width [expr {$y + 6.02}]
}

# OUTPUT
file mkdir $out
select top cell
gds write $out/pix_array.gds
quit -noprompt

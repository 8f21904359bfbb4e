# Bias bank layout

source layout/draw.tcl
set gds build/layout/rld_bias.gds

# Track heights, in um
# The NMOS row (y 4 to 6) holds the mirror units and, to their right, the
# switches; tracks n1..n9 above it serve that row. The PMOS row (y 18 to 20)
# holds the vbp diode's units and the pull-up above the switches; tracks p1 and
# p2 below it serve that row. vbp and en_h take metal4 jumpers between the two.
array set level {
    vss 1.0
    n1 7.8 n2 8.6 n3 9.4 n4 10.2 n5 11.0 n6 11.8 n7 12.6 n8 13.4 n9 14.2
    p1 15.0 p2 15.8
    vddh 21.1
}
set bars {vss vddh}
set nmos_y 4.0
set pmos_y 18.0

drc off
load rld_bias -force
box values 0 0 0 0

# Mirror units, 2u/4u, one orientation: MB0 (A), MBF (F) and MBL (L)
# A and F interleave about L, so both groups share L's centroid, between dummies.
set mirror_units {D A F A F F A F A L A F A F F A F A D}
array set unit_drain {A iref F fleg L lleg}
array set drain_lev {iref n1 fleg n2 lleg n3}
set i 0
foreach unit $mirror_units {
    set name mirror$i
    mos $name sg13_hv_nmos 2 4 1 [expr {2.0 + 5.6 * $i}] $nmos_y
    sd $name 1 vss vss
    if {$unit eq "D"} {
        sd $name 0 vss vss
        gate $name 0 vss vss
    } else {
        set drain $unit_drain($unit)
        sd $name 0 $drain $drain_lev($drain)
    }
    incr i
}
set last [expr {[llength $mirror_units] - 2}]

# Switches and the vbp side start right of the mirror row
set right 110.0

# One gate strap over every active unit, to iref at both ends and the middle
rect metal1 [stripe mirror1 0] [expr {$nmos_y + 2.14}] [stripe mirror$last 1] [expr {$nmos_y + 2.40}]
foreach k [list 1 [expr {($last + 1) / 2}] $last] {
    gate mirror$k 0 iref n1
}

# Select, enable and steering switches
mos MSF sg13_hv_nmos 2 0.45 1 $right $nmos_y
sd MSF 0 mode n4
sd MSF 1 fleg n2
gate MSF 0 fast_h n5
mos MSL sg13_hv_nmos 2 0.45 1 [expr {$right + 2.6}] $nmos_y
sd MSL 0 mode n4
sd MSL 1 lleg n3
gate MSL 0 fast_hb n6
mos MSE sg13_hv_nmos 2 0.45 1 [expr {$right + 5.2}] $nmos_y
sd MSE 0 vbp n9
sd MSE 1 mode n4
gate MSE 0 en_h n7
mos MOFF sg13_hv_nmos 2 0.45 1 [expr {$right + 7.8}] $nmos_y
sd MOFF 0 iref n1
sd MOFF 1 vss vss
gate MOFF 0 en_hb n8

# Substrate ring around the NMOS row, the vss rail along its bottom
set end [expr {$right + 9.73}]
ring hvpsd hvpsc 1.2 0.8 $end [expr {$nmos_y + 3.0}]
rect metal1 1.2 0.5 $end 1.5
rect metal2 1.2 0.5 $end 1.5
via1_row 1.2 $end 0.65

# vbp diode units, 2u/1u, one orientation, between dummies
set diode_units {D P P D}
set i 0
foreach unit $diode_units {
    set name diode$i
    mos $name sg13_hv_pmos 2 1 1 [expr {$right - 2.0 + 2.6 * $i}] $pmos_y
    sd $name 1 vddh vddh
    if {$unit eq "D"} {
        sd $name 0 vddh vddh
        gate $name 0 vddh vddh
    } else {
        sd $name 0 vbp p1
        gate $name 0 vbp p1
    }
    incr i
}

# Pull-up beside the diode
mos MPU sg13_hv_pmos 1 0.5 1 [expr {$right + 9.0}] $pmos_y
sd MPU 0 vbp p1
sd MPU 1 vddh vddh
gate MPU 0 en_h p2

# Well tie ring to the vddh rail along its top
set left [expr {$right - 2.8}]
set end [expr {$right + 11.0}]
ring hvnsd hvnsc $left [expr {$pmos_y - 1.0}] $end [expr {$pmos_y + 3.3}]
rect nwell [expr {$left - 0.7}] [expr {$pmos_y - 1.7}] [expr {$end + 0.7}] [expr {$pmos_y + 4.0}]
rect metal1 $left 20.7 $end 21.5
rect metal2 $left 20.7 $end 21.5
via1_row $left $end 20.85

# Jumpers between the NMOS and PMOS tracks
jumper vbp [expr {$right + 4.4}] n9 p1
jumper en_h [expr {$right + 6.6}] n7 p2

draw_tracks
check_apart

# Ports and internal nets
foreach net {iref vbp en_h en_hb fast_h fast_hb} {
    track_pin $net
}
pin vddh metal2 [expr {$left + 0.5}] 21.1
pin vss metal2 1.7 1.0
foreach net {fleg lleg mode} {
    track_pin $net 0
}

write_cell $gds

# Level shifter layout

source layout/draw.tcl
set gds build/layout/rld_ls.gds

# Track heights, in um
# The NMOS row sits on the vss rail and the PMOS row under the vddh rail. Every net
# between the rows runs on a metal3 track: NMOS-only nets low (l1, l2), the latch nodes
# and x above them (l3, l4), so that no NMOS gate drop meets a PMOS one.
array set level {
    vss 1.0
    l1 5.6 l2 6.4 l3 7.2 l4 8.0
    vddh 11.9
}
set bars {vss vddh}
set nmos_y 2.5
set pmos_y 8.7

# Columns, in um
# xc: the axis of the cross-coupled pair and the input pair, whose inner stripes (the
# latch nodes) line up so that each node is one straight metal2 from NMOS to PMOS.
# xl: the 1.2 V inverter, under MP1, its PMOS in a well of its own between the rows.
# columns: the three output inverters, NMOS and PMOS drains on one line.
set xc 6.8
set xl [expr {$xc - 5.1}]
set columns [list [expr {$xc + 6.72}] [expr {$xc + 8.52}] [expr {$xc + 10.32}]]
set lv_y 3.8

drc off
load rld_ls -force
box values 0 0 0 0

# 1.2 V inverter, in_b from in
# The lv pitch leaves no room for a gate drop between the stripes, so both gates drop
# just left of the devices. MPI's source reaches its well tie on metal1, below the gate
# strap, and the tie goes up to a vddl track.
mos MNI sg13_lv_nmos 0.5 0.13 1 $xl $nmos_y
sd_at MNI 0 vss vss [expr {$nmos_y + 0.25}]
sd_at MNI 1 in_b l2 [expr {$nmos_y + 0.25}]
gate_at MNI [expr {$xl - 0.35}] in l1
mos MPI sg13_lv_pmos 1 0.13 1 $xl $lv_y
sd MPI 1 in_b l2
gate_at MPI [expr {$xl - 0.35}] in l1
set tie_x [expr {$xl - 1.1}]
tie nsd nsc [expr {$tie_x - 0.2}] $lv_y [expr {$tie_x + 0.2}] [expr {$lv_y + 1.0}]
rect metal1 [expr {$tie_x - 0.15}] [expr {$lv_y + 0.37}] [stripe MPI 0] [expr {$lv_y + 0.63}]
rect via1 [expr {$tie_x - 0.1}] [expr {$lv_y + 0.4}] [expr {$tie_x + 0.1}] [expr {$lv_y + 0.6}]
drop vddl l3 $tie_x [expr {$lv_y + 0.35}]
rect nwell [expr {$tie_x - 0.5}] [expr {$lv_y - 0.31}] [expr {$xl + 1.2}] [expr {$lv_y + 1.31}]

# Input pair, mirrored about xc: drains inside, sources outside
mos MN1 sg13_hv_nmos 2 0.45 1 [expr {$xc - 1.43}] $nmos_y
sd MN1 0 vss vss
sd MN1 1 nb l3
gate MN1 0 in l1
mos MN2 sg13_hv_nmos 2 0.45 1 [expr {$xc + 0.3}] $nmos_y
sd MN2 0 n l4
sd MN2 1 vss vss
gate MN2 0 in_b l2

# Cross-coupled loads, mirrored about xc: drains inside, gates 1 um off the axis
mos MP1 sg13_hv_pmos 0.3 5 1 [expr {$xc - 5.98}] $pmos_y
sd_pad MP1 0 vddh vddh
sd_pad MP1 1 nb l3
gate_at MP1 [expr {$xc - 1.0}] n l4
mos MP2 sg13_hv_pmos 0.3 5 1 [expr {$xc + 0.3}] $pmos_y
sd_pad MP2 0 n l4
sd_pad MP2 1 vddh vddh
gate_at MP2 [expr {$xc + 1.0}] nb l3

# Clamp on n, beside the pair
set xm [expr {$xc + 2.3}]
mos MC sg13_hv_nmos 0.5 0.45 1 $xm $nmos_y
sd_at MC 0 vss vss [expr {$nmos_y + 0.25}]
sd_at MC 1 n l4 [expr {$nmos_y + 0.25}]
gate_at MC [expr {$xm - 0.3}] absent l1

# Output inverters, one column each: x from n, out_b from n, out from x
# Each PMOS sits 0.05 um right of its NMOS, so both drains share one metal2 line; both
# gates drop 0.3 um left of the NMOS, clear of the PMOS's 0.78 um finger pitch.
foreach xn $columns nmos {MNX MNOB MNO} pmos {MPX MPOB MPO} \
    wn {0.3 1 1} wp {0.6 2 2} input {n n x} output {x out_b out} \
    in_lev {l4 l4 l3} out_lev {l3 l1 l2} {
    set xp [expr {$xn + 0.05}]
    mos $nmos sg13_hv_nmos $wn 0.45 1 $xn $nmos_y
    mos $pmos sg13_hv_pmos $wp 0.4 1 $xp $pmos_y
    if {$wn < 0.5} {
        sd_pad $nmos 0 vss vss
        sd_pad $nmos 1 $output $out_lev
    } else {
        sd $nmos 0 vss vss
        sd $nmos 1 $output $out_lev
    }
    sd $pmos 0 vddh vddh
    sd $pmos 1 $output $out_lev
    gate_at $nmos [expr {$xn - 0.3}] $input $in_lev
    gate_at $pmos [expr {$xn - 0.3}] $input $in_lev
}

# Substrate ties under the NMOS row, thin oxide under the 1.2 V inverter
set left [expr {$xc - 6.7}]
set right [expr {[lindex $columns end] + 1.8}]
tie psd psc [expr {$xl - 0.6}] 0.8 [expr {$xl + 1.4}] 1.2
tie hvpsd hvpsc [expr {$xl + 2.4}] 0.8 $right 1.2
rect metal1 $left 0.5 $right 1.5
rect metal2 $left 0.5 $right 1.5
via1_row $left $right 0.65

# vddh well and its tie under the rail, 1.8 um clear of the vddl well
set top [expr {$level(vddh) + 0.2}]
tie hvnsd hvnsc [expr {$left + 0.7}] [expr {$top - 0.4}] [expr {$right - 0.7}] $top
rect nwell $left [expr {$pmos_y - 0.7}] $right [expr {$top + 0.7}]
rect metal1 [expr {$left + 0.7}] [expr {$level(vddh) - 0.5}] [expr {$right - 0.7}] [expr {$level(vddh) + 0.5}]
rect metal2 [expr {$left + 0.7}] [expr {$level(vddh) - 0.5}] [expr {$right - 0.7}] [expr {$level(vddh) + 0.5}]
via1_row [expr {$left + 0.7}] [expr {$right - 0.7}] [expr {$level(vddh) - 0.35}]

draw_tracks
check_apart

# Ports
foreach net {in out out_b absent} {
    track_pin $net
}
track_pin vddl
pin vss metal2 [expr {$left + 0.4}] $level(vss)
pin vddh metal2 [expr {$left + 1.1}] $level(vddh)
foreach net {in_b n nb x} {
    track_pin $net 0
}

write_cell $gds

# VDDH-good detector layout

source layout/draw.tcl
set gds build/layout/rld_vddh_detect.gds

# Track heights, in um
# Above the vss rail: the NMOS row (y 4), its tracks n1..n10, the PMOS row's tracks
# p1..p5 below it and t1..t4 above it for its gates, and the three wells' rails on top:
# vs (comparator and output stage), vddh (level shifter and MS), vddl (1.2 V logic).
# Below the rail: tracks a1..a6 for the pair, its resistors and the bias, then the
# resistor array (poly tops at y -6.4) beside the transistor pair's array.
array set level {
    vss 1.0
    n1 7.2 n2 8.0 n3 8.8 n4 9.6 n5 10.4 n6 11.2 n7 12.0 n8 12.8 n9 13.6 n10 14.4
    p1 15.6 p2 16.4 p3 17.2 p4 18.0 p5 18.8
    t1 23.4 t2 24.2 t3 25.0 t4 25.8
    vs 27.1 vddh 27.1 vddl 27.1
    a1 -0.4 a2 -1.2 a3 -2.0 a4 -2.8 a5 -3.6 a6 -4.4
}
set bars {vss vs vddh vddl}
set nmos_y 4.0
set pmos_y 20.0

drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load rld_vddh_detect -force
box values 0 0 0 0

# ---------------------------------------------------------------------------------
# Transistor pair: Q1 (4 units, c1, e) and Q2 (32 units, c2, e2) as one 6 x 6 array of
# the kit's npn13G2 cells, Q1 at (1,1) (4,1) (1,4) (4,4): both centroids at the centre.
# Neighbouring cells share their substrate ring. Each row has its collectors and
# emitters on metal3 lines (c1 c2 above the emitter, e e2 through it) and its bases on
# a metal1 line; metal4 columns right of the array join the rows.
set npn_dx 5.8
set npn_dy 6.21
set npn_x0 4.0
set npn_y0 -41.03
set q1_units {1,1 4,1 1,4 4,4}
for {set j 0} {$j < 6} {incr j} {
    set yc [expr {$npn_y0 + $j * $npn_dy}]
    set level(r${j}e) [expr {$yc - 0.45}]
    set level(r${j}e2) [expr {$yc + 0.35}]
    set level(r${j}c1) [expr {$yc + 1.5}]
    set level(r${j}c2) [expr {$yc + 2.3}]
    for {set i 0} {$i < 6} {incr i} {
        set xc [expr {$npn_x0 + $i * $npn_dx}]
        getcell npn13G2 child 0 0 parent [c $xc] [c $yc]
        if {"$i,$j" in $q1_units} {
            set e e
            set col c1
        } else {
            set e e2
            set col c2
        }
        # Emitter: via2 from the cell's metal2 onto its row line
        set ye $level(r$j$e)
        rect via2 [expr {$xc - 0.1}] [expr {$ye - 0.1}] [expr {$xc + 0.1}] [expr {$ye + 0.1}]
        lappend tracks(r$j$e,$e) $xc
        # Collector: via1 on the cell's metal1, metal2 up to its row line
        rect via1 [expr {$xc - 0.1}] [expr {$yc + 1.035}] [expr {$xc + 0.1}] [expr {$yc + 1.235}]
        rect metal2 [expr {$xc - 0.15}] [expr {$yc + 0.985}] [expr {$xc + 0.15}] [expr {$yc + 1.65}]
        drop $col r$j$col $xc [expr {$yc + 0.985}]
    }
    # Bases on one metal1 line, out to the tap column
    rect metal1 [expr {$npn_x0 - 0.975}] [expr {$yc - 1.26}] 39.8 [expr {$yc - 1.02}]
    rect via1 39.5 [expr {$yc - 1.24}] 39.7 [expr {$yc - 1.04}]
}
# Substrate ties on the rings' rows, joined on the left to the vss rail
set ring_x1 [expr {$npn_x0 - 3.15}]
set ring_x2 [expr {$npn_x0 + 5 * $npn_dx + 3.15}]
for {set j 0} {$j <= 6} {incr j} {
    set y [expr {$npn_y0 + $j * $npn_dy - 3.13}]
    tie psd psc $ring_x1 $y $ring_x2 [expr {$y + 0.5}]
    rect via1 1.1 [expr {$y + 0.15}] 1.3 [expr {$y + 0.35}]
}
drop vss vss 1.2 [expr {$npn_y0 - 3.13}]
# Row joiners
drop tap a3 39.6 [expr {$npn_y0 - 1.3}]
jumper c2 37.0 r0c2 r1c2 r2c2 r3c2 r4c2 r5c2 a1 n6
jumper c1 37.6 r1c1 r4c1 a2 n5
jumper e2 38.2 r0e2 r1e2 r2e2 r3e2 r4e2 r5e2 a5
jumper e 38.8 r1e r4e a4

# ---------------------------------------------------------------------------------
# Resistor bank: every resistor in straight 0.5 um rhigh segments lying along x, at
# 0.98 um pitch down from y -6.4, an even number of them in series so that both ends
# are at the left. Each end reaches its track on a metal2 line of its own, in a comb
# left of the bank. Few long segments keep the extracted cell's device count down:
# 44 in all, where 116 short ones doubled the whole-circuit benches' run times.
# Order from the top: R1 R2 by the pair, RL1 RL2 together, then RT RB RH and RR.
set res_left 50.6
set res_top -6.4
set res_k 0
proc resistor {name n seg t1 lev1 x1 t2 lev2 x2} {
    global res_left res_top res_k
    set yb [expr {$res_top - 0.98 * ($res_k + $n) + 0.48}]
    set right [expr {$res_left + $seg + 0.86}]
    box values [c $res_left] [c $yb] [c $res_left] [c $yb]
    magic::gencell sg13g2::rhigh $name w 0.5 l $seg nx $n guard 0 bar 0 vias 0 doports 0
    select cell $name
    rotate 90
    select clear
    # Series straps, right (0,1) (2,3) ..., left (1,2) (3,4) ...
    for {set k 0} {$k < $n - 1} {incr k} {
        set ya [expr {$yb + 0.98 * $k}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$right - 0.23}] [expr {$ya + 0.02}] [expr {$right - 0.07}] [expr {$ya + 1.46}]
        } else {
            rect metal1 [expr {$res_left + 0.07}] [expr {$ya + 0.02}] [expr {$res_left + 0.23}] [expr {$ya + 1.46}]
        }
    }
    # Ends, segments 0 and n-1 at the left, out on metal1 to their comb lines and up to
    # their tracks
    foreach k [list 0 [expr {$n - 1}]] net [list $t1 $t2] lev [list $lev1 $lev2] x [list $x1 $x2] {
        set y [expr {$yb + 0.98 * $k + 0.25}]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$res_left + 0.23}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        drop $net $lev $x [expr {$y - 0.15}]
    }
    incr res_k $n
}
# Comb lines at 0.6 um pitch from x 41: on a track that two nets share, the one whose
# other drops lie left (c1, e, e2) takes the left lines
resistor R1 2 50 e2 a5 41.6 e a4 42.2
resistor R2 4 90.5 e a4 42.8 vss vss 44.0
resistor RL1 4 85 c1 a2 43.4 vs a2 45.2
resistor RL2 4 85 vs a2 45.8 c2 a1 46.4
resistor RT 14 92.5 vs a2 47.0 tap a3 47.6
resistor RB 8 101.25 tap a3 48.2 h a4 48.8
resistor RH 2 32.5 h a4 49.4 vss vss 44.6
resistor RR 6 85 rb a5 50.0 nref a6 41.0
set res_end [expr {$res_left + 101.25 + 0.86}]

# Start-up capacitor CT, 7.5 x 7.5 um, right of the transistors: top plate vs on
# TopMetal1, bottom plate tap on Metal5
set cx 121.0
set cy 5.0
box values [c $cx] [c $cy] [c $cx] [c $cy]
magic::gencell sg13g2::cap_cmim CT w 7.5 l 7.5 doports 0
stack_m2_m5 119.5 8.75
rect metal5 119.19 8.44 119.81 9.06
rect via5 119.19 8.44 119.81 9.06
rect metal6 118.68 7.93 122.5 9.57
drop vs a2 119.5 8.9
stack_m2_m5 123.0 3.95
rect metal5 121.5 3.4 125.0 5.1
drop tap a3 123.0 4.1

# Hysteresis node's capacitor CH, 6 x 6 um, right of CT: top plate h on TopMetal1,
# reached from the right, clear of the bottom plate's Metal5 (to x 139.7); bottom
# plate vss on Metal5, down to the rail's metal1
set cx 132.5
box values [c $cx] [c $cy] [c $cx] [c $cy]
magic::gencell sg13g2::cap_cmim CH w 6 l 6 doports 0
stack_m2_m5 141.0 8.0
rect metal5 140.69 7.69 141.31 8.31
rect via5 140.69 7.69 141.31 8.31
rect metal6 137.0 7.18 141.82 8.82
drop h a4 141.0 8.15
stack_m2_m5 135.5 3.95
rect metal5 134.0 3.4 137.0 5.1
rect metal2 135.35 0.85 135.65 4.25
rect via1 135.4 0.9 135.6 1.1

# ---------------------------------------------------------------------------------
# NMOS row
# Bias: MNB, MNR (the reference diode), MT (the tail)
mos MNB sg13_hv_nmos 0.3 8 1 1.0 $nmos_y
sd_pad MNB 0 pb n1
sd_pad MNB 1 vss vss
gate MNB 0 nref n2
mos MNR sg13_hv_nmos 1 4 1 10.7 $nmos_y
sd MNR 0 nref n2
sd MNR 1 vss vss
gate MNR 0 nref n2
mos MT sg13_hv_nmos 1 4 1 16.4 $nmos_y
sd MT 0 s n3
sd MT 1 vss vss
gate MT 0 nref n2

# Comparator pair: MA1 as two units about MA2 (A B A), sources inside
mos MA1a sg13_hv_nmos 2 2 1 22.1 $nmos_y
sd MA1a 0 d1 n4
sd MA1a 1 s n3
gate MA1a 0 c1 n5
mos MA2 sg13_hv_nmos 2 2 1 25.8 $nmos_y
sd MA2 0 s n3
sd MA2 1 o n7
gate MA2 0 c2 n6
mos MA1b sg13_hv_nmos 2 2 1 29.5 $nmos_y
sd MA1b 0 s n3
sd MA1b 1 d1 n4
gate MA1b 0 c1 n5

# Output stage: MNO MST MBK CK N2 MH N3 CF RS MLS
mos MNO sg13_hv_nmos 0.5 4 1 33.2 $nmos_y
sd_at MNO 0 ok2 n8 [expr {$nmos_y + 0.25}]
sd_at MNO 1 vss vss [expr {$nmos_y + 0.25}]
gate MNO 0 nref n2
mos MST sg13_hv_nmos 0.5 4 1 38.9 $nmos_y
sd_at MST 0 st n9 [expr {$nmos_y + 0.25}]
sd_at MST 1 vss vss [expr {$nmos_y + 0.25}]
gate MST 0 nref n2
mos MBK sg13_hv_nmos 2 0.45 1 44.6 $nmos_y
sd_pad MBK 0 ok2 n8
sd_pad MBK 1 vss vss
gate MBK 0 st n9
mos CK sg13_hv_nmos 1 1 1 46.75 $nmos_y
sd CK 0 vss vss
sd CK 1 vss vss
gate CK 0 ok2 n8
mos N2 sg13_hv_nmos 0.3 0.45 1 49.45 $nmos_y
sd_pad N2 0 nok n1
sd_pad N2 1 vss vss
gate N2 0 ok2 n8
mos MH sg13_hv_nmos 1 0.45 1 51.6 $nmos_y
sd MH 0 h n3
sd MH 1 vss vss
gate MH 0 nok n1
mos N3 sg13_hv_nmos 0.3 0.45 1 53.75 $nmos_y
sd_pad N3 0 ok1 n4
sd_pad N3 1 vss vss
gate N3 0 nok n1
mos CF sg13_hv_nmos 2 2 1 55.9 $nmos_y
sd CF 0 vss vss
sd CF 1 vss vss
gate CF 0 ok1 n4
mos RS sg13_hv_nmos 0.3 0.45 1 59.6 $nmos_y
sd_pad RS 0 ok1 n4
sd_pad RS 1 vss vss
gate RS 0 enb n5
mos MLS sg13_hv_nmos 0.5 0.45 1 61.75 $nmos_y
sd_at MLS 0 x n6 [expr {$nmos_y + 0.25}]
sd_at MLS 1 xe n7 [expr {$nmos_y + 0.25}]
gate MLS 0 ok1 n4

# Level shifter, NMOS half
mos MLN1 sg13_hv_nmos 1 0.45 1 63.9 $nmos_y
sd MLN1 0 enb_h n1
sd MLN1 1 vss vss
gate MLN1 0 en n2
mos MLN2 sg13_hv_nmos 1 0.45 1 66.05 $nmos_y
sd MLN2 0 en_h n3
sd MLN2 1 vss vss
gate MLN2 0 enb n5

# 1.2 V logic, NMOS half: MLE, MI1, NO, thin oxide
mos MLE sg13_lv_nmos 0.5 0.13 1 70.0 $nmos_y
sd_at MLE 0 xe n7 [expr {$nmos_y + 0.25}]
sd_at MLE 1 vss vss [expr {$nmos_y + 0.25}]
gate_at MLE 69.65 en n2
mos MI1 sg13_lv_nmos 0.3 0.13 1 72.0 $nmos_y
sd_pad MI1 0 enb n5
sd_pad MI1 1 vss vss
gate_at MI1 71.65 en n2
mos NO sg13_lv_nmos 0.3 0.13 1 74.0 $nmos_y
sd_pad NO 0 vddh_ok n8
sd_pad NO 1 vss vss
gate_at NO 73.65 x n6

# MVD, vs to vss while en is low, right of the 1.2 V logic
mos MVD sg13_hv_nmos 1 0.45 1 79.0 $nmos_y
sd MVD 0 vs p3
sd MVD 1 vss vss
gate MVD 0 enb_h n1

# vss rail: substrate ties under the NMOS row, metal2 to x 118, metal1 on to the array's end
tie hvpsd hvpsc 0.8 0.8 67.5 1.2
tie psd psc 69.0 0.8 75.5 1.2
rect metal1 0.5 0.5 [expr {max($res_end, 137.0) + 0.5}] 1.5
rect metal2 0.5 0.5 118.0 1.5
via1_row 0.5 118.0 0.65

# ---------------------------------------------------------------------------------
# PMOS row, vs well: MPB MPU, the mirror MP1 MP2 (one device of two fingers round a
# shared source, d1 | vs | o), CO MPO CS CN P2 P3
mos MPB sg13_hv_pmos 1 2 1 2.0 $pmos_y
sd MPB 0 pb p1
sd MPB 1 vs vs
gate MPB 0 pb t1
mos MPU sg13_hv_pmos 1 2 1 5.7 $pmos_y
sd MPU 0 o p2
sd MPU 1 vs vs
gate MPU 0 pb t1
mos MP sg13_hv_pmos 2 4 2 9.4 $pmos_y
sd MP 0 d1 p1
sd MP 1 vs vs
sd MP 2 o p2
gate MP 0 d1 t2
gate MP 1 d1 t2
mos CO sg13_hv_pmos 1 1 1 19.5 $pmos_y
sd CO 0 vs vs
sd CO 1 vs vs
gate CO 0 o t1
mos MPO sg13_hv_pmos 1 0.45 1 22.2 $pmos_y
sd MPO 0 ok2 p3
sd MPO 1 vs vs
gate MPO 0 o t1
mos CS sg13_hv_pmos 2 2 1 24.35 $pmos_y
sd CS 0 vs vs
sd CS 1 vs vs
gate CS 0 st t2
mos CN sg13_hv_pmos 1 1 1 28.05 $pmos_y
sd CN 0 vs vs
sd CN 1 vs vs
gate CN 0 nok t3
mos P2 sg13_hv_pmos 0.3 0.45 1 30.75 $pmos_y
sd_pad P2 0 nok p4
sd_pad P2 1 vs vs
gate P2 0 ok2 t1
mos P3 sg13_hv_pmos 0.3 2 1 32.9 $pmos_y
sd_pad P3 0 ok1 p5
sd_pad P3 1 vs vs
gate P3 0 nok t3

# Level shifter, PMOS half, and MS, in the vddh well
mos MLP1 sg13_hv_pmos 0.3 1 1 60.0 $pmos_y
sd_pad MLP1 0 enb_h p1
sd_pad MLP1 1 vddh vddh
gate MLP1 0 en_h t1
mos MLP2 sg13_hv_pmos 0.3 1 1 62.7 $pmos_y
sd_pad MLP2 0 en_h p2
sd_pad MLP2 1 vddh vddh
gate MLP2 0 enb_h t2
mos MS sg13_hv_pmos 2 1 1 65.4 $pmos_y
sd MS 0 vs p3
sd MS 1 vddh vddh
gate MS 0 enb_h t2

# 1.2 V logic, PMOS half, in the vddl well: MI2 MBS PO, and MPX, the 40 um pull-up
mos MI2 sg13_lv_pmos 0.6 0.13 1 70.8 $pmos_y
sd MI2 0 enb p4
sd MI2 1 vddl vddl
gate_at MI2 70.45 en t3
mos MBS sg13_lv_pmos 0.5 0.13 1 72.6 $pmos_y
sd_at MBS 0 rb p5 [expr {$pmos_y + 0.25}]
sd_at MBS 1 vddl vddl [expr {$pmos_y + 0.25}]
gate_at MBS 72.25 enb t4
mos PO sg13_lv_pmos 0.6 0.13 1 74.4 $pmos_y
sd PO 0 vddh_ok p1
sd PO 1 vddl vddl
gate_at PO 74.05 x t1
# MPX: 0.15 um wide, so the generator widens its ends; its gate, on vss, is contacted
# on a poly tab above the middle and drops to the vss rail.
set mx 76.5
box values [c [expr {$mx - 0.31}]] [c [expr {$pmos_y - 0.31}]] [c [expr {$mx - 0.31}]] [c [expr {$pmos_y - 0.31}]]
magic::gencell sg13g2::sg13_lv_pmos MPX w 0.15 l 40 nf 1 guard 0 conn_gates 1 \
    viagate 0 viasrc 0 viadrn 0 topc 0 botc 0 doports 0
array set dev [list MPX,x $mx MPX,y $pmos_y MPX,w 0.3 MPX,pitch 40.44 MPX,nf 1]
sd_pad MPX 0 vddl vddl
sd_pad MPX 1 x p2
set gx [expr {$mx + 20.37}]
rect poly [expr {$gx - 0.3}] [expr {$pmos_y + 0.3}] [expr {$gx + 0.3}] [expr {$pmos_y + 1.2}]
rect pc [expr {$gx - 0.08}] [expr {$pmos_y + 0.82}] [expr {$gx + 0.08}] [expr {$pmos_y + 0.98}]
rect metal1 [expr {$gx - 0.2}] [expr {$pmos_y + 0.7}] [expr {$gx + 0.2}] [expr {$pmos_y + 1.45}]
rect via1 [expr {$gx - 0.1}] [expr {$pmos_y + 1.15}] [expr {$gx + 0.1}] [expr {$pmos_y + 1.35}]
drop vss vss $gx [expr {$pmos_y + 1.4}]

# Wells, their ties under the rails
set rail [expr {$level(vs)}]
foreach {x1 x2 diff cont} {0.7 36.9 hvnsd hvnsc 59.0 67.9 hvnsd hvnsc 70.1 118.6 nsd nsc} {
    rect nwell $x1 [expr {$pmos_y - 0.7}] $x2 [expr {$rail + 0.9}]
    tie $diff $cont [expr {$x1 + 0.7}] [expr {$rail - 0.2}] [expr {$x2 - 0.7}] [expr {$rail + 0.2}]
    rect metal1 [expr {$x1 + 0.7}] [expr {$rail - 0.5}] [expr {$x2 - 0.7}] [expr {$rail + 0.5}]
    rect metal2 [expr {$x1 + 0.7}] [expr {$rail - 0.5}] [expr {$x2 - 0.7}] [expr {$rail + 0.5}]
    via1_row [expr {$x1 + 0.7}] [expr {$x2 - 0.7}] [expr {$rail - 0.35}]
}

# MS's drain up to the vs rail
drop vs p3 36.0 $rail

# Jumpers between the NMOS, PMOS, gate and analog tracks
jumper pb 1.6 n1 p1 t1
jumper d1 19.0 n4 p1 t2
jumper o 28.8 n7 p2 t1
jumper ok2 33.8 n8 p3 t1
jumper st 39.5 n9 t2
jumper nref 42.0 n2 a6
jumper nok 50.5 n1 p4 t3
jumper h 52.3 n3 a4
jumper rb 73.2 a5 p5
jumper ok1 54.4 n4 p5
jumper vs 58.0 a2 p3
jumper enb_h 64.6 n1 p1 t2
jumper en_h 67.5 n3 p2 t1
jumper enb 68.8 n5 p4 t4
jumper en 69.5 n2 t3
jumper x 75.5 n6 p2 t1
jumper vddh_ok 76.1 n8 p1

draw_tracks
check_apart

# Ports
pin vss metal2 1.0 $level(vss)
pin vddh metal2 60.0 $rail
pin vddl metal2 71.0 $rail
track_pin en
track_pin vddh_ok
foreach net {vs tap c1 c2 e e2 h nref rb d1 o s ok2 ok1 nok x} {
    track_pin $net 0
}

write_cell $gds

# Amplifier core layout

source layout/draw.tcl
set gds build/layout/rld_amp.gds

# Track heights, in um
# Devices sit in an NMOS row (y 4 to 14) and a PMOS row (y 25 to 35). Each source, drain
# and gate strap runs vertically on metal2 to a horizontal metal3 track, where a via2 joins
# them: tracks n1..n6 serve the NMOS row, p1..p5 the PMOS row and t1..t5 the PMOS row from
# above. The two halves between the rows keep the rows' metal2 apart, so a net on both
# sides takes a metal4 jumper. The vss and vddh rails are metal2 over the well ties.
array set level {
    vss 1.0
    n1 15.4 n2 16.2 n3 17.0 n4 17.8 n5 18.6 n6 19.4
    p1 20.6 p2 21.4 p3 22.2 p4 23.0 p5 23.8
    t1 37.0 t2 37.8 t3 38.6 t4 39.4 t5 40.2
    vddh 41.5
}
set bars {vss vddh}
set nmos_y 4.0
set pmos_y 25.0

drc off
load rld_amp -force
box values 0 0 0 0

# Input pair, M1 (A) and M2 (B) interleaved ABBA ABBA between dummies, in its own well
set pair_units {D A B B A A B B A D}
set pair_drain {A d1 B a}
set pair_gate {A feedback B inp}
array set gate_lev {feedback t3 inp t4}
array set drain_lev {d1 p1 a p2}
set i 0
foreach unit $pair_units {
    set name pair$i
    mos $name sg13_hv_pmos 10 1 2 [expr {20.5 + 4.0 * $i}] $pmos_y
    if {$unit eq "D"} {
        foreach k {0 1 2} { sd $name $k tail t1 }
        gate $name 0 tail t1
        # Well tie to tail where the dummy's stripes cross it
        foreach k {0 2} {
            set x [stripe $name $k]
            rect via1 [expr {$x - 0.1}] 35.85 [expr {$x + 0.1}] 36.05
        }
    } else {
        set drain [dict get $pair_drain $unit]
        set g [dict get $pair_gate $unit]
        sd $name 0 $drain $drain_lev($drain)
        sd $name 2 $drain $drain_lev($drain)
        sd $name 1 tail t1
        gate $name 0 $g $gate_lev($g)
    }
    incr i
}
ring hvnsd hvnsc 19.5 24.0 60.56 36.4
rect metal1 19.5 35.8 60.56 36.6
rect nwell 18.8 23.3 61.2 37.1

# Mirror, M3 (A) and M4 (B) interleaved ABBA between dummies, one gate strap
set mirror_units {D A B B A D}
set i 0
foreach unit $mirror_units {
    set name mirror$i
    mos $name sg13_hv_nmos 10 1 1 [expr {35.0 + 2.6 * $i}] $nmos_y
    sd $name 1 vss vss
    switch $unit {
        D { sd $name 0 vss vss; gate $name 0 vss vss }
        A { sd $name 0 d1 n1 }
        B { sd $name 0 a n2 }
    }
    incr i
}
rect metal1 [stripe mirror1 0] 14.14 [stripe mirror4 1] 14.40
gate mirror1 0 d1 n1
ring hvpsd hvpsc 34.2 0.8 50.48 15.0

# Second stage, replica and nulling device, side by side
mos M5 sg13_hv_nmos 10 1 25 91.0 $nmos_y
sds M5 drive n3 vss vss
gate M5 12 a n2
mos M11 sg13_hv_nmos 10 1 4 127.5 $nmos_y
sds M11 rep n1 vss vss
gate M11 1 rep n1
mos M10 sg13_hv_nmos 10 1 4 135.0 $nmos_y
sds M10 g9 n4 rep n1
gate M10 1 g9 n4
# M9's longer fingers reach below the row, inside a tie ring of their own
mos M9 sg13_hv_nmos 22 1 10 143.0 [expr {$nmos_y + 10.0 - 22.0}]
sds M9 a n2 nz n5
gate M9 5 g9 n4

# Output switch, NMOS half
mos Mon sg13_hv_nmos 10 0.45 10 162.0 $nmos_y
sds Mon drive n3 out n1
gate Mon 5 run n6
ring hvpsd hvpsc 161.2 0.8 171.4 15.0

# Run logic and feedback select, NMOS half
mos Mr3 sg13_hv_nmos 1 0.45 1 2.0 $nmos_y
sd Mr3 0 run n6
sd Mr3 1 vss vss
gate Mr3 0 pd n1
mos Mr4 sg13_hv_nmos 1 0.45 1 4.6 $nmos_y
sd Mr4 0 run n6
sd Mr4 1 vss vss
gate Mr4 0 park n5
mos Mi2 sg13_hv_nmos 1 0.45 1 7.2 $nmos_y
sd Mi2 0 run_b n2
sd Mi2 1 vss vss
gate Mi2 0 run n6
mos Mfn sg13_hv_nmos 2 0.45 1 9.8 $nmos_y
sd Mfn 0 inn n5
sd Mfn 1 feedback n4
gate Mfn 0 run n6
mos Mln sg13_hv_nmos 2 0.45 1 12.4 $nmos_y
sd Mln 0 drive n3
sd Mln 1 feedback n4
gate Mln 0 run_b n2
mos Mpd sg13_hv_nmos 1 0.45 1 15.0 $nmos_y
sd Mpd 0 a n2
sd Mpd 1 vss vss
gate Mpd 0 pd n1
mos Moff9 sg13_hv_nmos 1 0.45 1 17.6 $nmos_y
sd Moff9 0 g9 n4
sd Moff9 1 vss vss
gate Moff9 0 pd n1
ring hvpsd hvpsc 1.0 0.8 19.6 15.0

# Run logic and feedback select, PMOS half
mos Mr1 sg13_hv_pmos 2 0.45 1 2.0 $pmos_y
sd Mr1 0 run_p p1
sd Mr1 1 vddh vddh
gate Mr1 0 pd t1
mos Mr2 sg13_hv_pmos 2 0.45 1 4.6 $pmos_y
sd Mr2 0 run p2
sd Mr2 1 run_p p1
gate Mr2 0 park t2
mos Mi1 sg13_hv_pmos 2 0.45 1 7.2 $pmos_y
sd Mi1 0 run_b p3
sd Mi1 1 vddh vddh
gate Mi1 0 run t4
mos Mfp sg13_hv_pmos 4 0.45 1 9.8 $pmos_y
sd Mfp 0 inn p4
sd Mfp 1 feedback p5
gate Mfp 0 run_b t5
mos Mlp sg13_hv_pmos 4 0.45 1 12.4 $pmos_y
sd Mlp 0 drive p1
sd Mlp 1 feedback p5
gate Mlp 0 run t4
ring hvnsd hvnsc 1.0 24.0 14.5 41.7
rect nwell 0.3 23.3 15.2 42.4

# Tail, replica feed and second-stage load
mos M7 sg13_hv_pmos 2 1 8 65.0 $pmos_y
sds M7 tail t1 vddh vddh
gate M7 3 vbp t2
mos M12 sg13_hv_pmos 2 1 8 78.0 $pmos_y
sds M12 g9 p1 vddh vddh
gate M12 3 vbp t2
mos M6 sg13_hv_pmos 2 1 50 91.0 $pmos_y
sds M6 drive p2 vddh vddh
gate M6 12 vbp t2
gate M6 37 vbp t2

# Output switch, PMOS half
mos Mop sg13_hv_pmos 10 0.45 20 162.0 $pmos_y
sds Mop drive p2 out p3
gate Mop 10 run_b t5
ring hvnsd hvnsc 64.2 24.0 179.8 41.7
rect nwell 63.5 23.3 180.5 42.4

# Jumpers between the NMOS, PMOS and top tracks
jumper pd 3.3 n1 t1
jumper park 5.9 n5 t2
jumper run 6.6 n6 p2 t4
jumper run_b 8.7 n2 p3 t5
jumper inn 11.4 n5 p4
jumper feedback 12.0 n4 p5 t3
jumper drive 14.2 n3 p1
jumper d1 42.0 n1 p1
jumper a 44.0 n2 p2
jumper g9 84.0 n4 p1
foreach x {100.0 125.0 150.0 175.0} { jumper drive $x n3 p2 }
jumper out 166.0 n1 p3

# vss rail and substrate ties
tie hvpsd hvpsc 1.0 0.8 142.1 1.2
rect metal1 1.0 0.5 142.1 1.5
rect metal2 1.0 0.5 141.0 1.5
via1_row 1.0 141.0 0.65
tie hvpsd hvpsc 141.7 -9.9 142.1 15.0
tie hvpsd hvpsc 141.7 -9.9 158.2 -9.5
tie hvpsd hvpsc 157.8 -9.9 158.2 15.0
tie hvpsd hvpsc 157.8 0.8 172.0 1.2
tie hvpsd hvpsc 90.2 0.8 90.6 15.0
tie hvpsd hvpsc 90.2 14.6 158.2 15.0

# vddh rail over the well ties
foreach {x1 x2} {1.0 14.5 64.2 179.8} {
    rect metal1 $x1 41.0 $x2 42.0
    via1_row $x1 $x2 41.15
}
rect metal2 1.0 41.0 180.0 42.0

# Compensation capacitor, four units: top plates nz on TopMetal1, bottom plates drive on Metal5
set cc_x {184.0 208.55}
set cc_y {-8.0 16.55}
set n 1
foreach y $cc_y {
    foreach x $cc_x {
        box values [c $x] [c $y] [c $x] [c $y]
        magic::gencell sg13g2::cap_cmim Cc$n w 22.35 l 22.35 doports 0
        incr n
    }
}
rect metal5 195.0 15.0 199.0 17.1
rect metal5 219.5 15.0 223.5 17.1
rect metal5 207.0 2.0 209.1 6.0
rect metal5 207.0 26.5 209.1 30.5
rect metal6 195.0 14.0 199.0 18.0
rect metal6 219.5 14.0 223.5 18.0
rect metal6 205.5 2.0 210.1 6.0
rect metal6 205.5 26.5 210.1 30.5

# drive onto the bottom plates
lappend tracks(n3,drive) 182.0
rect via3 181.9 16.9 182.1 17.1
rect metal4 181.7 16.7 182.3 17.3
rect via4 181.9 16.9 182.1 17.1
rect metal5 181.7 16.7 184.5 17.3

# nz up to the top plates
lappend tracks(n5,nz) 180.5
rect via3 180.4 18.5 180.6 18.7
rect metal4 180.2 18.3 180.8 18.9
rect via4 180.4 18.5 180.6 18.7
rect metal5 180.19 18.29 180.81 18.91
rect via5 180.19 18.29 180.81 18.91
rect metal6 179.68 17.78 186.0 19.42

draw_tracks
check_apart

# Ports and probed nets
foreach net {inp inn out vbp pd park} {
    track_pin $net
}
pin vddh metal2 1.5 41.5
pin vss metal2 1.5 1.0
foreach net {a nz g9 rep drive d1 tail feedback} {
    track_pin $net 0
}

write_cell $gds

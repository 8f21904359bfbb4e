# Drawing procedures shared by the cell scripts
#
# A cell script sets the arrays level (track and rail heights, in um) and the list bars
# (the rails among them), draws its devices with mos, wires every source, drain and gate
# to a metal3 track or a metal2 rail with sd, sds and gate (sd_at, sd_pad and gate_at
# where a stripe or strap needs its via elsewhere), reaches Metal5 with stack_m2_m5,
# joins tracks of one net with jumper, and ends with draw_tracks, check_apart, its pins
# and write_cell.

set verticals {}
set jumpers {}

# Coordinate on the 5 nm grid
proc c {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [c $x1] [c $y1] [c $x2] [c $y2]
    paint $layer
}

# Generator's margins around the diffusion, left and below
# The PMOS generators draw their well beyond the diffusion; the NMOS ones only the gate
# contact's poly below it.
array set mos_margin {
    sg13_hv_pmos {0.62 0.62}
    sg13_lv_pmos {0.31 0.31}
    sg13_hv_nmos {0.0 0.18}
    sg13_lv_nmos {0.0 0.18}
}

# Kit device, placed by its diffusion's lower-left corner
# Sources and drains keep metal1 only over the diffusion, which halves the coupling
# between neighbouring stripes.
proc mos {name type w l nf x y} {
    global dev mos_margin
    lassign $mos_margin($type) margin below
    box values [c [expr {$x - $margin}]] [c [expr {$y - $below}]] \
        [c [expr {$x - $margin}]] [c [expr {$y - $below}]]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 conn_gates 1 \
        viagate 0 viasrc 0 viadrn 0 topc 1 botc 0 doports 0
    set pitch [expr {$l + 0.38}]
    array set dev [list $name,x $x $name,y $y $name,w $w $name,pitch $pitch $name,nf $nf]

    # The stripes below assume the generator's finger pitch
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    if {abs($width - ($nf * $pitch + 0.3 + 2 * $margin)) > 0.003} {
        error "$name is [format %.3f $width] um wide"
    }
    select clear

    # Gate strap along the top, for a via1 anywhere on it
    rect metal1 [stripe $name 0] [expr {$y + $w + 0.14}] [stripe $name $nf] [expr {$y + $w + 0.40}]
}

proc stripe {name k} {
    global dev
    return [expr {$dev($name,x) + 0.15 + $k * $dev($name,pitch)}]
}

proc gate_x {name k} {
    global dev
    return [expr {$dev($name,x) + 0.15 + ($k + 0.5) * $dev($name,pitch)}]
}

# Metal2 from y1 to a track or rail, with a via2 onto a track
proc drop {net lev x y1} {
    global level bars tracks verticals
    set y2 $level($lev)
    if {$lev in $bars} {
        set end $y2
    } elseif {$y2 > $y1} {
        set end [expr {$y2 + 0.15}]
    } else {
        set end [expr {$y2 - 0.15}]
    }
    set low [expr {min($y1, $end)}]
    set high [expr {max($y1, $end)}]
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    lappend verticals [list $x $low $high $net]
    if {$lev ni $bars} {
        rect via2 [expr {$x - 0.1}] [expr {$y2 - 0.1}] [expr {$x + 0.1}] [expr {$y2 + 0.1}]
        lappend tracks($lev,$net) $x
    }
}

# Source or drain stripe k to a net, from the end that faces its track
proc sd {name k net lev} {
    global dev level
    set x [stripe $name $k]
    set top [expr {$dev($name,y) + $dev($name,w)}]
    if {$level($lev) > $top} {
        set y [expr {$top - 0.3}]
        set start [expr {$y - 0.15}]
    } else {
        set y [expr {$dev($name,y) + 0.3}]
        set start [expr {$y + 0.15}]
    }
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    drop $net $lev $x $start
}

# Every even stripe to one net, every odd stripe to another
proc sds {name even even_lev odd odd_lev} {
    global dev
    for {set k 0} {$k <= $dev($name,nf)} {incr k} {
        if {$k % 2 == 0} {
            sd $name $k $even $even_lev
        } else {
            sd $name $k $odd $odd_lev
        }
    }
}

# Gate strap to a net through a via1 above gate k
proc gate {name k net lev} {
    global dev level
    set x [gate_x $name $k]
    set y [expr {$dev($name,y) + $dev($name,w) + 0.27}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$level($lev) > $y} {
        drop $net $lev $x [expr {$y - 0.15}]
    } else {
        drop $net $lev $x [expr {$y + 0.15}]
    }
}

# Source or drain stripe k through a via1 at height y
proc sd_at {name k net lev y} {
    global level
    set x [stripe $name $k]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$level($lev) > $y} {
        drop $net $lev $x [expr {$y - 0.15}]
    } else {
        drop $net $lev $x [expr {$y + 0.15}]
    }
}

# Stripe k of a 0.3 um device through a metal1 pad below its diffusion
# The stripe's own metal1 is too short to enclose a via1.
proc sd_pad {name k net lev} {
    global dev
    set x [stripe $name $k]
    set y $dev($name,y)
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y + 0.1}]
    sd_at $name $k $net $lev [expr {$y - 0.25}]
}

# Gate strap to a net through a via1 at x, the strap lengthened to reach it
proc gate_at {name x net lev} {
    global dev level
    set y [expr {$dev($name,y) + $dev($name,w) + 0.27}]
    set left [expr {min($x - 0.15, [stripe $name 0])}]
    set right [expr {max($x + 0.15, [stripe $name $dev($name,nf)])}]
    rect metal1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$level($lev) > $y} {
        drop $net $lev $x [expr {$y - 0.15}]
    } else {
        drop $net $lev $x [expr {$y + 0.15}]
    }
}

# Via stack from metal2 up to metal5, centred on x y
proc stack_m2_m5 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal4 between tracks of one net
proc jumper {net x args} {
    global level tracks jumpers
    set ys {}
    foreach lev $args {
        set y $level($lev)
        lappend ys $y
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lappend tracks($lev,$net) $x
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    lappend jumpers [list $x $low $high $net]
}

# Tie strip with one row of contacts
proc tie {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.12}] [expr {$ym - 0.08}] [expr {$x2 - 0.12}] [expr {$ym + 0.08}]
        rect metal1 [expr {$x1 + 0.05}] [expr {$ym - 0.15}] [expr {$x2 - 0.05}] [expr {$ym + 0.15}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xm - 0.08}] [expr {$y1 + 0.12}] [expr {$xm + 0.08}] [expr {$y2 - 0.12}]
        rect metal1 [expr {$xm - 0.15}] [expr {$y1 + 0.05}] [expr {$xm + 0.15}] [expr {$y2 - 0.05}]
    }
}

# Closed ring of tie strips
proc ring {diff contact x1 y1 x2 y2} {
    tie $diff $contact $x1 $y1 $x2 [expr {$y1 + 0.4}]
    tie $diff $contact $x1 [expr {$y2 - 0.4}] $x2 $y2
    tie $diff $contact $x1 $y1 [expr {$x1 + 0.4}] $y2
    tie $diff $contact [expr {$x2 - 0.4}] $y1 $x2 $y2
}

# Row of via1 between a tie's metal1 and a metal2 rail
proc via1_row {x1 x2 y} {
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.3} {set x [expr {$x + 1.0}]} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc pin {name layer x y {port 1}} {
    box values [c [expr {$x - 0.05}]] [c [expr {$y - 0.05}]] [c [expr {$x + 0.05}]] [c [expr {$y + 0.05}]]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Metal3 tracks, each from its first to its last via
# Fills the array track (net to level and left end) for the pins.
proc draw_tracks {} {
    global level tracks track
    set drawn {}
    foreach key [lsort [array names tracks]] {
        lassign [split $key ,] lev net
        set x1 [expr {[tcl::mathfunc::min {*}$tracks($key)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$tracks($key)] + 0.3}]
        foreach other $drawn {
            lassign $other olev onet ox1 ox2
            if {$olev eq $lev && $x1 < $ox2 + 0.5 && $ox1 < $x2 + 0.5} {
                error "tracks $net and $onet overlap on $lev"
            }
        }
        lappend drawn [list $lev $net $x1 $x2]
        set y $level($lev)
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        set track($net) [list $lev $x1]
    }
}

# Stop on verticals or jumpers of different nets that touch
proc check_apart {} {
    global verticals jumpers
    foreach kind {verticals jumpers} gap {0.41 0.51} {
        set items [set $kind]
        for {set i 0} {$i < [llength $items]} {incr i} {
            lassign [lindex $items $i] x low high net
            for {set j [expr {$i + 1}]} {$j < [llength $items]} {incr j} {
                lassign [lindex $items $j] ox olow ohigh onet
                if {$net ne $onet && abs($x - $ox) < $gap && $low < $ohigh + 0.21 && $olow < $high + 0.21} {
                    error "$kind of $net and $onet at x $x and $ox touch"
                }
            }
        }
    }
}

# Pin on a net's metal3 track, at its left end
proc track_pin {net {port 1}} {
    global track level
    lassign $track($net) lev x
    pin $net metal3 [expr {$x + 0.2}] $level($lev) $port
}

# Write the top cell's GDS
proc write_cell {gds} {
    select top cell
    file mkdir [file dirname $gds]
    gds write $gds
    quit -noprompt
}

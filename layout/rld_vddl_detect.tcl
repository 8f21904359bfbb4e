# VDDL detector layout

source layout/draw.tcl
set gds build/layout/rld_vddl_detect.gds

drc off
load rld_vddl_detect -force
box values 0 0 0 0

# Pull-up stack, MP1 to MP8 as one row of eight 30 um gates in series
# One generator call with nf 8 shares each inner diffusion between two gates; those
# stripes are s1 to s7 and stay unwired. Stripe 0 is MP1's source on vddh, stripe 8
# MP8's drain on absent. The gate strap along the top joins the eight gates on vddl.
mos MP sg13_hv_pmos 0.3 30 8 1.0 1.4
set x_absent [stripe MP 8]

# Widen the inner stripes' metal1 to the minimum area
for {set k 1} {$k < 8} {incr k} {
    set x [stripe MP $k]
    rect metal1 [expr {$x - 0.3}] 1.47 [expr {$x + 0.3}] 1.63
}

# Well tie along the row, under the vddh rail
tie hvnsd hvnsc 1.0 0.4 244.34 0.8
rect nwell 0.3 -0.3 245.04 2.32
rect metal1 1.0 0.1 244.34 1.0
rect metal2 1.0 0.1 251.0 1.0
via1_row 1.0 244.34 0.55

# MP1's source down to the rail
set x [stripe MP 0]
rect metal1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] 1.63

# MP8's drain out to a via1 beyond the gate strap's end
rect metal1 [expr {$x_absent - 0.13}] 1.42 245.8 1.63
rect metal1 245.2 1.42 245.8 2.2
rect via1 245.4 1.8 245.6 2.0

# Pull-down, inside a substrate tie ring above the stack's drain end
mos MN sg13_hv_nmos 0.5 0.45 1 241.5 4.3
ring hvpsd hvpsc 240.5 3.3 243.63 6.1

# MN's source to the ring, its drain to metal2
set x [stripe MN 0]
rect metal1 240.7 4.4 $x 4.7
set x [stripe MN 1]
rect via1 [expr {$x - 0.1}] 4.45 [expr {$x + 0.1}] 4.65
rect metal2 [expr {$x - 0.15}] 4.45 245.6 4.65

# MN's gate down to the stack's gate strap
set x [expr {[stripe MN 0] + 0.25}]
rect via1 [expr {$x - 0.1}] 4.97 [expr {$x + 0.1}] 5.17
rect via1 [expr {$x - 0.1}] 1.87 [expr {$x + 0.1}] 2.07
rect metal2 [expr {$x - 0.1}] 1.77 [expr {$x + 0.1}] 5.27

# absent on metal2, from MP8 and MN up to the capacitor's via stack
rect metal2 245.4 1.7 245.6 9.3

# Coupling capacitor, 14 x 14 um: top plate absent on TopMetal1, bottom plate vddh on Metal5
box values [c 247.0] [c 1.6] [c 247.0] [c 1.6]
magic::gencell sg13g2::cap_cmim C1 w 14 l 14 doports 0

# absent up to the top plate
stack_m2_m5 245.5 9.0
rect metal5 245.19 8.69 245.81 9.31
rect via5 245.19 8.69 245.81 9.31
rect metal6 244.68 8.18 248.5 9.82

# vddh rail up to a tab on the bottom plate
stack_m2_m5 249.5 0.55
rect metal5 248.0 0.0 251.0 1.7

# Ports
pin vddh metal2 1.5 0.55
pin vddl metal1 120.0 1.97
pin vss metal1 242.0 5.9
pin absent metal2 245.5 6.0

write_cell $gds

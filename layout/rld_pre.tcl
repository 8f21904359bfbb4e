# Precharge switch layout

source layout/draw.tcl
set gds build/layout/rld_pre.gds

# Track heights, in um
# The NMOS row (y 4 to 9) takes its tracks n1..n3 above it, the PMOS row (y 15.6 to
# 20.6) its tracks p1, p2 below and t1 above; metal4 jumpers join a and b across.
# The gate track on runs beside a, the side driven through the input's source
# resistance, and two tracks away from b, the line.
array set level {
    vss 1.0
    n1 10.4 n2 11.2 n3 12.0
    p1 13.2 p2 14.0
    t1 22.6
    vddh 23.7
}
set bars {vss vddh}
set nmos_y 4.0
set pmos_y 15.6

drc off
load rld_pre -force
box values 0 0 0 0

# NMOS half, fingers a b a b a
# Its 3 a stripes and the PMOS's 4 give a and b 7 stripes each, so the two sides of
# the switch carry equal junction and overlap capacitance and share the channel charge
# evenly as it opens.
mos MN sg13_hv_nmos 5 0.45 4 3.46 $nmos_y
sds MN a n2 b n3
gate MN 0 on n1
gate MN 3 on n1
ring hvpsd hvpsc 2.66 0.8 7.88 10.0

# PMOS half, fingers b a b a b a b a b
mos MP sg13_hv_pmos 5 0.4 8 2.0 $pmos_y
sds MP b p1 a p2
gate MP 1 on_b t1
gate MP 6 on_b t1
ring hvnsd hvnsc 1.2 14.6 9.34 24.0
rect nwell 0.5 13.9 10.04 24.7

# Jumpers between the NMOS and PMOS tracks
jumper a 1.6 n2 p2
jumper b 9.2 n3 p1

# vss rail over the NMOS ring's lower tie
rect metal1 2.66 0.5 7.88 1.5
rect metal2 2.66 0.5 7.88 1.5
via1_row 2.66 7.88 0.65

# vddh rail over the well ring's upper tie
rect metal1 1.2 23.2 9.34 24.2
via1_row 1.2 9.34 23.35
rect metal2 1.2 23.2 9.34 24.2

draw_tracks
check_apart

# Ports
foreach net {a b on on_b} {
    track_pin $net
}
pin vddh metal2 1.7 23.7
pin vss metal2 3.16 1.0

write_cell $gds

* Stand-in for rld_amp and rld_bias: a two-pole loop of known gain
* Parameters: gain_fast pole1_fast pole2_fast gain_lp pole1_lp pole2_lp
*             sign_fast width_ratio gate9_lp m9_named
* The bias sets vbp 1 V below vddh in fast mode and 0.5 V in low-power
* mode; the amplifier reads its mode there. Each mode is a gain into two
* poles, out = sign * gain / ((1 + s/p1) (1 + s/p2)) * (inp - inn). M5 and
* M9 are kit devices for the Rz reading: gm5 / gds9 is W5 / W9 by the
* square law, less the slope factor of the saturated M5; gate9_lp scales
* M9's gate in low-power mode (0 turns M9 off there); m9_named = 0 renames
* M9, as a netlist with renumbered devices would.

.subckt rld_bias vddh vss iref vbp en_h en_hb fast_h fast_hb
* Sink the reference current
riref iref vss 10k
* Set the overdrive from the mode pins
bvbp vbp vss v = v(vddh) - (1.0 * v(fast_h) + 0.5 * v(fast_hb)) / v(vddh)
.ends rld_bias

.subckt rld_amp vddh vss inp inn out vbp pd park
.param two_pi = 6.283185307179586
* Read the mode: 1 fast, 0 low-power
bmode mode vss v = (v(vddh) - v(vbp) - 0.5) / 0.5

* Fast mode: gain and first pole
gfast1 vss fast1 inp inn {sign_fast * gain_fast / 1k}
rfast1 fast1 vss 1k
cfast1 fast1 vss {1 / (two_pi * pole1_fast * 1k)}
* Fast mode: second pole
gfast2 vss fast2 fast1 vss 1m
rfast2 fast2 vss 1k
cfast2 fast2 vss {1 / (two_pi * pole2_fast * 1k)}

* Low-power mode: gain and first pole
glp1 vss lp1 inp inn {gain_lp / 1k}
rlp1 lp1 vss 1k
clp1 lp1 vss {1 / (two_pi * pole1_lp * 1k)}
* Low-power mode: second pole
glp2 vss lp2 lp1 vss 1m
rlp2 lp2 vss 1k
clp2 lp2 vss {1 / (two_pi * pole2_lp * 1k)}

* Drive out from the selected mode, stiff against the load
bout out vss v = v(mode) * v(fast2) + (1 - v(mode)) * v(lp2)

* Bias M5 saturated and M9 at Vds = 0 from one gate
vgate gate vss 1
bgate9 gate9 vss v = v(gate) * (v(mode) + (1 - v(mode)) * {gate9_lp})
* Long and wide: square law, no narrow-channel shift
xm5 vddh gate vss vss sg13_hv_nmos w=40u l=5u ng=1 m=1
.if (m9_named == 1)
xm9 vss gate9 vss vss sg13_hv_nmos w={width_ratio * 40u} l=5u ng=1 m=1
.else
xm1 vss gate9 vss vss sg13_hv_nmos w={width_ratio * 40u} l=5u ng=1 m=1
.endif
.ends rld_amp

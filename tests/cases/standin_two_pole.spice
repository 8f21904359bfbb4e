* Stand-in for rld_amp and rld_bias: a two-pole loop of known gain
* Parameters: gain_fast pole1_fast pole2_fast gain_lp pole1_lp pole2_lp
*             sign_fast rz_fast gm5_fast rz_lp gm5_lp cc nets_named
* The bias sets vbp 1 V below vddh in fast mode and 0.5 V in low-power
* mode; the amplifier reads its mode there. Each mode is a gain into two
* poles, out = sign * gain / ((1 + s/p1) (1 + s/p2)) * (inp - inn), driven
* from the node drive through 1 ohm. Beside it, the nets a and nz obey the
* second stage's equations: Rz from a to nz, Cc from nz to drive, and
* v(a) = (i(Cc) - i(drive to out)) / gm5, so the current that leaves drive is
* -gm5 v(a) + j w Cc (v(nz) - v(drive)). nets_named = 0 renames nz, as a layout
* without that label would.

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

* Drive out from the selected mode through 1 ohm
bdrive drive vss v = v(mode) * v(fast2) + (1 - v(mode)) * v(lp2)
vswitch drive switch 0
rswitch switch out 1

* Second stage's nets: Rz and gm5 of the selected mode, Cc
.if (nets_named == 1)
bzero a nz i = (v(a) - v(nz)) / (v(mode) * {rz_fast} + (1 - v(mode)) * {rz_lp})
vcc nz_cap ccbot 0
cc nz nz_cap {cc}
.else
bzero a nz_other i = (v(a) - v(nz_other)) / (v(mode) * {rz_fast} + (1 - v(mode)) * {rz_lp})
vcc nz_cap ccbot 0
cc nz_other nz_cap {cc}
.endif
vbot ccbot drive 0
ba a vss v = (i(vcc) - i(vswitch)) / (v(mode) * {gm5_fast} + (1 - v(mode)) * {gm5_lp})
.ends rld_amp

* Stand-in for rld_bias and the bench's load copies: known currents
* Parameters: vsg_fast vsg_lp exchanged fast_stuck driven r_drive r_bank r_iref
*             leak scale_m7 scale_m6 scale_m12
* The bank holds vbp at vddh - vsg_fast while en_h and fast_h are high,
* vddh - vsg_lp while en_h is high and fast_h low, and at vddh while en_h
* is low. exchanged = 1 reads fast_hb in place of fast_h; fast_stuck = 1
* keeps the fast level whatever fast_h does; driven = 0 leaves vbp to the
* loads' gates alone. vbp follows through r_drive into the bench's 20 fF
* route. The bank's vddh pin draws vddh / r_bank at all times.
* Each load finger carries 5 uA per volt of vsg plus leak, times the load's
* scale, so a load of ng fingers carries ng * scale * (5u * vsg + leak).

.subckt rld_bias vddh vss iref vbp en_h en_hb fast_h fast_hb
* Logic levels of the control lines, 10 mV wide about half of vddh
benable enable vss v = 0.5 * (1 + tanh((v(en_h) - v(vddh) / 2) / 10m))
bselect select vss v = 0.5 * (1 + tanh(((1 - {exchanged}) * v(fast_h) + {exchanged} * v(fast_hb) - v(vddh) / 2) / 10m))
bfast fast vss v = {fast_stuck} + (1 - {fast_stuck}) * v(select)

* vbp through r_drive from the level the lines ask for
btarget target vss v = v(vddh) - v(enable) * (v(fast) * {vsg_fast} + (1 - v(fast)) * {vsg_lp})
bdrive vbp vss i = {driven} * (v(vbp) - v(target)) / {r_drive}

* Pin currents
rbank vddh vss {r_bank}
riref iref vss {r_iref}
.ends rld_bias

.subckt standin_load d g s b w=1u l=1u ng=1 m=1 scale=1
bload s d i = {ng} * {scale} * (5u * max(v(s) - v(g), 0) + {leak})
.ends standin_load

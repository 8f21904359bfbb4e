* Stand-in for the amplifier core: a two-pole loop of known gain
* Parameters: gain pole1 pole2 polarity
* out = polarity * gain / ((1 + s/p1) (1 + s/p2)) * (inp - inn), driven stiffly;
* the bench's vbp, pd and park are loaded and otherwise ignored.

.subckt rld_amp vddh vss inp inn out vbp pd park
.param two_pi = 6.283185307179586
rvbp vbp vss 1meg
g1 vss first inp inn {polarity * gain / 1k}
r1 first vss 1k
c1 first vss {1 / (two_pi * pole1 * 1k)}
g2 vss second first vss 1m
r2 second vss 1k
c2 second vss {1 / (two_pi * pole2 * 1k)}
eout out vss second vss 1
.ends rld_amp

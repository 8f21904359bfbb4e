* Stand-in for rld_amp and rld_bias: a buffer with a known offset
* Parameters: offset driven
* out = inp + offset while driven = 1; with driven = 0 out is left open,
* as a buffer that never drives its output.

.subckt rld_bias vddh vss iref vbp en_h en_hb fast_h fast_hb
* Sink the reference current
riref iref vss 10k
* Hold vbp 1 V below vddh
vvbp vddh vbp 1
.ends rld_bias

.subckt rld_amp vddh vss inp inn out vbp pd park
.if (driven == 1)
* Follow inp with the offset in series
voffset shifted inp {offset}
eout out vss shifted vss 1
.endif
.ends rld_amp

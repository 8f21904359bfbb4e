* Stand-in for rld_amp and rld_bias: supply ripple through a known pole
* Parameters: coupling ripple_pole
* out follows inp at DC; a change on vddh reaches out scaled by coupling
* through one pole at ripple_pole, so v(out)/v(vddh) is
* coupling / (1 + s/ripple_pole).

.subckt rld_bias vddh vss iref vbp en_h en_hb fast_h fast_hb
* Sink the reference current
riref iref vss 10k
* Hold vbp 1 V below vddh
vvbp vddh vbp 1
.ends rld_bias

.subckt rld_amp vddh vss inp inn out vbp pd park
.param two_pi = 6.283185307179586
* Scale the supply and filter it
ecouple ripple vss vddh vss {coupling}
rpole ripple filtered 1k
cpole filtered vss {1 / (two_pi * ripple_pole * 1k)}
* Add the filtered change to inp
bout out vss v = v(inp) + v(filtered) - {coupling * vdd}
.ends rld_amp

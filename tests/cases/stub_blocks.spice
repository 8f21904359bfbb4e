* Stand-ins for the analog blocks of rld_top, for a run of its logic alone
* The VDDH detector's stand-in raises vddh_ok with en.
* Each output has a resistive path to vss, so that every node has a DC path.

.subckt rld_vddl_detect vddh vddl vss absent
rabsent absent vss 1meg
.ends rld_vddl_detect

.subckt rld_vddh_detect vddh vddl vss en vddh_ok
rok en vddh_ok 1k
.ends rld_vddh_detect

.subckt rld_ls vddh vddl vss in out out_b absent
rout out vss 1meg
rout_b out_b vss 1meg
.ends rld_ls

.subckt rld_bias vddh vss iref vbp en_h en_hb fast_h fast_hb
rvbp vbp vss 1meg
riref iref vss 1meg
.ends rld_bias

.subckt rld_amp vddh vss inp inn out vbp en_hb park_h
rout out vss 1meg
.ends rld_amp

.subckt rld_pre vddh vss vin vout on on_b
ron vin vout 1meg
.ends rld_pre

.subckt cparasitic a b C=1f
c1 a b {C}
.ends cparasitic

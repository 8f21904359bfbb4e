* Stand-in for rld_ls, rld_pre and rld_vddl_detect: known delays and levels
* Parameters: shift_tau out_level out_b_level kick kick_cap
*             detect_upper detect_lower
* The shifter's input charges an RC of time constant shift_tau; out
* switches to vddh where the RC crosses out_level of vddl, so its rise
* delay is shift_tau ln(1 / (1 - out_level)) and its fall delay
* shift_tau ln(1 / out_level). out_b switches where the RC crosses
* out_b_level, after out opens the switch. The switch closes a to b while
* on is high; as on_b rises, kick volts through kick_cap step the line by
* kick kick_cap / (kick_cap + 10 pF). The detector divides vddh.

.subckt rld_ls vddh vddl vss in out out_b absent
* Copy the input onto the RC
ecopy copy vss in vss 1
rdelay copy slow 1k
cdelay slow vss {shift_tau / 1k}
* Switch out and out_b at their levels, 10 mV wide
bout out vss v = v(vddh) / 2 * (1 + tanh((v(slow) - {out_level} * v(vddl)) / 10m))
bout_b out_b vss v = v(vddh) / 2 * (1 - tanh((v(slow) - {out_b_level} * v(vddl)) / 10m))
.ends rld_ls

.subckt rld_pre vddh vss a b on on_b
* Close a to b while on is above half of vddh
sclose a b on vss preswitch
.model preswitch sw vt=1.65 vh=0.1 ron=10 roff=1e12
* Kick the line as on_b rises
bkick kick vss v = {kick} * v(on_b) / v(vddh)
ckick kick b {kick_cap}
.ends rld_pre

.subckt rld_vddl_detect vddh vddl vss absent
* Divide vddh onto absent
rupper vddh absent {detect_upper}
rlower absent vss {detect_lower}
.ends rld_vddl_detect

* Stand-in for rld_top: a wake with known times
* Parameters: bump t_pre t_start tau_wake t_ready
* vout is a small bump during BIAS (up to bump volts at 400 ns) on top of
* an exponential rise to 1.6 V from t_start; pre rises at t_pre.

.subckt rld_top vddh vddl vss vin vout iref clk rst_n en mode ready
vbump vout rise pwl(0 0 300n 0 400n {bump} 450n 0)
vrise rise vss exp(0 1.6 {t_start} {tau_wake} 1 1)
vpre pre vss pwl(0 0 {t_pre} 0 {t_pre + 1n} 1.2)
vpark park vss 0
vready ready vss pwl(0 0 {t_ready} 0 {t_ready + 1n} 1.2)
.ends rld_top

* Stand-in for rld_top: known supply currents
* Parameters: i_high i_low t_ready t_down
* i_high flows from vddh and i_low from vddl; ready rises at t_ready and
* falls at t_down.

.subckt rld_top vddh vddl vss vin vout iref clk rst_n en mode ready
ihigh vddh vss {i_high}
ilow vddl vss {i_low}
rout vout vss 1meg
vready ready vss pwl(0 0 {t_ready} 0 {t_ready + 1n} 1.2 {t_down} 1.2 {t_down + 1n} 0)
ven_h en_h vss 0
vpre_h pre_h vss 0
.ends rld_top

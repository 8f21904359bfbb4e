* Stand-in for rld_top: vout steps with known time constants
* Parameters: step_low step_high t_up tau_rise t_down tau_fall t_ready
* ready rises at t_ready.

.subckt rld_top vddh vddl vss vin vout iref clk rst_n en mode ready
vout_model vout vss exp({step_low} {step_high} {t_up} {tau_rise} {t_down} {tau_fall})
vready ready vss pwl(0 0 {t_ready} 0 {t_ready + 1n} 1.2)
.ends rld_top

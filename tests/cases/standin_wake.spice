* Stand-in for rld_top: a wake with known times, hold, precharge error and charge
* Parameters: bump bump_at t_pre t_pre_end t_start tau_wake offset i_draw t_ready
* vout is a bump of bump volts peaking at bump_at, on top of an exponential
* rise from t_start to 1.6 V + offset; pre is high from t_pre to t_pre_end;
* vin draws i_draw from 250 ns to 1.05 us (i_draw x 0.8 us of charge).

.subckt rld_top vddh vddl vss vin vout iref clk rst_n en mode ready
vbump vout rise pwl(0 0 {bump_at - 100n} 0 {bump_at} {bump} {bump_at + 50n} 0)
vrise rise vss exp(0 {1.6 + offset} {t_start} {tau_wake} 1 1)
vpre pre vss pwl(0 0 {t_pre} 0 {t_pre + 1n} 1.2 {t_pre_end} 1.2 {t_pre_end + 1n} 0)
vpark park vss 0
vready ready vss pwl(0 0 {t_ready} 0 {t_ready + 1n} 1.2)
idraw vin vss pwl(0 0 250n 0 250.1n {i_draw} 1.05u {i_draw} 1.0501u 0)
.ends rld_top

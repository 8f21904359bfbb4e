* Stand-in for rld_top: a driver that follows vin through a switch
* Parameters: r_follow t_open t_close i_high t_ready4
* vout follows vin through r_follow (with the bench's 1 kohm and 10 pF),
* is held while the switch is open from t_open to t_close, and ready
* follows the frame's plan with its fourth rise at t_ready4.

.subckt rld_top vddh vddl vss vin vout iref clk rst_n en mode ready
s_follow vin vout control vss follow
.model follow sw(vt=0.6 vh=0.1 ron={r_follow} roff=1e15)
vcontrol control vss pwl(0 1.2 {t_open} 1.2 {t_open + 1n} 0 {t_close} 0 {t_close + 1n} 1.2)
ihigh vddh vss {i_high}
vready ready vss pwl(0 0 1.13u 0 1.131u 1.2 2.5u 1.2 2.501u 0 4.5u 0 4.501u 1.2
+ 5.3u 1.2 5.301u 0 5.6u 0 5.601u 1.2 6.1u 1.2 6.101u 0
+ {t_ready4} 0 {t_ready4 + 1n} 1.2)
.ends rld_top

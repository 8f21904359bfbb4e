* Stand-in for rld_top: ready and the line at known times of the VDDH levels
* Parameters: t_ready_on t_ready_off t_flash flash_width err4 err5 err6 driven
* ready is high from t_ready_on to t_ready_off, and once more for flash_width
* from t_flash (flash_width = 0: never). vout is vin plus err4, err5 and err6
* during the holds of levels 4, 5 and 6 (the bench's times), vin plus 5 mV
* elsewhere. driven = 0 leaves ready open.

.subckt rld_top vddh vddl vss vin vout iref clk rst_n en mode ready
.if (driven == 1)
vready ready flash pwl(0 0 {t_ready_on} 0 {t_ready_on + 1n} 1.2 {t_ready_off} 1.2 {t_ready_off + 1n} 0)
vflash flash vss pwl(0 0 {t_flash} 0 {t_flash + 1n} {1.2 * (flash_width > 0)}
+ {t_flash + 1n + max(flash_width, 1n)} {1.2 * (flash_width > 0)} {t_flash + 2n + max(flash_width, 1n)} 0)
.endif
verror vout vin pwl(0 5m 3.3u 5m 3.301u {err4} 4.4u {err4} 4.401u {err5} 5.6u {err5} 5.601u 5m
+ 5.7u 5m 5.701u {err6} 7.5u {err6} 7.501u 5m)
.ends rld_top

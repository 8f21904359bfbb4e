* Stand-in for rld_vddh_detect: vddh_ok at known times, currents of known size
* Parameters: t_on t_down t_rise t_fall t_deep t_glitch glitch ien ipd inverted
* vddh_ok follows VDDL from t_on after the first enable (2 us) to t_down after the
* drop (5 us), from t_rise to t_fall on the slow ramps, and from 167 us to t_deep
* after the deep drop (168 us); from 172 us it is glitch volts for 100 ns at
* t_glitch. The bench's VDDH ramps at 10 mV/us from 2.3 V at 6 us and back from
* 3.1 V at 86 us. VDDH feeds ien while en is high and ipd while it is low.
* inverted = 1 exchanges high and low. Its 10 kohm output edges take about 0.1 ns.

.subckt rld_vddh_detect vddh vddl vss en vddh_ok
bok okx vss v = v(vddl) * ({inverted} != ((time > 2u + {t_on} && time < 5u + {t_down})
+ || (time > {t_rise} && time < {t_fall}) || (time > 167u && time < 168u + {t_deep})))
+ + (time > {t_glitch} && time < {t_glitch} + 100n ? {glitch} : 0)
rout okx vddh_ok 10k
bload vddh vss i = v(en) > 0.6 ? {ien} : {ipd}
.ends rld_vddh_detect

* Stand-in for rld_vddl_detect: a divider with known levels and current
* Parameters: upper_present lower_present upper_absent lower_up lower_again
*             drift swapped driven cabsent
* While vddl is above 0.5 V, absent divides vddh through upper_present and
* lower_present, so the current from vddh is vddh / (upper_present +
* lower_present); drift raises upper_present by that fraction over the 16 us
* after 4 us. While vddl is below 0.5 V, absent divides vddh through
* upper_absent and lower_up until 10 us, lower_again after. swapped = 1
* exchanges the two states; driven = 0 leaves absent open. cabsent loads
* absent inside the stand-in, to time its rise.

.subckt rld_vddl_detect vddh vddl vss absent
.if (driven == 1)
* Divide vddh onto absent, through the state's resistances
bupper vddh absent i = (v(vddh) - v(absent)) / (((v(vddl) > 0.5) != {swapped})
+ ? {upper_present} * (1 + {drift} * max(time - 4u, 0) / 16u) : {upper_absent})
blower absent vss i = v(absent) / (((v(vddl) > 0.5) != {swapped})
+ ? {lower_present} : (time < 10u ? {lower_up} : {lower_again}))
.endif
.if (cabsent > 0)
cabsent absent vss {cabsent}
.endif
.ends rld_vddl_detect

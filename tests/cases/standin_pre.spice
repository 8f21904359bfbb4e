* Stand-in for rld_pre: a known on-resistance and a known step at opening
* Parameters: ron_low ron_high kick_low kick_high stuck
* While on is above half of vddh the switch conducts with a resistance that runs
* linearly from ron_low at a = 0.8 V to ron_high at a = 1.6 V. As on falls, a kick of
* kick_low (at 0.8 V) to kick_high (at 1.6 V) volts through 1 pF steps the 10 pF line
* by -kick / 11. stuck = 1 keeps it open, stuck = 2 keeps it closed.

.subckt rld_pre vddh vss a b on on_b
* Conduct while on, by the level-dependent resistance
bswitch a b i = ((v(on) > v(vddh) / 2 && {stuck} != 1) || {stuck} == 2) ?
+ (v(a) - v(b)) / ({ron_low} + ({ron_high} - {ron_low}) * (v(a) - 0.8) / 0.8) :
+ 1e-15 * (v(a) - v(b))
* Kick the line as on falls, by an amount that follows a
bkick kick vss v = ({kick_low} + ({kick_high} - {kick_low}) * (v(a) - 0.8) / 0.8) * v(on) / v(vddh)
ckick kick b 1p
.ends rld_pre

VDDH detector: thresholds, start-up, response to a drop, currents

* VDDH: the corner's level; at 5 us down to 2.3 V in 50 ns; from 6 us a ramp up to
* 3.1 V and back down at 10 mV/us, so a response under 1 us moves a threshold by
* under 10 mV; back to the corner's level, at 168 us down to 1.5 V in 50 ns, where
* the comparator has no headroom left; at 171 us to 2.55 V for a second enable
vvddh vddh 0 pwl(0 {vdd} 5u {vdd} 5.05u 2.3 6u 2.3 86u 3.1 166u 2.3 166.5u {vdd}
+ 168u {vdd} 168.05u 1.5 171u 1.5 171.1u 2.55)
vvddl vddl 0 {vddl}

* en: up at 2 us, down at 170 us, up again at 172 us with VDDH at 2.55 V, down at 174 us
ven en 0 pwl(0 0 2u 0 2.01u {vddl} 170u {vddl} 170.01u 0 172u 0 172.01u {vddl}
+ 174u {vddl} 174.01u 0)

* The detector alone on both supplies, its output loaded by the sequencer's input and wire
xdet vddh vddl 0 en vddh_ok rld_vddh_detect
cload vddh_ok 0 10f

.control
save v(vddh) v(vddl) v(en) v(vddh_ok) i(vvddh) i(vvddl)

* Steps of at most 20 ns
tran 5n 175u 0 20n

* Check the run reached its end
let t_end = time[length(time) - 1]
let valid = t_end ge 175u * 0.999
let half = v(vddl)[length(time) - 1] / 2

* Thresholds: VDDH where vddh_ok rises on the slow ramp up and falls on the ramp down
let rise_v = -1
meas tran rise_v find v(vddh) when v(vddh_ok)=$&half rise=1 from=6u to=86u
let fall_v = -1
meas tran fall_v find v(vddh) when v(vddh_ok)=$&half fall=1 from=86u to=166u

* Start-up from en, and the responses to the drops from VDDH crossing 2.45 V
let t_on = -1
meas tran t_on trig v(en) val=$&half rise=1 targ v(vddh_ok) val=$&half rise=1 from=2u to=5u
let t_drop = -1
meas tran t_drop trig v(vddh) val=2.45 fall=1 from=5u targ v(vddh_ok) val=$&half fall=1 from=5u
let t_deep = -1
meas tran t_deep trig v(vddh) val=2.45 fall=1 from=168u targ v(vddh_ok) val=$&half fall=1 from=168u

* Currents from both supplies: power-down before the first enable, enabled and
* settled, and 0.3 us after en falls (what decays from then on is stored charge)
let i_all = -i(vvddh) - i(vvddl)
let i_pd = -1
meas tran i_pd avg i_all from=1u to=1.9u
let i_en = -1
meas tran i_en avg i_all from=4u to=5u
let i_off = -1
meas tran i_off avg i_all from=170.3u to=170.5u

* Enabled with VDDH at 2.55 V, between the thresholds, from the power-down state:
* vddh_ok must stay low, with no glitch while the detector starts
let glitch = -1
meas tran glitch max v(vddh_ok) from=172u to=174u

* Figures, in the rows' units; a failed measure prints a failure
if valid and rise_v gt 0 and fall_v gt 0 and t_on gt 0 and t_drop gt 0 and t_deep gt 0 and i_pd gt -0.5 and i_en gt 0 and i_off gt -0.5 and glitch gt -0.5
  let t_on_ns = t_on * 1e9
  let t_drop_ns = t_drop * 1e9
  let t_deep_ns = t_deep * 1e9
  let i_en_ua = i_en * 1e6
  let i_pd_na = i_pd * 1e9
  let i_off_na = i_off * 1e9
  print rise_v fall_v t_on_ns t_drop_ns t_deep_ns i_en_ua i_pd_na i_off_na glitch
else
  echo "vddh_detect: a measure failed (valid $&valid, rise $&rise_v, fall $&fall_v, t_on $&t_on, t_drop $&t_drop, t_deep $&t_deep)"
end
.endc
.end

Whole frame of the reset-line driver
.include spice/rld_top.spice
.include benches/rld_harness.spice

* IP and bench supplies
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* Reset; fast wake at 0.3 us; off at 16 us; low-power wake at 18.2 us
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 300n 0 302n {vddl} 16u {vddl} 16.002u 0 18.2u 0 18.202u {vddl})

* Mode: fast, low-power at 4 us, fast at 15 us, low-power at 18 us
vmode mode_src 0 pwl(0 {vddl} 4u {vddl} 4.002u 0 15u 0 15.002u {vddl} 18u {vddl} 18.002u 0)

* Input: steps in fast mode at 2 and 3 us, in low-power at 7 and 11 us,
* and a step at 16.5 us while the driver is off
vsrc src 0 pwl(0 0.8 2u 0.8 2.01u 1.6 3u 1.6 3.01u 0.8 7u 0.8 7.01u 1.6
+ 11u 1.6 11.01u 0.8 16.5u 0.8 16.51u 1.6)

.control
save v(src) v(vin) v(vout) v(ready) v(en) i(vvddh) i(vvddl)
tran 1n 22.5u
let errors = 0

* Find the edges of en and ready
let t_en1 = -1
let t_en2 = -1
let t_off = -1
meas tran t_en1 when v(en)=0.6 rise=1
meas tran t_off when v(en)=0.6 fall=1
meas tran t_en2 when v(en)=0.6 rise=2
let t_r1 = -1
let t_r2 = -1
let t_r3 = -1
let t_r4 = -1
let t_f1 = -1
let t_f2 = -1
let t_f3 = -1
meas tran t_r1 when v(ready)=0.6 rise=1
meas tran t_f1 when v(ready)=0.6 fall=1
meas tran t_r2 when v(ready)=0.6 rise=2
meas tran t_f2 when v(ready)=0.6 fall=2
meas tran t_r3 when v(ready)=0.6 rise=3
meas tran t_f3 when v(ready)=0.6 fall=3
meas tran t_r4 when v(ready)=0.6 rise=4

* Take each final value well after its event
let final_wake1 = -1
let final_up1 = -1
let final_down1 = -1
let final_mode1 = -1
let final_up2 = -1
let final_down2 = -1
let final_mode2 = -1
let final_wake2 = -1
meas tran final_wake1 avg v(vout) from=1.8u to=1.95u
meas tran final_up1 avg v(vout) from=2.8u to=2.95u
meas tran final_down1 avg v(vout) from=3.8u to=3.95u
meas tran final_mode1 avg v(vout) from=6.8u to=6.95u
meas tran final_up2 avg v(vout) from=10.8u to=10.95u
meas tran final_down2 avg v(vout) from=14.8u to=14.95u
meas tran final_mode2 avg v(vout) from=15.8u to=15.95u
meas tran final_wake2 avg v(vout) from=22.3u to=22.45u

* Check the driver is idle after reset
let ready_reset = -1
meas tran ready_reset max v(ready) from=150n to=300n
if ready_reset > -0.5 and ready_reset < 0.3
  echo "checkpoint reset_idle: pass"
else
  echo "checkpoint reset_idle: FAIL, ready at $&ready_reset V before enable"
  let errors = errors + 1
end

* Check the fast wake: ready within 1.5 us, vout settled when ready rises
let vout_r1 = -1
if t_r1 > 0
  meas tran vout_r1 find v(vout) at=$&t_r1
end
let wake1 = (t_r1 - t_en1) * 1e9
let miss_r1 = abs(vout_r1 - final_wake1) * 1e3
if t_en1 > 0 and t_r1 > t_en1 and wake1 <= 1500
  echo "checkpoint wake_fast_ready: pass, ready $&wake1 ns after en"
else
  echo "checkpoint wake_fast_ready: FAIL, ready $&wake1 ns after en"
  let errors = errors + 1
end
if t_r1 > 0 and final_wake1 > 0 and miss_r1 <= 1
  echo "checkpoint wake_fast_settled: pass, vout $&miss_r1 mV from final at ready"
else
  echo "checkpoint wake_fast_settled: FAIL, vout $&miss_r1 mV from final at ready"
  let errors = errors + 1
end

* Check the fast steps: within 1 mV after 400 ns, final within 15 mV of vin
let err_up1 = -1
let err_down1 = -1
let vin_up1 = -1
let vin_down1 = -1
let deviation_up1 = abs(v(vout) - final_up1)
meas tran err_up1 max deviation_up1 from=2.405u to=2.95u
let deviation_down1 = abs(v(vout) - final_down1)
meas tran err_down1 max deviation_down1 from=3.405u to=3.95u
meas tran vin_up1 avg v(vin) from=2.8u to=2.95u
meas tran vin_down1 avg v(vin) from=3.8u to=3.95u
let err_up1_mv = err_up1 * 1e3
let err_down1_mv = err_down1 * 1e3
let track_up1_mv = abs(final_up1 - vin_up1) * 1e3
let track_down1_mv = abs(final_down1 - vin_down1) * 1e3
if err_up1 >= 0 and err_up1_mv <= 1 and final_up1 > 0 and track_up1_mv <= 15
  echo "checkpoint step_fast_up: pass, $&err_up1_mv mV after 400 ns, $&track_up1_mv mV from vin"
else
  echo "checkpoint step_fast_up: FAIL, $&err_up1_mv mV after 400 ns, $&track_up1_mv mV from vin"
  let errors = errors + 1
end
if err_down1 >= 0 and err_down1_mv <= 1 and final_down1 > 0 and track_down1_mv <= 15
  echo "checkpoint step_fast_down: pass, $&err_down1_mv mV after 400 ns, $&track_down1_mv mV from vin"
else
  echo "checkpoint step_fast_down: FAIL, $&err_down1_mv mV after 400 ns, $&track_down1_mv mV from vin"
  let errors = errors + 1
end

* Check the change to low-power: ready drops, then rises only once settled
let vout_r2 = -1
if t_r2 > 0
  meas tran vout_r2 find v(vout) at=$&t_r2
end
let miss_r2 = abs(vout_r2 - final_mode1) * 1e3
if t_f1 > 4u and t_f1 < 4.3u and t_r2 > t_f1 and final_mode1 > 0 and miss_r2 <= 1
  echo "checkpoint mode_low_power: pass, vout $&miss_r2 mV from final at ready"
else
  echo "checkpoint mode_low_power: FAIL, ready fell at $&t_f1 s, vout $&miss_r2 mV from final at ready"
  let errors = errors + 1
end

* Check the low-power steps: within 1 mV after 2.5 us, final within 15 mV of vin
let err_up2 = -1
let err_down2 = -1
let vin_up2 = -1
let vin_down2 = -1
let deviation_up2 = abs(v(vout) - final_up2)
meas tran err_up2 max deviation_up2 from=9.505u to=10.95u
let deviation_down2 = abs(v(vout) - final_down2)
meas tran err_down2 max deviation_down2 from=13.505u to=14.95u
meas tran vin_up2 avg v(vin) from=10.8u to=10.95u
meas tran vin_down2 avg v(vin) from=14.8u to=14.95u
let err_up2_mv = err_up2 * 1e3
let err_down2_mv = err_down2 * 1e3
let track_up2_mv = abs(final_up2 - vin_up2) * 1e3
let track_down2_mv = abs(final_down2 - vin_down2) * 1e3
if err_up2 >= 0 and err_up2_mv <= 1 and final_up2 > 0 and track_up2_mv <= 15
  echo "checkpoint step_low_power_up: pass, $&err_up2_mv mV after 2.5 us, $&track_up2_mv mV from vin"
else
  echo "checkpoint step_low_power_up: FAIL, $&err_up2_mv mV after 2.5 us, $&track_up2_mv mV from vin"
  let errors = errors + 1
end
if err_down2 >= 0 and err_down2_mv <= 1 and final_down2 > 0 and track_down2_mv <= 15
  echo "checkpoint step_low_power_down: pass, $&err_down2_mv mV after 2.5 us, $&track_down2_mv mV from vin"
else
  echo "checkpoint step_low_power_down: FAIL, $&err_down2_mv mV after 2.5 us, $&track_down2_mv mV from vin"
  let errors = errors + 1
end

* Check the change back to fast: ready drops, then rises only once settled
let vout_r3 = -1
if t_r3 > 0
  meas tran vout_r3 find v(vout) at=$&t_r3
end
let miss_r3 = abs(vout_r3 - final_mode2) * 1e3
if t_f2 > 15u and t_f2 < 15.3u and t_r3 > t_f2 and final_mode2 > 0 and miss_r3 <= 1
  echo "checkpoint mode_fast: pass, vout $&miss_r3 mV from final at ready"
else
  echo "checkpoint mode_fast: FAIL, ready fell at $&t_f2 s, vout $&miss_r3 mV from final at ready"
  let errors = errors + 1
end

* Check power-down: ready drops within 300 ns and stays low
let ready_off = -1
meas tran ready_off max v(ready) from=16.35u to=18.2u
if t_off > 0 and t_f3 > t_off and t_f3 < t_off + 300n and ready_off > -0.5 and ready_off < 0.3
  echo "checkpoint off_ready_low: pass"
else
  echo "checkpoint off_ready_low: FAIL, ready fell at $&t_f3 s, reached $&ready_off V while off"
  let errors = errors + 1
end

* Check isolation: vout holds while vin steps with en low
let vout_before = -1
let vout_after = -1
meas tran vout_before find v(vout) at=16.4u
meas tran vout_after find v(vout) at=18.1u
let hold_mv = abs(vout_after - vout_before) * 1e3
if vout_before > 0 and vout_after > 0 and hold_mv <= 1
  echo "checkpoint off_isolation: pass, vout moved $&hold_mv mV while vin stepped"
else
  echo "checkpoint off_isolation: FAIL, vout moved $&hold_mv mV while vin stepped"
  let errors = errors + 1
end

* Check the power-down current of both supply pins
let i_pins = -(i(vvddh) + i(vvddl))
let i_off = -1
meas tran i_off avg i_pins from=17u to=18u
let i_off_ua = i_off * 1e6
if i_off > -0.5 and i_off_ua <= 1
  echo "checkpoint off_current: pass, $&i_off_ua uA"
else
  echo "checkpoint off_current: FAIL, $&i_off_ua uA"
  let errors = errors + 1
end

* Check the low-power wake: ready rises only once vout has settled
let vout_r4 = -1
if t_r4 > 0
  meas tran vout_r4 find v(vout) at=$&t_r4
end
let miss_r4 = abs(vout_r4 - final_wake2) * 1e3
if t_en2 > 0 and t_r4 > t_en2 and final_wake2 > 0 and miss_r4 <= 1
  echo "checkpoint wake_low_power: pass, vout $&miss_r4 mV from final at ready"
else
  echo "checkpoint wake_low_power: FAIL, vout $&miss_r4 mV from final at ready"
  let errors = errors + 1
end

* Print the count of failed checkpoints
echo "errors = $&errors"
.endc
.end

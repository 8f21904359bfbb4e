Whole frame of the reset-line driver
* rld_top with the sequencer as logic in d_cosim, written by make netlists
.include build/cosim/rld_top.spice
.include benches/rld_harness.spice

* IP and bench supplies, up in 20 ns
vvddh vddh 0 pwl(0 0 20n {vdd})
vvddl vddl 0 pwl(0 0 20n {vddl})
vbench vbench 0 pwl(0 0 20n {vddl})

* Reset; fast wake at 0.3 us; off at 6 us; low-power wake at 8 us
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 300n 0 302n {vddl} 6u {vddl} 6.002u 0 8u 0 8.002u {vddl})

* Mode: fast, low-power at 2.4 us, fast at 5.2 us, low-power at 7.8 us
vmode mode_src 0 pwl(0 {vddl} 2.4u {vddl} 2.402u 0 5.2u 0 5.202u {vddl} 7.8u {vddl} 7.802u 0)

* Input: a step up in fast mode at 1.6 us, down at 2.4 us together with the
* change to low-power, and up again at 6.4 us while the driver is off
vsrc src 0 pwl(0 0.8 1.6u 0.8 1.61u 1.6 2.4u 1.6 2.41u 0.8 6.4u 0.8 6.41u 1.6)

.control
save v(src) v(vin) v(vout) v(ready) v(en) i(vvddh) i(vvddl)
tran 0.5n 11.7u
let errors = 0

* Check the run reached its end
let t_end = time[length(time) - 1]
if t_end < 11.7u * 0.999
  echo "checkpoint run_complete: FAIL, the run ended at $&t_end s"
  let errors = errors + 1
end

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
let final_up = -1
let final_down = -1
let final_mode2 = -1
let final_wake2 = -1
meas tran final_wake1 avg v(vout) from=1.4u to=1.5u
meas tran final_up avg v(vout) from=2.2u to=2.3u
meas tran final_down avg v(vout) from=5.0u to=5.1u
meas tran final_mode2 avg v(vout) from=5.8u to=5.9u
meas tran final_wake2 avg v(vout) from=11.4u to=11.6u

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

* Check the fast step: within 1 mV after 400 ns, final within 15 mV of vin
let deviation_up = abs(v(vout) - final_up)
let err_up = -1
let vin_up = -1
meas tran err_up max deviation_up from=2.005u to=2.3u
meas tran vin_up avg v(vin) from=2.2u to=2.3u
let err_up_mv = err_up * 1e3
let track_up_mv = abs(final_up - vin_up) * 1e3
if err_up >= 0 and err_up_mv <= 1 and final_up > 0 and track_up_mv <= 15
  echo "checkpoint step_fast_up: pass, $&err_up_mv mV after 400 ns, $&track_up_mv mV from vin"
else
  echo "checkpoint step_fast_up: FAIL, $&err_up_mv mV after 400 ns, $&track_up_mv mV from vin"
  let errors = errors + 1
end

* Check the change to low-power with its step: ready drops, then rises only once settled
let vout_r2 = -1
if t_r2 > 0
  meas tran vout_r2 find v(vout) at=$&t_r2
end
let miss_r2 = abs(vout_r2 - final_down) * 1e3
if t_f1 > 2.4u and t_f1 < 2.7u and t_r2 > t_f1 and final_down > 0 and miss_r2 <= 1
  echo "checkpoint mode_low_power: pass, vout $&miss_r2 mV from final at ready"
else
  echo "checkpoint mode_low_power: FAIL, ready fell at $&t_f1 s, vout $&miss_r2 mV from final at ready"
  let errors = errors + 1
end

* Check the low-power step: within 1 mV after 2.5 us, final within 15 mV of vin
let deviation_down = abs(v(vout) - final_down)
let err_down = -1
let vin_down = -1
meas tran err_down max deviation_down from=4.905u to=5.1u
meas tran vin_down avg v(vin) from=5.0u to=5.1u
let err_down_mv = err_down * 1e3
let track_down_mv = abs(final_down - vin_down) * 1e3
if err_down >= 0 and err_down_mv <= 1 and final_down > 0 and track_down_mv <= 15
  echo "checkpoint step_low_power_down: pass, $&err_down_mv mV after 2.5 us, $&track_down_mv mV from vin"
else
  echo "checkpoint step_low_power_down: FAIL, $&err_down_mv mV after 2.5 us, $&track_down_mv mV from vin"
  let errors = errors + 1
end

* Check the change back to fast: ready drops, then rises only once settled
let vout_r3 = -1
if t_r3 > 0
  meas tran vout_r3 find v(vout) at=$&t_r3
end
let miss_r3 = abs(vout_r3 - final_mode2) * 1e3
if t_f2 > 5.2u and t_f2 < 5.5u and t_r3 > t_f2 and final_mode2 > 0 and miss_r3 <= 1
  echo "checkpoint mode_fast: pass, vout $&miss_r3 mV from final at ready"
else
  echo "checkpoint mode_fast: FAIL, ready fell at $&t_f2 s, vout $&miss_r3 mV from final at ready"
  let errors = errors + 1
end

* Check power-down: ready drops within 300 ns and stays low
let ready_off = -1
meas tran ready_off max v(ready) from=6.35u to=8u
if t_off > 0 and t_f3 > t_off and t_f3 < t_off + 300n and ready_off > -0.5 and ready_off < 0.3
  echo "checkpoint off_ready_low: pass"
else
  echo "checkpoint off_ready_low: FAIL, ready fell at $&t_f3 s, reached $&ready_off V while off"
  let errors = errors + 1
end

* Check isolation: vout holds across vin's step with en low
let vout_before = -1
let vout_after = -1
meas tran vout_before find v(vout) at=6.35u
meas tran vout_after find v(vout) at=6.8u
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
meas tran i_off avg i_pins from=6.8u to=7.8u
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

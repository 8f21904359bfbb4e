Fast-mode wake-up of the reset-line driver
* rld_top with the sequencer as logic in d_cosim, written by make netlists
.include build/cosim/rld_top.spice
.include benches/rld_harness.spice

* IP and bench supplies, up in 20 ns
vvddh vddh 0 pwl(0 0 20n {vdd})
vvddl vddl 0 pwl(0 0 20n {vddl})
vbench vbench 0 pwl(0 0 20n {vddl})

* Reset, then enable in fast mode at 200 ns
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 200n 0 202n {vddl})
vmode mode_src 0 {vddl}

* Input held at the top of its range
vsrc src 0 1.6

* Hold the line discharged until 150 ns, before the enable
s_discharge vout 0 discharge 0 discharge_switch
.model discharge_switch sw(vt=0.6 vh=0.1 ron=10 roff=1e15)
vdischarge discharge 0 pwl(0 1.2 150n 1.2 151n 0)

.control
save v(en) v(src) v(vin) v(vout) v(ready) v(xdut.pre) v(xdut.bias_en) v(xdut.park)
tran 0.5n 2.2u

* Write the plotted waveforms
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(en) v(xdut.bias_en) v(xdut.park) v(xdut.pre) v(ready) v(vin) v(vout)

* Check the run reached its end
let t_end = time[length(time) - 1]
let valid = t_end ge 2.2u * 0.999
if valid eq 0
  echo "run invalid: ended at $&t_end s"
end

* Find enable, the precharge's start and end, and ready
let t_en = -1
let t_pre = -1
let t_pre_end = -1
let t_ready = -1
meas tran t_en when v(en)=0.6 rise=1
meas tran t_pre when v(xdut.pre)=0.6 rise=1
meas tran t_pre_end when v(xdut.pre)=0.6 fall=1
meas tran t_ready when v(ready)=0.6 rise=1
let phases = t_en gt 0 and t_pre gt t_en and t_pre_end gt t_pre and t_ready gt t_pre_end

* Take the final value well after the wake
let final = -1
meas tran final avg v(vout) from=2.0u to=2.2u

* Find the last time vout is 1 mV away from its final value
let err = abs(v(vout) - final)
let t_set = -1
meas tran t_set when err=1m cross=last from=200n to=2.2u

* Hold: how far vout moves from en until the precharge starts
let vout_en = -10
let vout_hold_max = -10
let vout_hold_min = 10
if phases
  meas tran vout_en find v(vout) at=$&t_en
  meas tran vout_hold_max max v(vout) from=$&t_en to=$&t_pre
  meas tran vout_hold_min min v(vout) from=$&t_en to=$&t_pre
end
let hold_up = vout_hold_max - vout_en
let hold_down = vout_en - vout_hold_min

* Precharge: vout against vin as the precharge ends
let vout_pre_end = -10
let vin_pre_end = 10
if phases
  meas tran vout_pre_end find v(vout) at=$&t_pre_end
  meas tran vin_pre_end find v(vin) at=$&t_pre_end
end

* Charge drawn from the input source from en to ready
let i_src = (v(src) - v(vin)) / 1k
let q_vin = 1
if phases
  meas tran q_vin integ i_src from=$&t_en to=$&t_ready
end

* Print the wake figures
if valid eq 0 or t_en < 0 or final < 0 or t_set < 0
  echo "t_wake_ns = failed"
else
  let t_wake_ns = (t_set - t_en) * 1e9
  echo "t_wake_ns = $&t_wake_ns"
end
if valid eq 0 or t_en < 0 or t_ready < 0
  echo "t_ready_ns = failed"
else
  let t_ready_ns = (t_ready - t_en) * 1e9
  echo "t_ready_ns = $&t_ready_ns"
end
if valid eq 0 or phases eq 0 or vout_en < -5 or vout_hold_max < -5 or vout_hold_min > 5
  echo "hold_mv = failed"
else
  let hold_mv = 1e3 * hold_up
  if hold_down gt hold_up
    let hold_mv = 1e3 * hold_down
  end
  echo "hold_mv = $&hold_mv"
end
if valid eq 0 or phases eq 0 or vout_pre_end < -5 or vin_pre_end > 5
  echo "pre_error_mv = failed"
else
  let pre_error_mv = 1e3 * abs(vout_pre_end - vin_pre_end)
  echo "pre_error_mv = $&pre_error_mv"
end
if valid eq 0 or phases eq 0 or q_vin > 0.5
  echo "q_vin_pc = failed"
else
  let q_vin_pc = q_vin * 1e12
  echo "q_vin_pc = $&q_vin_pc"
end
.endc
.end

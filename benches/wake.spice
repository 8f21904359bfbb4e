Fast-mode wake-up of the reset-line driver
.include spice/rld_top.spice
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
save v(en) v(vout) v(ready) v(xdut.pre) v(xdut.park)
tran 0.2n 2.2u

* Check the run reached its end
let t_end = time[length(time) - 1]
let valid = t_end ge 2.2u * 0.999
if valid eq 0
  echo "run invalid: ended at $&t_end s"
end

* Find enable, precharge start and ready
let t_en = -1
let t_pre = -1
let t_ready = -1
meas tran t_en when v(en)=0.6 rise=1
meas tran t_pre when v(xdut.pre)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1

* Take the final value well after the wake
let final = -1
meas tran final avg v(vout) from=2.0u to=2.2u

* Find the last time vout is 1 mV away from its final value
let err = abs(v(vout) - final)
let t_set = -1
meas tran t_set when err=1m cross=last from=200n to=2.2u

* Show how far vout moves during BIAS, before the precharge
let vout_bias = -10
if t_en > 0 and t_pre > t_en
  meas tran vout_bias max v(vout) from=$&t_en to=$&t_pre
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
if valid eq 0 or vout_bias < -5
  echo "vout_bias_mv = failed"
else
  let vout_bias_mv = vout_bias * 1e3
  echo "vout_bias_mv = $&vout_bias_mv"
end
.endc
.end

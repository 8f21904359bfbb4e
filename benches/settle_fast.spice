Fast-mode settling of the reset-line driver
.include spice/rld_top.spice
.include benches/rld_harness.spice

* IP and bench supplies
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* Reset, then wake in fast mode
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 200n 0 202n {vddl})
vmode mode_src 0 {vddl}

* Steps 0.8 -> 1.6 V at 2.0 us and back at 3.5 us, 10 ns edges
vsrc src 0 pwl(0 0.8 2u 0.8 2.01u 1.6 3.5u 1.6 3.51u 0.8)

.control
save v(src) v(vout) v(ready)
tran 0.5n 5u

* Find the input's 50% points
let t_in_up = -1
let t_in_down = -1
meas tran t_in_up when v(src)=1.2 rise=1
meas tran t_in_down when v(src)=1.2 fall=1

* Take each final value well after its window
let final_hi = -1
let final_lo = -1
meas tran final_hi avg v(vout) from=3.3u to=3.45u
meas tran final_lo avg v(vout) from=4.8u to=4.95u

* Find the last time vout is 1 mV away from its final value
let err_hi = abs(v(vout) - final_hi)
let err_lo = abs(v(vout) - final_lo)
let t_set_up = -1
let t_set_down = -1
meas tran t_set_up when err_hi=1m cross=last from=2u to=3.45u
meas tran t_set_down when err_lo=1m cross=last from=3.5u to=4.95u

* Print the settling times
if t_in_up < 0 or final_hi < 0 or t_set_up < 0
  echo "t_rise_ns = failed"
else
  let t_rise_ns = (t_set_up - t_in_up) * 1e9
  echo "t_rise_ns = $&t_rise_ns"
end
if t_in_down < 0 or final_lo < 0 or t_set_down < 0
  echo "t_fall_ns = failed"
else
  let t_fall_ns = (t_set_down - t_in_down) * 1e9
  echo "t_fall_ns = $&t_fall_ns"
end
.endc
.end

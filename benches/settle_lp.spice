Low-power settling of the reset-line driver
.include spice/rld_top.spice
.include benches/rld_harness.spice

* IP and bench supplies
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* Reset, then wake in low-power mode
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 200n 0 202n {vddl})
vmode mode_src 0 0

* Steps 0.8 -> 1.6 V at 4 us and back at 9 us, 10 ns edges
vsrc src 0 pwl(0 0.8 4u 0.8 4.01u 1.6 9u 1.6 9.01u 0.8)

.control
save v(src) v(vout) v(ready)
tran 1n 14u

* Find the input's 50% points
let t_in_up = -1
let t_in_down = -1
meas tran t_in_up when v(src)=1.2 rise=1
meas tran t_in_down when v(src)=1.2 fall=1

* Take each final value well after its window
let final_hi = -1
let final_lo = -1
meas tran final_hi avg v(vout) from=8.7u to=8.95u
meas tran final_lo avg v(vout) from=13.7u to=13.95u

* Find the last time vout is 1 mV away from its final value
let err_hi = abs(v(vout) - final_hi)
let err_lo = abs(v(vout) - final_lo)
let t_set_up = -1
let t_set_down = -1
meas tran t_set_up when err_hi=1m cross=last from=4u to=8.95u
meas tran t_set_down when err_lo=1m cross=last from=9u to=13.95u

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

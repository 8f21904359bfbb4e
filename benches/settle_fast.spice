Fast-mode settling of the reset-line driver
* rld_top with the sequencer as logic in d_cosim, written by make netlists
.include build/cosim/rld_top.spice
.include benches/rld_harness.spice

* IP and bench supplies, up in 20 ns
vvddh vddh 0 pwl(0 0 20n {vdd})
vvddl vddl 0 pwl(0 0 20n {vddl})
vbench vbench 0 pwl(0 0 20n {vddl})

* Reset, then wake in fast mode
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 200n 0 202n {vddl})
vmode mode_src 0 {vddl}

* Steps 0.8 -> 1.6 V at 1.2 us and back at 1.9 us, 10 ns edges
vsrc src 0 pwl(0 0.8 1.2u 0.8 1.21u 1.6 1.9u 1.6 1.91u 0.8)

.control
save v(src) v(vout) v(ready)
tran 0.5n 2.6u

* Write the plotted waveforms
set wr_singlescale
set wr_vecnames
wrdata settle_fast_wave.txt v(src) v(vout)

* Check the run reached its end with the driver ready before the first step
let t_end = time[length(time) - 1]
let t_ready = -1
meas tran t_ready when v(ready)=0.6 rise=1
let valid = t_end ge 2.6u * 0.999 and t_ready gt 0 and t_ready lt 1.2u
if valid eq 0
  echo "run invalid: ended at $&t_end s, ready at $&t_ready s"
end

* Find the input's 50% points
let t_in_up = -1
let t_in_down = -1
meas tran t_in_up when v(src)=1.2 rise=1
meas tran t_in_down when v(src)=1.2 fall=1

* Take each final value well after its window
let final_hi = -1
let final_lo = -1
meas tran final_hi avg v(vout) from=1.75u to=1.85u
meas tran final_lo avg v(vout) from=2.45u to=2.55u

* Find the last time vout is 1 mV away from its final value
let err_hi = abs(v(vout) - final_hi)
let err_lo = abs(v(vout) - final_lo)
let t_set_up = -1
let t_set_down = -1
meas tran t_set_up when err_hi=1m cross=last from=1.2u to=1.85u
meas tran t_set_down when err_lo=1m cross=last from=1.9u to=2.55u

* Print the settling times
if valid eq 0 or t_in_up < 0 or final_hi < 0 or t_set_up < 0
  echo "t_rise_ns = failed"
else
  let t_rise_ns = (t_set_up - t_in_up) * 1e9
  echo "t_rise_ns = $&t_rise_ns"
end
if valid eq 0 or t_in_down < 0 or final_lo < 0 or t_set_down < 0
  echo "t_fall_ns = failed"
else
  let t_fall_ns = (t_set_down - t_in_down) * 1e9
  echo "t_fall_ns = $&t_fall_ns"
end
.endc
.end

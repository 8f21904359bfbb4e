Power-down current of the reset-line driver
.include spice/rld_top.spice
.include benches/rld_harness.spice

* IP and bench supplies, up in 20 ns
vvddh vddh 0 pwl(0 0 20n {vdd})
vvddl vddl 0 pwl(0 0 20n {vddl})
vbench vbench 0 pwl(0 0 20n {vddl})

* Wake in fast mode, then power down with mode left at fast
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 200n 0 202n {vddl} 1.2u {vddl} 1.202u 0)
vmode mode_src 0 {vddl}

* Input at mid-range
vsrc src 0 1.2

.control
save v(ready) v(vddh) v(vddl) i(vvddh) i(vvddl)
tran 0.2n 2.6u

* Check the run reached its end, the driver woke and went down again
let t_end = time[length(time) - 1]
let t_ready = -1
let t_down = -1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_down when v(ready)=0.6 fall=1
let valid = t_end ge 2.6u * 0.999 and t_ready gt 0 and t_down gt t_ready and t_down lt 1.6u

* Average the current of the IP's two supply pins over 20 clock periods
let i_pins = -(i(vvddh) + i(vvddl))
let i_avg = -1
meas tran i_avg avg i_pins from=1.6u to=2.6u

* Print the power-down current
if valid eq 0 or i_avg < -0.5
  echo "i_pd_ua = failed"
else
  let i_pd_ua = i_avg * 1e6
  echo "i_pd_ua = $&i_pd_ua"
end
.endc
.end

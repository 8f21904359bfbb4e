Power-down current of the reset-line driver
.include spice/rld_top.spice
.include benches/rld_harness.spice

* IP and bench supplies
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* Wake in fast mode, then power down with mode left at fast
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 200n 0 202n {vddl} 1.6u {vddl} 1.602u 0)
vmode mode_src 0 {vddl}

* Input at mid-range
vsrc src 0 1.2

.control
save v(ready) v(vddh) v(vddl) i(vvddh) i(vvddl)
tran 0.5n 5u

* Check that the driver woke and went down again
let t_ready = -1
let t_down = -1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_down when v(ready)=0.6 fall=1

* Average the current of the IP's two supply pins, clock running
let i_pins = -(i(vvddh) + i(vvddl))
let i_avg = -1
meas tran i_avg avg i_pins from=3u to=5u

* Print the power-down current
if t_ready < 0 or t_down < 0 or t_down > 2u or i_avg < -0.5
  echo "i_pd_ua = failed"
else
  let i_pd_ua = i_avg * 1e6
  echo "i_pd_ua = $&i_pd_ua"
end
.endc
.end

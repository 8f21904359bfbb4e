Fast-mode power of the reset-line driver
.include spice/rld_top.spice
.include benches/rld_harness.spice

* IP and bench supplies, up in 20 ns
vvddh vddh 0 pwl(0 0 20n {vdd})
vvddl vddl 0 pwl(0 0 20n {vddl})
vbench vbench 0 pwl(0 0 20n {vddl})

* Reset, then wake in fast mode
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 200n 0 202n {vddl})
vmode mode_src 0 {vddl}

* Input at mid-range
vsrc src 0 1.2

.control
save v(ready) v(vddh) v(vddl) i(vvddh) i(vvddl)
tran 0.2n 2.2u

* Check the run reached its end with the driver ready before the window
let t_end = time[length(time) - 1]
let t_ready = -1
meas tran t_ready when v(ready)=0.6 rise=1
let valid = t_end ge 2.2u * 0.999 and t_ready gt 0 and t_ready lt 1.2u

* Average the power of the IP's two supply pins over 20 clock periods
let p_pins = -(v(vddh) * i(vvddh) + v(vddl) * i(vvddl))
let p_avg = -1
meas tran p_avg avg p_pins from=1.2u to=2.2u

* Print the power
if valid eq 0 or p_avg < 0
  echo "p_fast_mw = failed"
else
  let p_fast_mw = p_avg * 1e3
  echo "p_fast_mw = $&p_fast_mw"
end
.endc
.end

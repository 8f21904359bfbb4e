Fast-mode power of the reset-line driver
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

* Input at mid-range
vsrc src 0 1.2

.control
save v(ready) v(vddh) v(vddl) i(vvddh) i(vvddl)
tran 0.5n 4u

* Check that the driver is ready before the window
let t_ready = -1
meas tran t_ready when v(ready)=0.6 rise=1

* Average the power of the IP's two supply pins, clock running
let p_pins = -(v(vddh) * i(vvddh) + v(vddl) * i(vvddl))
let p_avg = -1
meas tran p_avg avg p_pins from=2u to=4u

* Print the power
if t_ready < 0 or t_ready > 2u or p_avg < 0
  echo "p_fast_mw = failed"
else
  let p_fast_mw = p_avg * 1e3
  echo "p_fast_mw = $&p_fast_mw"
end
.endc
.end

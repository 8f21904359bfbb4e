VDDH current with VDDL absent
.include spice/rld_top.spice
.include benches/rld_harness.spice

* VDDH ramps up over 1 us; VDDL and the bench pins stay at 0
vvddh vddh 0 pwl(0 0 1u {vdd})
vvddl vddl 0 0
vbench vbench 0 0
vrst rst_src 0 0
ven en_src 0 0
vmode mode_src 0 0

* Input at mid-range once VDDH is up: below VDDH the precharge switch's
* PMOS body diode would tie vin to VDDH
vsrc src 0 pwl(0 0 2u 0 2.01u 1.2)

.control
save v(vout) i(vvddh) v(xdut.en_h) v(xdut.pre_h)
tran 1n 5u

* Check the run reached its end
let t_end = time[length(time) - 1]
let valid = t_end ge 5u * 0.999

* Average the VDDH current once the supply is up
let i_vddh = -i(vvddh)
let i_avg = -1
meas tran i_avg avg i_vddh from=3u to=5u

* Show that the precharge switch stayed open after vin arrived
let vout_max = -10
meas tran vout_max max v(vout) from=2.5u to=5u
let vout_max_mv = vout_max * 1e3
echo "vout_max_mv = $&vout_max_mv"

* Print the current
if valid eq 0 or i_avg < -0.5
  echo "i_vddh_ua = failed"
else
  let i_vddh_ua = i_avg * 1e6
  echo "i_vddh_ua = $&i_vddh_ua"
end
.endc
.end

VDDL detector levels and VDDH current

* Ramp VDDH up from rest over 1 us
vvddh vddh 0 pwl(0 0 1u {vdd})

* Bring VDDL up at 4 us and down at 20 us, 100 ns edges through the supply's 100 ohm
vsupply vddl_src 0 pwl(0 0 4u 0 4.1u {vddl} 20u {vddl} 20.1u 0)
rsupply vddl_src vddl 100

* Place the detector alone on VDDH, so i(vvddh) is its current
xdetect vddh vddl 0 absent rld_vddl_detect

* Load absent with the four shifters' clamp gates and their wire
xclamp1 0 absent 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xclamp2 0 absent 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xclamp3 0 absent 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xclamp4 0 absent 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xwire absent 0 cparasitic C=20f

.control
save v(vddh) v(vddl) v(absent) i(vvddh)

* Run 40 us with steps of at most 5 ns
* During the ramp the stack's inner nodes swing to about -6 V: the quasi-static
* charge model of a 30 um channel on a nearly floating node, which shrinks with
* slower ramps (-0.7 V over 10 us). Without the step limit the run stopped with
* 'timestep too small' at fs, -40 C.
tran 10n 40u 0 5n

* Check the run reached its end
let t_end = time[length(time) - 1]
let valid = t_end ge 40u * 0.999

* Read absent with VDDL absent after the ramp, present, and absent again
* After the ramp the stack's inner nodes recharge partly from absent, so its
* lowest level comes about 1 us after VDDH is up, not at the ramp's end. The
* model's swing of those nodes deepens that dip, which errs on the safe side.
let absent_up = -1
meas tran absent_up min v(absent) from=1u to=4u
let absent_present = -1
meas tran absent_present avg v(absent) from=16u to=20u
let absent_again = -1
meas tran absent_again avg v(absent) from=38u to=40u

* Average the VDDH current over two windows with VDDL present
let i_vddh = -i(vvddh)
let i_early = -1
meas tran i_early avg i_vddh from=12u to=16u
let i_late = -1
meas tran i_late avg i_vddh from=16u to=20u

* Time absent's rise from VDDL's fall
let vddl_half = vecmax(v(vddl)) / 2
let vddh_half = v(vddh)[length(time) - 1] / 2
let rise_s = -1
meas tran rise_s trig v(vddl) val=$&vddl_half fall=1 from=19u targ v(absent) val=$&vddh_half rise=1 from=19u

* Accept the levels only if absent fell to under half its absent levels while VDDL was present
let measured = valid and absent_up gt -0.5 and absent_present gt -0.5 and absent_again gt -0.5
let switched = measured and absent_present lt absent_up / 2 and absent_present lt absent_again / 2
if switched
  let absent_high_v = min(absent_up, absent_again)
  let absent_up_v = absent_up
  let absent_again_v = absent_again
  let absent_low_mv = absent_present * 1e3
  echo "absent_high_v = $&absent_high_v"
  echo "absent_up_v = $&absent_up_v"
  echo "absent_again_v = $&absent_again_v"
  echo "absent_low_mv = $&absent_low_mv"
else
  echo "absent_high_v = failed"
  echo "absent_up_v = failed"
  echo "absent_again_v = failed"
  echo "absent_low_mv = failed"
end

* Print the current only once the two windows agree within 1%
let settled = switched and i_early gt -0.5 and i_late gt -0.5 and abs(i_early - i_late) le 0.01 * abs(i_late)
if settled
  let i_vddh_na = i_late * 1e9
  echo "i_vddh_na = $&i_vddh_na"
else
  echo "i_vddh_na = failed"
end

if switched and rise_s > 0
  let t_absent_us = rise_s * 1e6
  echo "t_absent_us = $&t_absent_us"
else
  echo "t_absent_us = failed"
end
.endc
.end

Level shifter into the precharge switch

* Feed VDDH, the IP's VDDL and the input buffer's own VDDL
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* Measure the detector's supply current apart
vdetect vddh vddh_detect 0

* Drive the input through a kit buffer, high from 100 ns to 300 ns
vpulse in_src 0 pulse(0 {vddl} 100n 1n 1n 200n 1u)
xbuffer in in_src vbench 0 sg13g2_buf_1

* Place the shifter, its clamp driven by the detector
xdetect vddh_detect vddl 0 absent rld_vddl_detect
xshift vddh vddl 0 in out out_b absent rld_ls

* Load with the precharge switch, its wires and the line
* The switch passes 1.2 V from a 1 kohm source onto 10 pF, and b starts discharged.
xpre vddh 0 a b out out_b rld_pre
vsrc src 0 1.2
rsrc src a 1k
cline b 0 10p
xwire_out out 0 cparasitic C=20f
xwire_out_b out_b 0 cparasitic C=20f
xwire_absent absent 0 cparasitic C=20f
.ic v(b)=0

.control
save v(in) v(out) v(out_b) v(absent) v(b) v(vddh) v(vddl) i(vdetect)
tran 0.1n 500n

* Check the run reached its end
let t_end = time[length(time) - 1]
let ended = t_end ge 500n * 0.999

let vdd_now = v(vddh)[0]
let vddl_now = v(vddl)[0]
let in_half = vddl_now / 2
let out_half = vdd_now / 2

* Time both edges from in to out
let rise_s = -1
meas tran rise_s trig v(in) val=$&in_half rise=1 from=50n targ v(out) val=$&out_half rise=1 from=50n
let fall_s = -1
meas tran fall_s trig v(in) val=$&in_half fall=1 from=50n targ v(out) val=$&out_half fall=1 from=50n

if rise_s < 0 or not ended
  echo "t_rise_ns = failed"
else
  let t_rise_ns = rise_s * 1e9
  echo "t_rise_ns = $&t_rise_ns"
end
if fall_s < 0 or not ended
  echo "t_fall_ns = failed"
else
  let t_fall_ns = fall_s * 1e9
  echo "t_fall_ns = $&t_fall_ns"
end
if rise_s < 0 or fall_s < 0 or not ended
  echo "t_delay_ns = failed"
else
  let t_delay_ns = max(rise_s, fall_s) * 1e9
  echo "t_delay_ns = $&t_delay_ns"
end

* Check that out_b is the complement once settled
let out_b_high = -1
meas tran out_b_high find v(out_b) at=90n
let out_b_low = -1
meas tran out_b_low find v(out_b) at=290n
if out_b_high < -0.5 or out_b_low < -0.5 or not ended
  echo "out_b_swing_v = failed"
else
  let out_b_swing_v = out_b_high - out_b_low
  echo "out_b_swing_v = $&out_b_swing_v"
end

* Read the detector's level and current with VDDL present
let absent_level = -1
meas tran absent_level avg v(absent) from=400n to=500n
let detect_current = -1
meas tran detect_current avg i(vdetect) from=400n to=500n
if absent_level < -0.5 or not ended
  echo "absent_mv = failed"
else
  let absent_mv = absent_level * 1e3
  echo "absent_mv = $&absent_mv"
end
if detect_current < -0.5 or not ended
  echo "i_detect_na = failed"
else
  let i_detect_na = detect_current * 1e9
  echo "i_detect_na = $&i_detect_na"
end

* Read the step that turn-off leaves on the line
let line_on = -1
meas tran line_on find v(b) at=295n
let line_off = -1
meas tran line_off find v(b) at=450n
if line_on < 0 or line_off < 0 or not ended
  echo "pre_step_mv = failed"
else
  let pre_step_mv = (line_off - line_on) * 1e3
  echo "pre_step_mv = $&pre_step_mv"
end
.endc
.end

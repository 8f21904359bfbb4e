VDDH after VDDL, clock and en: ready against the line at held VDDH levels
* rld_top with the sequencer as logic in d_cosim, written by make netlists
.include build/cosim/rld_top.spice
.include benches/rld_harness.spice

* VDDL and the bench supply up in 20 ns, VDDH absent
vvddl vddl 0 pwl(0 0 20n {vddl})
vbench vbench 0 pwl(0 0 20n {vddl})

* Reset, then enable in fast mode at 200 ns with vin at the top of its range
vrst rst_src 0 pwl(0 0 100n 0 102n {vddl})
ven en_src 0 pwl(0 0 200n 0 202n {vddl})
vmode mode_src 0 {vddl}
vsrc src 0 1.6

* Hold VDDH at fixed levels, each reached by a 100 ns ramp
* Levels 1 to 3 lie below 2.36 V, where the line can stand more than 1 mV from
* vin at ss_cold; levels 4 and 5 lie near the detector's thresholds; level 6 is
* the bottom of VDDH's range. The drop at 7.5 us goes from READY to 2.3 V.
.param vddh1 = 0 vddh2 = 1.8 vddh3 = 2.25 vddh4 = 2.45 vddh5 = 2.7 vddh6 = 2.97 vddh7 = 2.3
vvddh vddh 0 pwl(0 {vddh1} 1.0u {vddh1} 1.1u {vddh2} 2.0u {vddh2} 2.1u {vddh3}
+ 3.2u {vddh3} 3.3u {vddh4} 4.4u {vddh4} 4.5u {vddh5} 5.6u {vddh5} 5.7u {vddh6}
+ 7.5u {vddh6} 7.55u {vddh7})

.control
save v(vddh) v(vddl) v(vin) v(vout) v(ready) v(en)
tran 0.5n 9.3u
let failures = 0

* Check the run reached its end
let t_end = time[length(time) - 1]
let ended = t_end ge 9.3u * 0.999
if ended eq 0
  echo "checkpoint run_complete: FAIL, the run ended at $&t_end s"
  let failures = failures + 1
end

* Levels: start of the hold after each ramp, and end
let level_start = vector(7)
let level_end = vector(7)
compose level_start values 200n 1.1u 2.1u 3.3u 4.5u 5.7u 7.55u
compose level_end values 1.0u 2.0u 3.2u 4.4u 5.6u 7.5u 9.3u

* Logic threshold: half of VDDL
let half = -1
if ended
  let half = v(vddl)[length(time) - 1] / 2
end

* Read ready and the line at the end of levels 1 to 6
let ready_end = vector(6) * 0 - 1
let ready_peak = vector(6) * 0 - 1
let line_end = vector(6) * 0 - 1
let vddh_end = vector(6) * 0 - 1
let index = 0
while index lt 6
  let t_from = level_start[index]
  let t_to = level_end[index]
  let t_read = t_to - 10n
  let ready_now = -1
  let ready_max = -1
  let vout_now = -10
  let vin_now = 10
  let vddh_now = -1
  if ended
    meas tran ready_now find v(ready) at=$&t_read
    meas tran ready_max max v(ready) from=$&t_from to=$&t_to
    meas tran vout_now find v(vout) at=$&t_read
    meas tran vin_now find v(vin) at=$&t_read
    meas tran vddh_now find v(vddh) at=$&t_read
  end
  let ready_end[index] = ready_now
  let ready_peak[index] = ready_max
  let line_end[index] = abs(vout_now - vin_now)
  let vddh_end[index] = vddh_now
  let index = index + 1
end

* Print each level's VDDH, ready (1 high, 0 low) and line against vin
let index = 0
while index lt 6
  let level = index + 1
  let level_vddh = vddh_end[index]
  let level_ready = ready_end[index] gt half
  let level_line_mv = line_end[index] * 1e3
  if ended and ready_end[index] gt -0.5 and line_end[index] lt 5
    echo "vddh_v_l$&level = $&level_vddh"
    echo "ready_l$&level = $&level_ready"
    echo "line_mv_l$&level = $&level_line_mv"
  else
    echo "vddh_v_l$&level = failed"
    echo "ready_l$&level = failed"
    echo "line_mv_l$&level = failed"
  end
  let index = index + 1
end

* Check levels 1 to 3: ready low throughout
let index = 0
while index lt 3
  let level = index + 1
  let level_vddh = vddh_end[index]
  let level_peak = ready_peak[index]
  if ended and level_peak gt -0.5 and level_peak lt half
    echo "checkpoint ready_low_l$&level: pass, VDDH $&level_vddh V"
  else
    echo "checkpoint ready_low_l$&level: FAIL, ready reached $&level_peak V at VDDH $&level_vddh V"
    let failures = failures + 1
  end
  let index = index + 1
end

* Check levels 4 and 5: ready low, or the line within 1 mV of vin
let index = 3
while index lt 5
  let level = index + 1
  let level_vddh = vddh_end[index]
  let level_ready = ready_end[index]
  let level_line_mv = line_end[index] * 1e3
  let low = level_ready gt -0.5 and level_ready lt half
  let settled = level_ready ge half and level_line_mv le 1
  if ended and (low or settled)
    echo "checkpoint ready_or_line_l$&level: pass, VDDH $&level_vddh V, ready at $&level_ready V, line $&level_line_mv mV from vin"
  else
    echo "checkpoint ready_or_line_l$&level: FAIL, VDDH $&level_vddh V, ready at $&level_ready V, line $&level_line_mv mV from vin"
    let failures = failures + 1
  end
  let index = index + 1
end

* Check level 6, the bottom of VDDH's range: ready high, the line within 1 mV
let level_vddh = vddh_end[5]
let level_ready = ready_end[5]
let level_line_mv = line_end[5] * 1e3
if ended and level_ready ge half and level_line_mv le 1
  echo "checkpoint ready_l6: pass, VDDH $&level_vddh V, line $&level_line_mv mV from vin"
else
  echo "checkpoint ready_l6: FAIL, VDDH $&level_vddh V, ready at $&level_ready V, line $&level_line_mv mV from vin"
  let failures = failures + 1
end

* Check the drop from READY: ready falls within 1.5 us, the time a wake-up may take, and
* stays low (the drawn detector takes up to 1.13 us to answer a drop to 2.3 V, so 6 clock
* periods, the aim, is not reached: design notes, the VDDH-good detector)
let t_drop = level_end[5]
let t_fall = -1
let ready_after = -1
if ended and level_ready ge half
  meas tran t_fall when v(ready)=$&half fall=1 from=$&t_drop
  if t_fall gt t_drop
    let t_hold = t_fall + 5n
    meas tran ready_after max v(ready) from=$&t_hold to=9.3u
  end
end
let fall_ns = (t_fall - t_drop) * 1e9
if t_fall gt t_drop and ready_after gt -0.5
  echo "t_ready_fall_ns = $&fall_ns"
else
  echo "t_ready_fall_ns = failed"
end
if t_fall gt t_drop and fall_ns le 1500 and ready_after gt -0.5 and ready_after lt half
  echo "checkpoint drop_ready_falls: pass, $&fall_ns ns after VDDH began to fall"
else
  echo "checkpoint drop_ready_falls: FAIL, ready fell $&fall_ns ns after VDDH began to fall, then reached $&ready_after V"
  let failures = failures + 1
end

echo "failures = $&failures"
.endc
.end

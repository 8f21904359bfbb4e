Precharge switch: on-resistance and the step it leaves on the line
* Two copies of rld_pre, each driven as a level shifter drives it: on_b from the
* latch node n through one inverter, on through two, with the shifter's output sizes.

* Feed VDDH and the gate drive's latch-node sources
vvddh vddh 0 {vdd}

* Copy the shifter's output stage: on_b = not n, x = not n, on = not x
.subckt drive vddh n on on_b
xpob on_b n vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xnob on_b n 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpx x n vddh vddh sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
xnx x n 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xpo on x vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xno on x 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cwire_on on 0 20f
cwire_on_b on_b 0 20f
.ends drive

* Resistance copy: held closed, 100 uA drawn from b while a is swept
vhold hold 0 {vdd}
rhold hold n_hold 10k
xdrive_hold vddh n_hold on_hold on_b_hold drive
vron a_dc 0 1.2
xron vddh 0 a_dc b_dc on_hold on_b_hold rld_pre
isink b_dc 0 100u

* Step copy: vin through 1 kohm on a, the 10 pF line on b
* n rises at 50 ns and falls at 350 ns (vin 0.8 V), rises at 550 ns and falls at
* 850 ns (vin 1.6 V); its source is the weak latch pull-up, about 10 kohm. vin steps
* while the switch is open, which the line must not follow.
vlatch latch 0 pwl(0 0 50n 0 52n {vdd} 350n {vdd} 352n 0 550n 0 552n {vdd} 850n {vdd} 852n 0)
rlatch latch n 10k
xdrive vddh n on on_b drive
vsrc src 0 pwl(0 0.8 450n 0.8 460n 1.6)
rsrc src a 1k
xpre vddh 0 a b on on_b rld_pre
cline b 0 10p

.control
set num_threads=1

* Sweep the closed switch over the input range
dc vron 0.8 1.6 0.01
let ron = (v(a_dc) - v(b_dc)) / 100u
let drop_max = vecmax(v(a_dc) - v(b_dc))
if drop_max gt 0.5
  echo "ron_max_ohm = failed"
  echo "ron_min_ohm = failed"
else
  let ron_max_ohm = vecmax(ron)
  let ron_min_ohm = vecmin(ron)
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "ron_min_ohm = $&ron_min_ohm"
end

* Close and open the switch at both ends of the range
tran 0.1n 1u
let t_end = time[length(time) - 1]
let valid = t_end ge 1u * 0.999

* Read the line before and after each opening
let low_on = -10
let low_off = -10
let high_on = -10
let high_off = -10
meas tran low_on find v(b) at=349n
meas tran low_off find v(b) at=440n
meas tran high_on find v(b) at=849n
meas tran high_off find v(b) at=950n

* The line must have reached vin before it opens, and hold while vin steps
let held = -10
meas tran held find v(b) at=540n
let low_settled = abs(low_on - 0.8) lt 1m
let high_settled = abs(high_on - 1.6) lt 1m
let isolated = abs(held - low_off) lt 1m
if isolated eq 0
  echo "switch did not open: the line moved with vin"
end
if valid and low_settled and isolated
  let step_low_mv = (low_off - low_on) * 1e3
  echo "step_low_mv = $&step_low_mv"
else
  echo "step_low_mv = failed"
end
if valid and high_settled and isolated
  let step_high_mv = (high_off - high_on) * 1e3
  echo "step_high_mv = $&step_high_mv"
else
  echo "step_high_mv = failed"
end
if valid and low_settled and high_settled and isolated
  let step_abs_mv = max(abs(step_low_mv), abs(step_high_mv))
  echo "step_abs_mv = $&step_abs_mv"
else
  echo "step_abs_mv = failed"
end
.endc
.end

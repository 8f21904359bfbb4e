Amplifier loop gain, both modes
* Break the loop at inn: 1e9 H closes it at DC, 1 F feeds the test signal

vddh vddh 0 {vdd}
vref_sup ref_sup 0 {vdd}

* bias and amplifier, fast mode
iref_fast ref_sup iref_fast 10u
xbias_fast vddh 0 iref_fast vbp_fast en_h en_hb hi lo rld_bias
xamp_fast vddh 0 inp inn_fast out_fast vbp_fast en_hb lo rld_amp
lbreak_fast out_fast inn_fast 1e9
cbreak_fast inn_fast test_fast 1
vtest_fast test_fast inp dc 0 ac 1
cload_fast out_fast 0 10p

* bias and amplifier, low-power mode
iref_lp ref_sup iref_lp 10u
xbias_lp vddh 0 iref_lp vbp_lp en_h en_hb lo hi rld_bias
xamp_lp vddh 0 inp inn_lp out_lp vbp_lp en_hb lo rld_amp
lbreak_lp out_lp inn_lp 1e9
cbreak_lp inn_lp test_lp 1
vtest_lp test_lp inp dc 0 ac 1
cload_lp out_lp 0 10p

* input at mid-range through the source resistance
vin vin 0 1.2
rin vin inp 1k

* control pins at 3.3 V levels
ven en_h 0 {vdd}
venb en_hb 0 0
vhi hi 0 {vdd}
vlo lo 0 0

.control
set num_threads=1

* read the nulling resistance against 1/gm5 at the operating point
op
let rz_fast = @n.xamp_fast.xm5.nsg13_hv_nmos[gm] / @n.xamp_fast.xm9.nsg13_hv_nmos[gds]
let rz_lp = @n.xamp_lp.xm5.nsg13_hv_nmos[gm] / @n.xamp_lp.xm9.nsg13_hv_nmos[gds]
echo "rz_gm5_fast = $&rz_fast"
echo "rz_gm5_lp = $&rz_lp"

* sweep the open loop
ac dec 50 1 1g
let h_fast = -v(out_fast) / v(inn_fast)
let h_lp = -v(out_lp) / v(inn_lp)
let mag_fast = db(h_fast)
let mag_lp = db(h_lp)
let phase_fast = 180 / pi * cph(h_fast)
let phase_lp = 180 / pi * cph(h_lp)

* gain at 1 Hz
let gain_fast_db = mag_fast[0]
let gain_lp_db = mag_lp[0]
echo "gain_fast_db = $&gain_fast_db"
echo "gain_lp_db = $&gain_lp_db"

* unity-gain frequency and phase margin, fast
let ugf_fast_hz = -1
let phase_fast_deg = 1
meas ac ugf_fast_hz when mag_fast=0 fall=1
meas ac phase_fast_deg find phase_fast when mag_fast=0 fall=1
* fail a loop that is positive feedback at 1 Hz
let start_fast_deg = abs(phase_fast[0])
if ugf_fast_hz < 0 or start_fast_deg > 90
  echo "ugf_fast_mhz = failed"
  echo "pm_fast_deg = failed"
else
  let ugf_fast_mhz = ugf_fast_hz / 1e6
  let pm_fast_deg = 180 + phase_fast_deg
  echo "ugf_fast_mhz = $&ugf_fast_mhz"
  echo "pm_fast_deg = $&pm_fast_deg"
end

* unity-gain frequency and phase margin, low-power
let ugf_lp_hz = -1
let phase_lp_deg = 1
meas ac ugf_lp_hz when mag_lp=0 fall=1
meas ac phase_lp_deg find phase_lp when mag_lp=0 fall=1
* fail a loop that is positive feedback at 1 Hz
let start_lp_deg = abs(phase_lp[0])
if ugf_lp_hz < 0 or start_lp_deg > 90
  echo "ugf_lp_mhz = failed"
  echo "pm_lp_deg = failed"
else
  let ugf_lp_mhz = ugf_lp_hz / 1e6
  let pm_lp_deg = 180 + phase_lp_deg
  echo "ugf_lp_mhz = $&ugf_lp_mhz"
  echo "pm_lp_deg = $&pm_lp_deg"
end
.endc

.end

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

* bias and amplifier with the output at AC ground, for gm5, Cc and Rz, fast
* The loop still closes at DC, so the operating point is the buffer's; the
* probe reads the current that leaves the amplifier at AC.
iref_gm_fast ref_sup iref_gm_fast 10u
xbias_gm_fast vddh 0 iref_gm_fast vbp_gm_fast en_h en_hb hi lo rld_bias
xamp_gm_fast vddh 0 inp inn_gm_fast out_gm_fast vbp_gm_fast en_hb lo rld_amp
lbreak_gm_fast out_gm_fast inn_gm_fast 1e9
cbreak_gm_fast inn_gm_fast test_gm_fast 1
vtest_gm_fast test_gm_fast inp dc 0 ac 1
cground_fast out_gm_fast probe_fast 1
vprobe_fast probe_fast 0 0

* the same, low-power
iref_gm_lp ref_sup iref_gm_lp 10u
xbias_gm_lp vddh 0 iref_gm_lp vbp_gm_lp en_h en_hb lo hi rld_bias
xamp_gm_lp vddh 0 inp inn_gm_lp out_gm_lp vbp_gm_lp en_hb lo rld_amp
lbreak_gm_lp out_gm_lp inn_gm_lp 1e9
cbreak_gm_lp inn_gm_lp test_gm_lp 1
vtest_gm_lp test_gm_lp inp dc 0 ac 1
cground_lp out_gm_lp probe_lp 1
vprobe_lp probe_lp 0 0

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

* read gm5, Cc and Rz at 1 MHz from the labelled nets a, nz and drive
* The current leaving drive is i = -gm5 v(a) + j w Cc (v(nz) - v(drive)), so
* with u = (v(nz) - v(drive)) / v(a): Im(i / v(a)) = w Cc Re(u) and
* Re(i / v(a)) = -gm5 - w Cc Im(u). M9 carries Cc's current, so
* Rz = (v(a) - v(nz)) / (j w Cc (v(nz) - v(drive))). M9's gate and junction
* capacitance at nz and the rest at drive fold in: on the schematic at tt this
* reads 5 to 6% above gm5 / gds9 taken from the devices themselves.
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let y_fast = i(vprobe_fast) / v(xamp_gm_fast.a)
let u_fast = (v(xamp_gm_fast.nz) - v(xamp_gm_fast.drive)) / v(xamp_gm_fast.a)
let cc_fast = imag(y_fast) / (w * real(u_fast))
let gm5_fast = -real(y_fast) - w * cc_fast * imag(u_fast)
let z_fast = (v(xamp_gm_fast.a) - v(xamp_gm_fast.nz)) / (v(xamp_gm_fast.nz) - v(xamp_gm_fast.drive))
let rz_fast = imag(z_fast) / (w * cc_fast)
let y_lp = i(vprobe_lp) / v(xamp_gm_lp.a)
let u_lp = (v(xamp_gm_lp.nz) - v(xamp_gm_lp.drive)) / v(xamp_gm_lp.a)
let cc_lp = imag(y_lp) / (w * real(u_lp))
let gm5_lp = -real(y_lp) - w * cc_lp * imag(u_lp)
let z_lp = (v(xamp_gm_lp.a) - v(xamp_gm_lp.nz)) / (v(xamp_gm_lp.nz) - v(xamp_gm_lp.drive))
let rz_lp = imag(z_lp) / (w * cc_lp)
if cc_fast le 0 or gm5_fast le 0 or rz_fast le 0
  echo "rz_gm5_fast = failed"
else
  let rz_gm5_fast = rz_fast * gm5_fast
  let cc_fast_pf = cc_fast * 1e12
  let gm5_fast_ms = gm5_fast * 1e3
  echo "cc_fast_pf = $&cc_fast_pf"
  echo "gm5_fast_ms = $&gm5_fast_ms"
  echo "rz_gm5_fast = $&rz_gm5_fast"
end
if cc_lp le 0 or gm5_lp le 0 or rz_lp le 0
  echo "rz_gm5_lp = failed"
else
  let rz_gm5_lp = rz_lp * gm5_lp
  let cc_lp_pf = cc_lp * 1e12
  let gm5_lp_ms = gm5_lp * 1e3
  echo "cc_lp_pf = $&cc_lp_pf"
  echo "gm5_lp_ms = $&gm5_lp_ms"
  echo "rz_gm5_lp = $&rz_gm5_lp"
end

* sweep the open loop
ac dec 50 1 1g
let h_fast = -v(out_fast) / v(inn_fast)
let h_lp = -v(out_lp) / v(inn_lp)
let mag_fast = db(h_fast)
let mag_lp = db(h_lp)
let phase_fast = 180 / pi * cph(h_fast)
let phase_lp = 180 / pi * cph(h_lp)

* write the plotted curves
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt mag_fast phase_fast mag_lp phase_lp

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

Amplifier core loop gain, fast-mode bias from the bench
* Break the loop at inn: 1e9 H closes it at DC, 1 F feeds the test signal

vddh vddh 0 {vdd}

* vbp from one bias-bank unit carrying 10 uA, on a supply of its own
vbias bias_sup 0 {vdd}
xunit vbp vbp bias_sup bias_sup sg13_hv_pmos w=4u l=1u ng=2 m=1
iunit vbp 0 10u

* core running, loop broken at inn, 10 pF on out
xamp vddh 0 inp inn out vbp lo lo rld_amp
lbreak out inn 1e9
cbreak inn test 1
vtest test inp dc 0 ac 1
cload out 0 10p

* input at mid-range through the source resistance
vin vin 0 1.2
rin vin inp 1k

* pd and park low
vlo lo 0 0

* nz has no DC path but leakage when M9 is off: 1 Tohm at every node keeps the
* operating point solvable and moves the margin by less than 0.01 deg
.option rshunt=1e12

.control
set num_threads=1

* sweep the open loop
ac dec 50 1 1g
let h = -v(out) / v(inn)
let mag = db(h)
let phase = 180 / pi * cph(h)

* gain at 1 Hz
let gain_fast_db = mag[0]
echo "gain_fast_db = $&gain_fast_db"

* unity-gain frequency and phase margin
let ugf_fast_hz = -1
let phase_fast_deg = 1
meas ac ugf_fast_hz when mag=0 fall=1
meas ac phase_fast_deg find phase when mag=0 fall=1
* fail a loop that is positive feedback at 1 Hz
let start_deg = abs(phase[0])
if ugf_fast_hz < 0 or start_deg > 90
  echo "ugf_fast_mhz = failed"
  echo "pm_fast_deg = failed"
else
  let ugf_fast_mhz = ugf_fast_hz / 1e6
  let pm_fast_deg = 180 + phase_fast_deg
  echo "ugf_fast_mhz = $&ugf_fast_mhz"
  echo "pm_fast_deg = $&pm_fast_deg"
end
.endc

.end

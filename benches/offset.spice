Amplifier input offset
* Unity-gain buffer at 1.2 V, fast mode; mismatch comes from the sample

vddh vddh 0 {vdd}
vref_sup ref_sup 0 {vdd}

* bias and amplifier in unity gain
iref ref_sup iref 10u
xbias vddh 0 iref vbp en_h en_hb hi lo rld_bias
xamp vddh 0 inp out out vbp en_hb lo rld_amp
cload out 0 10p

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

* check that out follows vin, as a buffer's output must
tf v(out) vin
let follow = transfer_function
if follow > 0.9 and follow < 1.1
  * read the output against the input at the operating point
  op
  let vos_mv = (v(out) - v(vin)) * 1000
  echo "vos_mv = $&vos_mv"
else
  echo "vos_mv = failed"
end
.endc

.end

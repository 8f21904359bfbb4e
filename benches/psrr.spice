Amplifier supply rejection, fast mode
* Unity-gain buffer at 1.2 V with a 1 V test signal on VDDH

vddh vddh 0 dc {vdd} ac 1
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

* sweep the supply ripple to the output
ac dec 20 1k 100meg
let rejection = -db(v(out))
let rejection_100k = -1e9
meas ac rejection_100k find rejection at=100k
if rejection_100k < -1e8
  echo "psrr_100k_db = failed"
else
  echo "psrr_100k_db = $&rejection_100k"
end
.endc

.end

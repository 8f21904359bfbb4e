Bias bank into copies of the amplifier's loads
* Fast mode to 3 us, low-power to 8 us, disabled to 10 us

* IP supply, the bank's pin through an ammeter
vvddh vddh 0 {vdd}
vbank vddh bank_vddh 0

* Reference current from a supply of its own
vrefsup refsup 0 {vdd}
iref refsup iref 10u

* Control lines from VDDH-domain inverter pairs, sized as the level shifter's
* output stage, on a bench supply of their own
.subckt bias_driver in out sup
xpx x in sup sup sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
xnx x in 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xpo out x sup sup sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xno out x 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends bias_driver
vdrive drive_sup 0 {vdd}
ven_h    en_h_src    0 pwl(0 {vdd} 8u {vdd} 8.002u 0)
ven_hb   en_hb_src   0 pwl(0 0 8u 0 8.002u {vdd})
vfast_h  fast_h_src  0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vfast_hb fast_hb_src 0 pwl(0 0 3u 0 3.002u {vdd})
xdrive_en_h    en_h_src    en_h    drive_sup bias_driver
xdrive_en_hb   en_hb_src   en_hb   drive_sup bias_driver
xdrive_fast_h  fast_h_src  fast_h  drive_sup bias_driver
xdrive_fast_hb fast_hb_src fast_hb drive_sup bias_driver

* The bank
xbias bank_vddh 0 iref vbp en_h en_hb fast_h fast_hb rld_bias

* Copies of M7 (tail), M6 (second-stage load) and M12 (replica feed)
* Each drain is held where the amplifier's operating point puts it with vin at
* mid-range (1.2 V, tt): the tail at vin plus the pair's VSG, drive at vin,
* and g9 at the replica's two VGS. A mirror's error follows its output's VSD against
* the diode's, so these voltages set the errors the amplifier sees. tail and
* g9 fall with the pair's and replica's current in low-power mode.
xload_m7  d7  vbp vddh vddh sg13_hv_pmos w=16u l=1u ng=8 m=1
xload_m6  d6  vbp vddh vddh sg13_hv_pmos w=100u l=1u ng=50 m=1
xload_m12 d12 vbp vddh vddh sg13_hv_pmos w=16u l=1u ng=8 m=1
vd7  d7  0 pwl(0 1.94 3u 1.94 3.002u 1.81)
vd6  d6  0 1.2
vd12 d12 0 pwl(0 1.67 3u 1.67 3.002u 1.39)

* Estimated routes to the amplifier and the shifters, as in the top level
xwire_vbp     vbp     0 cparasitic C=20f
xwire_iref    iref    0 cparasitic C=20f
xwire_en_h    en_h    0 cparasitic C=15f
xwire_en_hb   en_hb   0 cparasitic C=20f
xwire_fast_h  fast_h  0 cparasitic C=10f
xwire_fast_hb fast_hb 0 cparasitic C=10f

.control
set num_threads=1
save i(vd7) i(vd6) i(vd12) i(vbank) v(vbp) v(iref) v(vddh)
tran 1n 10u

* Check the run reached its end
let t_end = time[length(time) - 1]
let ran = t_end ge 10u * 0.999

* Average each current over the last 0.2 us of a phase and over the 0.2 us
* before; a phase counts only if the two agree within 0.1%
let i7_fast = -1
let i7_fast_early = -1
meas tran i7_fast avg i(vd7) from=2.8u to=3u
meas tran i7_fast_early avg i(vd7) from=2.6u to=2.8u
let i6_fast = -1
let i6_fast_early = -1
meas tran i6_fast avg i(vd6) from=2.8u to=3u
meas tran i6_fast_early avg i(vd6) from=2.6u to=2.8u
let i12_fast = -1
let i12_fast_early = -1
meas tran i12_fast avg i(vd12) from=2.8u to=3u
meas tran i12_fast_early avg i(vd12) from=2.6u to=2.8u
let ibank_fast = -1
meas tran ibank_fast avg i(vbank) from=2.8u to=3u

let i7_lp = -1
let i7_lp_early = -1
meas tran i7_lp avg i(vd7) from=7.8u to=8u
meas tran i7_lp_early avg i(vd7) from=7.6u to=7.8u
let i6_lp = -1
let i6_lp_early = -1
meas tran i6_lp avg i(vd6) from=7.8u to=8u
meas tran i6_lp_early avg i(vd6) from=7.6u to=7.8u
let i12_lp = -1
let i12_lp_early = -1
meas tran i12_lp avg i(vd12) from=7.8u to=8u
meas tran i12_lp_early avg i(vd12) from=7.6u to=7.8u
let ibank_lp = -1
meas tran ibank_lp avg i(vbank) from=7.8u to=8u

* Print each load's current and its error against the design value
let now = vector(6)
let early = vector(6)
let design = vector(6)
let now[0] = i7_fast
let now[1] = i6_fast
let now[2] = i12_fast
let now[3] = i7_lp
let now[4] = i6_lp
let now[5] = i12_lp
let early[0] = i7_fast_early
let early[1] = i6_fast_early
let early[2] = i12_fast_early
let early[3] = i7_lp_early
let early[4] = i6_lp_early
let early[5] = i12_lp_early
let design[0] = 40u
let design[1] = 250u
let design[2] = 40u
let design[3] = 5u
let design[4] = 31.25u
let design[5] = 5u
let worst = 0
let valid = ran
let k = 0
foreach load m7_fast m6_fast m12_fast m7_lp m6_lp m12_lp
  let current = now[k]
  let before = early[k]
  let target = design[k]
  if ran eq 0 or current < -0.5 or before < -0.5 or abs(current - before) > 1e-3 * abs(current)
    echo "i_{$load}_ua = failed"
    echo "error_{$load}_pct = failed"
    let valid = 0
  else
    let current_ua = current * 1e6
    let error_pct = (current / target - 1) * 100
    echo "i_{$load}_ua = $&current_ua"
    echo "error_{$load}_pct = $&error_pct"
    if abs(error_pct) > worst
      let worst = abs(error_pct)
    end
  end
  let k = k + 1
end

* Worst error of the six against the design values
if valid eq 0
  echo "error_pct = failed"
else
  echo "error_pct = $&worst"
end

* The vbp leg through the bank's own pin, 10 and 1.25 uA by design
if ran eq 0 or ibank_fast < -0.5 or ibank_lp < -0.5
  echo "i_vbp_leg_fast_ua = failed"
  echo "i_vbp_leg_lp_ua = failed"
else
  let leg_fast_ua = ibank_fast * 1e6
  let leg_lp_ua = ibank_lp * 1e6
  echo "i_vbp_leg_fast_ua = $&leg_fast_ua"
  echo "i_vbp_leg_lp_ua = $&leg_lp_ua"
end

* Disabled: VDDH current through the bank's pin, the loads' leakage with vbp
* pulled up, and their sum, the bias path's share of the power-down current.
* iref is steered to vss by MOFF; whatever part of it still flows through MB0
* comes from the reference's own supply and returns to vss, so it is in none
* of these VDDH figures. v(iref) shows how far below threshold MB0's gate is
* held, and vbp_off_mv how far vbp stays below vddh.
let ibank_off = -1
let ibank_off_early = -1
meas tran ibank_off avg i(vbank) from=9.8u to=10u
meas tran ibank_off_early avg i(vbank) from=9.6u to=9.8u
let i7_off = -1
meas tran i7_off avg i(vd7) from=9.8u to=10u
let i6_off = -1
meas tran i6_off avg i(vd6) from=9.8u to=10u
let i12_off = -1
meas tran i12_off avg i(vd12) from=9.8u to=10u
let vbp_off = -1
meas tran vbp_off avg v(vbp) from=9.8u to=10u
let vddh_off = -1
meas tran vddh_off avg v(vddh) from=9.8u to=10u
let iref_off = -1
meas tran iref_off avg v(iref) from=9.8u to=10u

let off_valid = ran
if ibank_off < -0.5 or ibank_off_early < -0.5 or i7_off < -0.5 or i6_off < -0.5 or i12_off < -0.5
  let off_valid = 0
end
if abs(ibank_off - ibank_off_early) > max(0.1 * abs(ibank_off), 1e-12)
  let off_valid = 0
end
if off_valid eq 0
  echo "i_off_bank_na = failed"
  echo "i_off_loads_na = failed"
  echo "i_off_vddh_na = failed"
else
  let bank_na = ibank_off * 1e9
  let loads_na = (i7_off + i6_off + i12_off) * 1e9
  let vddh_na = bank_na + loads_na
  echo "i_off_bank_na = $&bank_na"
  echo "i_off_loads_na = $&loads_na"
  echo "i_off_vddh_na = $&vddh_na"
end
if ran eq 0 or vbp_off < -0.5 or vddh_off < -0.5 or iref_off < -0.5
  echo "vbp_off_mv = failed"
  echo "iref_off_mv = failed"
else
  let below_mv = (vddh_off - vbp_off) * 1e3
  let iref_mv = iref_off * 1e3
  echo "vbp_off_mv = $&below_mv"
  echo "iref_off_mv = $&iref_mv"
end
.endc
.end

Sequencer wake order and idle current

* Sequencer and bench supplies
vvddl vddl 0 {vddl}
vbench vbench 0 {vddl}

* Clock at 20 MHz, rising edges at 25 ns + k * 50 ns
* Give the sources 2 ns edges: with 1 ns the clock buffer's inner node stopped the run
* with 'timestep too small'. The buffers sharpen the edges anyway.
vclk clk_src 0 pulse(0 {vddl} 24n 2n 2n 23n 50n)

* Reset, then one fast-mode frame with mode left at fast
vrst rst_src 0 pwl(0 0 200n 0 202n {vddl})
ven en_src 0 pwl(0 0 512n 0 514n {vddl} 1612n {vddl} 1614n 0)
vmode mode_src 0 {vddl}

* Pins through kit buffers on the bench supply
xbuf_clk  clk   clk_src  vbench 0 sg13g2_buf_1
xbuf_rst  rst_n rst_src  vbench 0 sg13g2_buf_1
xbuf_en   en    en_src   vbench 0 sg13g2_buf_1
xbuf_mode mode  mode_src vbench 0 sg13g2_buf_1

* Sequencer under test
xseq vddl 0 clk rst_n en mode bias_en fast park pre ready rld_seq

* Load each output with a level shifter's input inverter
xload_bias  bias_en_b bias_en vbench 0 sg13g2_inv_1
xload_fast  fast_b    fast    vbench 0 sg13g2_inv_1
xload_park  park_b    park    vbench 0 sg13g2_inv_1
xload_pre   pre_b     pre     vbench 0 sg13g2_inv_1
xload_ready ready_b   ready   vbench 0 sg13g2_inv_1

.control
set num_threads=1
save v(vddl) v(en) v(bias_en) v(fast) v(park) v(pre) v(ready) v(xseq.gated_clock) i(vvddl)
tran 0.2n 4.2u

* Check that the run reached its end
let t_end = time[length(time) - 1]

* Read the logic threshold from the supply
let half = 0.5 * v(vddl)[0]

* Time the wake in fast mode
let t_en = -1
let t_fast = -1
let t_bias = -1
let t_park = -1
let t_pre = -1
let t_pre_off = -1
let t_park_off = -1
let t_ready = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_fast when v(fast)=$&half rise=1
meas tran t_bias when v(bias_en)=$&half rise=1
meas tran t_park when v(park)=$&half rise=1
meas tran t_pre when v(pre)=$&half rise=1
meas tran t_pre_off when v(pre)=$&half fall=1
meas tran t_park_off when v(park)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1

* Time the return to IDLE
let t_en_off = -1
let t_bias_off = -1
let t_ready_off = -1
meas tran t_en_off when v(en)=$&half fall=1
meas tran t_bias_off when v(bias_en)=$&half fall=1
meas tran t_ready_off when v(ready)=$&half fall=1

* Check that the gated clock stops and the outputs stay low in IDLE
let gated_max = -1
let outputs_max = -1
meas tran gated_max max v(xseq.gated_clock) from=2.2u to=4.2u
let outputs = max(max(v(bias_en), v(park)), max(v(pre), v(ready)))
meas tran outputs_max max outputs from=2.2u to=4.2u

* Average the sequencer's own supply current in IDLE, clock running
let i_avg = 1
meas tran i_avg avg i(vvddl) from=2.2u to=4.2u

* Print the wake timing from en at 50 %
let failed = 0
if t_en < 0 or t_bias < 0 or t_park < 0 or t_pre < 0 or t_pre_off < 0 or t_park_off < 0 or t_ready < 0 or t_fast < 0
  echo "wake timing = failed"
  let failed = 1
else
  let en_to_bias_ns = (t_bias - t_en) * 1e9
  let en_to_park_ns = (t_park - t_en) * 1e9
  let en_to_pre_ns = (t_pre - t_en) * 1e9
  let en_to_pre_off_ns = (t_pre_off - t_en) * 1e9
  let en_to_park_off_ns = (t_park_off - t_en) * 1e9
  let en_to_ready_ns = (t_ready - t_en) * 1e9
  let bias_clk = (t_pre - t_bias) / 50n
  let pre_clk = (t_pre_off - t_pre) / 50n
  let settle_clk = (t_ready - t_pre_off) / 50n
  echo "en_to_bias_ns = $&en_to_bias_ns"
  echo "en_to_park_ns = $&en_to_park_ns"
  echo "en_to_pre_ns = $&en_to_pre_ns"
  echo "en_to_pre_off_ns = $&en_to_pre_off_ns"
  echo "en_to_park_off_ns = $&en_to_park_off_ns"
  echo "en_to_ready_ns = $&en_to_ready_ns"
  echo "bias_clk = $&bias_clk"
  echo "pre_clk = $&pre_clk"
  echo "settle_clk = $&settle_clk"

  * Check the order and the counts of the fast mode
  let order_ok = 1
  if t_fast > t_bias or abs(t_park - t_bias) > 1n or abs(t_park_off - t_pre_off) > 1n
    let order_ok = 0
  end
  if abs(bias_clk - 4) > 0.1 or abs(pre_clk - 4) > 0.1 or abs(settle_clk - 6) > 0.1
    let order_ok = 0
  end
  echo "order_ok = $&order_ok"
  if order_ok < 1
    let failed = 1
  end
end

* Print the return to IDLE
if t_en_off < 0 or t_bias_off < 0 or t_ready_off < 0
  echo "idle timing = failed"
  let failed = 1
else
  let en_off_to_bias_off_ns = (t_bias_off - t_en_off) * 1e9
  let en_off_to_ready_off_ns = (t_ready_off - t_en_off) * 1e9
  echo "en_off_to_bias_off_ns = $&en_off_to_bias_off_ns"
  echo "en_off_to_ready_off_ns = $&en_off_to_ready_off_ns"
end

* Print the idle current
if t_end < 4.199u or gated_max < 0 or outputs_max < 0 or i_avg > 0
  echo "i_idle_ua = failed"
  let failed = 1
else
  let i_idle_ua = -i_avg * 1e6
  let gated_clock_max_v = gated_max
  echo "gated_clock_max_v = $&gated_clock_max_v"
  echo "i_idle_ua = $&i_idle_ua"
  if gated_max > half or outputs_max > half
    echo "idle state = failed"
    let failed = 1
  end
end

if failed > 0
  echo "seq_idle: FAILED"
end
.endc
.end

// Wake-up sequencer

module rld_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic mode,
    input  logic vddh_ok,
    output logic bias_en,
    output logic fast,
    output logic park,
    output logic pre,
    output logic ready
);

  // Phase lengths in clock cycles, less one
  localparam int unsigned BiasFastLast   = 3;
  localparam int unsigned BiasLowLast    = 15;
  localparam int unsigned PrechargeLast  = 3;
  localparam int unsigned SettleFastLast = 5;
  localparam int unsigned SettleLowLast  = 39;

  logic gated_clock;
  logic not_idle, hold, hold_wake_b, hold_gate, run;

  logic en_meta, en_sync;
  logic ok_meta, ok_sync;
  logic mode_meta, mode_sync;
  logic [5:0] count;

  // Stop the clock in IDLE
  // gated_clock is clk AND run, with run = en OR hold. hold is a latch, open only while clk is
  // low and hold or not_idle is high, whose D is not_idle: the clock runs until every
  // synchroniser has cleared and IDLE is reached, and stops in a low phase of clk, so the last
  // pulse is whole. With en low and the sequencer idle, no cell behind these four toggles.
  //
  // Hazard: run must not change while clk is high. hold changes only while its latch is open,
  // in a low phase, and not_idle moves only after a gated edge, while clk is high, where
  // hold_gate is held low. Raw en alone can change run in a high phase: en rising there starts
  // a pulse at once, which may be a runt, and en falling there ends one early. This happens
  // only while hold is low, on the first pulse after IDLE. In IDLE every flop's D equals its Q
  // except en_meta, mode_meta, mode_sync and fast (ok_meta's D, vddh_ok, is low while en is
  // low, and may rise with en like en_meta's), so a runt can upset only those. None acts
  // before en_sync rises: en_sync and ok_sync take the first stages on the next, whole edge,
  // the count is held at zero while bias_en is low, mode_change acts only once awake, and
  // fast only sets the bias bank's ratio, which is off while bias_en is low.
  //
  // The latch's gate opens on hold or not_idle, not on run: an en pulse that ends inside a
  // high phase can leave en_meta or ok_meta set with en and hold low again. The latch then
  // opens in the next low phase, and the clock runs on in whole pulses until every stage has
  // cleared (each edge that sampled the pulse is a cycle of en). Opened by run alone, it would
  // stop the clock with en_meta high, and en_sync would take it on the first, possibly runt,
  // edge of the next wake-up.
  //
  // clk reaches only the AND and a NOR, neither with an inverter on its clk input. While idle
  // their other inputs, run and hold_wake_b, sit low and high, so their outputs and inner
  // nodes hold while clk runs.
  assign not_idle = en_meta || en_sync || ok_meta || ok_sync || bias_en || park;

  sg13g2_nor2_1 hold_wake (
      .Y(hold_wake_b),
      .A(hold),
      .B(not_idle)
  );

  sg13g2_nor2_1 hold_open (
      .Y(hold_gate),
      .A(clk),
      .B(hold_wake_b)
  );

  sg13g2_dlhrq_1 hold_latch (
      .Q      (hold),
      .D      (not_idle),
      .GATE   (hold_gate),
      .RESET_B(rst_n)
  );

  sg13g2_or2_1 run_or (
      .X(run),
      .A(en),
      .B(hold)
  );

  sg13g2_and2_1 clock_and (
      .X(gated_clock),
      .A(clk),
      .B(run)
  );

  // Synchronise en, vddh_ok and mode
  // fast is a third stage behind mode's two, so a mode change is seen by comparing two settled
  // flops and the metastable first stage reaches no logic.
  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n) begin
      en_meta   <= 1'b0;
      en_sync   <= 1'b0;
      ok_meta   <= 1'b0;
      ok_sync   <= 1'b0;
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
      fast      <= 1'b0;
    end else begin
      en_meta   <= en;
      en_sync   <= en_meta;
      ok_meta   <= vddh_ok;
      ok_sync   <= ok_meta;
      mode_meta <= mode;
      mode_sync <= mode_meta;
      fast      <= mode_sync;
    end

  // The state is the output flops themselves, so every output comes straight from a flop:
  // IDLE 0000, PARK 0100, BIAS 1100, PRE 1110, SETTLE 1000, READY 1001 (bias_en park pre ready).
  // PARK lasts one cycle: the amplifier's output switch must be open before its power-down
  // input falls, or a race between the two level shifters closes it for a moment on the line.
  logic in_idle, in_bias, in_settle, awake;
  assign in_idle   = !bias_en;
  assign in_bias   = bias_en && park && !pre;
  assign in_settle = bias_en && !park && !ready;
  assign awake     = bias_en && !park;

  // Compare the count with each phase's last cycle
  // park separates BIAS and PRE from SETTLE and READY. READY never uses phase_done, so the
  // count may run on there.
  logic phase_done;
  always_comb
    if (pre)       phase_done = count >= PrechargeLast;
    else if (park) phase_done = count >= (fast ? BiasFastLast : BiasLowLast);
    else           phase_done = count >= (fast ? SettleFastLast : SettleLowLast);

  // Step the phases
  // A change of the synchronised mode shows as mode_sync != fast one edge before fast takes it,
  // so SETTLE restarts on the same edge on which fast changes and counts with the new mode.
  // vddh_ok low in PRE, SETTLE or READY returns to BIAS with the count restarted; BIAS ends only
  // once its count is done and vddh_ok is high.
  logic mode_change, ok_lost, bias_wait, restart;
  assign mode_change = mode_sync != fast;
  assign ok_lost     = bias_en && (pre || !park) && !ok_sync;
  assign bias_wait   = in_bias && phase_done && !ok_sync;
  assign restart     = !en_sync || in_idle || ok_lost || (awake && mode_change)
                       || (phase_done && !bias_wait);

  logic bias_en_next, park_next, pre_next, ready_next;
  logic [5:0] count_next;
  assign bias_en_next = en_sync && (bias_en || park);
  assign park_next    = en_sync && (in_idle || ok_lost || (park && !(pre && phase_done)));
  assign pre_next     = en_sync && ok_sync && park && (pre != phase_done);
  assign ready_next   = en_sync && ok_sync && !mode_change && (ready || (in_settle && phase_done));

  // Hold the count while BIAS waits for vddh_ok
  // Counting on, it would wrap after 64 cycles and BIAS would then end up to 15 cycles after
  // vddh_ok returns, by the phase of the wrap. Held at the phase's last cycle, BIAS ends on the
  // first edge that sees ok_sync high, and no wait is long enough to wrap.
  assign count_next = restart ? 6'd0 : bias_wait ? count : count + 6'd1;

  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n) begin
      bias_en <= 1'b0;
      park    <= 1'b0;
      pre     <= 1'b0;
      ready   <= 1'b0;
      count   <= '0;
    end else begin
      bias_en <= bias_en_next;
      park    <= park_next;
      pre     <= pre_next;
      ready   <= ready_next;
      count   <= count_next;
    end

endmodule

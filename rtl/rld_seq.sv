// Wake-up sequencer

module rld_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic mode,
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
  logic gated_clock_phase;
  logic gated_clock_count;
  logic gate_enable;

  logic en_meta, en_sync;
  logic mode_meta, mode_sync;
  logic [5:0] count;

  // The state is the output flops themselves, so every output comes straight from a flop:
  // IDLE 0000, PARK 0100, BIAS 1100, PRE 1110, SETTLE 1000, READY 1001 (bias_en park pre ready).
  // PARK lasts one cycle: the amplifier's output switch must be open before its power-down
  // input falls, or a race between the two level shifters closes it for a moment on the line.
  logic in_idle, in_settle;
  assign in_idle   = !bias_en;
  assign in_settle = bias_en && !park && !ready;

  // Gate the clock
  // Only the en synchroniser may hold the gate open, never the mode synchroniser: mode is
  // often left high between frames.
  assign gate_enable = en || bias_en || park || en_meta || en_sync;

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clock),
      .CLK (clk),
      .GATE(gate_enable)
  );

  // Split the gated clock to keep each branch within the fanout limit of 8
  // The synchronisers and the phase flops take one branch (8 flops), ready and the count the
  // other (7).
  sg13g2_buf_1 clock_buffer_phase (
      .X(gated_clock_phase),
      .A(gated_clock)
  );

  sg13g2_buf_1 clock_buffer_count (
      .X(gated_clock_count),
      .A(gated_clock)
  );

  // Synchronise en and mode
  // fast is a third stage behind mode's two, so a mode change is seen by comparing two settled
  // flops and the metastable first stage reaches no logic.
  always_ff @(posedge gated_clock_phase or negedge rst_n)
    if (!rst_n) begin
      en_meta   <= 1'b0;
      en_sync   <= 1'b0;
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
      fast      <= 1'b0;
    end else begin
      en_meta   <= en;
      en_sync   <= en_meta;
      mode_meta <= mode;
      mode_sync <= mode_meta;
      fast      <= mode_sync;
    end

  // Step the phases
  // A change of the synchronised mode shows as mode_sync != fast one edge before fast takes it,
  // so SETTLE restarts on the same edge on which fast changes and counts with the new mode.
  logic mode_change;
  logic awake;
  logic phase_done;
  logic restart;
  assign mode_change = mode_sync != fast;
  assign awake       = bias_en && !park;

  // Compare the count with each phase's last cycle
  // park separates BIAS and PRE from SETTLE and READY. READY never uses phase_done, so the
  // count may run on there.
  always_comb
    if (pre)       phase_done = count >= PrechargeLast;
    else if (park) phase_done = count >= (fast ? BiasFastLast : BiasLowLast);
    else           phase_done = count >= (fast ? SettleFastLast : SettleLowLast);

  assign restart = !en_sync || in_idle || phase_done || (awake && mode_change);

  always_ff @(posedge gated_clock_phase or negedge rst_n)
    if (!rst_n) begin
      bias_en <= 1'b0;
      park    <= 1'b0;
      pre     <= 1'b0;
    end else begin
      bias_en <= en_sync && (bias_en || park);
      park    <= en_sync && (in_idle || (park && !(pre && phase_done)));
      pre     <= en_sync && park && (pre != phase_done);
    end

  always_ff @(posedge gated_clock_count or negedge rst_n)
    if (!rst_n) ready <= 1'b0;
    else        ready <= en_sync && !mode_change && (ready || (in_settle && phase_done));

  // Count the cycles of each phase
  always_ff @(posedge gated_clock_count or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= restart ? '0 : count + 1'b1;

endmodule

// Sequencer stand-in

`timescale 1ns / 1ps

module seq_standin #(
    parameter int BiasFastCycles   = 4,
    parameter int SettleFastCycles = 6,
    parameter int ReadyDelay       = 0,
    parameter int ModeFlops        = 3,
    parameter bit FastReset        = 1'b1,
    parameter bit AsyncReset       = 1'b1,
    parameter bit ReadyHalfCycle   = 1'b0,
    parameter bit WatchOk          = 1'b1,
    parameter bit ClockStops       = 1'b1,
    parameter bit HoldOnGatedFall  = 1'b0
) (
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

  typedef enum logic [2:0] {Idle, Park, Bias, Pre, Settle, Ready} state_t;

  state_t state;
  logic [5:0] count;
  logic [1:0] en_flops, ok_flops;
  logic [ModeFlops-2:0] mode_flops;
  logic not_idle, hold, hold_gate, run, gated_clock;
  logic seen_fast, ok_seen, length_done, phase_reset_n, ready_falling;

  // Clock gate: clk and (en or hold), hold a latch open in clk's low phase
  assign not_idle  = en_flops != 2'b00 || ok_flops != 2'b00 || state != Idle;
  assign hold_gate = !clk && (hold || not_idle);

  generate
    if (HoldOnGatedFall) begin : hold_flop
      always_ff @(negedge gated_clock or negedge rst_n)
        if (!rst_n) hold <= 1'b0;
        else hold <= not_idle;
    end else begin : hold_latch
      always @(rst_n or hold_gate or not_idle)
        if (!rst_n) hold = 1'b0;
        else if (hold_gate) hold = not_idle;
    end
  endgenerate

  assign run = !ClockStops || en || hold;
  assign gated_clock = clk && run;

  assign seen_fast = mode_flops[ModeFlops-2];
  assign ok_seen   = !WatchOk || ok_flops[1];

  always_comb
    case (state)
      Park:    length_done = count >= 1;
      Bias:    length_done = count >= (fast ? BiasFastCycles : 16);
      Pre:     length_done = count >= 4;
      Settle:  length_done = count >= (fast ? SettleFastCycles : 40) + ReadyDelay;
      default: length_done = 1'b0;
    endcase

  // Synchronisers
  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n) begin
      en_flops   <= '0;
      ok_flops   <= '0;
      mode_flops <= '0;
    end else begin
      en_flops   <= {en_flops[0], en};
      ok_flops   <= {ok_flops[0], vddh_ok};
      mode_flops <= (mode_flops << 1) | mode;
    end

  generate
    if (FastReset) begin : fast_with_reset
      always_ff @(posedge gated_clock or negedge rst_n)
        if (!rst_n) fast <= 1'b0;
        else fast <= seen_fast;
    end else begin : fast_without_reset
      always_ff @(posedge gated_clock) fast <= seen_fast;
    end
  endgenerate

  // Reset of the phase flops, at once or on the next rising edge
  generate
    if (AsyncReset) begin : reset_at_once
      assign phase_reset_n = rst_n;
    end else begin : reset_on_edge
      always_ff @(posedge clk) phase_reset_n <= rst_n;
    end
  endgenerate

  // Phases
  always_ff @(posedge gated_clock or negedge phase_reset_n)
    if (!phase_reset_n) begin
      state <= Idle;
      count <= '0;
    end else if (!en_flops[1]) begin
      state <= Idle;
      count <= '0;
    end else if ((state == Pre || state == Settle || state == Ready) && !ok_seen) begin
      state <= Bias;
      count <= 6'd1;
    end else if ((state == Settle || state == Ready) && seen_fast != fast) begin
      state <= Settle;
      count <= 6'd1;
    end else if (state == Idle || (length_done && (state != Bias || ok_seen))) begin
      case (state)
        Idle:    state <= Park;
        Park:    state <= Bias;
        Bias:    state <= Pre;
        Pre:     state <= Settle;
        default: state <= Ready;
      endcase
      count <= 6'd1;
    end else if (state != Ready && !length_done) begin
      count <= count + 6'd1;
    end

  assign bias_en = state == Bias || state == Pre || state == Settle || state == Ready;
  assign park    = state == Park || state == Bias || state == Pre;
  assign pre     = state == Pre;
  always_ff @(negedge clk) ready_falling <= state == Ready;
  assign ready   = ReadyHalfCycle ? ready_falling : state == Ready;

endmodule

// Sequencer stand-in

`timescale 1ns / 1ps

module seq_standin #(
    parameter int BiasFastCycles   = 4,
    parameter int SettleFastCycles = 6,
    parameter int ReadyDelay       = 0,
    parameter int ModeFlops        = 3,
    parameter bit FastReset        = 1'b1,
    parameter bit AsyncReset       = 1'b1,
    parameter bit ReadyHalfCycle   = 1'b0
) (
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

  typedef enum logic [2:0] {Idle, Park, Bias, Pre, Settle, Ready} state_t;

  state_t state;
  logic [5:0] count;
  logic [1:0] en_flops;
  logic [ModeFlops-2:0] mode_flops;
  logic run, seen_fast, length_done, phase_reset_n, ready_falling;

  // Clock enable in place of the clock gate
  assign run = en || en_flops != 2'b00 || state != Idle;
  assign seen_fast = mode_flops[ModeFlops-2];

  always_comb
    case (state)
      Park:    length_done = count >= 1;
      Bias:    length_done = count >= (fast ? BiasFastCycles : 16);
      Pre:     length_done = count >= 4;
      Settle:  length_done = count >= (fast ? SettleFastCycles : 40) + ReadyDelay;
      default: length_done = 1'b0;
    endcase

  // Synchronisers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_flops   <= '0;
      mode_flops <= '0;
    end else if (run) begin
      en_flops   <= {en_flops[0], en};
      mode_flops <= (mode_flops << 1) | mode;
    end

  generate
    if (FastReset) begin : fast_with_reset
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) fast <= 1'b0;
        else if (run) fast <= seen_fast;
    end else begin : fast_without_reset
      always_ff @(posedge clk) if (run) fast <= seen_fast;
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
  always_ff @(posedge clk or negedge phase_reset_n)
    if (!phase_reset_n) begin
      state <= Idle;
      count <= '0;
    end else if (run) begin
      if (!en_flops[1]) begin
        state <= Idle;
        count <= '0;
      end else if ((state == Settle || state == Ready) && seen_fast != fast) begin
        state <= Settle;
        count <= 6'd1;
      end else if (state == Idle || length_done) begin
        case (state)
          Idle:    state <= Park;
          Park:    state <= Bias;
          Bias:    state <= Pre;
          Pre:     state <= Settle;
          default: state <= Ready;
        endcase
        count <= 6'd1;
      end else if (state != Ready) begin
        count <= count + 6'd1;
      end
    end

  assign bias_en = state == Bias || state == Pre || state == Settle || state == Ready;
  assign park    = state == Park || state == Bias || state == Pre;
  assign pre     = state == Pre;
  always_ff @(negedge clk) ready_falling <= state == Ready;
  assign ready   = ReadyHalfCycle ? ready_falling : state == Ready;

endmodule

// Sequencer reset test

`timescale 1ns / 1ps

module rld_seq_reset_tb;

  // Trial 0 holds every input at x; the others draw 0, 1 or x from a fixed seed
  localparam int  Trials      = 8;
  localparam int  Seed        = 1301;
  localparam real StepNs      = 5.0;
  localparam real PeriodNs    = 50.0;  // 20 MHz
  localparam real ResetNs     = 200.0;
  localparam real ClockNs     = 500.0;
  localparam real ReleaseNs   = 610.0;
  localparam int  AwakeCycles = 20;
  localparam int  PrintLimit  = 20;

  logic [Trials-1:0] clk, rst_n, en, mode, vddh_ok;
  wire  [Trials-1:0] bias_en, fast, park, pre, ready;

  for (genvar trial = 0; trial < Trials; trial++) begin : trials
    rld_seq dut (
        .clk    (clk[trial]),
        .rst_n  (rst_n[trial]),
        .en     (en[trial]),
        .mode   (mode[trial]),
        .vddh_ok(vddh_ok[trial]),
        .bias_en(bias_en[trial]),
        .fast   (fast[trial]),
        .park   (park[trial]),
        .pre    (pre[trial]),
        .ready  (ready[trial])
    );
  end

  int seed = Seed;
  int unknown_outputs = 0;
  int checked_outputs = 0;
  int printed = 0;

  function automatic logic draw();
    int value;
    value = $random(seed) & 3;
    return value == 0 ? 1'b0 : value == 1 ? 1'b1 : 1'bx;
  endfunction

  // Draw inputs
  // rst_n is only ever 1 or x before the reset, so that no trial is reset early.
  task automatic scramble(input logic with_clock, input logic with_en, input logic with_reset);
    for (int trial = 0; trial < Trials; trial++) begin
      if (with_clock) clk[trial] = trial == 0 ? 1'bx : draw();
      if (with_en) en[trial] = trial == 0 ? 1'bx : draw();
      mode[trial] = trial == 0 ? 1'bx : draw();
      vddh_ok[trial] = trial == 0 ? 1'bx : draw();
      if (with_reset) rst_n[trial] = (trial == 0 || draw() === 1'bx) ? 1'bx : 1'b1;
    end
  endtask

  task automatic check(input string when);
    logic [4:0] outputs;
    for (int trial = 0; trial < Trials; trial++) begin
      outputs = {bias_en[trial], fast[trial], park[trial], pre[trial], ready[trial]};
      for (int bit_index = 0; bit_index < 5; bit_index++) begin
        checked_outputs = checked_outputs + 1;
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          unknown_outputs = unknown_outputs + 1;
      end
      if ((^outputs) !== 1'b0 && (^outputs) !== 1'b1) begin
        if (printed < PrintLimit)
          $display("seq_reset: UNKNOWN at %0.3f ns, trial %0d, %0s: bias_en fast park pre ready %b",
                   $realtime, trial, when, outputs);
        else if (printed == PrintLimit)
          $display("seq_reset: further unknown outputs are counted, not printed");
        printed = printed + 1;
      end
    end
  endtask

  initial begin
    clk   = 'x;
    rst_n = 'x;
    en    = 'x;
    mode  = 'x;
    vddh_ok = 'x;

    // Inputs unknown or random before reset
    while ($realtime < ResetNs - StepNs / 2.0) begin
      scramble(1'b1, 1'b1, 1'b1);
      #(StepNs);
    end

    // Reset asserted with the inputs still unknown or random
    rst_n = '0;
    #(0.5);
    check("as rst_n falls");
    while ($realtime < ClockNs - StepNs / 2.0) begin
      scramble(1'b1, 1'b1, 1'b0);
      #(StepNs / 2.0);
      check("rst_n low, inputs unknown or random");
      #(StepNs / 2.0);
    end

    // Clock running, en low, mode and vddh_ok still unknown or random
    clk = '0;
    en  = '0;
    fork
      forever #(PeriodNs / 2.0) clk = ~clk;
      forever begin
        #(StepNs);
        scramble(1'b0, 1'b0, 1'b0);
      end
    join_none
    #(1.0);
    repeat (2 * (AwakeCycles + 2)) begin
      #(PeriodNs / 2.0);
      check(rst_n[0] ? "after rst_n rises, en low" : "clock running, rst_n low");
    end

    $display("seq_reset: %0d trials, %0d output bits checked", Trials, checked_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("seq_reset: done");
    $finish;
  end

  // Release reset in a low phase of the clock
  initial begin
    #(ReleaseNs);
    rst_n = '1;
  end

endmodule

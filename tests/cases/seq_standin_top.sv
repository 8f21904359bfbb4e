// Sequencer stand-in as rld_seq, its timing set by SEQ_STANDIN_PARAMS

`timescale 1ns / 1ps

`ifndef SEQ_STANDIN_PARAMS
  `define SEQ_STANDIN_PARAMS
`endif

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

  seq_standin #(`SEQ_STANDIN_PARAMS) standin (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .mode   (mode),
      .vddh_ok(vddh_ok),
      .bias_en(bias_en),
      .fast   (fast),
      .park   (park),
      .pre    (pre),
      .ready  (ready)
  );

endmodule

// Sequencer stand-in, mode through two flops instead of three

`timescale 1ns / 1ps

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

  seq_standin #(.ModeFlops(2)) standin (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .mode   (mode),
      .bias_en(bias_en),
      .fast   (fast),
      .park   (park),
      .pre    (pre),
      .ready  (ready)
  );

endmodule

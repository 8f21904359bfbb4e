// Sequencer stand-in, cut off before its end

`timescale 1ns / 1ps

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

  seq_standin standin (
      .clk    (clk),
      .rst_n  (rst_n

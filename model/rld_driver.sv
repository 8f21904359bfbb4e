// Reset-line driver for chip simulations: sequencer and model

`timescale 1ns / 1ps

module rld_driver #(
    parameter real STEP_NS = 0.05
) (
    input  logic vddh_on,
    input  logic vddl_on,
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic mode,
    input  real  vin,
    output real  vout,
    output logic ready,
    output real  i_vddh,
    output real  i_vddl
);

  // Without a corner's parameters, the model's own defaults (typical) stand
`ifndef RLD_MODEL_PARAMS
  `define RLD_MODEL_PARAMS .C_LINE_F(10e-12)
`endif

  logic bias_en, fast, park, pre, vddh_ok;

  // VDDH detector by its function: enabled from en, high while VDDH is there
  assign vddh_ok = en && vddh_on;

  // Sequencer's RTL, on VDDL
  rld_seq sequencer (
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

  // Analog part at the parameters of one corner
  rld_model #(`RLD_MODEL_PARAMS, .STEP_NS(STEP_NS)) analog (
      .vddh_on(vddh_on),
      .vddl_on(vddl_on),
      .bias_en(bias_en),
      .fast   (fast),
      .park   (park),
      .pre    (pre),
      .vin    (vin),
      .vout   (vout),
      .i_vddh (i_vddh),
      .i_vddl (i_vddl)
  );

endmodule

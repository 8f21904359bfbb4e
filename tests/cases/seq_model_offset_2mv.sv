// Line model stand-in, settling 2 mV off vin

`timescale 1ns / 1ps

module rld_model (
    input  logic vddh_on,
    input  logic vddl_on,
    input  logic bias_en,
    input  logic fast,
    input  logic park,
    input  logic pre,
    input  real  vin,
    output real  vout,
    output real  i_vddh,
    output real  i_vddl
);

  seq_model_standin #(.OffsetV(2e-3)) standin (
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

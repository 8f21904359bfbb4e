// Line model stand-in as rld_model, its offset set by SEQ_MODEL_PARAMS

`timescale 1ns / 1ps

`ifndef SEQ_MODEL_PARAMS
  `define SEQ_MODEL_PARAMS
`endif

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

  seq_model_standin #(`SEQ_MODEL_PARAMS) standin (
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

  // End the simulation early where a case asks for it
`ifdef SEQ_MODEL_STOP_NS
  initial begin
    #(`SEQ_MODEL_STOP_NS);
    $finish;
  end
`endif

endmodule

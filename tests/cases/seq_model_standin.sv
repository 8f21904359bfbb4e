// Line model stand-in

`timescale 1ns / 1ps

module seq_model_standin #(
    parameter real OffsetV = 0.0
) (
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

  // First-order line: 12 ns through the precharge switch, 20 ns driven by the amplifier
  initial begin
    vout   = 0.0;
    i_vddh = 0.0;
    i_vddl = 0.0;
    forever begin
      #1.0;
      if (pre) vout = vout + (vin - vout) * (1.0 - $exp(-1.0 / 12.0));
      else if (bias_en && !park) vout = vout + (vin + OffsetV - vout) * (1.0 - $exp(-1.0 / 20.0));
    end
  end

endmodule

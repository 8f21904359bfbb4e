// Sequencer for co-simulation

`timescale 1ns / 10ps

// ngspice's d_cosim passes each vector most significant bit first, so the
// bridges list clk rst_n en mode vddh_ok and bias_en fast park pre ready in
// this order.
module rld_seq_cosim (
    input  wire [4:0] pins_in,
    output wire [4:0] pins_out
);

  rld_seq seq (
      .clk    (pins_in[4]),
      .rst_n  (pins_in[3]),
      .en     (pins_in[2]),
      .mode   (pins_in[1]),
      .vddh_ok(pins_in[0]),
      .bias_en(pins_out[4]),
      .fast   (pins_out[3]),
      .park   (pins_out[2]),
      .pre    (pins_out[1]),
      .ready  (pins_out[0])
  );

endmodule

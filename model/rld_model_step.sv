// Unity-gain step of the model

`timescale 1ns / 1ps

module rld_model_step;

  // The parameters come from the model bench's fit, as one macro
`ifndef RLD_MODEL_PARAMS
  `define RLD_MODEL_PARAMS
`endif

  real vin, vout, i_vddh, i_vddl;
  logic fast;
  real v_low, v_high, t_rise_ns, t_fall_ns, t_end_ns, edge_ns, sample_ns;
  integer fast_arg, out;
  string out_path;

  rld_model #(`RLD_MODEL_PARAMS) dut (
      .vddh_on(1'b1),
      .vddl_on(1'b1),
      .bias_en(1'b1),
      .fast   (fast),
      .park   (1'b0),
      .pre    (1'b0),
      .vin    (vin),
      .vout   (vout),
      .i_vddh (i_vddh),
      .i_vddl (i_vddl)
  );

  // Ramp vin from one level to the other in edge_ns
  task automatic ramp(input real from, input real to);
    real step;
    step = (to - from) / (edge_ns / sample_ns);
    repeat ($rtoi(edge_ns / sample_ns + 0.5)) begin
      vin = vin + step;
      #(sample_ns);
    end
    vin = to;
  endtask

  initial begin
    // Read the step from the command line
    if (!$value$plusargs("fast=%d", fast_arg) || !$value$plusargs("v_low=%f", v_low) ||
        !$value$plusargs("v_high=%f", v_high) || !$value$plusargs("t_rise_ns=%f", t_rise_ns) ||
        !$value$plusargs("t_fall_ns=%f", t_fall_ns) || !$value$plusargs("t_end_ns=%f", t_end_ns) ||
        !$value$plusargs("out=%s", out_path)) begin
      $display("rld_model_step: needs +fast +v_low +v_high +t_rise_ns +t_fall_ns +t_end_ns +out");
      $fatal(1);
    end
    fast = fast_arg != 0;
    if (!$value$plusargs("edge_ns=%f", edge_ns)) edge_ns = 10.0;
    sample_ns = 0.1;
    out = $fopen(out_path, "w");
    if (out == 0) begin
      $display("rld_model_step: can't write %s", out_path);
      $fatal(1);
    end
    $fdisplay(out, "time vin vout");

    // Settle at the low level, step up, step down
    vin = v_low;
    #(t_rise_ns);
    ramp(v_low, v_high);
    #(t_fall_ns - t_rise_ns - edge_ns);
    ramp(v_high, v_low);
    #(t_end_ns - t_fall_ns - edge_ns);
    $fclose(out);
    $display("rld_model_step: done");
    $finish;
  end

  // Write the waveform
  always #(0.1) if (out != 0) $fdisplay(out, "%.4e %.6f %.6f", $realtime * 1e-9, vin, vout);

endmodule

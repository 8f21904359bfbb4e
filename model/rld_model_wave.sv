// Model driven by a list of input levels

`timescale 1ns / 1ps

module rld_model_wave;

`ifndef RLD_MODEL_PARAMS
  `define RLD_MODEL_PARAMS
`endif

  real vin, vout, i_vddh, i_vddl, at_ns, level, step, edge_ns, sample_ns, dump_ns;
  logic fast;
  integer fast_arg, steps, out, count;
  string steps_path, out_path;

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

  initial begin
    // Read the levels: each line is a time in ns and the level vin ramps to from there
    if (!$value$plusargs("fast=%d", fast_arg) || !$value$plusargs("steps=%s", steps_path) ||
        !$value$plusargs("out=%s", out_path)) begin
      $display("rld_model_wave: needs +fast +steps +out");
      $fatal(1);
    end
    fast = fast_arg != 0;
    edge_ns = 10.0;
    sample_ns = 0.1;
    if (!$value$plusargs("dump_ns=%f", dump_ns)) dump_ns = 0.1;
    steps = $fopen(steps_path, "r");
    out = $fopen(out_path, "w");
    if (steps == 0 || out == 0) begin
      $display("rld_model_wave: can't open %s or %s", steps_path, out_path);
      $fatal(1);
    end
    $fdisplay(out, "time vin vout");

    // Start settled at the first level
    if ($fscanf(steps, "%f %f", at_ns, level) != 2) begin
      $display("rld_model_wave: no first level in %s", steps_path);
      $fatal(1);
    end
    vin = level;

    // Ramp to each level in turn
    while ($fscanf(steps, "%f %f", at_ns, level) == 2) begin
      if (at_ns < $realtime) begin
        $display("rld_model_wave: level at %0.1f ns comes before %0.1f ns", at_ns, $realtime);
        $fatal(1);
      end
      #(at_ns - $realtime);
      step = (level - vin) / (edge_ns / sample_ns);
      for (count = 0; count < $rtoi(edge_ns / sample_ns + 0.5); count++) begin
        vin = vin + step;
        #(sample_ns);
      end
      vin = level;
    end
    if (!$value$plusargs("end_ns=%f", at_ns)) at_ns = $realtime + 1000.0;
    #(at_ns - $realtime);
    $fclose(out);
    $display("rld_model_wave: done");
    $finish;
  end

  // Write the waveform
  initial begin
    #0.05;
    forever begin
      if (out != 0) $fdisplay(out, "%.5e %.6f %.6f", $realtime * 1e-9, vin, vout);
      #(dump_ns);
    end
  end

endmodule

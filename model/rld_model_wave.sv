// Model driven by a list of input levels

`timescale 1ns / 1ps

module rld_model_wave;

  localparam real STAGGER_NS = 0.01;

`ifndef RLD_MODEL_PARAMS
  `define RLD_MODEL_PARAMS
`endif

  real vin, vout, i_vddh, i_vddl, source, at_ns, level, step, edge_ns, sample_ns, dump_ns;
  real dump_at_ns, now_ns;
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
    // Read the levels: each line is a time in ns and the level vin ramps to from there, in
    // edge_ns (10 ns unless given)
    if (!$value$plusargs("fast=%d", fast_arg) || !$value$plusargs("steps=%s", steps_path) ||
        !$value$plusargs("out=%s", out_path)) begin
      $display("rld_model_wave: needs +fast +steps +out (and takes +end_ns +edge_ns +dump_ns)");
      $fatal(1);
    end
    fast = fast_arg != 0;
    if (!$value$plusargs("edge_ns=%f", edge_ns)) edge_ns = 10.0;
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
    source = level;
    vin = source;

    // Ramp to each level in turn
    // vin changes 10 ps after each level's time, so the model never reads it at the instant
    // it changes: simulators order such events differently. Time is counted in now_ns,
    // because $realtime in Verilator drops the fraction of a nanosecond.
    #(STAGGER_NS);
    now_ns = STAGGER_NS;
    while ($fscanf(steps, "%f %f", at_ns, level) == 2) begin
      if (at_ns + STAGGER_NS < now_ns) begin
        $display("rld_model_wave: level at %0.1f ns comes before %0.1f ns", at_ns, now_ns);
        $fatal(1);
      end
      #(at_ns + STAGGER_NS - now_ns);
      now_ns = at_ns + STAGGER_NS;
      step = (level - source) / (edge_ns / sample_ns);
      for (count = 0; count < $rtoi(edge_ns / sample_ns + 0.5); count++) begin
        source = source + step;
        vin = source;
        #(sample_ns);
        now_ns = now_ns + sample_ns;
      end
      source = level;
      vin = source;
    end
    if (!$value$plusargs("end_ns=%f", at_ns)) at_ns = now_ns + 1000.0;
    #(at_ns - now_ns);
    $fclose(out);
    $display("rld_model_wave: done");
    $finish;
  end

  // Write the waveform, between the model's steps and the changes of vin
  initial begin
    dump_at_ns = 3 * STAGGER_NS;  // 30 ps
    #(dump_at_ns);
    forever begin
      if (out != 0) $fdisplay(out, "%.5e %.6f %.6f", dump_at_ns * 1e-9, vin, vout);
      dump_at_ns = dump_at_ns + dump_ns;
      #(dump_ns);
    end
  end

endmodule

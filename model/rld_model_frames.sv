// Many frames of the sequencer and the model

`timescale 1ns / 1ps

module rld_model_frames;

  localparam real ClockNs = 50.0;
  localparam real WakeFastNs = 1500.0;
  localparam real SettleFastNs = 400.0;
  localparam real SettleLowNs = 2500.0;
  localparam real ToleranceV = 1e-3;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, mode = 1'b1;
  logic ready;
  real vin = 1.2, vout, i_vddh, i_vddl;

  integer frames, frame, seed, failures, wakes_fast, wakes_low, mode_changes, level_steps;
  real t_en, wake_ns, worst_wake_fast_ns, worst_wake_low_ns, worst_error_mv, error_mv;
  real settle_limit_ns;

  rld_driver driver (
      .vddh_on(1'b1), .vddl_on(1'b1), .clk(clk), .rst_n(rst_n), .en(en), .mode(mode),
      .vin(vin), .vout(vout), .ready(ready), .i_vddh(i_vddh), .i_vddl(i_vddl)
  );

  always #(ClockNs / 2) clk = !clk;

  function automatic integer pick(input integer choices);
    return ($random(seed) & 32'h7fffffff) % choices;
  endfunction

  task automatic check_line(input string what);
    error_mv = (vout - vin) * 1e3;
    if (error_mv < 0) error_mv = -error_mv;
    if (error_mv > worst_error_mv) worst_error_mv = error_mv;
    if (error_mv > ToleranceV * 1e3) begin
      failures++;
      $display("frame %0d: %s: line %.4f V against vin %.4f V at %0.1f ns", frame, what, vout,
               vin, $realtime);
    end
  endtask

  task automatic wait_ready(input real limit_ns, input string what);
    real start;
    start = $realtime;
    while (!ready && $realtime - start < limit_ns) #1;
    if (!ready) begin
      failures++;
      $display("frame %0d: %s: no ready within %0.0f ns", frame, what, limit_ns);
    end
  endtask

  initial begin
    if (!$value$plusargs("frames=%d", frames)) frames = 200;
    seed = 7;
    failures = 0;
    wakes_fast = 0;
    wakes_low = 0;
    mode_changes = 0;
    level_steps = 0;
    worst_wake_fast_ns = 0;
    worst_wake_low_ns = 0;
    worst_error_mv = 0;

    // Reset, then let the model settle parked
    #(3 * ClockNs) rst_n = 1'b1;
    #(5 * ClockNs);

    for (frame = 0; frame < frames; frame++) begin
      // Choose the frame's mode and level, and enable at a random phase of the clock
      mode = pick(2);
      vin = 0.8 + 0.1 * pick(9);
      #(10 * ClockNs + pick(50));
      en = 1'b1;
      t_en = $realtime;
      wait_ready(6000.0, "wake");
      wake_ns = $realtime - t_en;
      if (ready) begin
        if (mode) begin
          wakes_fast++;
          if (wake_ns > worst_wake_fast_ns) worst_wake_fast_ns = wake_ns;
          if (wake_ns > WakeFastNs) begin
            failures++;
            $display("frame %0d: fast wake took %0.1f ns", frame, wake_ns);
          end
        end else begin
          wakes_low++;
          if (wake_ns > worst_wake_low_ns) worst_wake_low_ns = wake_ns;
        end
        check_line("at ready");
      end

      // Step the level while ready, and check it settles within the mode's time
      if (pick(2) == 1) begin
        level_steps++;
        vin = 0.8 + 0.1 * pick(9);
        settle_limit_ns = mode ? SettleFastNs : SettleLowNs;
        #(settle_limit_ns + 10.0);
        check_line("after a level step");
      end

      // Change the mode while ready: ready drops and returns after a full SETTLE
      if (pick(3) == 2) begin
        mode_changes++;
        mode = !mode;
        #(4 * ClockNs);
        if (ready) begin
          failures++;
          $display("frame %0d: ready still high after a mode change", frame);
        end
        wait_ready(3000.0, "after a mode change");
        if (ready) check_line("ready after a mode change");
      end

      // Hold, then power down for the blanking
      #(20 * ClockNs);
      en = 1'b0;
      #(6 * ClockNs);
      if (ready || i_vddh > 1e-6) begin
        failures++;
        $display("frame %0d: still awake after en fell (%0.2f uA from VDDH)", frame, i_vddh * 1e6);
      end
    end

    $display("frames: %0d (fast wakes %0d, low-power wakes %0d, level steps %0d, mode changes %0d)",
             frames, wakes_fast, wakes_low, level_steps, mode_changes);
    $display("worst_wake_fast_ns = %0.1f", worst_wake_fast_ns);
    $display("worst_wake_lp_ns = %0.1f", worst_wake_low_ns);
    $display("worst_error_mv = %0.4f", worst_error_mv);
    $display("failures = %0d", failures);
    $display("rld_model_frames: done");
    $finish;
  end

endmodule

// Sequencer self-checking testbench

`timescale 1ns / 1ps

module rld_seq_tb;

  // Wake-up sequence from the datasheet, in clock cycles
  localparam real PeriodNs   = 50.0;  // 20 MHz
  localparam int  EnStages   = 2;
  localparam int  ModeStages = 3;
  localparam int  ParkCycles = 1;
  localparam int  BiasFast   = 4;
  localparam int  BiasLow    = 16;
  localparam int  PreCycles  = 4;
  localparam int  SettleFast = 6;
  localparam int  SettleLow  = 40;

  // ready only once the line is within 1 mV
  localparam real ReadyErrorV = 1e-3;

  // Bench timing: inputs move 20 ns after a rising edge, outputs are compared 5 ns after it
  localparam real FirstEdgeNs = PeriodNs / 2.0;
  localparam real DriveNs     = 20.0;
  localparam real CheckNs     = 5.0;
  localparam real WindowNs    = 1.0;
  localparam int  WaitLimit   = 200;
  localparam int  EdgeLimit   = 4000;

  typedef enum int {IDLE, PARK, BIAS, PRE, SETTLE, READY} phase_t;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic mode = 1'b0;
  wire  bias_en, fast, park, pre, ready;
  real  vin = 1.2;
  real  vout, i_vddh, i_vddl;

  rld_seq dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .mode   (mode),
      .bias_en(bias_en),
      .fast   (fast),
      .park   (park),
      .pre    (pre),
      .ready  (ready)
  );

  rld_model analog (
      .vddh_on(1'b1),
      .vddl_on(1'b1),
      .bias_en(bias_en),
      .fast   (fast),
      .park   (park),
      .pre    (pre),
      .vin    (vin),
      .vout   (vout),
      .i_vddh (i_vddh),
      .i_vddl (i_vddl)
  );

  always #(PeriodNs / 2.0) clk = !clk;

  // Reference sequence
  // The clock gate passes an edge while en, the en synchroniser or the phase is not idle, so the
  // mode flops hold while the sequencer sleeps.
  phase_t phase = IDLE;
  int cycles = 0;
  logic [EnStages-1:0] en_pipe = '0;
  logic [ModeStages-1:0] mode_pipe = '0;

  function automatic phase_t next_phase(input phase_t current);
    case (current)
      IDLE:    return PARK;
      PARK:    return BIAS;
      BIAS:    return PRE;
      PRE:     return SETTLE;
      default: return READY;
    endcase
  endfunction

  function automatic int phase_length(input phase_t current, input logic is_fast);
    case (current)
      PARK:    return ParkCycles;
      BIAS:    return is_fast ? BiasFast : BiasLow;
      PRE:     return PreCycles;
      SETTLE:  return is_fast ? SettleFast : SettleLow;
      default: return 0;
    endcase
  endfunction

  function automatic string phase_name(input phase_t current);
    case (current)
      IDLE:    return "IDLE";
      PARK:    return "PARK";
      BIAS:    return "BIAS";
      PRE:     return "PRE";
      SETTLE:  return "SETTLE";
      default: return "READY";
    endcase
  endfunction

  task automatic reference_reset;
    phase     = IDLE;
    cycles    = 0;
    en_pipe   = '0;
    mode_pipe = '0;
  endtask

  task automatic reference_edge;
    logic en_seen, fast_before, fast_after;
    if (!(en || en_pipe != '0 || phase != IDLE)) return;
    en_seen     = en_pipe[EnStages-1];
    fast_before = mode_pipe[ModeStages-1];
    en_pipe     = {en_pipe[EnStages-2:0], en};
    mode_pipe   = {mode_pipe[ModeStages-2:0], mode};
    fast_after  = mode_pipe[ModeStages-1];
    if (!en_seen) begin
      phase  = IDLE;
      cycles = 0;
    end else if ((phase == SETTLE || phase == READY) && fast_after != fast_before) begin
      phase  = SETTLE;
      cycles = 1;
    end else if (phase == IDLE ||
                 (phase != READY && cycles >= phase_length(phase, fast_before))) begin
      phase  = next_phase(phase);
      cycles = 1;
    end else begin
      cycles = cycles + 1;
    end
  endtask

  // Failures and checks
  int failures = 0;
  int checks = 0;
  int edge_index = 0;
  int ready_rises = 0;
  string case_name = "power-on";
  logic watching = 1'b0;
  logic vin_moved = 1'b0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("seq_tb: FAIL at %0.3f ns, clock edge %0d, case %0s, reference %0s: %0s",
             $realtime, edge_index, case_name, phase_name(phase), what);
  endtask

  task automatic check_bit(input string name, input logic got, input logic expected);
    checks = checks + 1;
    if (got !== expected) fail($sformatf("%0s expected %b, got %b", name, expected, got));
  endtask

  task automatic check_outputs;
    logic is_park, is_bias, is_pre, is_ready;
    is_park  = phase == PARK || phase == BIAS || phase == PRE;
    is_bias  = phase == BIAS || phase == PRE || phase == SETTLE || phase == READY;
    is_pre   = phase == PRE;
    is_ready = phase == READY;
    check_bit("bias_en", bias_en, is_bias);
    check_bit("fast", fast, mode_pipe[ModeStages-1]);
    check_bit("park", park, is_park);
    check_bit("pre", pre, is_pre);
    check_bit("ready", ready, is_ready);
  endtask

  task automatic check_line(input string when);
    real error;
    checks = checks + 1;
    error  = vout - vin;
    if (error > ReadyErrorV || error < -ReadyErrorV)
      fail($sformatf("%0s with the line %0.3f mV from vin (%0.4f V), limit 1 mV",
                     when, error * 1e3, vin));
  endtask

  function automatic logic near_edge(input real time_ns);
    real offset;
    offset = time_ns - FirstEdgeNs;
    offset = offset - PeriodNs * $floor(offset / PeriodNs);
    return offset <= WindowNs || offset >= PeriodNs - 1e-6;
  endfunction

  // Compare after each rising edge
  always @(posedge clk) begin
    edge_index = edge_index + 1;
    if (rst_n !== 1'b1) reference_reset();
    else reference_edge();
    #(CheckNs);
    if (watching) begin
      check_outputs();
      if (ready === 1'b1 && !vin_moved) check_line("ready high");
    end
  end

  // Reset is asynchronous: compare at once
  always @(negedge rst_n) begin
    reference_reset();
    #(0.5);
    if (watching) check_outputs();
  end

  // Outputs move only on a clock edge or under reset
  always @(bias_en or fast or park or pre or ready)
    if (watching && rst_n !== 1'b0 && !near_edge($realtime))
      fail($sformatf("outputs moved between clock edges (bias_en fast park pre ready %b%b%b%b%b)",
                     bias_en, fast, park, pre, ready));

  // The line at each rise of ready
  always @(posedge ready)
    if (watching) begin
      ready_rises = ready_rises + 1;
      vin_moved   = 1'b0;
      check_line("ready rises");
    end

  // Stimulus steps
  task automatic next_edge;
    @(posedge clk);
    #(DriveNs);
  endtask

  task automatic wait_edges(input int count);
    repeat (count) next_edge();
  endtask

  task automatic set_vin(input real level);
    vin = level;
    if (ready === 1'b1) vin_moved = 1'b1;
  endtask

  task automatic wait_phase(input phase_t target, input int least_cycles);
    int count;
    count = 0;
    while (!(phase == target && cycles >= least_cycles)) begin
      if (count == WaitLimit) begin
        fail($sformatf("reference never reached %0s cycle %0d", phase_name(target), least_cycles));
        return;
      end
      next_edge();
      count = count + 1;
    end
  endtask

  task automatic wait_idle;
    int count;
    count = 0;
    while (!(phase == IDLE && en_pipe == '0)) begin
      if (count == WaitLimit) begin
        fail("reference never returned to IDLE");
        return;
      end
      next_edge();
      count = count + 1;
    end
    wait_edges(3);
  endtask

  task automatic wake(input logic is_fast, input real level);
    mode = is_fast;
    set_vin(level);
    en = 1'b1;
    wait_phase(READY, 4);
  endtask

  task automatic wait_fast(input logic value);
    int count;
    count = 0;
    while (mode_pipe[ModeStages-1] != value) begin
      if (count == WaitLimit) begin
        fail($sformatf("reference fast never became %b", value));
        return;
      end
      next_edge();
      count = count + 1;
    end
  endtask

  task automatic sleep;
    en = 1'b0;
    wait_idle();
  endtask

  // Short en pulse: caught is whether a rising clock edge sees it
  logic pulse_watch = 1'b0;
  int park_rises = 0;
  int wake_rises = 0;

  always @(posedge park) if (pulse_watch) park_rises = park_rises + 1;
  always @(posedge bias_en or posedge pre or posedge ready)
    if (pulse_watch) wake_rises = wake_rises + 1;

  task automatic short_pulse(input string name, input real start_ns, input real width_ns,
                             input logic caught);
    case_name = name;
    park_rises = 0;
    wake_rises = 0;
    @(posedge clk);
    pulse_watch = 1'b1;
    #(start_ns);
    en = 1'b1;
    #(width_ns);
    en = 1'b0;
    wait_edges(8);
    pulse_watch = 1'b0;
    checks = checks + 2;
    if (park_rises != (caught ? 1 : 0))
      fail($sformatf("park rose %0d times, expected %0d", park_rises, caught ? 1 : 0));
    if (wake_rises != 0) fail($sformatf("bias_en, pre or ready rose %0d times, expected none",
                                        wake_rises));
  endtask

  // rst_n at an offset from a rising edge, held for three edges, released in a low phase
  task automatic reset_in(input phase_t target, input int least_cycles, input real offset_ns);
    wait_phase(target, least_cycles);
    @(posedge clk);
    #(offset_ns);
    rst_n = 1'b0;
    wait_edges(3);
    #(10.0);
    rst_n = 1'b1;
  endtask

  initial begin : cases
    phase_t target;
    int expected_rises;

    // Reset
    case_name = "reset";
    #(DriveNs);
    rst_n = 1'b0;
    wait_edges(3);
    rst_n = 1'b1;
    watching = 1'b1;
    wait_edges(3);

    // Wake in each mode
    case_name = "wake fast";
    wake(1'b1, 1.6);
    wait_edges(5);
    sleep();
    case_name = "wake low-power";
    wake(1'b0, 0.8);
    wait_edges(5);
    sleep();

    // Mode changes while awake
    case_name = "fast to low-power while ready";
    wake(1'b1, 1.2);
    mode = 1'b0;
    wait_fast(1'b0);
    wait_phase(READY, 4);
    case_name = "low-power to fast while ready";
    mode = 1'b1;
    wait_fast(1'b1);
    wait_phase(READY, 4);
    case_name = "fast to low-power in SETTLE";
    mode = 1'b0;
    wait_fast(1'b0);
    wait_edges(5);
    case_name = "low-power to fast in SETTLE";
    mode = 1'b1;
    wait_fast(1'b1);
    wait_edges(2);
    case_name = "fast to low-power in SETTLE, early";
    mode = 1'b0;
    wait_fast(1'b0);
    wait_phase(READY, 4);
    case_name = "mode pulse of one cycle while ready";
    mode = 1'b1;
    next_edge();
    mode = 1'b0;
    wait_fast(1'b1);
    wait_fast(1'b0);
    wait_phase(READY, 4);
    sleep();

    // en dropped in every phase, then a whole wake
    for (int low_power = 0; low_power < 2; low_power++) begin
      target = PARK;
      repeat (5) begin
        case_name = $sformatf("en dropped in %0s, %0s", phase_name(target),
                              low_power ? "low-power" : "fast");
        mode = !low_power;
        set_vin(low_power ? 1.45 : 0.95);
        en = 1'b1;
        wait_phase(target, target == PARK ? 1 : 2);
        en = 1'b0;
        wait_idle();
        case_name = {case_name, ", woken again"};
        wake(!low_power, low_power ? 1.05 : 1.55);
        sleep();
        target = next_phase(target);
      end
    end

    // en low for a moment while ready
    // Low at one rising edge, en restarts the whole sequence; low between edges, it is not seen.
    case_name = "en low across one rising edge while ready";
    wake(1'b1, 0.85);
    @(posedge clk);
    #(40.0);
    en = 1'b0;
    #(20.0);
    en = 1'b1;
    wait_phase(IDLE, 0);
    wait_phase(READY, 4);
    case_name = "en low for 10 ns between edges while ready";
    @(posedge clk);
    #(5.0);
    en = 1'b0;
    #(10.0);
    en = 1'b1;
    wait_edges(10);
    sleep();

    // en pulses shorter than a clock period, with mode moved while asleep
    // A pulse that a rising edge sees is en high for one cycle: PARK for one cycle, then IDLE,
    // with bias_en, pre and ready low throughout. A pulse between edges leaves every output idle.
    mode = 1'b1;
    short_pulse("en pulse in a high phase", 5.0, 10.0, 1'b0);
    short_pulse("en pulse in a low phase", 30.0, 15.0, 1'b0);
    short_pulse("en pulse across a rising edge", 40.0, 20.0, 1'b1);
    mode = 1'b0;
    short_pulse("en pulse of 49 ns across a rising edge", 5.0, 49.0, 1'b1);
    wait_idle();
    case_name = "wake after the short pulses";
    wake(1'b1, 1.3);
    sleep();

    // rst_n in mid-sequence with en held high, each followed by a whole wake
    case_name = "rst_n in BIAS, fast";
    mode = 1'b1;
    set_vin(1.1);
    en = 1'b1;
    reset_in(BIAS, 2, 12.0);
    wait_phase(READY, 4);
    case_name = "rst_n in READY, fast";
    reset_in(READY, 3, 37.0);
    wait_phase(READY, 4);
    sleep();
    case_name = "rst_n in PRE, low-power";
    mode = 1'b0;
    set_vin(1.5);
    en = 1'b1;
    reset_in(PRE, 3, 12.0);
    case_name = "rst_n in SETTLE, low-power";
    reset_in(SETTLE, 20, 12.0);
    wait_phase(READY, 4);
    sleep();

    // Count the wakes that reached READY
    // Two wakes, five in the mode cases, twelve in the dropped-en cases (two of them before en
    // falls in READY), two around en low for one edge, one after the pulses and three after rst_n.
    case_name = "end";
    expected_rises = 2 + 5 + 12 + 2 + 1 + 3;
    checks = checks + 1;
    if (ready_rises != expected_rises)
      fail($sformatf("ready rose %0d times, expected %0d", ready_rises, expected_rises));

    $display("seq_tb: %0d checks over %0d clock edges, %0d rises of ready", checks, edge_index,
             ready_rises);
    $display("failures = %0d", failures);
    $display("seq_tb: done");
    $finish;
  end

  // Stop a run that hangs; the missing last line fails it
  initial begin
    #(EdgeLimit * PeriodNs);
    $display("seq_tb: stopped after %0d clock edges, before the end", EdgeLimit);
    $finish;
  end

endmodule

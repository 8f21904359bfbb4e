// Sequencer self-checking testbench

`timescale 1ns / 1ps

module rld_seq_tb;

  // Wake-up sequence from the datasheet, in clock cycles
  localparam real PeriodNs   = 50.0;  // 20 MHz
  localparam int  EnStages   = 2;
  localparam int  OkStages   = 2;
  localparam int  ModeStages = 3;
  localparam int  ParkCycles = 1;
  localparam int  BiasFast   = 4;
  localparam int  BiasLow    = 16;
  localparam int  PreCycles  = 4;
  localparam int  SettleFast = 6;
  localparam int  SettleLow  = 40;

  // ready only once the line is within 1 mV
  localparam real ReadyErrorV = 1e-3;

  // Bench timing: inputs move 20 ns after a rising edge, outputs are compared 3 ns after it,
  // away from every offset at which a case moves en
  localparam real FirstEdgeNs = PeriodNs / 2.0;
  localparam real DriveNs     = 20.0;
  localparam real CheckNs     = 3.0;
  localparam real WindowNs    = 1.0;
  localparam int  WaitLimit   = 200;
  localparam int  EdgeLimit   = 12000;

  // VDDH detector, enabled from en: valid 110 ns after en rises (35 ns for a quick one), low
  // 40 ns after en falls. Neither edge lands on a rising clock edge for any en of the bench.
  localparam real DetectorOnNs    = 110.0;
  localparam real QuickDetectorNs = 35.0;
  localparam real DetectorOffNs   = 40.0;

  typedef enum logic [2:0] {IDLE, PARK, BIAS, PRE, SETTLE, READY} phase_t;

  // One reading of the sequencer: its phase, synchronisers, clock-stop latch and the clock
  // edges given since the last comparison
  typedef struct packed {
    phase_t phase;
    int cycles;
    logic [EnStages-1:0] en_pipe;
    logic [OkStages-1:0] ok_pipe;
    logic [ModeStages-1:0] mode_pipe;
    logic hold;
    int window_edges;
    longint last_edge_ps;
  } reference_t;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic mode = 1'b0;
  logic vddh_good = 1'b1;
  logic quick_detector = 1'b0;
  wire  detector_on, quick_detector_on, vddh_ok;
  wire  bias_en, fast, park, pre, ready;
  real  vin = 1.2;
  real  vout, i_vddh, i_vddl;

  assign #(DetectorOnNs, DetectorOffNs) detector_on = en;
  assign #(QuickDetectorNs, DetectorOffNs) quick_detector_on = en;
  assign vddh_ok = (quick_detector ? quick_detector_on : detector_on) && vddh_good;

  rld_seq dut (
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

  // The model's VDDH stays on: vddh_ok is driven here as the sequencer's input, and the model
  // has no VDDH that sags slowly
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

  // Probes of the design's flop clocks, latch gates and flop D and Q pins
  `include "seq_probes.svh"

  // Reference sequence
  // The clock passes a rising edge of clk while en or the latched hold is high; hold is the
  // sequencer's not-idle state as the last low phase of clk saw it. en rising while clk is high
  // and hold is low gives an edge at once.
  reference_t main_ref, other_ref;
  logic other_valid = 1'b0;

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

  function automatic reference_t reset_reference();
    reference_t state;
    state = '0;
    state.phase = IDLE;
    state.last_edge_ps = -1;
    return state;
  endfunction

  function automatic logic not_idle(input reference_t state);
    return state.en_pipe != '0 || state.ok_pipe != '0 || state.phase != IDLE;
  endfunction

  function automatic longint now_ps();
    return longint'($realtime * 1000.0);
  endfunction

  // One clock edge, sampling en, vddh_ok and mode as they are now
  function automatic reference_t clock_edge(input reference_t state);
    logic en_seen, ok_seen, fast_before, fast_after;
    en_seen         = state.en_pipe[EnStages-1];
    ok_seen         = state.ok_pipe[OkStages-1];
    fast_before     = state.mode_pipe[ModeStages-1];
    state.en_pipe   = {state.en_pipe[EnStages-2:0], en};
    state.ok_pipe   = {state.ok_pipe[OkStages-2:0], vddh_ok};
    state.mode_pipe = {state.mode_pipe[ModeStages-2:0], mode};
    fast_after      = state.mode_pipe[ModeStages-1];
    if (!en_seen) begin
      state.phase  = IDLE;
      state.cycles = 0;
    end else if ((state.phase == PRE || state.phase == SETTLE || state.phase == READY) &&
                 !ok_seen) begin
      state.phase  = BIAS;
      state.cycles = 1;
    end else if ((state.phase == SETTLE || state.phase == READY) && fast_after != fast_before) begin
      state.phase  = SETTLE;
      state.cycles = 1;
    end else if (state.phase == IDLE ||
                 (state.phase != READY &&
                  state.cycles >= phase_length(state.phase, fast_before) &&
                  (state.phase != BIAS || ok_seen))) begin
      state.phase  = next_phase(state.phase);
      state.cycles = 1;
    end else begin
      state.cycles = state.cycles + 1;
    end
    state.window_edges = state.window_edges + 1;
    state.last_edge_ps = now_ps();
    return state;
  endfunction

  function automatic logic edge_taken(input reference_t state);
    return state.last_edge_ps == now_ps();
  endfunction

  // Failures and checks
  int failures = 0;
  int checks = 0;
  int edge_index = 0;
  int ready_rises = 0;
  string case_name = "power-on";
  logic watching = 1'b0;
  logic vin_moved = 1'b0;
  longint last_any_edge_ps = -1;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("seq_tb: FAIL at %0.3f ns, clock edge %0d, case %0s, reference %0s: %0s",
             $realtime, edge_index, case_name, phase_name(main_ref.phase), what);
  endtask

  // rst_n: every reading back to IDLE
  // The clock still passes while en is high, with hold cleared
  task automatic reference_reset;
    int edges;
    edges       = main_ref.window_edges;
    main_ref    = reset_reference();
    main_ref.window_edges = edges;
    other_valid = 1'b0;
  endtask

  initial begin
    main_ref  = reset_reference();
    other_ref = reset_reference();
  end

  always @(posedge clk) begin
    edge_index = edge_index + 1;
    if (rst_n !== 1'b1) begin
      reference_reset();
      if (en === 1'b1) begin
        main_ref.window_edges = main_ref.window_edges + 1;
        main_ref.last_edge_ps = now_ps();
      end
    end else begin
      if ((en === 1'b1 || main_ref.hold) && !edge_taken(main_ref)) main_ref = clock_edge(main_ref);
      if (other_valid && (en === 1'b1 || other_ref.hold) && !edge_taken(other_ref))
        other_ref = clock_edge(other_ref);
    end
    if (edge_taken(main_ref) || (other_valid && edge_taken(other_ref))) last_any_edge_ps = now_ps();
  end

  // The latch follows not_idle through every low phase in which it is open, and it is closed
  // only while hold and not_idle are both low
  always @(negedge clk)
    if (rst_n === 1'b1) begin
      main_ref.hold = not_idle(main_ref);
      if (other_valid) other_ref.hold = not_idle(other_ref);
    end

  // en rising while clk is high gives an edge at once; rising as clk falls, it may or may not,
  // so both readings are kept until the outputs tell them apart
  logic en_rose = 1'b0;
  always @(posedge en) begin
    real offset;
    en_rose = 1'b1;
    offset  = $realtime - FirstEdgeNs;
    offset  = offset - PeriodNs * $floor(offset / PeriodNs);
    if (rst_n === 1'b1) begin
      if (offset > PeriodNs / 2.0 - 1e-6 && offset < PeriodNs / 2.0 + 1e-6) begin
        if (!main_ref.hold && !edge_taken(main_ref)) begin
          other_ref      = clock_edge(main_ref);
          other_ref.hold = not_idle(other_ref);
          other_valid    = 1'b1;
        end
      end else if (offset < PeriodNs / 2.0) begin
        if (!main_ref.hold && !edge_taken(main_ref)) main_ref = clock_edge(main_ref);
        if (other_valid && !other_ref.hold && !edge_taken(other_ref))
          other_ref = clock_edge(other_ref);
      end
      if (edge_taken(main_ref) || (other_valid && edge_taken(other_ref)))
        last_any_edge_ps = now_ps();
    end else if (offset < PeriodNs / 2.0) begin
      main_ref.window_edges = main_ref.window_edges + 1;
    end
  end

  // Clock edges at every probed flop and latch gate since the last comparison
  int clock_edges[ProbeClocks];
  int latch_edges[ProbeLatches];
  logic [ProbeClocks-1:0] clock_before;
  logic [ProbeLatches-1:0] latch_before;

  initial begin
    for (int index = 0; index < ProbeClocks; index++) clock_edges[index] = 0;
    for (int index = 0; index < ProbeLatches; index++) latch_edges[index] = 0;
    clock_before = probe_clock;
    latch_before = probe_latch_gate;
  end

  always @(probe_clock) begin
    for (int index = 0; index < ProbeClocks; index++)
      if (probe_clock[index] === 1'b1 && clock_before[index] !== 1'b1)
        clock_edges[index] = clock_edges[index] + 1;
    clock_before = probe_clock;
  end

  always @(probe_latch_gate) begin
    for (int index = 0; index < ProbeLatches; index++)
      if (probe_latch_gate[index] === 1'b1 && latch_before[index] !== 1'b1)
        latch_edges[index] = latch_edges[index] + 1;
    latch_before = probe_latch_gate;
  end

  task automatic clear_window;
    main_ref.window_edges = 0;
    other_ref.window_edges = 0;
    for (int index = 0; index < ProbeClocks; index++) clock_edges[index] = 0;
    for (int index = 0; index < ProbeLatches; index++) latch_edges[index] = 0;
    en_rose = 1'b0;
  endtask

  // Differences between the design and one reading: outputs, then clock edges at every flop
  function automatic int differences(input reference_t state);
    int count;
    count = 0;
    if (bias_en !== (state.phase != IDLE && state.phase != PARK)) count++;
    if (fast !== state.mode_pipe[ModeStages-1]) count++;
    if (park !== (state.phase == PARK || state.phase == BIAS || state.phase == PRE)) count++;
    if (pre !== (state.phase == PRE)) count++;
    if (ready !== (state.phase == READY)) count++;
    for (int index = 0; index < ProbeClocks; index++)
      if (clock_edges[index] != state.window_edges) count++;
    return count;
  endfunction

  task automatic check_bit(input string name, input logic got, input logic expected);
    checks = checks + 1;
    if (got !== expected) fail($sformatf("%0s expected %b, got %b", name, expected, got));
  endtask

  task automatic check_outputs;
    phase_t phase;
    phase = main_ref.phase;
    check_bit("bias_en", bias_en, phase != IDLE && phase != PARK);
    check_bit("fast", fast, main_ref.mode_pipe[ModeStages-1]);
    check_bit("park", park, phase == PARK || phase == BIAS || phase == PRE);
    check_bit("pre", pre, phase == PRE);
    check_bit("ready", ready, phase == READY);
  endtask

  task automatic check_clock;
    checks = checks + 1;
    for (int index = 0; index < ProbeClocks; index++)
      if (clock_edges[index] != main_ref.window_edges) begin
        fail($sformatf("%0d clock edges at %0s since the last edge's check, expected %0d",
                       clock_edges[index], probe_clock_name(index), main_ref.window_edges));
        return;
      end
  endtask

  // Asleep: en low, the reference idle and its latch closed, since the last comparison
  logic was_asleep = 1'b0;

  task automatic check_asleep;
    logic asleep;
    asleep = en === 1'b0 && !en_rose && !main_ref.hold && !not_idle(main_ref) && !other_valid;
    if (asleep && was_asleep) begin
      checks = checks + 1;
      for (int index = 0; index < ProbeLatches; index++)
        if (latch_edges[index] != 0)
          fail($sformatf("latch gate %0s opened %0d times while asleep", probe_latch_name(index),
                         latch_edges[index]));
      checks = checks + 1;
      for (int index = 0; index < ProbeFlops; index++)
        if (probe_d[index] !== probe_q[index])
          fail($sformatf("flop %0s has D %b and Q %b while asleep", probe_flop_name(index),
                         probe_d[index], probe_q[index]));
    end
    was_asleep = asleep;
  endtask

  // Compare, keeping the reading that the design follows
  task automatic compare;
    if (other_valid) begin
      int main_differences, other_differences;
      main_differences  = differences(main_ref);
      other_differences = differences(other_ref);
      if (main_differences != 0 && other_differences == 0) main_ref = other_ref;
      if (main_differences != 0 || other_differences != 0 || main_ref == other_ref)
        other_valid = 1'b0;
    end
    check_outputs();
    check_clock();
    check_asleep();
    clear_window();
  endtask

  task automatic check_line(input string when);
    real error;
    checks = checks + 1;
    error  = vout - vin;
    if (error > ReadyErrorV || error < -ReadyErrorV)
      fail($sformatf("%0s with the line %0.3f mV from vin (%0.4f V), limit 1 mV",
                     when, error * 1e3, vin));
  endtask

  // Compare after each rising edge
  always @(posedge clk) begin
    #(CheckNs);
    if (watching) begin
      compare();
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
  function automatic logic near_edge();
    return last_any_edge_ps >= 0 && now_ps() - last_any_edge_ps <= longint'(WindowNs * 1000.0);
  endfunction

  always @(bias_en or fast or park or pre or ready)
    if (watching && rst_n !== 1'b0 && !near_edge())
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
    while (!(main_ref.phase == target && main_ref.cycles >= least_cycles)) begin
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
    while (!(main_ref.phase == IDLE && !not_idle(main_ref) && !other_valid)) begin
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
    while (main_ref.mode_pipe[ModeStages-1] != value) begin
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

  // en rising at an offset from a rising edge of clk, then a whole wake and sleep
  task automatic wake_at(input real offset_ns, input logic is_fast);
    case_name = $sformatf("en rising %0.1f ns after a rising edge, %0s", offset_ns,
                          is_fast ? "fast" : "low-power");
    mode = is_fast;
    set_vin(is_fast ? 1.4 : 0.9);
    @(posedge clk);
    #(offset_ns);
    en = 1'b1;
    wait_phase(READY, 2);
    sleep();
  endtask

  // vddh_ok lost in one phase, back after some edges, then the rest of the wake and sleep
  task automatic ok_lost_in(input phase_t target, input logic is_fast, input int low_edges);
    case_name = $sformatf("vddh_ok lost in %0s, %0s", phase_name(target),
                          is_fast ? "fast" : "low-power");
    quick_detector = target == PARK;
    mode = is_fast;
    set_vin(is_fast ? 1.25 : 1.35);
    en = 1'b1;
    wait_phase(target, 1);
    vddh_good = 1'b0;
    wait_edges(low_edges);
    vddh_good = 1'b1;
    wait_phase(READY, 2);
    sleep();
    quick_detector = 1'b0;
  endtask

  // A vddh_ok pulse at an offset from a rising edge
  task automatic ok_pulse(input real start_ns, input real width_ns, input logic level);
    @(posedge clk);
    #(start_ns);
    vddh_good = level;
    #(width_ns);
    vddh_good = !level;
  endtask

  // Short en pulse: seen is the number of clock edges that sample it high, each a cycle of en
  logic pulse_watch = 1'b0;
  int park_rises = 0;
  int bias_rises = 0;
  int late_rises = 0;

  always @(posedge park) if (pulse_watch) park_rises = park_rises + 1;
  always @(posedge bias_en) if (pulse_watch) bias_rises = bias_rises + 1;
  always @(posedge pre or posedge ready) if (pulse_watch) late_rises = late_rises + 1;

  task automatic short_pulse(input string name, input real start_ns, input real width_ns,
                             input int seen);
    case_name = name;
    park_rises = 0;
    bias_rises = 0;
    late_rises = 0;
    @(posedge clk);
    pulse_watch = 1'b1;
    #(start_ns);
    en = 1'b1;
    #(width_ns);
    en = 1'b0;
    wait_edges(8);
    pulse_watch = 1'b0;
    checks = checks + 3;
    if (park_rises != (seen > 0 ? 1 : 0))
      fail($sformatf("park rose %0d times, expected %0d", park_rises, seen > 0 ? 1 : 0));
    if (bias_rises != (seen > 1 ? 1 : 0))
      fail($sformatf("bias_en rose %0d times, expected %0d", bias_rises, seen > 1 ? 1 : 0));
    if (late_rises != 0)
      fail($sformatf("pre or ready rose %0d times, expected none", late_rises));
  endtask

  // rst_n at an offset from a rising edge, held for three edges, released in a high phase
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
    @(posedge clk);
    #(CheckNs + 1.0);
    clear_window();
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

    // en rising at every phase of clk
    // Rising in a high phase, en starts a clock pulse at once; rising as clk falls, it may or
    // may not. Either way the sequence follows in whole clock edges.
    wake_at(0.0, 1'b1);
    wake_at(1.0, 1'b1);
    wake_at(5.0, 1'b1);
    wake_at(12.5, 1'b1);
    wake_at(24.0, 1'b1);
    wake_at(25.0, 1'b1);
    wake_at(26.0, 1'b1);
    wake_at(37.5, 1'b1);
    wake_at(49.0, 1'b1);
    wake_at(5.0, 1'b0);
    wake_at(25.0, 1'b0);
    wake_at(37.5, 1'b0);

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

    // Mode changes while asleep and as the clock stops
    // fast keeps its last value while asleep and takes the new mode at the next wake.
    case_name = "mode changed while asleep";
    mode = 1'b1;
    wait_edges(4);
    mode = 1'b0;
    wait_edges(2);
    mode = 1'b1;
    wait_edges(4);
    wake(1'b1, 1.0);
    sleep();
    case_name = "mode changed one edge after en falls";
    wake(1'b0, 1.5);
    en = 1'b0;
    next_edge();
    mode = 1'b1;
    wait_idle();
    wake(1'b1, 1.1);
    case_name = "mode changed two edges after en falls";
    en = 1'b0;
    wait_edges(2);
    mode = 1'b0;
    wait_idle();
    wake(1'b0, 0.85);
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

    // vddh_ok low as en rises: the wake-up waits in BIAS, parked with the bias on
    for (int low_power = 0; low_power < 2; low_power++) begin
      case_name = $sformatf("vddh_ok low as en rises, %0s", low_power ? "low-power" : "fast");
      vddh_good = 1'b0;
      mode = !low_power;
      set_vin(low_power ? 1.2 : 1.5);
      en = 1'b1;
      wait_phase(BIAS, low_power ? BiasLow + 30 : BiasFast + 30);
      vddh_good = 1'b1;
      wait_phase(READY, 3);
      sleep();
    end

    // vddh_ok lost in every phase and back: BIAS again, then PRE and SETTLE
    for (int low_power = 0; low_power < 2; low_power++) begin
      target = PARK;
      repeat (5) begin
        ok_lost_in(target, !low_power, 6);
        target = next_phase(target);
      end
    end
    case_name = "vddh_ok lost in BIAS past its count";
    mode = 1'b1;
    en = 1'b1;
    wait_phase(BIAS, 2);
    vddh_good = 1'b0;
    wait_phase(BIAS, BiasFast + 3);
    vddh_good = 1'b1;
    wait_phase(READY, 2);
    case_name = "mode changed while BIAS waits";
    vddh_good = 1'b0;
    wait_phase(BIAS, BiasFast + 2);
    mode = 1'b0;
    wait_fast(1'b0);
    wait_edges(BiasLow);
    vddh_good = 1'b1;
    wait_phase(READY, 2);
    sleep();

    // vddh_ok pulses shorter than a clock period
    // Low between two edges, a pulse is not seen; low across an edge, it is vddh_ok low for
    // one edge and sends the sequencer back to BIAS. High for one edge while BIAS waits, it lets
    // PRE start, and the next edge sends it back.
    case_name = "vddh_ok low between edges while ready";
    wake(1'b1, 1.3);
    ok_pulse(30.0, 15.0, 1'b0);
    wait_edges(6);
    case_name = "vddh_ok low across a rising edge while ready";
    ok_pulse(40.0, 20.0, 1'b0);
    wait_edges(3);
    wait_phase(READY, 2);
    case_name = "vddh_ok low across a rising edge in SETTLE";
    mode = 1'b0;
    wait_phase(SETTLE, 10);
    ok_pulse(45.0, 10.0, 1'b0);
    wait_edges(3);
    wait_phase(READY, 2);
    sleep();
    case_name = "vddh_ok high across one rising edge while BIAS waits";
    vddh_good = 1'b0;
    mode = 1'b1;
    en = 1'b1;
    wait_phase(BIAS, BiasFast + 3);
    ok_pulse(40.0, 20.0, 1'b1);
    wait_edges(6);
    vddh_good = 1'b1;
    wait_phase(READY, 2);
    sleep();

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
    // Each clock edge that samples en high is a cycle of en: the pulse that starts a clock
    // pulse in a high phase, or meets a rising edge, gives PARK for one cycle and then IDLE.
    // One that does both is seen twice and also gives BIAS for one cycle. A pulse inside a low
    // phase leaves every output idle and the clock stopped.
    mode = 1'b1;
    short_pulse("en pulse in a high phase", 5.0, 10.0, 1);
    short_pulse("en pulse in a low phase", 30.0, 15.0, 0);
    short_pulse("en pulse across a rising edge", 40.0, 20.0, 1);
    short_pulse("en pulse of 1 ns before clk falls", 23.5, 1.0, 1);
    mode = 1'b0;
    short_pulse("en pulse of 49 ns from a low phase across a rising edge", 30.0, 49.0, 1);
    short_pulse("en pulse of 49 ns from a high phase across a rising edge", 5.0, 49.0, 2);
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
    // Two wakes, twelve at the phases of clk, five in the mode cases while awake, four around
    // the mode changes while asleep, twelve in the dropped-en cases (two of them before en falls
    // in READY), two with vddh_ok low as en rises, twelve with vddh_ok lost in each phase (two
    // of them before it is lost in READY), two with vddh_ok lost past BIAS's count and while
    // BIAS waits, four with short vddh_ok pulses (one before the pulses while ready), two
    // around en low for one edge, one after the en pulses and three after rst_n.
    case_name = "end";
    expected_rises = 2 + 12 + 5 + 4 + 12 + 2 + 12 + 2 + 4 + 2 + 1 + 3;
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

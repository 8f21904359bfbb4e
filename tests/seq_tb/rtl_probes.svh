// Probes of the sequencer's RTL

// Every flop's clock
localparam int ProbeClocks = 1;
wire [ProbeClocks-1:0] probe_clock = {dut.gated_clock};

function automatic string probe_clock_name(input int index);
  return "gated_clock";
endfunction

// The clock-stop latch's gate
localparam int ProbeLatches = 1;
wire [ProbeLatches-1:0] probe_latch_gate = {dut.hold_latch.GATE};

function automatic string probe_latch_name(input int index);
  return "hold_latch";
endfunction

// Flops whose D equals Q while asleep: all but en_meta, mode_meta, mode_sync and fast
localparam int ProbeFlops = 13;
wire [ProbeFlops-1:0] probe_d = {dut.en_meta, dut.vddh_ok, dut.ok_meta, dut.bias_en_next,
                                 dut.park_next, dut.pre_next, dut.ready_next, dut.count_next};
wire [ProbeFlops-1:0] probe_q = {dut.en_sync, dut.ok_meta, dut.ok_sync, dut.bias_en, dut.park,
                                 dut.pre, dut.ready, dut.count};

function automatic string probe_flop_name(input int index);
  case (index)
    6:       return "ready";
    7:       return "pre";
    8:       return "park";
    9:       return "bias_en";
    10:      return "ok_sync";
    11:      return "ok_meta";
    12:      return "en_sync";
    default: return $sformatf("count[%0d]", index);
  endcase
endfunction

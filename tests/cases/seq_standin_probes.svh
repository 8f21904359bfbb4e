// Probes of the sequencer stand-in

localparam int ProbeClocks = 1;
wire [ProbeClocks-1:0] probe_clock = {dut.standin.gated_clock};

function automatic string probe_clock_name(input int index);
  return "gated_clock";
endfunction

localparam int ProbeLatches = 1;
wire [ProbeLatches-1:0] probe_latch_gate = {dut.standin.hold_gate};

function automatic string probe_latch_name(input int index);
  return "hold";
endfunction

localparam int ProbeFlops = 2;
wire [ProbeFlops-1:0] probe_d = {dut.standin.en_flops[0], dut.standin.ok_flops[0]};
wire [ProbeFlops-1:0] probe_q = {dut.standin.en_flops[1], dut.standin.ok_flops[1]};

function automatic string probe_flop_name(input int index);
  return index == 1 ? "en_flops[1]" : "ok_flops[1]";
endfunction

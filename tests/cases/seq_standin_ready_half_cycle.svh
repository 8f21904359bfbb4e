// Sequencer stand-in, ready from a falling-edge flop
`define SEQ_STANDIN_PARAMS .ReadyHalfCycle(1'b1)

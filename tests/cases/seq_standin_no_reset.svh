// Sequencer stand-in, fast held in a flop without reset
`define SEQ_STANDIN_PARAMS .FastReset(1'b0)

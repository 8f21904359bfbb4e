// Sequencer stand-in, mode through two flops instead of three
`define SEQ_STANDIN_PARAMS .ModeFlops(2)

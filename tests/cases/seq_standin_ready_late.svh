// Sequencer stand-in, ready one cycle late
`define SEQ_STANDIN_PARAMS .ReadyDelay(1)

// Sequencer stand-in, BIAS one cycle short in fast mode
`define SEQ_STANDIN_PARAMS .BiasFastCycles(3)

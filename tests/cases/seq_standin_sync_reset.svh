// Sequencer stand-in, phases reset on the clock edge after rst_n falls
`define SEQ_STANDIN_PARAMS .AsyncReset(1'b0)

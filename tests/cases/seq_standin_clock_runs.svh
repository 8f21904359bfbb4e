// Sequencer stand-in whose clock never stops
`define SEQ_STANDIN_PARAMS .ClockStops(1'b0)

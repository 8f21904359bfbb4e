// Sequencer stand-in that never looks at vddh_ok
`define SEQ_STANDIN_PARAMS .WatchOk(1'b0)

// Sequencer stand-in whose hold is a flop on the gated clock's falling edge: an en pulse
// that ends inside a high phase of clk starts a second clock pulse in the same phase
`define SEQ_STANDIN_PARAMS .HoldOnGatedFall(1'b1)

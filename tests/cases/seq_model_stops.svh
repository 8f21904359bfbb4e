// Line model stand-in that ends the simulation early
`define SEQ_MODEL_PARAMS .OffsetV(0.5e-3)
`define SEQ_MODEL_STOP_NS 2000.0

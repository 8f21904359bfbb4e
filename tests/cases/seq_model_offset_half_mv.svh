// Line model stand-in, settling 0.5 mV off vin
`define SEQ_MODEL_PARAMS .OffsetV(0.5e-3)

// Line model stand-in, settling 2 mV off vin
`define SEQ_MODEL_PARAMS .OffsetV(2e-3)

* Top level with park and pre crossed at the sequencer

.subckt rld_top vddh vddl vss vin vout iref clk rst_n en mode ready
xseq vddl vss clk rst_n en mode vddh_ok bias_en fast pre park ready rld_seq
xdetect vddh vddl vss absent rld_vddl_detect
xls_en vddh vddl vss bias_en en_h en_hb absent rld_ls
xwire_bias_en bias_en vss cparasitic C=5f
.ends rld_top

* Top level with its sequencer twice

.subckt rld_top vddh vddl vss vin vout iref clk rst_n en mode ready
xseq vddl vss clk rst_n en mode vddh_ok bias_en fast park pre ready rld_seq
xdetect vddh vddl vss absent rld_vddl_detect
xls_en vddh vddl vss bias_en en_h en_hb absent rld_ls
xseq2 vddl vss clk rst_n en mode vddh_ok bias_en fast park pre ready rld_seq
xwire_bias_en bias_en vss cparasitic C=5f
.ends rld_top

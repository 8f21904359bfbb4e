* Reset-voltage line driver

.subckt rld_top vddh vddl vss vin vout iref clk rst_n en mode ready

* Wake-up sequencer, VDDL domain
xseq vddl vss clk rst_n en mode vddh_ok bias_en fast park pre ready rld_seq

* vddh_ok takes en until the VDDH detector (rld_vddh_detect, drawn and signed off alone)
* joins the driver: drawn, it takes up to 1.03 us from en at ss_cold, and in the driver
* ready then came 1.67 us after en, past the 1.5 us of a wake-up
rvddh_ok en vddh_ok 1

* VDDL detector, shared by the four shifters
xdetect vddh vddl vss absent rld_vddl_detect

* Level shifters to VDDH
xls_en   vddh vddl vss bias_en en_h   en_hb   absent rld_ls
xls_fast vddh vddl vss fast    fast_h fast_hb absent rld_ls
xls_park vddh vddl vss park    park_h park_hb absent rld_ls
xls_pre  vddh vddl vss pre     pre_h  pre_hb  absent rld_ls

* Bias bank, amplifier in unity gain, precharge switch
xbias vddh vss iref vbp en_h en_hb fast_h fast_hb rld_bias
xamp  vddh vss vin vout vout vbp en_hb park_h rld_amp
xpre  vddh vss vin vout pre_h pre_hb rld_pre

* Estimated wire loads between blocks
* Routes of 100-200 um on Metal2/Metal3 at about 0.1 fF/um; vout and vin also
* reach the precharge switch, and vout closes the feedback to inn.
xwire_vbp     vbp     vss cparasitic C=20f
xwire_vin     vin     vss cparasitic C=20f
xwire_vout    vout    vss cparasitic C=30f
xwire_iref    iref    vss cparasitic C=20f
xwire_en_h    en_h    vss cparasitic C=15f
xwire_en_hb   en_hb   vss cparasitic C=20f
xwire_fast_h  fast_h  vss cparasitic C=10f
xwire_fast_hb fast_hb vss cparasitic C=10f
xwire_park_h  park_h  vss cparasitic C=15f
xwire_pre_h   pre_h   vss cparasitic C=15f
xwire_pre_hb  pre_hb  vss cparasitic C=15f
xwire_absent  absent  vss cparasitic C=20f
xwire_bias_en bias_en vss cparasitic C=5f
xwire_fast    fast    vss cparasitic C=5f
xwire_park    park    vss cparasitic C=5f
xwire_pre     pre     vss cparasitic C=5f

.ends rld_top

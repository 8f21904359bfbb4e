* Bench harness around rld_top

* Reference current from a supply of its own
vrefsup refsup 0 {vdd}
iref refsup iref 10u

* Clock at 20 MHz, rising edges centred on 25 ns + k * 50 ns
* Edges of 2 ns at the sources: 1 ns edges stopped runs with 'timestep too
* small' inside the bench buffers. The buffers sharpen them again.
vclk clk_src 0 pulse(0 {vddl} 24n 2n 2n 23n 50n)

* Pins through kit buffers on the bench supply
xbuf_clk  clk   clk_src  vbench 0 sg13g2_buf_1
xbuf_rst  rst_n rst_src  vbench 0 sg13g2_buf_1
xbuf_en   en    en_src   vbench 0 sg13g2_buf_1
xbuf_mode mode  mode_src vbench 0 sg13g2_buf_1

* Input through 1 kohm, the 10 pF reset line on vout
rsrc src vin 1k
cline vout 0 10p

* The IP
xdut vddh vddl 0 vin vout iref clk rst_n en mode ready rld_top

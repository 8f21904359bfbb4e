module rld_seq (clk,
    en,
    ready);
 input clk;
 input en;
 output ready;

 wire _000_;
 wire \count[0] ;

 sg13g2_inv_1 _001_ (.A(en),
    .Y(_000_));
 sg13g2_nand2_1 _002_ (.A(_000_),
    .B(),
    .Y(ready));
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(en),
    .D(_000_),
    .Q(\count[0] ),
    .CLK(clk));
 sg13g2_inv_1 clkload0 (.A(clk));
endmodule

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
    .B(\count[0] ),
    .Y(ready));

module rld_seq (bias_en,
    clk,
    en,
    fast,
    mode,
    park,
    pre,
    ready,
    rst_n,
    vddh_ok);
 output bias_en;
 input clk;
 input en;
 output fast;
 input mode;
 output park;
 output pre;
 output ready;
 input rst_n;
 input vddh_ok;

 sg13g2_buf_1 b0 (.A(en),
    .X(bias_en));
 sg13g2_buf_1 b1 (.A(mode),
    .X(fast));
 sg13g2_buf_1 b2 (.A(en),
    .X(park));
 sg13g2_buf_1 b3 (.A(vddh_ok),
    .X(pre));
 sg13g2_buf_1 b4 (.A(clk),
    .X(ready));
endmodule

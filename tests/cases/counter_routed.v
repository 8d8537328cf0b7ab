module huitone_count (divclk,
    tclk,
    tdo,
    tm,
    tvalid);
 input divclk;
 input tclk;
 output tdo;
 input tm;
 output tvalid;

 wire clknet_0_tclk;
 wire \gate_sync[0] ;
 wire gate_sync_0_;

 sg13g2_buf_1 clkbuf_0_tclk (.X(clknet_0_tclk),
    .A(tclk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_tclk));
 sg13g2_inv_1 \lfsr[0]$_DFF_  (.A(clknet_0_tclk),
    .Y(tdo));
 sg13g2_nand2_1 _07_ (.Y(\gate_sync[0] ),
    .A(tm),
    .B(divclk));
 /* a second net whose plain name equals the escaped one's */
 sg13g2_buf_1 _08_ (.A(\gate_sync[0] ),
    .X(gate_sync_0_));
 sg13g2_buf_1 output4 (.A(gate_sync_0_), .X(tvalid));
endmodule

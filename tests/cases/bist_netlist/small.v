module march_bist (clk,
    test,
    done,
    q,
    td);
 input clk;
 input test;
 output done;
 input [7:0] q;
 output [1:0] td;

 wire _0_;
 wire \state[0] ;

 sg13g2_inv_1 _1_ (.A(\state[0] ),
    .Y(_0_));
 sg13g2_dfrbpq_1 \state_reg[0]$_DFF_  (.CLK(clk),
    .D(_0_),
    .RESET_B(test),
    .Q(\state[0] ));
 sg13g2_nand2_1 _2_ (.A(q[3]),
    .B(\state[0] ),
    .Y(done));
 sg13g2_buf_1 _3_ (.A(_0_),
    .X(td[0]));
 sg13g2_fill_2 FILLER_0_0 ();
 assign td[1] = td[0];
endmodule

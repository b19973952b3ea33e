module tspc_counter (CLK,
    FOUT,
    FOUT2,
    MC,
    N);
 input CLK;
 output FOUT;
 output FOUT2;
 output MC;
 input [4:0] N;

 wire _07_;
 wire clknet_0_CLK;
 wire \exit[0].next_n ;
 wire \last_n[0] ;

 sg13g2_buf_16 clkbuf_0_CLK (.X(clknet_0_CLK),
    .A(CLK));
 tspc_dff_1 \exit[0].flop_n  (.Q(\last_n[0] ),
    .CLK(clknet_0_CLK),
    .D(\exit[0].next_n ));
 tspc_dff_1 swallow (.Q(MC),
    .CLK(clknet_0_CLK),
    .D(_07_));
 tspc_div2_1 halver (.Q(FOUT2),
    .CLK(FOUT));
 sg13g2_a22oi_1 \exit[0].pick_n  (.Y(\exit[0].next_n ),
    .A1(_07_),
    .A2(N[1]),
    .B1(\last_n[0] ),
    .B2(FOUT));
endmodule

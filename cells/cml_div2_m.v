// cml_div2_m: differential CML divide-by-two, Q toggling on each rising CK. It has no reset,
// and powers up with Q low.
module cml_div2_m (CK, CK_N, Q, Q_N);
    input CK;
    input CK_N;
    output Q;
    output Q_N;

    reg state;

    initial state = 1'b0;

    always @(posedge CK)
        state <= !state;

    assign Q = state;
    assign Q_N = !state;
endmodule

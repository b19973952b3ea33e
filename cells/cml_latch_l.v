// cml_latch_l: differential CML latch, open while CK is high; Q_N is the complement of Q
// for legal pairs. Each pair is legal only when its two wires differ.
module cml_latch_l (D, D_N, CK, CK_N, Q, Q_N);
    input D;
    input D_N;
    input CK;
    input CK_N;
    output Q;
    output Q_N;

    reg state;

    always @(*)
        if (CK)
            state = D;

    assign Q = state;
    assign Q_N = !state;
endmodule

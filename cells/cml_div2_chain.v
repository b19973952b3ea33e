// cml_div2_chain: a buffer and two dividers abutted, each with its own pins; the dividers power up
// with Q low and toggle on each rising CK
module cml_div2_chain (A1, A1_N, Y1, Y1_N, CK2, CK2_N, Q2, Q2_N, CK3, CK3_N, Q3, Q3_N);
    input A1, A1_N, CK2, CK2_N, CK3, CK3_N;
    output Y1, Y1_N, Q2, Q2_N, Q3, Q3_N;

    reg state2;
    reg state3;

    initial state2 = 1'b0;
    initial state3 = 1'b0;

    always @(posedge CK2)
        state2 <= !state2;

    always @(posedge CK3)
        state3 <= !state3;

    assign Y1 = A1;
    assign Y1_N = A1_N;
    assign Q2 = state2;
    assign Q2_N = !state2;
    assign Q3 = state3;
    assign Q3_N = !state3;
endmodule

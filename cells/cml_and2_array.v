// cml_and2_array: two buffers around three abutted AND gates, each output pair a function of
// its own inputs alone
module cml_and2_array (A1, A1_N, Y1, Y1_N, A2, A2_N, B2, B2_N, Y2, Y2_N, A3, A3_N, B3, B3_N, Y3,
    Y3_N, A4, A4_N, B4, B4_N, Y4, Y4_N, A5, A5_N, Y5, Y5_N);
    input A1, A1_N, A2, A2_N, B2, B2_N, A3, A3_N, B3, B3_N, A4, A4_N, B4, B4_N, A5, A5_N;
    output Y1, Y1_N, Y2, Y2_N, Y3, Y3_N, Y4, Y4_N, Y5, Y5_N;

    assign Y1 = A1;
    assign Y1_N = A1_N;
    assign Y2 = A2 & B2;
    assign Y2_N = A2_N | B2_N;
    assign Y3 = A3 & B3;
    assign Y3_N = A3_N | B3_N;
    assign Y4 = A4 & B4;
    assign Y4_N = A4_N | B4_N;
    assign Y5 = A5;
    assign Y5_N = A5_N;
endmodule

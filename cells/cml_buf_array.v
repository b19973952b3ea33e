// cml_buf_array: four abutted buffers, each output pair following its input pair
module cml_buf_array (A1, A1_N, Y1, Y1_N, A2, A2_N, Y2, Y2_N, A3, A3_N, Y3, Y3_N, A4, A4_N, Y4, Y4_N);
    input A1, A1_N, A2, A2_N, A3, A3_N, A4, A4_N;
    output Y1, Y1_N, Y2, Y2_N, Y3, Y3_N, Y4, Y4_N;

    assign Y1 = A1;
    assign Y1_N = A1_N;
    assign Y2 = A2;
    assign Y2_N = A2_N;
    assign Y3 = A3;
    assign Y3_N = A3_N;
    assign Y4 = A4;
    assign Y4_N = A4_N;
endmodule

// cml_buf_h: differential CML buffer; Y follows A and Y_N follows A_N.
// A and A_N are a legal pair only when they differ.
module cml_buf_h (A, A_N, Y, Y_N);
    input A;
    input A_N;
    output Y;
    output Y_N;

    assign Y = A;
    assign Y_N = A_N;
endmodule

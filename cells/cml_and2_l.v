// cml_and2_l: differential CML AND; Y is A & B, and Y_N is A_N | B_N, its complement
// for legal pairs. Each pair is legal only when its two wires differ.
module cml_and2_l (A, A_N, B, B_N, Y, Y_N);
    input A;
    input A_N;
    input B;
    input B_N;
    output Y;
    output Y_N;

    assign Y = A & B;
    assign Y_N = A_N | B_N;
endmodule

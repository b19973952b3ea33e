// Pulse-swallow counter behind the 2/3 prescaler: N = 2P + S, with P = N[4:1] and S = N[0].
// With moduli 2 and 3 every N is reached with S at 0 or 1, so the swallow counter is the
// one flip-flop that holds MC high for the first prescaler cycle of each output period.
// The program counter is a ring of 16 flip-flops that one token walks down: it enters at
// position P-1 and reloads the ring when it reaches position 0, so P = 0 counts 16.
// The reload select and its complement come from separate copies of position 0, and each
// position selects with two levels of kit NAND2 gates, instantiated here so that synthesis
// does not merge the static decode into the select path. A complement copy takes the
// inverse of its partner's next state from one AOI gate on the same inputs, so the two
// can never agree. A 1 shifts in at the top, so an
// empty ring fills and reloads within 16 cycles and the counter starts without a reset.
// FOUT2 is FOUT divided by two in a toggle cell, high for exactly one output period, so its
// duty cycle is 50 % whatever N.
module tspc_counter (
    input  wire       CLK,
    input  wire [4:0] N,
    output wire       MC,
    output wire       FOUT,
    output wire       FOUT2
);

    localparam LENGTH = 16;
    localparam COPIES = 4;

    // static decode of the entry position
    wire [3:0] entry = N[4:1] - 4'd1;
    wire [LENGTH-1:0] enter;

    wire [LENGTH-1:0] ring;
    wire [COPIES-1:0] last;
    wire [COPIES-1:0] last_n;
    wire ring_copy;

    genvar i;
    generate
        for (i = 0; i < LENGTH; i = i + 1) begin : decode
            assign enter[i] = entry == i;
        end

        for (i = 1; i < LENGTH; i = i + 1) begin : stage
            wire load_n, shift_n, next;
            sg13g2_nand2_1 load (.A(last[i / (LENGTH / COPIES)]), .B(enter[i]), .Y(load_n));
            if (i == LENGTH - 1) begin : top
                // a 1 shifts in here, so the shift term reduces to the select itself
                assign shift_n = last[i / (LENGTH / COPIES)];
                sg13g2_nand2_1 pick (.A(load_n), .B(shift_n), .Y(next));
            end else begin : inner
                sg13g2_nand2_1 shift (.A(last_n[i / (LENGTH / COPIES)]), .B(ring[i + 1]), .Y(shift_n));
                sg13g2_nand2_1 pick (.A(load_n), .B(shift_n), .Y(next));
            end
            tspc_dff_1 flop (.CLK(CLK), .D(next), .Q(ring[i]));
            // position 1 feeds every copy of position 0, so the complement copies have their own
            if (i == 1) begin : copy
                tspc_dff_1 flop (.CLK(CLK), .D(next), .Q(ring_copy));
            end
        end

        // each pair of copies drives four positions and reloads from its own outputs
        for (i = 0; i < COPIES; i = i + 1) begin : exit
            wire load_n, shift_n, next, next_n;
            sg13g2_nand2_1 load (.A(last[i]), .B(enter[0]), .Y(load_n));
            sg13g2_nand2_1 shift (.A(last_n[i]), .B(ring[1]), .Y(shift_n));
            sg13g2_nand2_1 pick (.A(load_n), .B(shift_n), .Y(next));
            sg13g2_a22oi_1 pick_n (.A1(last[i]), .A2(enter[0]), .B1(last_n[i]), .B2(ring_copy), .Y(next_n));
            tspc_dff_1 flop (.CLK(CLK), .D(next), .Q(last[i]));
            tspc_dff_1 flop_n (.CLK(CLK), .D(next_n), .Q(last_n[i]));
        end
    endgenerate

    assign ring[0] = last[0];

    // output and modulus control from flip-flops of their own
    wire out_load_n, out_shift_n, out_next;
    sg13g2_nand2_1 out_load (.A(FOUT), .B(enter[0]), .Y(out_load_n));
    sg13g2_nand2_1 out_shift (.A(last_n[0]), .B(ring[1]), .Y(out_shift_n));
    sg13g2_nand2_1 out_pick (.A(out_load_n), .B(out_shift_n), .Y(out_next));
    tspc_dff_1 output_flop (.CLK(CLK), .D(out_next), .Q(FOUT));
    tspc_dff_1 swallow (.CLK(CLK), .D(last[COPIES - 1] & N[0]), .Q(MC));
    tspc_div2_1 halver (.CLK(FOUT), .Q(FOUT2));

endmodule

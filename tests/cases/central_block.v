// Central block: an 8-bit shift register, a 4-bit counter and a 4-bit enable register
// on ilseq central cells

module central_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       din,
    input  wire       clear,
    input  wire       enable,
    output wire [7:0] shift,
    output wire [3:0] count,
    output wire [3:0] held
);

    // next states, mapped to kit cells
    wire [7:0] shift_next = {shift[6:0], din};
    wire [3:0] count_next = clear ? 4'd0 : (enable ? count + 4'd1 : count);

    // every register bit is an ilseq flip-flop, the counter's with the reset, and the
    // enable register loads the upper half of the shift register while enable is high
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : shift_bit
            ilseq_dfq_1 flop (.CLK(clk), .D(shift_next[i]), .Q(shift[i]));
        end
        for (i = 0; i < 4; i = i + 1) begin : count_bit
            ilseq_dfrq_1 flop (.CLK(clk), .D(count_next[i]), .RESET_B(rst_n), .Q(count[i]));
        end
        for (i = 0; i < 4; i = i + 1) begin : held_bit
            ilseq_edfq_1 flop (.CLK(clk), .D(shift[i + 4]), .EN(enable), .Q(held[i]));
        end
    endgenerate

endmodule

// Central block: an 8-bit shift register and a 4-bit counter on ilseq central cells

module central_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       din,
    input  wire       clear,
    input  wire       enable,
    output wire [7:0] shift,
    output wire [3:0] count
);

    // next states, mapped to kit cells
    wire [7:0] shift_next = {shift[6:0], din};
    wire [3:0] count_next = clear ? 4'd0 : (enable ? count + 4'd1 : count);

    // every register bit is an ilseq flip-flop, the counter's with the reset
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : shift_bit
            ilseq_dfq_1 flop (.CLK(clk), .D(shift_next[i]), .Q(shift[i]));
        end
        for (i = 0; i < 4; i = i + 1) begin : count_bit
            ilseq_dfrq_1 flop (.CLK(clk), .D(count_next[i]), .RESET_B(rst_n), .Q(count[i]));
        end
    endgenerate

endmodule

// Merit block: one sg13g2_dfrbpq_1 between input port d and output port q, RESET_B held high
module merit_block (clk, d, q);
  input clk;
  input d;
  output q;

  sg13g2_dfrbpq_1 flop (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(q));
endmodule

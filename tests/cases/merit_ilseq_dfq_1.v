// Merit block: one ilseq_dfq_1 between input port d and output port q
module merit_block (clk, d, q);
  input clk;
  input d;
  output q;

  ilseq_dfq_1 flop (.CLK(clk), .D(d), .Q(q));
endmodule

// a flat netlist with one cell that is neither ilseq's nor the kit's
module two_flops (clk, d, q, q2);
  input clk;
  input d;
  output q;
  output q2;
  wire n1;
  wire n2;

  ilseq_dfq_1 \first.flop  (.CLK(clk), .D(d), .Q(n1));
  sky_dff second (.CLK(clk), .D(n1), .Q(n2));
  ilseq_dfq_1 third (.CLK(clk), .D(n2), .Q(q));
  sg13g2_buf_1 drive (.A(n2), .X(q2));
endmodule

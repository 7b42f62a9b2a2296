// A 4-bit register that loads D while EN is high, for the enable mapping test
module enable4 (clk, en, d, q);
  input clk;
  input en;
  input [3:0] d;
  output reg [3:0] q;

  always @(posedge clk)
    if (en) q <= d;
endmodule

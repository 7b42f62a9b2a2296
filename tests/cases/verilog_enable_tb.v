// Testbench for the small_edfq_1 model: Q loads D on the rising clock edge while EN is high
`timescale 1ns/1ps

module verilog_enable_tb;
  reg clk = 1'b0;
  reg d = 1'b1;
  reg en = 1'b1;
  wire q;
  integer errors = 0;

  small_edfq_1 dut (.CLK(clk), .D(d), .EN(en), .Q(q));

  task expect_q(input expected, input [8*40-1:0] what);
    if (q !== expected) begin
      $display("FAIL at %0t ps: Q is %b, expected %b (%0s)", $time, q, expected, what);
      errors = errors + 1;
    end else
      $display("ok at %0t ps: Q is %b (%0s)", $time, q, what);
  endtask

  task edge_clock;
    begin
      #5 clk = 1'b1;
      #2 clk = 1'b0;
    end
  endtask

  initial begin
    // load a one
    edge_clock;
    #1 expect_q(1'b1, "EN high loads D = 1");

    // EN low holds the one against D low
    d = 1'b0;
    en = 1'b0;
    edge_clock;
    #1 expect_q(1'b1, "EN low keeps a one");

    // load the zero
    en = 1'b1;
    edge_clock;
    #1 expect_q(1'b0, "EN high loads D = 0");

    // EN low holds the zero against D high
    d = 1'b1;
    en = 1'b0;
    edge_clock;
    #1 expect_q(1'b0, "EN low keeps a zero");

    // EN rising with the clock low changes nothing until the edge
    #1 en = 1'b1;
    #1 expect_q(1'b0, "EN rises, clock low");
    edge_clock;
    #1 expect_q(1'b1, "EN high loads D = 1 again");

    if (errors == 0) $display("PASS");
    else $display("FAIL: %0d errors", errors);
    $finish;
  end
endmodule

// Testbench for the small_pdfq_1 model: Q loads D on the rising clock edge only
`timescale 1ns/1ps

module verilog_small_tb;
  reg clk = 1'b0;
  reg d = 1'b1;
  wire q;
  integer errors = 0;

  small_pdfq_1 dut (.CLK(clk), .D(d), .Q(q));

  task expect_q(input expected, input [8*40-1:0] what);
    if (q !== expected) begin
      $display("FAIL at %0t ps: Q is %b, expected %b (%0s)", $time, q, expected, what);
      errors = errors + 1;
    end else
      $display("ok at %0t ps: Q is %b (%0s)", $time, q, what);
  endtask

  initial begin
    // load a one
    #10 clk = 1'b1;
    #2 expect_q(1'b1, "rising edge loads D = 1");

    // D changes while the clock is high and at the falling edge
    #1 d = 1'b0;
    #1 expect_q(1'b1, "D falls, clock high");
    #1 clk = 1'b0;
    #2 expect_q(1'b1, "falling edge keeps Q");

    // load a zero
    #3 clk = 1'b1;
    #0.1 expect_q(1'b1, "clock-to-Q delay not yet over");
    #1.9 expect_q(1'b0, "rising edge loads D = 0");

    // D rises while the clock is low
    #3 clk = 1'b0;
    #2 d = 1'b1;
    #2 expect_q(1'b0, "D rises, clock low");
    #3 clk = 1'b1;
    #2 expect_q(1'b1, "rising edge loads D = 1");

    if (errors == 0) $display("PASS");
    else $display("FAIL: %0d errors", errors);
    $finish;
  end
endmodule

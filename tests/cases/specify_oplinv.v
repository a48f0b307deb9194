// Test bench for the specify delays of ovtri_oplinv_1 in Icarus (-gspecify): CLK's edges and A under CLK high.
`timescale 1ns/1ps
module bench;
  reg a, clk;
  wire y;
  ovtri_oplinv_1 dut (.A(a), .CLK(clk), .Y(y));
  initial begin
    a = 1; clk = 0;
    #1 clk = 1;
    #1 clk = 0;
    #1 a = 0; clk = 1;
    #1 a = 1;
    #1 $finish;
  end
  always @(y) $display("%0.4f %b", $realtime, y);
endmodule

// Test netlist for ovtri.arrival: the second inverter leaves Y unconnected, and an input port already has the
// name second_Y_open that the deck would give that output's own net.
module open_output_taken (a, clk1, clk2, second_Y_open);
  input a, clk1, clk2, second_Y_open;
  wire n1;

  ovtri_oplinv_1 first (.A(a), .CLK(clk1), .Y(n1));
  ovtri_oplinv_1 second (.A(n1), .CLK(clk2), .Y());
endmodule

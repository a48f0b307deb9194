// Test netlist for ovtri.sdc: a CLK pin on a wire that nothing drives.
module clock_undriven (a, y);
  input a;
  output y;
  wire floating;
  ovtri_oplinv_1 gate (.A(a), .CLK(floating), .Y(y));
endmodule

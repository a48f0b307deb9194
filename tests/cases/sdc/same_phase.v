// Test netlist for ovtri.sdc: two OPL levels on one phase.
module same_phase (a, p1, y);
  input a, p1;
  output y;
  wire n1;
  ovtri_oplinv_1 first (.A(a), .CLK(p1), .Y(n1));
  ovtri_oplinv_1 second (.A(n1), .CLK(p1), .Y(y));
endmodule

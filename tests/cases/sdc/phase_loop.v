// Test netlist for ovtri.sdc: p1 feeds p2 and p2 feeds p1.
module phase_loop (p1, p2, y);
  input p1, p2;
  output y;
  wire n1;
  ovtri_oplinv_1 first (.A(y), .CLK(p1), .Y(n1));
  ovtri_oplinv_1 second (.A(n1), .CLK(p2), .Y(y));
endmodule

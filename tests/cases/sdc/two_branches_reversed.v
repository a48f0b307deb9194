// Test netlist for ovtri.sdc: two_branches.v in the other order, with phases named so that the
// second phase (pa) sorts before the first (pz).
module two_branches (a, b, pz, pa, pm, y);
  output y;
  input pm, pa, pz, b, a;
  wire n3, n2, n1;
  ovtri_oplnor3_1 last (.CLK(pm), .C(n1), .B(n3), .A(n2), .Y(y));
  ovtri_inv_1 static_inv (.Y(n3), .A(n1));
  ovtri_oplinv_1 second (.Y(n2), .CLK(pa), .A(n1));
  ovtri_oplinv_1 first (.Y(n1), .CLK(pz), .A(a));
endmodule

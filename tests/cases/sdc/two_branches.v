// Test netlist for ovtri.sdc: phase p3 follows p2 and p1 directly, and p1 through a static inverter.
module two_branches (a, b, p1, p2, p3, y);
  input a, b, p1, p2, p3;
  output y;
  wire n1, n2, n3;
  ovtri_oplinv_1 first (.A(a), .CLK(p1), .Y(n1));
  ovtri_oplinv_1 second (.A(n1), .CLK(p2), .Y(n2));
  ovtri_inv_1 static_inv (.A(n1), .Y(n3));
  ovtri_oplnor3_1 last (.A(n2), .B(n3), .C(n1), .CLK(p3), .Y(y));
endmodule

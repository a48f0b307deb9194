// Test netlist for ovtri.sdc: an OPL NOR3 whose CLK a tie holds high after a phased OPL inverter, so it is static.
module tied_clock (a, b, p1, y);
  input a, b, p1;
  output y;
  wire n1, one, zero;
  ovtri_tiehi_1 high (.Y(one));
  ovtri_tielo_1 low (.Y(zero));
  ovtri_oplinv_1 first (.A(a), .CLK(p1), .Y(n1));
  ovtri_oplnor3_1 held (.A(n1), .B(zero), .C(b), .CLK(one), .Y(y));
endmodule

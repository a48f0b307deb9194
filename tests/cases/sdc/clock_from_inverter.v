// Test netlist for ovtri.sdc: a CLK pin driven by a static inverter, which no chain or input makes a phase.
module clock_from_inverter (a, p1, y);
  input a, p1;
  output y;
  wire late;
  ovtri_inv_1 stray (.A(p1), .Y(late));
  ovtri_oplinv_1 gate (.A(a), .CLK(late), .Y(y));
endmodule

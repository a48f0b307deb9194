// ovtri_block: the block that the routed check judges (architecture, section Block).
// The lead paper's chain of four OPL inverters, its four phases block inputs until the phase
// generator exists, and one instance of every other row cell built so far. The tap cell is
// also placed by flow/block.tcl (tapcell), and it closes every gap in a row until the fill
// cells exist. Written by hand; tests/test_block.py holds every row cell of the library here.
module ovtri_block (a, c, clk1, clk2, clk3, clk4, y4, y);
  input a, c, clk1, clk2, clk3, clk4;
  output y4, y;
  wire n1, n2, n3, one, zero, nor_y;

  // the chain: each level on its own phase
  ovtri_oplinv_1 chain1 (.A(a),  .CLK(clk1), .Y(n1));
  ovtri_oplinv_1 chain2 (.A(n1), .CLK(clk2), .Y(n2));
  ovtri_oplinv_1 chain3 (.A(n2), .CLK(clk3), .Y(n3));
  ovtri_oplinv_1 chain4 (.A(n3), .CLK(clk4), .Y(y4));

  // the other row cells; the ties drive the constant inputs of the NOR3,
  // whose CLK is held high, so it acts as a static NOR3 of y4 and c
  ovtri_tiehi_1 tie_hi (.Y(one));
  ovtri_tielo_1 tie_lo (.Y(zero));
  ovtri_oplnor3_1 nor (.A(y4), .B(zero), .C(c), .CLK(one), .Y(nor_y));
  ovtri_inv_1 out_inv (.A(nor_y), .Y(y));

  // one tap in the netlist, so that it holds every row cell; tapcell adds the rest
  ovtri_tap_1 tap ();
endmodule

// flow/block.v with chain3 on chain2's phase clk2, so that its input falls well after its phase rises.
module ovtri_block (a, c, clk1, clk2, clk3, clk4, y4, y);
  input a, c, clk1, clk2, clk3, clk4;
  output y4, y;
  wire n1, n2, n3, one, zero, nor_y;

  // the chain, each level on its own phase; the phases are block inputs until the phase generator exists
  ovtri_oplinv_1 chain1 (.A(a),  .CLK(clk1), .Y(n1));
  ovtri_oplinv_1 chain2 (.A(n1), .CLK(clk2), .Y(n2));
  ovtri_oplinv_1 chain3 (.A(n2), .CLK(clk2), .Y(n3));
  ovtri_oplinv_1 chain4 (.A(n3), .CLK(clk4), .Y(y4));

  // the other row cells; the ties drive the constant inputs of the NOR3,
  // whose CLK is held high, so it acts as a static NOR3 of y4 and c
  ovtri_tiehi_1 tie_hi (.Y(one));
  ovtri_tielo_1 tie_lo (.Y(zero));
  ovtri_oplnor3_1 nor3_gate (.A(y4), .B(zero), .C(c), .CLK(one), .Y(nor_y));
  ovtri_inv_1 out_inv (.A(nor_y), .Y(y));

  // one tap here, so that the netlist holds every row cell; tapcell adds the others
  ovtri_tap_1 tap ();
endmodule

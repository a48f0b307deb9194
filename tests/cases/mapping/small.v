// Test design for the Yosys mapping test. y_oai is !(CLK & (A | B | C)) with d for CLK, which ABC mapped
// onto ovtri_oplnor3_1 beside the kit's cells while no OPL cell was dont_use.
module small (a, b, c, d, y_nand, y_nor3, y_inv, y_oai);
  input a, b, c, d;
  output y_nand, y_nor3, y_inv, y_oai;
  assign y_nand = ~(a & b);
  assign y_nor3 = ~(a | b | c);
  assign y_inv = ~c;
  assign y_oai = ~(d & (a | b | c));
endmodule

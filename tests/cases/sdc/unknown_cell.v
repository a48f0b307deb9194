// Test netlist for ovtri.sdc: an instance of a cell that is not ours.
module unknown_cell (a, y);
  input a;
  output y;
  nokit_inv_1 stray (.A(a), .Y(y));
endmodule

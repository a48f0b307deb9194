// Two OPL inverters on two phases; the second leaves its output unconnected.
module open_output (a, clk1, clk2);
  input a, clk1, clk2;
  wire n1;

  ovtri_oplinv_1 first (.A(a), .CLK(clk1), .Y(n1));
  ovtri_oplinv_1 second (.A(n1), .CLK(clk2), .Y());
endmodule

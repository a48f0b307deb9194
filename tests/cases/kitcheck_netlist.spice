* Test case of tests/test_kitcheck.py: two subcircuits in the form of the kit's schematic netlist
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.

.subckt sg13g2_inv_16 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=11.84u l=130.00n ng=16 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=17.92u l=130.00n ng=16 m=1
.ends

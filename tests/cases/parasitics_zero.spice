* hand-written netlist for tests/test_parasitics.py: values of exactly zero, and one just below
.subckt zero Y A VDD VSS
C0 Y VSS 0
C1 A VSS 0f
C2 VDD VSS 1f
X0 Y A VSS VSS sg13_lv_nmos ad=0 pd=0 as=0.1p ps=1u
.ends zero
.subckt below_zero Y VSS
C0 Y VSS -1e-21
.ends below_zero
.end

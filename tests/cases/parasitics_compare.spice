* hand-written OPL and kit cells for the compare command in tests/test_parasitics.py
.subckt ovtri_oplinv_1 A CLK Y VDD VSS
C0 Y VSS 1.25f
C1 n1 VSS 0.5f
C2 A Y 0.25f
C3 CLK VDD 0.75f
X0 Y A n1 VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=1.1u
X1 n1 CLK VSS VSS sg13_lv_nmos ad=0.15p pd=1.3u as=0.3p ps=2.4u
X2 Y CLK VDD VDD sg13_lv_pmos ad=0.25p pd=2u as=0.4p ps=3u
.ends ovtri_oplinv_1

.subckt sg13g2_inv_1 A Y VDD VSS
C0 Y VSS 0.6f
C1 A VSS 0.35f
X0 Y A VSS VSS sg13_lv_nmos ad=0.12p pd=1.4u as=0.12p ps=1.4u
X1 Y A VDD VDD sg13_lv_pmos ad=0.18p pd=1.9u as=0.18p ps=1.9u
.ends sg13g2_inv_1

.subckt ovtri_oplnor3_1 A B C CLK Y VDD VSS
C0 Y VSS 2.125f
C1 n1 VSS 0.875f
C2 A VSS 0.3f
C3 B VSS 0.4f
C4 C VSS 0.5f
C5 CLK VSS 0.9f
X0 Y A n1 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u
X1 Y B n1 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u m=2
X2 n1 CLK VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u
.ends ovtri_oplnor3_1

.subckt sg13g2_nor3_1 A B C Y VDD VSS
C0 Y VSS 1.75f
C1 A VSS 0.2f
C2 B VSS 0.22f
C3 C VSS 0.24f
X0 Y A VSS VSS sg13_lv_nmos ad=0.15p pd=1.6u as=0.15p ps=1.6u
.ends sg13g2_nor3_1
.end

* ovtri_oplnor3_1: Y = !(CLK & (A | B | C)), OPL-static NOR3
.SUBCKT ovtri_oplnor3_1 A B C CLK Y VDD VSS
*.PININFO A:I B:I C:I CLK:I Y:O VDD:B VSS:B
* pull-down and foot of two fingers
MNA Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNC Y C n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNF n1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
* series pull-up and precharge
MPA p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPB p2 B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPC Y C p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPP Y CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

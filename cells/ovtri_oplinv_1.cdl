* ovtri_oplinv_1: Y = !(CLK & A), OPL-static inverter
.SUBCKT ovtri_oplinv_1 A CLK Y VDD VSS
*.PININFO A:I CLK:I Y:O VDD:B VSS:B
* pull-down and foot of two fingers
MNA Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNF n1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
* pull-up and precharge
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MPP Y CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

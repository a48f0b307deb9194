* ovtri_tiehi_1: Y = 1, no gate tied to a rail
.SUBCKT ovtri_tiehi_1 Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MNN1 n1 n1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MPN1 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

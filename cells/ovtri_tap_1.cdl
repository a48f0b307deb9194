* ovtri_tap_1: ring and well ties only
.SUBCKT ovtri_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* hand-written netlists for tests/test_parasitics.py
.subckt units A VSS
C1 A n1 1f
C2 A n2 1F
C3 A n3 2p
C4 A n4 2P
C5 A n5 3n
C6 A n6 3N
C7 A n7 4u
C8 A n8 4U
C9 A n9 5m
C10 A n10 5M
C11 A n11 6k
C12 A n12 6K
C13 A n13 7meg
C14 A n14 7MEG
C15 A n15 8g
C16 A n16 8G
C17 A n17 9t
C18 A n18 9T
C19 A n19 1.0102e-16
C20 A n20 1.0102E-16
.ends units

* Y and Z share a capacitor, P is a port with nothing on it
.subckt shared Y Z P VDD VSS
C0 Y Z 2f
C1 Y VSS 0.5f
C2 Z Z 9f
C3 Z
+ VDD
+ 1.5f
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p
+ ps=1u w=0.74u l=0.13u
* a comment between a line and its continuation
+ pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad = 0.3p pd = 2u as = 0.4p ps = 3u m=2 w=1.12u l=0.13u
.ends shared

.subckt other Y
C0 Y VSS 100f
.ends other
.end

* Hand-written netlists for the foot check, one subcircuit a case, in the form
* that signoff extract writes (X d g s b model). Only good_inv, good_two_fingers
* and continued are OPL cells as the plan draws them.

.subckt good_inv A CLK Y VDD VSS
X0 n1 A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A CLK 4.686e-17
Cw1 CLK VSS 2.2256e-16
.ends good_inv

.subckt good_two_fingers A CLK Y VDD VSS
X0 n1 A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X4 n1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends good_two_fingers

.subckt continued A CLK Y VDD VSS
X0 n1 A Y VSS
+ sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u
+ l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends continued

* CLK and A exchanged: the foot sits at Y
.subckt foot_at_y A CLK Y VDD VSS
X0 n1 CLK Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends foot_at_y

.subckt foot_both_vss A CLK Y VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends foot_both_vss

* the second foot finger is on the right net, the first is not
.subckt one_finger_astray A CLK Y VDD VSS
X0 n1 A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 Y CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X4 n1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends one_finger_astray

.subckt precharge_to_p1 A B CLK Y VDD VSS
X0 n1 A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VDD CLK p1 VDD sg13_lv_pmos w=1.12u l=0.13u
X4 VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends precharge_to_p1

.subckt no_precharge A CLK Y VDD VSS
X0 n1 A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends no_precharge

.subckt no_foot A CLK Y VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
.ends no_foot

.subckt clk_on_drain A CLK Y VDD VSS
X0 n1 A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X4 CLK A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends clk_on_drain

.subckt clk_resistor A CLK Y VDD VSS
X0 n1 A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
R0 CLK Y 1000
.ends clk_resistor

.subckt no_clk_port A Y VDD VSS
X0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends no_clk_port

.subckt garbled A CLK Y VDD VSS
X0 n1 A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD sg13_lv_pmos w=1.12u l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ends garbled

.subckt unknown_line A CLK Y VDD VSS
X0 n1 A Y VSS sg13_lv_nmos w=0.74u l=0.13u
X2 VDD CLK Y VDD sg13_lv_pmos w=1.12u l=0.13u
X3 VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u
Q1 Y A VSS npn13G2
.ends unknown_line
